* ----------------------------------------------------------------------------
* bias.sp  --  threshold-difference current reference, VBN and VBP
* ----------------------------------------------------------------------------
.subckt bias IDLE VBN VBP VDD VSS

* reference core
* MN1 is short and MN2 long, so the resistor carries the difference of their
* thresholds (about 0.2 V at every corner) rather than n U_T ln K. A pure
* weak-inversion pair on rppd gave a corner spread of 2.2, this pair 1.2.
* MN1 1u / 0.13u: the high-threshold side, kept small to load NG little
XMN1   NG    NG    VSS   VSS  sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* MN2 2u / 1u: the low-threshold side, L of the unit device
XMN2   VBP   NG    NR    VSS  sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* RREF 110u / 0.5u rppd, about 60 kOhm: sets 2.5 uA a branch at tt
XRREF  NR    VSS   VSS  rppd w=0.5u l=110u

* PMOS mirror and VBP
* every PMOS leg is two unit devices in series, so a unit on VBP carries
* twice the branch current
XMPB1  VBP   VBP   PB    VDD  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPB2  PB    VBP   VDD   VDD  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPA1  NG    VBP   PA    VDD  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPA2  PA    VBP   VDD   VDD  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* VBN leg
* two NMOS units in series fed from a copy of the PMOS leg
XMPC1  VBN   VBP   PC    VDD  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPC2  PC    VBP   VDD   VDD  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMND1  VBN   VBN   ND    VSS  sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMND2  ND    VBN   VSS   VSS  sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* start-up
* X is held high by MS3 whenever NG is low, and MS1 then pulls VBP towards
* VSS until the PMOS legs lift NG. CSX lifts X with the VDD ramp so that the
* kick starts before MS3 has charged it.
* MS1 1u / 0.13u: strong kick to VSS, off once X is low
XMS1   VBP   X     VSS   VSS  sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* MS2 1u / 1u on NG, the fastest node to answer the kick, which keeps the
* overshoot of VBP small
XMS2   X     NG    VSS   VSS  sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* MS3 0.15u / 20u: weakest practical pull-up, its current runs all the time
XMS3   X     VSS   VDD   VDD  sg13_lv_pmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* CSX 3u x 3u: about 13 fF, well above the gate of MS1 and the drain of MS2
XCSX   VDD   X     cap_cmim w=3u l=3u
.ends bias
