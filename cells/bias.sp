* ----------------------------------------------------------------------------
* bias.sp  --  threshold-difference current reference, VBN and VBP
* ----------------------------------------------------------------------------
.subckt bias IDLE VBN VBP VDD VSS

* IDLE is not connected. The bias keeps running through idle, so the lines
* need no time to wake.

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

* ----------------------------------------------------------------------------
* Start-up kick
* ----------------------------------------------------------------------------
* X is held high by MS3 whenever NG is low, and MS1 and MS1X then pull the
* line and the boost copy of VBP towards VSS until the PMOS legs lift NG.
* CSX lifts X with the VDD ramp so that the kick starts before MS3 has
* charged it. The kick gates are analog, so the kick fades as NG rises.
* MS1 1u / 0.5u: L = 0.5u lowers the threshold, so that X at about half VDD
* still kicks at slow
XMS1   VBP   X     VSS   VSS  sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* MS1X 2u / 0.5u: the kick on VBPX, which carries the boost diodes. With
* 1u the extracted copy started too slowly at slow, because its nodes carry
* eight times the load of the core's
XMS1X  VBPX  X     VSS   VSS  sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* MS2 2u / 1u on NG, the fastest node to answer the kick, which ends the
* kick before VBP overshoots at tt and fast
XMS2   X     NG    VSS   VSS  sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* MS3 0.15u / 20u: weakest practical pull-up, its current runs all the time
XMS3   X     VSS   VDD   VDD  sg13_lv_pmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* CSX 3.5u x 3.5u: about 18 fF, lifts X with the VDD ramp above the gates
* of MS1 and MS1X, the drain of MS2 and about 15 fF of wiring. CSX, MS1X and
* MS2 were set together on the extracted cell, where 3.25u gave 12 ns at slow
XCSX   VDD   X     cap_cmim w=3.5u l=3.5u

* ----------------------------------------------------------------------------
* Boost timer
* ----------------------------------------------------------------------------
* The 2.5 uA branches settle the consumer gates on VBP with a time constant
* of about 13 ns, too slow for the start-up. For the first 40 to 55 ns after
* power-up a copy of the core eight times stronger is therefore switched onto
* both lines. It is released slowly and in order: BOOST opens the line
* switches over 15 to 30 ns, then OFFB cuts the copy over 10 to 20 ns, then
* OFF grounds NGX and VBNX (schematic, about twice as long when extracted).
* Every step is slow against the 13 ns of the line diodes, so the switch
* charge goes to the copy and the swing of the copy's nodes reaches the lines
* only as a small current. Fast edges here moved the mirror currents by up to
* 12% on the extracted cell. The copy draws 120 to 190 uA while it is on and
* nothing afterwards.
* CT 6u x 6u: about 55 fF, lifts T with the VDD ramp and sets the boost time
XCT    VDD   T     cap_cmim w=6u l=6u
* MT 0.3u / 2u on VBN: 0.8 to 1.3 uA, drains CT only once the bias is up
XMT    T     VBN   VSS   VSS  sg13_lv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* MI1 to MI3 0.3u / 0.13u: minimum inverters squaring the slow ramp of T
XMI1N  A1    T     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1P  A1    T     VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI2N  A2    A1    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI2P  A2    A1    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI3N  A3    A2    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI3P  A3    A2    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* MI4S 0.15u / 1u on VBN: starves the BOOST fall to 15 to 30 ns. A larger
* gate coupled the jump of BS onto VBN
XMI4N  BOOST A3    BS    VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI4S  BS    VBN   VSS   VSS  sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* MI4P 0.3u / 0.13u: BOOST follows VDD up at power-up
XMI4P  BOOST A3    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* MI5 reads BOOST with a low threshold, so BOOSTB rises only once the line
* switches are off. MI5P 0.15u / 6u also slows that rise to about 9 ns
XMI5N  BOOSTB BOOST VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI5P  BOOSTB BOOST VDD  VDD  sg13_lv_pmos w=0.15u l=6u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* MI6S 0.15u / 1u on VBN: starves the OFFB fall to 10 to 20 ns. MI6P holds
* OFFB high at power-up
XMI6N  OFFB  BOOSTB OS   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI6S  OS    VBN   VSS   VSS  sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMI6P  OFFB  BOOSTB VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* MI7 reads OFFB with a low threshold, so OFF rises once the copy is cut
XMI7N  OFF   OFFB  VSS   VSS  sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMI7P  OFF   OFFB  VDD   VDD  sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* ----------------------------------------------------------------------------
* Boost copy of the core
* ----------------------------------------------------------------------------
* The copy runs at the current density of the core, with single PMOS units
* in place of the two-unit stacks (a single unit carries 2.01 to 2.02 times
* the stack current at every corner), so VBPX sets the unit current on VBP
* to about 1 %.
* Its PMOS gates sit on VBPX, not on the line, because turning off a device
* whose gate stays on the line dumps its channel charge there.
* MPAX 8 units of 1u / 1u: feeds NGX at eight times the MPA current
XMPAX  NGX   VBPX  VDD   VDD  sg13_lv_pmos w=8u l=1u ng=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* MN1X 16 copies of MN1: same density as MN1
XMN1X  NGX   NGX   VSS   VSS  sg13_lv_nmos w=16u l=0.13u ng=16 as=4.8p ad=4.8p ps=32.6u pd=32.6u
* MN2X 16 copies of MN2: same density as MN2
XMN2X  DX    NGX   NRX   VSS  sg13_lv_nmos w=32u l=1u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u
* RREFX 26.5u / 2u rppd, about RREF / 16.4: centres the boosted lines on
* their final values, within 1.3 % before release at every corner
XRREFX NRX   VSS   VSS  rppd w=2u l=26.5u
* MPBX 8 units of 1u / 1u: the boost diode, eight times the gm of MPB
XMPBX  VBPX  VBPX  VDD   VDD  sg13_lv_pmos w=8u l=1u ng=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* MPCX 8 units of 1u / 1u: feeds VBNX at eight times the MPC current
XMPCX  VBNX  VBPX  VDD   VDD  sg13_lv_pmos w=8u l=1u ng=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* MNDX 16 two-unit stacks: same density as the MND stack, so VBNX matches VBN
XMNDX1 VBNX  VBNX  NDX   VSS  sg13_lv_nmos w=16u l=1u ng=16 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMNDX2 NDX   VBNX  VSS   VSS  sg13_lv_nmos w=16u l=1u ng=16 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* ----------------------------------------------------------------------------
* Line switches and turn-off
* ----------------------------------------------------------------------------
* MSP, MSN 3u / 0.13u: at slow the switches pass the lines at 0.6 to 0.7 V
* of gate drive, and 1u ones left the lines 3 ns behind the copy. Their
* charge goes to the copy, because BOOST falls slowly
XMSP   VBPX  BOOST VBP   VSS  sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
XMSN   VBNX  BOOST VBN   VSS  sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
* MOD 4u / 0.13u: opens the MN2X drain, because MN2X (threshold 0.1 V at
* fast) leaked 0.4 uA with NGX grounded. 4u keeps it out of the boost level
XMOD   VBPX  OFFB  DX    VSS  sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* MOP 0.3u / 0.13u: holds VBPX at VDD once the copy is cut
XMOP   VBPX  OFFB  VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* MOG, MON 0.15u / 2u: weak, so that NGX and VBNX leave their last 0.2 to
* 0.3 V slowly
XMOG   NGX   OFF   VSS   VSS  sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMON   VBNX  OFF   VSS   VSS  sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
.ends bias
