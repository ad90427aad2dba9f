* ----------------------------------------------------------------------------
* first_stage.sp  --  self-biased PMOS-over-NMOS stack, keeper and output gate
* ----------------------------------------------------------------------------
* Junction rule for every MOS: as = ad = W x 0.30u, ps = pd = 2 x (W + 0.30u).
.subckt first_stage A B C OUT OUTB HOLD1 HOLD2 RESET TAIL1 TAIL2B LIM IDLE P4S VCL VBN VBP VDD VSS

* ----------------------------------------------------------------------------
* Idle control
* ----------------------------------------------------------------------------
* HG = IDLE and OUT opens the header. In the low state the header stays closed,
* so the footer alone stops the stack and B is held at VDD through MP1.
* The footer also opens once OUT rises and while P4S grounds A, so MN1 is out
* of the falling decision.
* FOOT = not(IDLE or P4S or OUT).
XIDN1 FOOT  IDLE   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ minimum
XIDN2 FOOT  P4S    VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u  $ drives the footer and MP1S gates, 10 fF, within 30 ps
XIDN3 FOOT  OUTI   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u  $ as XIDN2
XIDP1 FOOT  IDLE   IDQ  VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u  $ series of three, three times the NMOS
XIDP2 IDQ   P4S    IDR  VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u  $ series of three, three times the NMOS
XIDP3 IDR   OUTI   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u  $ series of three, three times the NMOS
XHGN1 HGB   IDLE   HGN  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XHGN2 HGN   OUTI   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XHGP1 HGB   IDLE   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XHGP2 HGB   OUTI   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XHIN  HG    HGB    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XHIP  HG    HGB    VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* ----------------------------------------------------------------------------
* Header
* ----------------------------------------------------------------------------
* The stack runs self-biased in every state. A current limit in the A path
* moved the trip point between the end of PHI2 and the low state by more
* than the A kick at fast, so LIM and VBP are left unconnected here.
XMH   T     HG     VDD  VDD  sg13_lv_pmos w=12u   l=0.13u as=3.6p  ad=3.6p  ps=24.6u pd=24.6u  $ wide, little drop at the fall current

* ----------------------------------------------------------------------------
* Decision stack
* ----------------------------------------------------------------------------
* MP2 short: V_C stays low enough for the NMOS C switch at slow
XMP2  M     C      T    VDD  sg13_lv_pmos w=8u    l=0.13u as=2.4p  ad=2.4p  ps=16.6u pd=16.6u
* MP2 is shorted while OUT is low. C then rests at VCL, where MP2 alone would
* carry no more than I_K and would starve the A autozero.
XMP2Y M     OUTI   T    VDD  sg13_lv_pmos w=8u    l=0.13u as=2.4p  ad=2.4p  ps=16.6u pd=16.6u  $ as MP2
* MP1 6u: pull-up of the A autozero and of the low state
XMP1  B     A      M    VDD  sg13_lv_pmos w=6u    l=0.13u as=1.8p  ad=1.8p  ps=12.6u pd=12.6u
* A floats high while OUT is high, so MP1S carries the falling decision
XMP1S B     FOOT   M    VDD  sg13_lv_pmos w=6u    l=0.13u as=1.8p  ad=1.8p  ps=12.6u pd=12.6u  $ as MP1
* MN1S ties M to B while B is low, so MP2 stays in saturation and a falling
* edge is not choked by MP1S, whose gate drive is only V(M).
XMN1S B     OUTI   M    VSS  sg13_lv_nmos w=4u    l=0.13u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u
* MN1 8u / 0.3u: threshold clear of the slow dead band
XMN1  F     A      VSS  VSS  sg13_lv_nmos w=8u    l=0.3u  as=2.4p  ad=2.4p  ps=16.6u pd=16.6u
* footer 3u, open while IDLE is high
XMF   B     FOOT   F    VSS  sg13_lv_nmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u

