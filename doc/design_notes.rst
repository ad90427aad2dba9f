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

13. Choice of the A-path limit
==============================

The two forms of the limit were compared on the next first stage
(``cells/next/first_stage.sp``) alone, with an ideal 5 uA bias unit, by
``signoff sim benches/blocks/core.toml stack_dc --corner C`` (schematic, DC
operating points). The table gives the trip point with the limit bypassed
(self-biased) and closed, the C trip point against the keeper, the stack
current between edges in the low state (A one kick of 77 mV below V_M) and
with IDLE high, and the supply that a replica stack needs to carry 30 uA,
which a voltage limit would need to leave as headroom.

=========  =========  =========  =========  =========  =========  ==========  ==========
corner     V_M self   I self     V_M lim    I lim      V_C        I low       V for 30 uA
=========  =========  =========  =========  =========  =========  ==========  ==========
tt         442 mV     90.2 uA    354 mV     25.8 uA    578 mV     7.6 uA      0.948 V
slow       437 mV     23.5 uA    412 mV     13.5 uA    350 mV     1.5 uA      1.116 V
fast       455 mV     192.9 uA   277 mV     28.1 uA    802 mV     12.7 uA     0.778 V
=========  =========  =========  =========  =========  =========  ==========  ==========

A voltage limit needs 1.116 V at slow for 30 uA, more than the 1.08 V supply,
so the series current limit was chosen. It holds I_A within a factor of 2.1
over the corners, and the stack current with IDLE high is 0.05 nA at slow and
45.7 nA at fast. A footer between B and MN1 acts as a cascode and cuts MN1's
DIBL. The cost is the step of V_M between the self-biased and the limited
trip point (88 mV at tt, 178 mV at fast), which is why every autozero must end
with the limit closed.

14. Next receiver core, attempts on the lane
============================================

The next core (``cells/next/``: charge pump, first stage with the series
limit, a pulse generator whose delay line is starved from the bias, and the
bias) was run in the lane bench by ``signoff sim benches/blocks/next.toml
lane_next --corner C`` (schematic). Its last state receives the pattern at
every corner, but without the A-path limit and at 391 fJ/bit at tt, so the
lane keeps the first cut.

- Attempt 1, the blocks tuned with stand-in pulses in their own bench: at
  slow the C precharge from VSS was too slow for the switch phase, k was about
  0.6 and k_C 0.54, and the delays were 2 to 10 times over their budgets.
- Attempt 2, the blocks joined with the bias: 92 errors in 200 bits at tt,
  energy 89 fJ/bit. After every rise C ends PHI1 at 0.23 to 0.25 V against
  V_C of about 0.58 V, the C kick leaves it below V_C, MP2 beats the keeper
  and OUT falls by itself about 1.8 ns after each rise. MN1 still conducts
  during PHI1, because MN4 takes about 250 ps to ground A, and fights the C
  precharge.
- Attempt 3, the footer opened during PHI1, C_CH raised to 70 fF, larger
  switch and limit drivers, and the keeper and limit resized over several
  runs: k rose to 0.66 to 0.72 on A and 0.59 to 0.78 on C, but C still ends
  PHI1 0.08 to 0.31 V short of V_C at tt and slow, and the runs keep 60 to 92
  errors. The C autozero slews B and C together through the stack at about
  0.7 V/ns, too slowly for one switch phase from a start at VSS.

- Attempt 4, C held in the low state at VCL, the output of a 5 uA replica of
  MP2 that sits near V_C, instead of at VSS, with C_CH 45 fF and C_KC 11 fF:
  0 errors at tt, but delay 895 ps, restore 1487 ps and 362 fJ/bit (pulse
  generator 111, first stage 182), k 0.67 on A and 0.62 on C. At slow 93,
  at slow_hot 92 and at fast 99 errors. At slow the rise decision takes
  about 930 ps and PHI1 about 830 ps, so the C kick lands after the wire has
  fallen. At fast C ends PHI1 at 0.62 to 0.68 V against V_C of 0.86 V and A
  rests at -0.07 V before the next rise, for a reason not yet found.

- Attempt 5, C precharged from VCL through a transmission gate (3u NMOS and
  3u PMOS, gated by OUTB or P1S) in place of the C-to-B switch, C_KC cut to
  about 4.5 fF, MP1S removed, the VCL hold capacitor 10u by 10u, and PHI1
  ending at the first delay stage. The two halves of the gate inject charge
  of opposite sign, so C opens 13 mV (tt) and 27 mV (slow) above VCL instead
  of about 0.1 V below. 0 errors at tt (delay 911 ps, restore 1471 ps,
  291 fJ/bit, k 0.70 on A and 0.69 on C) and at fast (706 ps, 1143 ps,
  389 fJ/bit), 93 errors at slow and 94 at slow_hot. At slow the A autozero
  from VSS ends PHI2 at 0.22 V against V_M of 0.43 V, and a fall takes
  1.37 ns.
- Attempts 6 to 8, each from attempt 5: A left floating after a rise, so
  that PHI2 starts from V_M (A then ends PHI2 on V_M at every corner, but the
  kick leaves it only about 30 mV below and OUT rises by itself, 91 to 99
  errors at every corner); the limit at half its width and then closed
  through all of PHI2 (79 errors at slow, 92 to 99 elsewhere); the limit and
  its bypass moved below MP2 (0 errors at tt with 839 ps and 1297 ps, 80 at
  slow and slow_hot, 99 at fast). None was kept.

At fast, A resting at -0.07 V before a rise was a symptom: the limit closes
only about 150 ps before PHI2 ends, so A opens about 24 mV above V_M, the kick
takes it 36 mV lower, B drifts up and OUT rises by itself about 1.9 ns after
the fall, and PHI1 then grounds A. A PHI2 timed by one bias-tracked delay line
cannot end A on V_M at both corners: at fast A opens 24 to 45 mV high and at
slow, from VSS, 60 to 200 mV low. At slow a CMOS inverter on B switches only
within about 0.51 to 0.55 V, so B must swing 0.5 to 0.7 V on either edge.
The replicas that define V_M take it with C at VSS, while C now rests at VCL,
so the real trip point in the low state differs from the replica's.

- Attempts 9 and 10, from attempt 5 (22 recorded runs in all): MP2 shorted
  by MP2Y while OUT is low, A left floating after a rise so that PHI2 starts
  near V_M, KAB set by P1S, MP1S back across MP1 with MN1S tying M to B in
  the high state, the B-gated sense legs 3u by 0.3u for a lower threshold at
  slow, MNZ 5u, C_KC 1.25u, C_KA 2.4u and a shorter delay line. Every run
  that kept the A-path limit, closed at the end of PHI2 or through all of it,
  failed at fast (72 to 99 errors), because closing it moved the trip point
  by more than the A kick (T and M, about 80 fF, swing 0.2 to 0.4 V when it
  closes). With the limit removed the stack runs self-biased in every state
  and receives at every corner.

