===================
pyrecv design notes
===================

Each note records a failure met while designing the lane, its cause and the
fix. Figures are from schematic simulation at the corner named, with the
development benches of the receiver core unless a project bench is named.

1. Coupling ratio far below the plan
====================================

With C_CL of 54 fF, net A moved 146 mV for a 0.30 V wire step at tt (k about
0.49 against 0.8 in the plan). The gates of MP1 and MN1, the IDLE and kick
capacitors and the trim units that sit on VSS add about 45 fF to A. C_CL was
raised and the first-stage gates kept short where the threshold allows. k is
now about 0.56 on A and 0.57 on C, and the kicks were resized to that ratio.

2. A autozero too slow to settle in one pulse
=============================================

After a data fall A starts near -0.2 V and must reach V_M (0.59 V at tt) in
one PHI2 pulse. With a 2 um / 0.5 um stack A ended 0.1 V short at tt, which
moved s_rise by 0.2 V between a precharge after RESET and one after data. An
isolated autozero run showed that the inverter's own drive limits, not MNZ.
The stack was doubled (MP1 and MP2 6 um, MN1 2.2 um at L = 0.3 um), which
settles at tt and fast and leaves about -30 mV at slow in a 450 ps pulse.

3. PMOS C switch in a dead band
===============================

The C autozero settles where MP2 carries the keeper current, V_C of 0.40 V at
slow and 0.55 V at tt. A PMOS MPC with its gate at VSS passes that level with
at most 0.1 V of overdrive at tt and none at slow, so C reached 0.27 V of
0.55 V in a PHI1 pulse at tt and OUT fell falsely after the hold tail. The
switch is now an NMOS T-switch: two series NMOS on PHI1 with the middle node
held at VDD by a PMOS between pulses. Both NMOS then see a negative gate-source
voltage in the high state, so C does not leak towards B at VSS, which was the
reason for the PMOS in the plan.

4. C kick cancelled by the switch
=================================

With the T-switch, the channel charge of its NMOS pushes C down when PHI1
ends, and a C_KC edge that coincides with the switch turning off leaks to B.
The net step of C was near zero and OUT again fell after the hold tail. C_KC
was enlarged and its edge (PHI1B rising) must come after PHI1 has fallen,
about 40 ps in the stand-in generator.

5. Slow C settling at a weak keeper
===================================

With I_K of 35 uA, B and C were still rising when PHI1 ended, 0.11 V below
V_C, because MP2's transconductance at I_K sets the time constant of the
diode-connected settling. The keeper was raised to 0.6 um / 1 um (I_K about
70 uA at tt). This costs static current in the high state.

6. Slow decisions through the output gate
=========================================

A rise at tt took 515 ps from RX to OUT. B had to fall from 1.15 V to about
0.4 V before a gate with three series PMOS switched, and the node between
MP1 and MP2 followed B down, adding its capacitance. MP2 (gate C) now sits
above MP1, so that node stays at VDD during the rise decision, and the output
is an OAI gate on OUTB (NOR of HOLD2 and RESET precomputed off the data path)
with a strong inverter for OUT. The sense inverter on B moves its threshold
towards the rail B rests at. The rise now takes about 400 ps at tt.

7. Static current of the self-biased stack
==========================================

At V_M the stack is in moderate to strong inversion at tt (I_M near 100 uA),
so a kick of 50 to 80 mV only halves its current instead of cutting it by
exp(-delta / n U_T). The receiver drew 63 uA in the low state and 54 uA in the
high state at tt. A smaller stack (6 um PMOS, 2.2 um NMOS) brought this to
about 37 uA and 50 uA, still far above the plan. The energy row at tt is
listed as unmet with its figure.

8. Switch gates too large for the pulse generator
=================================================

The pulse generator was first sized for an 8 fF load on PHI1, before the
T-switch of note 3 existed. With about 50 fF of switch gates PHI1 reached only
0.9 V as a 300 ps triangle, A was not grounded and C not precharged, and the
lane failed after the first rise. The charge pump now buffers PHI1 and ZA with
local inverter pairs (P1S and ZS), and takes the C kick (KC) one inverter after
P1S, which also guarantees that the kick follows the switch turning off.

9. Switch phase too short for the C precharge
=============================================

A pulse generator timed for 650 ps from OUT to the end of PHI1 at slow gives
about 300 ps of switch phase at tt, in which C reached 0.47 V of 0.61 V and OUT
fell after the hold tail. The data delay line was lengthened (L = 0.6 um, and
0.75 um in the refresh copy), which gives about 450 ps at tt and 0 errors in
the lane bench at tt. The slow corner then overruns the restore limit, which is
listed as unmet.

10. Co-simulation time reversal
===============================

With the 500 MHz bit clock generated inside the Verilog, the sequence bench
stopped with "time reversal in Icarus Shim VPI" as soon as the transistor lane
was attached, because Icarus ran ahead of ngspice and could not follow a
rejected analog step. The bit clock now comes from a SPICE pulse source through
an adc_bridge, so Icarus only advances with ngspice.

11. Operating point at slow
===========================

At slow the initial operating point of the whole lane did not converge with
the power-up states forced by .ic (sequence bench), nor for 3 of 30 mismatch
samples of the trim bench, where ngspice stopped at the buffer that drives IN.
Both benches now start their transient from the given states with every other
node at 0 V (uic), and each run begins with RESET, which sets the receiver's
nets. All 30 slow samples then gave figures.

12. Open findings from the block benches
========================================

These came out of the block benches of the driver and the pulse generator
(schematic, tt, slow and fast) and are not yet resolved.

- The driver takes 118 ps from IN to TX at slow with an sg13g2_buf_2 on IN,
  against 100 ps in the plan's budget. A buf_8-class source gives about 92 ps.
  The wire itself uses only about 50 ps of its 100 ps at slow.
- The wire's resistance scale and its temperature coefficient multiply. With
  tc1 referred to 27 C, the slow corner (wire_r 1.17 at -40 C) gives 0.90 times
  the nominal resistance and the fast corner (0.83 at 85 C) 1.00 times, so the
  slow corner has the less resistive wire. The corner scales are locked, so
  this is noted for the owner of the corners.
- The pulse generator starts PHI1 189 ps and ZA 168 ps after the OUT edge at
  slow, against about 80 ps in the plan, and takes about 143 fJ a data pulse at
  tt. TAIL2B stays low 60 to 110 ps after HOLD2 falls, with B already at VDD.
- The sequencer holds all of its outputs low for up to four cycles when the
  quiet timeout falls inside a forced refresh sequence, and can give a
  one-cycle READY pulse when the timeout follows a forced refresh by five
  cycles. Both are legal and show up in the sequence scripts.
