* ----------------------------------------------------------------------------
* first_stage.sp  --  cascoded PMOS inverter, keeper and output gate
* ----------------------------------------------------------------------------
* Junction rule for every MOS: as = ad = W x 0.30u, ps = pd = 2 x (W + 0.30u).
.subckt first_stage A B C OUT OUTB HOLD1 HOLD2 RESET TAIL1 TAIL2B VDD VSS

* decision stack
* MP2 sits above MP1 so that the node between them stays at VDD during the rise
* decision and only B has to move
* MP2 6u: fully on while C is at VSS, and passes the autozero slew current
XMP2  M     C      VDD  VDD  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=0.9p  as=1.8p  pd=2.1u  ps=7.6u
* MP1 6u, minimum L: slews A up in ZA with little gate load on A
XMP1  B     A      M    VDD  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=0.9p  as=1.8p  pd=2.1u  ps=7.6u
* MN1 2.2u / 0.3u: I_M of about 100 uA at tt, settles A at fast and tt in
* a 450 ps pulse; 0.3u keeps its threshold off the slow-corner dead band
XMN1  B     A      VSS  VSS  sg13_lv_nmos w=2.2u  l=0.3u  ng=2 ad=0.33p as=0.66p pd=1.4u  ps=5.0u

* keeper, sets I_K for the C autozero
* MNX 0.6u / 1u: I_K of about 70 uA at tt, which settles C in one PHI1 pulse
XMNX  B     OUT    VSS  VSS  sg13_lv_nmos w=0.6u  l=1u    as=0.18p ad=0.18p ps=1.8u pd=1.8u

* hold tails take B to its rail
* MNB and MPB take B to its rail within the 100 ps tail
XMNB  B     TAIL1  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XMPB  B     TAIL2B VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* B sense inverter, threshold well above the level B rests at in the high
* state, where MP2, kicked towards off by C_KC, balances the keeper: only a
* falling RX edge lifts B over it, not a few millivolts of mismatch or a
* change of passives. In the low state B rests at VDD and falls through the
* same high threshold early in the rise decision.
* MSP 3u against MSN 0.6u: threshold 0.67 V at tt, 0.57 V at slow and 0.76 V at
* fast; the 0.6u NMOS pulls BN down within the falling decision at slow
XMSP  BN    B      VDD  VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XMSN  BN    B      VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* hold release, off the data path
* minimum sizes: HR changes only with the holds and RESET
XMRP1 HR    HOLD2  NR1  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XMRP2 NR1   RESET  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XMRN1 HR    HOLD2  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRN2 HR    RESET  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* output gate, OUTB = not((BN or HOLD1) and HR)
* BN pull-down wide: it carries the rise decision
XMON1 OUTB  BN     NO1  VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XMON2 OUTB  HOLD1  NO1  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XMON3 NO1   HR     VSS  VSS  sg13_lv_nmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XMOP1 OUTB  BN     NO2  VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XMOP2 NO2   HOLD1  VDD  VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XMOP3 OUTB  HR     VDD  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u

* OUT driver
* OUT drives the pulse generator, the keeper and the sense legs (about 15 fF)
XMOUN OUT   OUTB   VSS  VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XMOUP OUT   OUTB   VDD  VDD  sg13_lv_pmos w=4u    l=0.13u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u

* estimated wiring
CWB   B     VSS    3f
CWO   OUT   VSS    2f
.ends first_stage