The state of attempt 10 gives these figures (schematic, lane bench):

=========  ====  =====  ========  ========  ========  =====  =====  ========
Corner     Err   Delay  Restore   Energy    First     k_A    k_C    Spread A
                 (ps)   (ps)      (fJ/bit)  stage                   (mV)
=========  ====  =====  ========  ========  ========  =====  =====  ========
tt         0     629    1113      391       253       0.62   0.68   19.5
slow       0     1245   1861      240       133       0.64   0.70   75.3
slow_hot   0     1318   1885      266       159       0.65   0.70   72.2
fast       0     479    823       664       484       0.59   0.66   25.3
=========  ====  =====  ========  ========  ========  =====  =====  ========

The price is the stack current: about 71 uA in the low state and 35 to 55 uA
in the high state at tt (``signoff sim benches/blocks/core.toml stack_dc
--corner tt``), and energy of 391 fJ/bit against 291 for attempt 5. Delay
misses 450 ps except at fast, restore misses 1.2 ns at slow and slow_hot, k
is under 0.70 on A at every corner, and A after RESET rests 15 to 20 mV below
its level after data at slow. The margins are thin: at fast B rests at about
0.33 V in a long high run with C about 30 mV above V_C, and at slow a fall's
restore takes 1.86 to 1.89 ns of the 2 ns bit. A refresh in the low state
still grounds A before PHI2, unlike a data PHI2, and the lane bench does not
exercise it. The VCL replica draws 5 uA through IDLE. The block bench
``benches/blocks/core.sp`` drives stand-in pulses that ground A in PHI1 and
drive LIM, which the core no longer does, and its calculations after the run
fail, so it no longer applies. A limit that never switches would need I_A
well above I_K (finding R5), so a core that meets the energy limit needs
another way to lower the stack current between edges.

Up to attempt 4 the analysis pointed at the C autozero. MP2's gm at I_K
(about 50 uA) had to charge about 110 fF on C and 60 fF on B through a C
switch that is weakest at V_C, and the charge that the switch injected as it
opened (about 0.1 V on C) did not track the corners. Attempt 5 removed that
switch, and attempts 9 and 10 removed the A autozero from VSS by leaving A
floating after a rise.

Two later attempts, one on the delay and one on the energy, were run in the
same lane bench (``signoff sim benches/blocks/next.toml lane_next --corner
C``, schematic, the bias and trim array as schematics).

- Attempt 11, on the delay. At slow a rise took 160 ps from IN to RX, then
  about 290 ps for B to fall to mid-rail (A ends only about 85 mV above
  V_M, so MN1 wins over MP1 by 40 to 80 uA on 30 fF), then 180 ps for the B
  sense, whose NMOS leg dumped its channel charge into BN as B fell and took
  BN to -0.19 V, then 230 ps through OUTB and OUT, which carried about 45 fF
  of gate. The OUT-gated switch of each sense leg was moved next to BN, OUT
  was split into the pin driver and an internal copy OUTI for the stage's own
  gates, and the OUTB gate was widened. Delay 600 ps at tt and 1180 ps at
  slow (from 629 and 1245), restore 1070 and 1805 ps, energy 390 fJ/bit at
  tt. Narrower sense legs (1.5u) gave 630 ps at tt and 1199 ps at slow and
  were not kept. This state is the one in ``cells/next/``.
- Attempt 12, on the energy. T was fed through a 12u PMOS pass device that a
  symmetric OTA on 2.5 uA held at the top of a one-eighth replica of the stack
  in its autozero state, fed from one unit of VBP, with about 1.4 pF of MOS
  capacitance on T and a 12u by 12u cap_cmim across the loop. The loop gain
  bench gave at least 52.8 degrees of phase margin at 8 to 16 MHz at every
  corner. The first stage fell from 253 to 193 fJ/bit at tt (lane 331
  fJ/bit) with 0 errors at every corner, but the delay rose to 923 ps at tt,
  1027 ps at fast, 1191 ps at slow and 1393 ps at slow_hot, and with IDLE
  high the header cut the pass device off, so T and the sense legs on it
  sagged by 0.36 V in 40 ns. The stack still drew about 72 uA in the low
  state in the lane (T overshoots after each droop, with a loop time constant
  of about 10 ns), and the high state, MP2 against the 50 uA keeper, is not
  reached by such a limit at all. It was not kept, because it costs delay at
  every corner and about 300 um2 of capacitors for an energy that stays far above
  200 fJ/bit.
- Attempt 13, on the energy of the pulse generator. Meters on every
  transistor at the rails put its crowbar current at about 1 fJ/bit of the
  71.7 at tt. The rest charges about 190 fF once for each pair of edges, and
  the switch-gate drivers with the stages in front of them take about
  35 fJ/bit on their own. The compare of stage 2 with OUT, which switched on
  every data edge but serves only a refresh, is now held while REFRESH is
  low, XDLN1 and XDLN2 were narrowed to 0.35u to return the end of PHI2 to
  471 ps (tt) and 762 ps (slow) after OUT, and the RESET-only pull-up of
  HOLD2 went to minimum. The block takes 69.6 fJ/bit at tt, 53.9 at slow,
  54.6 at slow_hot and 90.6 at fast, with 0 errors and restore 1070, 1805,
  1810 and 778 ps. A smaller P1S driver saved up to 4.4 fJ/bit but moved
  PHI1 and PHI2 early, and once they were restored the P1S rise was 4 to 6 ps
  later, so it was not kept. The budget of 35 fJ/bit needs smaller switch
  loads (MNZ, the C transmission gate, C_KA, the HOLD1 gate) or fewer
  internal nodes.

15. Bias start-up
=================

A delta-VGS/R reference on rppd gave a unit current that spread 2.2 times over
the corners. A threshold-difference pair (MN1 1u/0.13u against MN2 2u/1u over
rppd) brought that to 1.19 (4.55 to 5.41 uA). With the first start-up, a kick
that pulls VBP low until the core conducts, the lines took 32 to 43 ns to come
within 5% after the VDD ramp, against 10 ns, because the 2.5 uA diode
branches charge about 135 fF of line and mirror gates (a time constant of
about 13.5 ns on VBP). Speeding the branches alone would need about 15 uA of
standing current. The start-up now runs a copy of the core eight times
stronger on its own nodes, switched onto the lines, and a timer capacitor that
the VDD ramp charges cuts the copy off 40 to 55 ns after power-up. Runs of
``signoff sim signoff/pyrecv.toml bias --corner C`` (schematic) give start_ns
6.2 (tt), 8.6 (slow), 7.5 (slow_hot) and 5.2 (fast), the lines within
0.0001% through 4 us of IDLE, and 7.1 to 7.9 uA of supply current. The copy
draws 120 to 190 uA while it is on. Its release moves the mirror currents by
up to 3.5% (fast). The timer depends on the VDD ramp, so on a supply that is
already up the start-up falls back to the kick and its 33 to 43 ns. The lines
ripple by 72 to 129 mV while the switches of the lane are not connected;
decoupling on VBN cut that to 40 mV but slowed VBN at slow to 18 ns.

