* ----------------------------------------------------------------------------
* trim_array.sp  --  3-bit binary cap_cmim trim of the A coupling
* ----------------------------------------------------------------------------
* Junction rule for every MOS: as = ad = W x 0.30u, ps = pd = 2 x (W + 0.30u).
* Each unit sits between A and its bit node, which goes to RX (coupling) or to
* VSS (load), so the capacitance on A does not depend on the code.
.subckt trim_array A RX TRIM2 TRIM1 TRIM0 VDD VSS

* bit 0, one unit
* unit 2.4 fF: about 3 mV of s_rise per code step at tt
* switch widths scale with the bit weight, so each bit settles in the same time
XCU0  A     T0     cap_cmim w=1.2u  l=1.2u
XSR0  T0    TRIM0  RX   VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSG0  T0    TB0    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIN0  TB0   TRIM0  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XIP0  TB0   TRIM0  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* bit 1, two units
XCU1A A     T1     cap_cmim w=1.2u  l=1.2u
XCU1B A     T1     cap_cmim w=1.2u  l=1.2u
XSR1  T1    TRIM1  RX   VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XSG1  T1    TB1    VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XIN1  TB1   TRIM1  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XIP1  TB1   TRIM1  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* bit 2, four units
XCU2A A     T2     cap_cmim w=1.2u  l=1.2u
XCU2B A     T2     cap_cmim w=1.2u  l=1.2u
XCU2C A     T2     cap_cmim w=1.2u  l=1.2u
XCU2D A     T2     cap_cmim w=1.2u  l=1.2u
XSR2  T2    TRIM2  RX   VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XSG2  T2    TB2    VSS  VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XIN2  TB2   TRIM2  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XIP2  TB2   TRIM2  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends trim_array
