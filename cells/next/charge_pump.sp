* ----------------------------------------------------------------------------
* charge_pump.sp  --  coupling capacitors, precharge switches and kicks
* ----------------------------------------------------------------------------
* Junction rule for every MOS: as = ad = W x 0.30u, ps = pd = 2 x (W + 0.30u).
.subckt charge_pump RX A B C OUTB P1S P4S KC P2S KAB VCL VDD VSS

* ----------------------------------------------------------------------------
* Coupling
* ----------------------------------------------------------------------------
* top plate on the gate net
* C_CL 90 fF: k of 0.70 on A with the trim units and the stack gates
XCCL  A     RX     cap_cmim w=7.7u  l=7.7u
* C_CH 45 fF: a smaller C loop settles within PHI1
XCCH  C     RX     cap_cmim w=5.5u  l=5.5u

* ----------------------------------------------------------------------------
* A precharge
* ----------------------------------------------------------------------------

* MNZ, A to B autozero; L = 0.4u conducts at V_M at slow
* 5u: A follows B within PHI2 at fast; its opening is part of the A kick
XMNZ  B     P2S    A    VSS  sg13_lv_nmos w=5u    l=0.4u  as=1.5p  ad=1.5p  ps=10.6u pd=10.6u

* ----------------------------------------------------------------------------
* C precharge
* ----------------------------------------------------------------------------
* C is held at VCL, the replica of V_C, while OUT is low and through PHI1, and
* floats from the end of PHI1 until the next fall. A transmission gate passes
* VCL at every corner (the NMOS at slow, the PMOS at fast), and its two halves
* inject charge of opposite sign when it opens.
* CZ = OUTB or P1S
XCZN1 CZB   OUTB   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCZN2 CZB   P1S    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XCZP1 CZB   OUTB   CZQ  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XCZP2 CZQ   P1S    VDD  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XCZIN CZ    CZB    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCZIP CZ    CZB    VDD  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
* 3u each: C settles on VCL within 300 ps after a fall at slow
XMNC  C     CZ     VCL  VSS  sg13_lv_nmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XMPC  C     CZB    VCL  VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u

* ----------------------------------------------------------------------------
* Kicks
* ----------------------------------------------------------------------------
* C_KA and C_KC set s_rise and s_fall
XCKA  A     KAB    cap_cmim w=2.4u  l=2.4u
XCKC  C     KC     cap_cmim w=1.25u l=1.25u
.ends charge_pump