16. Trim readings after RESET and the cost of the search
========================================================

The first ramp run read code 000 right after RESET and the other codes after
a data fall. At slow the first code read an s_rise of about 105 mV and the
later ones 150 to 185 mV, the history dependence of the A autozero (faults D4
and R6), and 12 of 30 slow samples ended with no code that gave both
thresholds, because a fall from the 0.30 V ramp top was not always decided.
The ramp run now starts with a full-swing rise and fall after RESET, and each
code's ramp ends with a step to the full swing before its fast fall. One tt
sample then stopped with a timestep too small in the fast VDDI fall of the
ramp run, which 1 TOhm shunts on every node (rshunt) removed.

The search first cost 50 to 71 s of CPU a sample at slow and 25 to 57 s at
tt, against 30 s in the plan's budget: the ramp run (150 ns) takes about 18 s
and each pattern run, then 32 bits of PRBS7 after RESET (80 ns), 10 to 13 s.
A looser tolerance (reltol 1e-3 instead of 1e-4) made a pattern run 2.6 times
faster but changed the received bits near the smallest swing (5 OUT edges
against 12 in the same 0.23 V run at slow), so it was not used. The pattern
is now a 16-bit word that holds the lone-bit cases (a 1 after six 0s, a 0
between 1s, six 1s, a lone 0), and the search tries one resolution above the
larger threshold first, which is enough at tt, then steps up by 20 mV and
bisects. Bench buffers on the trim pins, IN and RESET were replaced by ideal
sources, which removed 26 transistors of 240 (the first cut's pulse generator
alone has 136). In ``signoff sim signoff/pyrecv.toml trim --corner tt`` and
``--corner slow`` (30 samples each, schematic with the trim array extracted)
a sample costs 20 to 40 s at tt and 22 to 53 s at slow, so the slow corner
still misses the 30 s budget. Every sample gave its figures: hysteresis 61 to
121 mV at tt and 108 to 170 mV at slow, smallest swing 114 to 141 mV at tt
(met) and 157 to 201 mV at slow, where 13 of 30 samples are over 180 mV.

A trial of the search on the next core, whose runs start from the operating
point, brought a slow sample from 47 to 60 s of CPU to about 34 s on a
quiet machine (34 to 47 s under load) without moving a threshold by more
than 1.2 mV or a smallest swing beyond the 5 mV resolution (four samples at
tt and four at slow against the earlier search). RESET was held for 2 ns,
the corners of held sources were moved out of each run, the pattern run
ended with its last bit, the search tried the three swings nearest the
threshold before its 20 mV steps, and the ramp run integrated with the
trapezoidal rule, repeating with gear where a step became too small. The
pattern runs kept gear, because trapezoidal steps moved the passing swing of
one tt sample by 5 mV, and a faster ramp read every threshold about 7 mV
higher. The operating point needed gmin stepping (noopiter) for one slow
sample. The 30-sample runs then took 1458 s at slow and 1308 s at tt. The
first cut's search keeps its start from 0 V and was not changed, because its
operating point does not converge for some samples at slow and the row
hysteresis is met by under 1 mV at tt. In the same trial one tt sample did
not hold a run of six 1s at 166 mV (OUT sagged to 0.90 V and fell 2.5 ns
after the last bit), which the error count, ending at the last bit's
sample, does not see.

The thresholds in this note are readings of the 30 mV/ns ramp run, taken
where OUT had left its rail, before the first cut was changed in design note
26. Such a ramp reads 15 to 35 mV above the level at which a held step flips
OUT, so the search now reads the figures again on 2 mV/ns ramps (design note
26), and these older figures are kept only as the record of those runs.

17. Sequence bench clock
========================

The sequence bench costs about 750 s of CPU a corner (``signoff sim
signoff/pyrecv.toml sequence``), four times over in CI. Runs at tt compared
the bit clock's forms (schematic, 19.66 us each): a pulse source with 10 ps
edges through an adc_bridge took 1041 s with 200 ps steps and 980 s with
1 ns steps, 250 ps edges with 1 ns steps 785 s, and a sawtooth with one fast
edge a period 811 s, all with the same figures. An XSPICE d_osc oscillator,
which sets no analog time points, took 166 s, but Icarus reported a time
reversal 34 times, where ngspice rejected a step after the oscillator's edge
had been passed to Icarus (design note 10). With the Verilog time precision
set to 1 ns, the same run gave no error and the same figures at tt, but 11
errors at slow against 2 with the pulse clock, and a first bit 0.28 ns later,
so the digital side lost events on the rejected steps. The benches keep the
pulse clock through an adc_bridge, with 250 ps ramps and 1 ns steps.

After each ramp corner ngspice restarts from a 20 ps step and doubles it, so
the clock alone set about ten time points a nanosecond for the whole run
(213,798 points in a run with the next core). The bit clock now runs at
250 MHz with the same 250 ps ramps, and both of its edges step the bits in
Icarus, so the edges fall at the same times with half the ramp corners. In
a first 400 ns of the run with the next core the time points fell from 6293
to 4581 and the CPU time from 47.8 to 37.4 s, with every edge of IN, READY,
RESET and OUT within 30 ps of the old run. The whole run at tt with the first
cut gave the same figures (0 errors, first bit 10.703 ns against 10.71,
glitch 15.50 mV, spread 27.62 mV), and with the next core the run's time
points fell from 213,798 to 127,726. The CPU time of CI's ``make test`` went
only from 5021 to 5011 s (with the drawn charge pump added to ``make
layout``), so on the first cut the saving is small. A triangle clock at
250 MHz set fewer points but moved edges by up to 1.3 ns and saved no CPU
time.

18. Drawn bias
==============