* ----------------------------------------------------------------------------
* Keeper
* ----------------------------------------------------------------------------
* 10 units of VBN: I_K of 50 uA, enabled while OUT is high
XMXS  B     OUTI   KX   VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u  $ 20 mV at I_K
XMX   KX    VBN    VSS  VSS  sg13_lv_nmos w=10u   l=1u    ng=10 as=3p   ad=3p   ps=20.6u pd=20.6u

* ----------------------------------------------------------------------------
* C low-state level
* ----------------------------------------------------------------------------
* A diode-connected copy of MP2 near its current density at I_K, so VCL sits
* close to V_C.
XMRP  VCL   VCL    VDD  VDD  sg13_lv_pmos w=0.8u  l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ 6 uA/um, as MP2 at I_K
XMRN  VCL   VBN    VSS  VSS  sg13_lv_nmos w=1u    l=1u    as=0.3p  ad=0.3p  ps=2.6u pd=2.6u  $ one unit of VBN, 5 uA
XMRC  VSS   VCL    VSS  VSS  sg13_lv_nmos w=10u   l=10u   as=3p    ad=3p    ps=20.6u pd=20.6u  $ about 0.85 pF, VCL moves under 15 mV per edge

* ----------------------------------------------------------------------------
* Hold tails
* ----------------------------------------------------------------------------
* B to its rail within the 100 ps tail at slow
XMNB  B     TAIL1  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XMPB  B     TAIL2B VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u


* ----------------------------------------------------------------------------
* B sense
* ----------------------------------------------------------------------------
* The OUT-gated legs move the threshold towards the rail B rests at. Their
* B-gated devices are 0.3u long for the lower threshold of a longer channel,
* so at slow B need not reach the dead band between VTN and VDD - |VTP|
* (0.51 to 0.55 V). The OUTI switch of each leg sits next to BN, so the
* channel charge of the B-gated device does not pull BN against the edge.
XMSP  BN    B      VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSN  BN    B      VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMSP2 SP    B      VDD  VDD  sg13_lv_pmos w=3u    l=0.3u  as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XMSP3 BN    OUTI   SP   VDD  sg13_lv_pmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XMSN2 SN    B      VSS  VSS  sg13_lv_nmos w=3u    l=0.3u  as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XMSN3 BN    OUTI   SN   VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u

* ----------------------------------------------------------------------------
* Output gate
* ----------------------------------------------------------------------------
* HR = not(HOLD2 or RESET), off the data path
XMRP1 HR    HOLD2  NR1  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XMRP2 NR1   RESET  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XMRN1 HR    HOLD2  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRN2 HR    RESET  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* OUTB = not((BN or HOLD1) and HR)
XMON1 OUTB  BN     NO1  VSS  sg13_lv_nmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u  $ OUTB falls within 60 ps at slow
XMON2 OUTB  HOLD1  NO1  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMON3 NO1   HR     VSS  VSS  sg13_lv_nmos w=4u    l=0.13u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u  $ in series with XMON1
XMOP1 OUTB  BN     NO2  VDD  sg13_lv_pmos w=4u    l=0.13u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u  $ series pair, OUTB rises as fast as it falls
XMOP2 NO2   HOLD1  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u  $ as XMOP1
XMOP3 OUTB  HR     VDD  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u

* OUT drives the pulse generator and the pin. OUTI, a second copy, drives
* the stack, keeper, footer, header and sense legs of this stage, so their
* 35 fF of gate stay off the pin's edge.
XMOUN OUT   OUTB   VSS  VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XMOUP OUT   OUTB   VDD  VDD  sg13_lv_pmos w=4u    l=0.13u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u
XMIUN OUTI  OUTB   VSS  VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XMIUP OUTI  OUTB   VDD  VDD  sg13_lv_pmos w=4u    l=0.13u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
CWB   B     VSS    3f
CWT   T     VSS    2f
CWO   OUT   VSS    2f
.ends first_stage