The bias is drawn in ``layout/receiver_core.py`` (26.2 um by 52.0 um,
1361.6 um2) and passes DRC and LVS in ``signoff run signoff/bias.toml``,
with 272.6 fF of extracted wiring. Its unit current on the extraction is
4.56 to 4.94 uA over tt, slow and fast, as on the schematic. On the extracted
cell the start-up takes 52.5 ns at tt, 68.7 ns at slow, 69.3 ns at slow_hot
and 45.7 ns at fast (``signoff sim signoff/pyrecv.toml bias --corner C``),
against 5.2 to 8.6 ns on the schematic, so the row ``bias_start`` is pending.
The waveform of the tt run shows two causes. The lines come within 3% of their
final values only by 15 ns (the NMOS unit current is still 26% low at
10 ns), and the release of the boost copy at about 42 ns steps the NMOS unit
current by +12% and the PMOS one by +7%, against +3.5% on the schematic, so
the figure is the end of that release step. The dummy switches that cancel
the release charge were sized on the schematic, and the extracted wiring on
the lines and the copy's nodes upsets that balance. The area leaves about 1040 um2 of the 2500 um2
core budget for the charge pump, first stage and pulse generator. A rough
estimate, the device footprints of each schematic (gate length plus contact
pitch by width plus spacing, MIM plates with their margins) times the 1.9 that
the drawn bias needs over its own footprints, gives about 330 um2 for the
next charge pump, 600 um2 for the next first stage and 590 um2 for the next
pulse generator (202 devices), about 1530 um2 in all, so the next core or the
bias (1367 um2 after design note 21, half of it the boost copy) must shrink.

19. CPU time of CI
==================

CI runs the lane at four corners (about 90 to 150 s each), the sequence at
four corners (about 750 s each), 60 trim samples (about 20 to 55 s each with
the 16-bit pattern word), the idle bench at fast (54 s), the autozero and bias
benches at four corners, the lane at 1 Gb/s at tt, the planted faults and the
drawn cells. The C kick fault is caught by the idle bench at fast (2 OUT
flips, ``signoff sim`` with the patch applied), which costs one run of 54 s
instead of the lane at every corner.

20. Misses at the corner crossings
==================================

``make crossings`` ran the lane and sequence benches at ss and ff, each at -40
and 85 C and at both supply pairs (first-cut core, schematic with the trim
array extracted; the table and the command of each run are in the corner
crossings document). Beyond the misses at the locked corners, the fast
process at the low supply gives a delay of 420 ps at -40 C and 470 ps at
85 C and a restore of 1097 and 1272 ps, so the hot case misses both limits.
The slow process at the high supply gives 420 and 516 ps and 1058 and
1319 ps, which misses both at 85 C. The low supply is the worse one at either
process, so the rise decision of the self-biased stack, not the process
corner, sets the delay. The sequence bench loses bits only at the slow
process with the low supply (2 at -40 C, 3 at 85 C), the first falls after a
refresh in the high state (fault D1). The spread of A at the rising edges is
21 to 65 mV, over 20 mV at every crossing.

The bias bench was added to the crossings after the slow release of the boost
copy (design note 21) and run with ``python3 doc/crossings.py
doc/crossings.rst --bench bias`` on the extracted bias. It starts in 6.3 to
8.6 ns at seven crossings and in 10.13 ns at the slow process, 85 C and the
high supply, over the 10 ns of the row, which is listed in pending. Its unit
currents stay within 4.30 to 6.37 uA and its lines within 0.12% through IDLE.

21. Release of the boost copy on the extracted bias
===================================================

On the extracted bias the release of the boost copy moved the mirror currents
by up to 12% (design note 18), and the currents came back only with the 13 ns
time constant of the line diodes. The tt waveform, read with the timer and
copy nodes saved, showed three sources: the dummy switch MSND and its gate
wiring beside VBN (1.5 fF to BOOSTB), the Metal3 tracks of NGX, VBNX and VBPX
beside those of VBP and VBN (up to 3.6 fF each), and the copy's nodes swinging
to the rails within 2 ns once OFF rose. Each attempt below was run with
``signoff sim signoff/pyrecv.toml bias --corner C`` on the extraction from
``make layout`` (figure ``start_ns``, limit 10 ns).

- Attempt 1, track order only: the lines take the lowest tracks of a channel
  and the copy's nets the highest, with no sharing between the groups. The
  start at tt fell from 52.5 to 42.4 ns, and the cell grew to 1472 um2,
  over the 1400 um2 of its own area row, so it was not kept.
- Attempt 2, a slow release. BOOST falls through a VBN-starved pull-down over
  15 to 30 ns (schematic), BOOSTB and OFF are read from BOOST and OFFB with low
  thresholds, so each stage starts once the one before has ended, OFFB falls
  through a second starved pull-down, MOG and MON are weak, and the dummy
  switches are gone. Every edge is then slow against the line diodes, so the
  switch charge goes to the copy and a coupled swing reaches the lines only as
  a small current. The tracks are packed as before, except that no net with a
  fast edge may run on a track beside a line, and the devices on VBN sit
  between the slow gates of the timer row, because A3 beside MI4S stepped VBN
  by 13 mV. The release then moves the currents by at most 3.3% at every
  corner, and the start is 7.4 ns at tt, 16.3 ns at slow, 13.2 ns at slow_hot
  and 6.5 ns at fast, in 1354.5 um2.
- Attempt 3, MSP and MSN widened from 1u to 3u, because at slow the NMOS
  switches pass the lines with 0.6 to 0.7 V of gate drive and left them about
  3 ns behind the copy: 8.9 ns at tt, 15.4 ns at slow, 13.4 ns at slow_hot and
  5.3 ns at fast, in 1366.9 um2. On the schematic the same circuit starts in
  7.9, 8.3, 8.0 and 5.1 ns (``signoff sim benches/blocks/bias.toml bias
  --corner C``, the schematic bias).
- Attempt 4, the kick on the copy. The extracted netlist was run with its
  wiring capacitance removed, which gave 7.7 ns at slow, and with one net's
  wiring removed at a time, which gave 13.5 to 15.6 ns, so the wiring of every
  node adds to the start. At slow the copy's NGX, with about 290 fF of MN2X
  gate and wiring, rises at about 0.1 V/ns while MS1X holds VBPX down, and
  MS1X had the size of the core's MS1 for eight times the load. MS1X is now
  3u and MS2 1.75u, chosen from a grid of MS1X, MS2 and CSX sizes run on the
  extracted netlist with the devices edited, whose figures jump by 2 to 5 ns
  between neighbouring sizes where the kick overshoots. Redrawn and extracted,
  the start is 5.95 ns at tt, 11.36 ns at slow, 10.91 ns at slow_hot and
  4.21 ns at fast, and on the schematic 9.57, 11.24, 10.93 and 7.79 ns.
  A PMOS switch beside MSP, for VBP near VDD at power-up, did not help.

- Attempt 5, the kick set on the extraction. With attempt 4 the lines at
  slow entered the 5% band only when the copy's loop had grown from the kick,
  and the kick, set by CSX, MS1, MS1X and MS2, either ended before the copy
  had settled or overshot the lines. A grid of 45 points over CSX (2.5 to
  3.5 um), MS1 (1 to 2 um), MS1X (2 to 4 um) and MS2 (1.25 to 2.5 um) was run
  at the four corners on the extracted netlist with the devices edited, and
  the neighbours of the best points were run again. CSX 3.5u, MS1X 2u and
  MS2 2u lie inside a region whose neighbours stay at or under 9.6 ns, while
  CSX 3.25u or MS1X 1.5u give 11 to 12 ns at slow. Redrawn and extracted,
  the start is 8.31 ns at tt, 8.17 ns at slow, 6.87 ns at slow_hot and 8.48 ns
  at fast, so the row is met at every corner. An end of the kick on the copy's
  NGX instead of NG failed, because NGX falls when the copy is cut and the
  kick then returned.

With mismatch the start misses. ``signoff sim signoff/pyrecv.toml bias
--corner C --samples 12`` (extracted bias, fixed seeds 1 to 12) gives 3 of 12
samples within 10 ns at tt (7.8 to 57.6 ns), 2 of 12 at slow (7.5 to
72.1 ns) and 3 of 12 at fast (8.0 to 59.7 ns). Before the release the lines
sit at the copy's values, which differ from the core's own by -8.8 to +7.3%
(tt and slow), and the lines reach the core's values only after the release,
with the time constant of about 13 ns. The copy's devices are sixteen times
the core's, so the offset is set by the core: MN1 (1u by 0.13u) alone has a
threshold spread of about 10 mV against the 0.2 V across RREF, about 5% of
the current. The row as written holds at the corners. A core whose current
matches to about 1.5%, or a start-up whose last few percent are the core's
own at a faster time constant, is needed to meet it over mismatch. The bias
keeps running through IDLE, so the start-up occurs at power-up only, and up
to 72 ns after the VDD ramp in these samples.

On the schematic (``signoff sim benches/blocks/bias.toml bias --corner C``)
the same bias starts in 9.75, 10.29, 11.30 and 9.78 ns,
because the kick was set for the drawn cell, whose nodes carry 15 to 40 fF of
wiring each. The row is judged on the extraction. The unit current on the
extraction is 4.52 to 5.36 uA over the four corners, and the lines stay within
0.12% through 4 us of IDLE.

22. CPU time of CI and the number of jobs
=========================================

Four clean-clone CI runs of the same commit took 4789 to 5988 s of user CPU.
One pattern run of the trim search, run alone and then eight at once on this
machine's eight cores, took 5.5 s and 5.5 to 7.8 s (mean 6.5 s), so the CPU
time of CI grows with the number of runs at once. ``make`` now passes
``-j 4`` to signoff (or the core count, if lower), which makes the figure
independent of the machine's core count above four. The work itself is
unchanged. Shorter steps for the trim runs were tried and rejected: a
maximum step of 500 ps or 1 ns instead of 200 ps gave the same time
(14.7 to 14.9 s for the ramp run, whose steps are set by its breakpoints), and
reltol 1e-3 halved the time but moved the thresholds of one slow sample by up
to 17 mV and turned a passing pattern run into a failing one.

The clean-clone CI run of 24 December 2026 with four jobs took 5021 s of user
and 42 s of system CPU for ``make test`` (1314 s wall, 8 cores), against 4789
to 5988 s with eight jobs. Its trim samples took 20 to 40 s at tt and 21 to
50 s at slow (1754 s in all, against 2180 s with eight jobs), so the slow
corner still misses the 30 s a sample of design note 16. The later
clean-clone run of commit 3556a50, with the drawn charge pump in ``make
layout`` and the 250 MHz bench clock, took 5011 s of user and 40 s of
system CPU (1324 s wall). The run of 4c5e9cc, whose layout script draws the
same geometry, gave the same figures in 4830 s and 38 s (1278 s wall), so
the CPU time of equal work still moves by about 4% between runs.

23. Numerical spread of the figures
===================================

Taking the receiver's composition into the cells file that signoff writes,
instead of including ``cells/receiver.sp`` in each deck, leaves every
subcircuit as it is and changes only the order of the netlist. In ``signoff
sim`` runs it moved ``idle.current_na`` at fast from 61421 to 59768 nA (2.7%),
``idle.a_drift_mv`` from 113.1 to 113.3 mV and ``autozero.residual_a_mv`` at
tt from 48.97 to 48.31 mV, and left ``lane_1g.errors`` at 90. Figures within
about 3% of a limit can therefore turn on the order of a netlist at reltol
1e-4. The change was not kept, because the row ``hysteresis`` is met by
0.96 mV at tt.

24. The next core on the project's benches
==========================================

The next core was tried in place of the first cut in every project bench, on
a branch that moved ``cells/next/`` into ``cells/`` and connected the bias in
the lane (``signoff sim signoff/pyrecv.toml BENCH --corner C``, the bias and
trim array extracted, the charge pump as a schematic with its estimated
wiring). These runs found four faults of the next core or its benches.

- MN4, the stacked pair that grounded A in a refresh with OUT low, leaked A
  down by 82 mV in 5 us at fast, and after 10 us in the low state the idle
  bench's rising edge was lost (two OUT flips). MN4 was removed, so a refresh
  PHI2 now starts from A's resting level like a data PHI2 (finding R6). The
  low-state drift fell to 3 mV. In the high state with IDLE high the header
  and footer cut B to VSS, MNZ then sees no reverse gate voltage and drains
  A from 0.59 V to 0 V within about 3 us at fast, so A drift reads 586 mV.
  A is not a decision net in the high state, but the next PHI2 then starts
  from VSS.
- In a refresh with OUT low, KAB was set by P4S, a pulse of about 200 ps
  that reached only 0.94 V at tt, and the minimum-size latch did not flip.
  No kick followed the refresh PHI2, so A rested 21 mV below V_M at tt, and
  at slow OUT rose by itself 4 ns after every such refresh (1095 errors and a
  1081 mV glitch in the sequence bench). KAB is now set by the refresh
  request F, which lasts until stage 2 of the delay line flips. The autozero
  bench then shows A back at 0.40 V after the refresh, as before it.
- The trim runs started from 0 V (uic). VCL then rises on its 0.85 pF hold
  capacitor through a diode-connected replica at 5 uA, which approaches its
  level only slowly from below, so C was 100 mV short of V_C at the first
  rise 2 ns after RESET, OUT fell by itself and no code gave a threshold.
  From the operating point the runs read normally.
- The C switch gate is OUTB or P1S, so it dips for 30 to 50 ps between the
  fall of OUTB and the rise of P1S, and the autozero measurement took the dip
  for the opening. It now ignores dips shorter than 100 ps and reads each
  opening on the gate's final fall, from where the gate was last at 90% of
  VDD. Taking instead the last approach of the gate to the net in each pulse
  read 654 mV at slow for the first cut in one CI run, because A swings
  below VSS after MNZ opens and comes back within 0.1 V of the grounded
  gate.

The figures of these runs are in the table below (schematic except the bias
and trim array, before the KAB fix).

==============================  =========  =========  =========  =========
Figure                          tt         slow       slow_hot   fast
==============================  =========  =========  =========  =========
lane errors                     0          0          0          0
delay (ps)                      620        1213       1260       458
restore (ps)                    1090       1832       1842       793
energy (fJ/bit)                 392        244        268        653
k_A, k_C                        0.61 0.68  0.65 0.70  0.66 0.70  0.60 0.66
precharge spread, data (mV)     14.9       74.2       68.8       19.3
sequence errors                 0          1095
refresh glitch (mV)             1203       1081
==============================  =========  =========  =========  =========

The trim search at tt (30 samples, thresholds read on the 30 mV/ns ramp,
which reads up to about 35 mV high) gave hysteresis 78.8 to 130.7 mV and a
smallest swing of 160 to 167 mV, with every sample at code 111 and s_rise
155 to 162 mV, against s_fall of 79 to 131 mV. The idle bench at fast gave 0
OUT flips and 13.9 uA with IDLE high, most of it the bias and the VCL
replica.

With KAB set by F and the 250 MHz bench clock (design note 17), the
sequence bench gave 0 errors at all four corners, a first bit at 10.39 to
10.80 ns, refresh glitches of 16 to 23 mV and a wake spread of 15.1 mV (tt),
75.5 mV (slow), 69.4 mV (slow_hot) and 19.8 mV (fast), with 127,726 time
points at tt. The glitch of 1203 mV in the table above was REFRESH rising
through VDD/2 at power-up, before the first RESET, which the measurement now
passes over. The trim search at slow (30 samples, the same ramp) gave hysteresis of 145 to
160 mV but a smallest swing of 177 to 317 mV (29 of 30 over 180 mV), because
s_fall is 189 to 257 mV at slow against 79 to 131 mV at tt, and the trim
moves only s_rise. The sequence run sets as many time points with either
core (127,726 and 128,242 at tt), but each point costs more with the next
core, whose trim ramp run took 32 s against 14.7 s with the first cut (design
note 22), and its trim samples took 44 to 103 s at slow. The next core and
its bias carry about 1.5 times the first cut's devices, and the pulse
generator alone has 198.

With every project bench on the next core, its charge pump drawn and
extracted and the trim search of design note 16's trial without gmin
stepping, ``make test``
took 7655 s of user CPU (2035 s wall, four signoff jobs, two more ngspice
runs beside it), against the 6000 s budget. Its rows met were
function_typical, function_corners (0 errors at every corner), bit_errors,
wake (10.39 to 10.81 ns), refresh_glitch (15.9 to 23.3 mV), idle_out_flips,
autozero_spread_c (2.5 to 13.8 mV), coupling_c (0.708 to 0.749) and the
three bias rows. It missed delay (459 to 1332 ps), restore (794 to
1968 ps), energy (390 fJ/bit), a_drift (602 mV), the autozero residuals,
autozero_spread_a (24.4 mV at slow), both precharge spreads (78 mV at slow)
and coupling_a (0.63 to 0.68), and one slow sample of the trim failed its
pattern word at full swing, so hysteresis and min_swing were not measured.
The lane keeps the first cut until the next core is cheaper to simulate,
above all its pulse generator, and the trim search is faster still.

25. Drawn charge pump
=====================

The next core's charge pump is drawn in ``layout/receiver_core.py`` (16.71 um
by 10.60 um, 177.1 um2) and passes DRC, LVS and its own rows in ``signoff run
signoff/charge_pump.toml``. C_CL sits beside C_CH, joined to it by their
shared RX plate on Metal5, and C_KA and C_KC lie in a row beneath C_CH. Every
device is placed under the plates, so the Metal5 bottom plates screen A and C
from the switching nets. A reaches MNZ through one landing between C_CL and
C_KA, and C reaches the transmission gate through one landing above C_KC. The
estimated wiring capacitors left the schematic when the cell was drawn. The
extraction puts 3.10 fF of wiring on A, 3.01 fF on C and 3.35 fF on RX,
against the 6, 5 and 4 fF that the schematic runs assumed (rows of the
configuration, read by ``pyrecv/wiring.py``), plus 1.11 fF from A and 0.67 fF
from C to RX that add to the coupling. The closest fast nets are P2S on A
(0.13 fF) and CZ and CZB on C (0.08 fF each), and A and C couple by 0.70 fF,
because their TopMetal1 runs sit at the minimum space. P4S is a port with no
connection inside the cell since MN4 was removed.

With the drawn charge pump, ``signoff sim benches/blocks/next.toml lane_next
autozero_next --corner C`` (bias and trim array extracted, KAB set by F) gave
these figures.

=========  ====  =====  ========  ========  =====  =====  ===========  ===========
Corner     Err   Delay  Restore   Energy    k_A    k_C    Residual     Spread
                 (ps)   (ps)      (fJ/bit)                A, C (mV)    A, C (mV)
=========  ====  =====  ========  ========  =====  =====  ===========  ===========
tt         0     618    1088      391       0.66   0.73   47.1, 32.4   14.3, 2.0
slow       0     1317   1943      242       0.68   0.75   25.7, 55.1   24.4, 14.8
=========  ====  =====  ========  ========  =====  =====  ===========  ===========

The lower wiring raised k_A from 0.61 to 0.66 at tt, and k_C now meets 0.70
at both corners, but the delay at slow rose from 1213 to 1317 ps and the
restore from 1832 to 1943 ps. Against attempt 11 at slow, every fall is
about 115 ps later (B rises later, with C's wiring cut from 5 to 3 fF and
MN4 gone), most rises are about 25 ps earlier, and the rises that follow
long runs of 0s, where B has already left VDD before the edge, are about
135 ps later. The cause of the later falls was not isolated.

26. Falling decision of the first cut
=====================================

The lane lost its high state at fast on one mismatch sample of ten (93 wrong
bits of 200 on sample 5, ``signoff sim`` of the lane bench at fast with ten
fixed-seed samples, first cut before this note), and the falling threshold
was 18 mV at fast and 13 mV at the crossing of fast transistors at 1.32 V and
85 C with VDDI 0.25 V and worst-case passives and wire. After a rise, PHI1
autozeroes C against the keeper, but the data autozero started from C at VSS
while MN4 was still grounding A, so C ended 90 to 130 mV short of V_C, and
the hold tail, which started before the C switch had opened, dragged C down
by another 40 to 60 mV (fault D3). The kick only made up for this, so C
rested 35 to 55 mV above V_C, and B rested where MP2 balanced the keeper:
0.32 V at tt and 0.54 V at fast, next to the B sense threshold, which OUT
high moved down towards VSS. A refresh PHI1 started near V_C and settled, so
after a refresh the falling threshold was 230 to 240 mV at every corner, ten
millivolts under the 250 mV swing at slow (fault D1).

Each attempt was run on a development deck (driver, wire and receiver with
the extracted trim array; a 16-bit word after RESET, then the falling
threshold read on a 5 mV/ns fall of RX after a data rise, and again after a
refresh with OUT high), run with ngspice directly at tt, slow, slow_hot and
fast, at fast with mismatch seed 5, and at the crossing above. The deck was
not kept. The figures are the falling threshold after a data rise and after
a refresh.

- Attempt 1, the B sense threshold held high in both states (the OUT-high
  NMOS leg removed, the OUT-low PMOS leg always on): 102 and 274 mV at tt,
  129 and 250 mV at slow, 87 and 281 mV at fast, 77 and 297 mV at the
  crossing. The data case gained margin, but a refresh left no margin at slow
  and at the crossing, and the falls at fast took 397 ps against 286 ps.
- Attempt 2, a clear of C at the start of a refresh (CZ, MNCZ): 94 and 219 mV
  at tt, 77 and 212 mV at fast. A refresh still ended higher, because its
  autozero ran with A already at VSS and the data one did not.
- Attempt 3, MN4 on OUT, so A is at VSS whenever OUT is high, and TAIL1 two
  stages later, after the C switch has opened (fault D3), with C_KC 9 fF:
  147 and 150 mV at tt, 166 and 192 mV at slow, 110 and 124 mV at fast, 100
  and 119 mV at the crossing. Data and refresh now agree. C_KC was then set
  at 12 fF, where the thresholds are 113 and 118 mV at tt. Without the clear
  of C the refresh case read 146 to 167 mV against 75 to 140 mV for data.
  With the sense threshold of the first cut the lane failed at fast, since B
  rests at 0.5 V above it.

Three faults of the attempts were found on the project benches and mended.
With the hold ending as before, B was still at 0.64 V when HOLD1 released
OUT at fast, so the end of HOLD1 and TAIL1 moved two stages later as well
(D1HB, D1HC), and B is at 0.19 V then. MN4 pairs of 4u leaked A down by 76 mV
in 5 us of low state at fast, and the idle bench lost its rising edge, so
MN4 stays at 2u. MNCZ to VSS leaked C down in the high state until OUT fell
after 1.15 us of idle at fast, so its source is now CZB, at VDD between
refreshes. Finally, the sense inverter of attempt 1 (1.5u and 0.3u) left the
lane at slow_hot with 38 wrong bits: its weak NMOS slowed the falls to about
1.1 ns, so the A autozero after a lone 0 ran into the next rise. At 3u and
0.6u, with the same threshold of 0.67 V at tt, the falls at slow_hot take
950 ps on the development deck and the lane receives every bit.

The final circuit reads, on the development deck, 114 and 121 mV at tt, 130
and 134 mV at slow, 122 and 126 mV at slow_hot, 73 and 97 mV at fast and 65
and 94 mV at the crossing, with B resting at 0.27 V at tt and 0.51 V at fast
against a sense threshold of 0.67 and 0.76 V.

The trim search first read the thresholds as static values on 5 mV/ns ramps.
Held steps of RX, kept for 20 ns in decks built from four tt samples of that
search (thresholds of ``signoff sim signoff/pyrecv.toml trim --corner tt
--samples 4``), showed that it still read 5 to 10 mV high: a step 5 mV under
the reading flipped OUT after 2 to 3 ns, and one 10 mV under did not. On
2 mV/ns ramps, from 50 mV under the 30 mV/ns reading, a step 5 mV under the
reading did not flip OUT on two tt samples, while at slow one sample still
flipped at 5 mV under and not at 10 mV under. The search keeps the 2 mV/ns
ramps, so the printed thresholds are within 5 mV of the held-step level at tt
and within 10 mV at slow on the samples checked. The code is still chosen on
the 30 mV/ns ramp, which reads s_fall about 10 mV further over its static
value than s_rise, so the code chosen (100 on every sample) is not always the
one with the most static margin. Each slow rise of both runs now ends with a
refresh at the full swing: OUT rises with C autozeroed near the threshold,
and a fall from the full swing alone did not take it low again, so the next
window began in the high state.

The clean-clone CI run of commit 39425e8 on 24 December 2026 (``.ci/run``,
schematic with the trim array extracted) gave 0 errors in the sequence bench
at every corner (function_corners is met; it was 2 and 3 errors at slow and
slow_hot), a drift of A of 28.9 mV at fast (a_drift is met; it was 113 mV),
a C spread at the openings of 3.4 to 15.2 mV (autozero_spread_c is met; it
was 91 to 129 mV), 0 errors at the crossing (row ``bit_errors_crossing``),
and in the lane a delay of 541 ps at tt, 883 ps at slow, 1002 ps at slow_hot
and 352 ps at fast (468, 986, 909 and 294 ps before), within its limit at
fast, and a restore of 953 ps at fast (895 ps before), within its limit
there. The falls are later at tt and slow_hot because B must rise to the
higher sense threshold. B is 48 to 246 mV
when HOLD1 falls (fault R3). Its trim search gave hysteresis 86.5 to
108.4 mV at tt and 103.2 to 127.3 mV at slow, but 2 of the 30 tt samples
stopped with a timestep too small at a fast RX edge of the static run, so
the rows hysteresis and min_swing were not measured and the verdict was
SIGNOFF FAIL. The static run now repeats such a run once with the steps of
the pattern runs (20 ps, at most 100 ps). Run again on their folders with
``python3 -m pyrecv.trim``, both samples repeated the static run and gave
hysteresis of 92.6 and 101.8 mV and a smallest swing of 115.5 and 127.0 mV. The mismatch row of ``make mismatch``
(``signoff sim benches/mismatch.toml lane --corner fast``, the lane at fast
over ten fixed-seed samples, run on commit d346b1f) is met: 0 errors on every
sample, delay 340 to 359 ps.

The CI run took 14538 s of user CPU for ``make test``, against the 6000 s
budget and 4830 s for the run of 4c5e9cc. Two causes were measured. This
machine ran the same pattern run of the earlier commit (4c5e9cc's cells and
search) in 9.6 s alone, against 5.5 s in design note 22, so equal work now
costs about 1.75 times the CPU time of that run. And the trim search costs
about three times as much a sample: 157 s on average in this CI run, against
45.6 to 50.9 s for the earlier search on this machine, from the refreshes in
the ramp run (43 s against 36 s for the ramp run), the static run (about
20 s) and the smallest-swing search, which now starts from the lower static
threshold and takes two to seven pattern runs of about 11 s each instead of
one or two. The trim, 60 samples, took 9093 s of the 14538 s. Trapezoidal
integration did not shorten the ramp, static or pattern runs on this
machine. Design note 27 cuts the search.


27. CPU time of the trim search
===============================

A slow sample of the search of design note 26 took 145 to 148 s of CPU
(``signoff sim signoff/pyrecv.toml trim --corner slow --samples 2``): 50 s
for the ramp run over the eight codes (184 ns), about 20 s for the static run
and seven pattern runs of about 10.5 s, since the smallest swing at slow lies
about 60 mV above the larger static threshold, where the search began with
5 mV trials and then 20 mV steps. The ngspice account of one pattern run
(``rusage all``) gave 1240 accepted time points, 5432 iterations and 849
equations, with 12.8 of its 14.0 s spent loading the device models, so a run
costs in proportion to the time it simulates. Each change below left every
figure within the 5 mV resolution of the swing search.

- Attempt 1, fewer codes and a swing search that starts near the edge. The
  ramp runs read the default code and its two neighbours (93 ns), then one
  more code at a time while a neighbour of the best code read is better.
  s_rise falls monotonically with the code (2 to 6 mV a code in the ramp
  readings) and the margin is the smaller of two concave functions of
  s_rise, so this ends on the code that ``best_code`` picks from all eight.
  On four tt and two slow samples the code (100), the ramp reading of code
  100 (within 0.1 mV) and the static thresholds (within 0.4 mV) were those
  of the eight-code run. The swing search tries 10 and 15 mV above the
  larger static threshold, where the edge lay at tt (between them on those
  four samples), then 20 mV above the larger ramp reading, near the edge at
  slow, and walks or bisects from there to 5 mV. In the clean-clone CI run
  of commit 23d0126 on 25 December 2026 (``.ci/run``, schematic with the
  trim array extracted, verdict SIGNOFF OPEN) the search took 47 to 71 s a
  sample at tt and 66 to 140 s at slow, 4673 s for the 60 samples against
  9093 s before, with two pattern runs a sample at tt and 4.7 on average at
  slow, and ``make test`` took 9871 s of user CPU (2635 s wall).
- Attempt 2, the first trial set by the ramp's lag. In that run the larger
  ramp reading lay 26 to 28 mV over the larger static threshold at tt and
  38 to 42 mV at slow, and the smallest swing lay 10 to 15 mV over the
  static threshold at tt and 10 to 20 mV over the ramp reading at slow: the
  lag shows how long the decision takes at small overdrive, and at slow that
  decision runs into the next bit. Where the lag is over 33 mV the search
  now starts 15 mV over the ramp reading and skips the trials near the
  static threshold. In the clean-clone CI run of commit 39135a9 on
  25 December 2026 (verdict SIGNOFF OPEN) every figure was that of the run
  of 23d0126, the slow samples took two pattern runs each (60 against 140),
  and the search took 53 to 93 s a sample at tt and 54 to 98 s at slow,
  4180 s for the 60 samples. The tt samples did the same work as in the run
  before and took 2102 s against 1768 s, so the machine ran about 19% slower
  during this run; ``make test`` took 9879 s of user CPU (2699 s wall).
  A third clean-clone CI run, of commit d5908de (the same search, with the
  runs of their own sharing one helper and the ngspice check widened back
  to every line either earlier check caught), gave every figure of the run
  of 39135a9, 4263 s for the trim and 10744 s of user CPU for ``make test``
  (2867 s wall).

In both runs three slow samples climbed past the default code (two to 101
and one to 110), where the ramp reading of s_rise at code 100 was at or
above that of s_fall. Hysteresis is 86.5 to 108.4 mV at tt and 103.1 to
127.1 mV at slow, and the smallest swing 112.8 to 130.9 mV at tt and 176.4
to 192.1 mV at slow, where 28 of 30 samples are over 180 mV (27 in the run
of 39425e8; the samples nearest the limit moved within the 5 mV
resolution).

The 6000 s budget is still not met. One ``signoff sim`` run of each bench
on this machine, some of them beside others, gave the rest of the CPU time:
the sequence bench 1103 s at tt and 1094 s at slow (four corners in CI), the
lane 259 s at tt (four corners), the lane at 1 Gb/s 122 s, the idle bench
132 s at fast (run twice, once for the planted fault), the crossing bench
203 s, the autozero bench 44 s and the bias bench 29 s at tt (four corners
each). The sequence bench and the 60 trim samples take about 8600 s of the
9879 s. The budget was met at 4830 s on the machine of design note 22, which
ran equal work in about 1/1.75 of the CPU time. On a 2-core machine the same
work takes about 5000 s of wall time, inside CI's two hours. The row
``ci_cpu_time`` in the pending list holds the miss.

The clean-clone CI run of commit cc22b17 (a change of the trim array's
layout only, the same benches and sample counts) took 5839 s of user CPU for
``make test`` (1565 s wall), with 2639 s for the 60 trim samples (34 to 73 s
a sample at tt, 36 to 71 s at slow); two slow samples climbed past the
default code, one to 101 and one to 110. That is under the 6000 s, but the
same work took 9635 to 10744 s in the four clean-clone runs before it, so
whether the budget holds depends on the machine, and the row stays in the
pending list.

28. Metal1 beside the trim array's VDD rail
===========================================

Rule M1.e of the kit asks for 0.22 um between Metal1 lines where one of
them is wider than 0.3 um and they run side by side for more than 1.0 um.
The kit's KLayout deck, which ``signoff run`` runs, checks it as Metal1
against its own parts wider than 0.3 um, and in that form it reports no
space between two lines that are both wider than 0.3 um: on a test of two
such boxes 0.21 um apart, KLayout's separation check of that form found
nothing and its space check found the pair.

In the trim array the TB route of each column (Metal1 0.34 um tall) runs
under the 0.5 um VDD rail for more than 1 um. Its centre (``GATE_BUS_Y`` in
``layout/receiver_core.py``) is at 2.66 um, which puts its top 0.22 um below
the rail. A KLayout space check in a script kept outside the project (Metal1
merged, spaces under 0.22 um over a projection of more than 1.0 um, beside a
line wider than 0.3 um), run once on this drawing, found no pair in any of
the three drawn cells, and the same check on Metal2 to Metal5 at 0.24 um
found none either. On its extracted layout the trim array gives a step of
2.749 fF, a DNL of 0.027 steps and a load spread of 3.4e-6 fF (``make
layout`` of commit cc22b17, which put the route at 2.66 um). The lane
benches, which simulate the extracted trim array, gave figures within 2 ps
and 0.8 mV of those of the run of commit 39135a9 in the clean-clone CI run
of cc22b17, and the README's table comes from that run. No check in CI
covers M1.e between two wide lines.
