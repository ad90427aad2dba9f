=====================
pyrecv design review
=====================

1. Scope
========

The plan of the lane was read by reviewers who had only the specification and
the plan, and who worked concrete failing cases through it by hand. The first
plan precharged net A from a replica bias and held net C with OUT-driven
followers. Its findings led to the self-referenced precharge of the present
design. A second reading covered the revised plan, and a third covered the
sequencer and the wake path. This document keeps the result. The column
*Result* gives what the covering run shows on the present schematic, with the
run named; a finding whose run misses stays here as a miss.

2. Findings on the first plan
=============================

The table lists the findings on the first plan with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - O1, L5, B2
     - Each PHI2 pulse took charge from a weak reference, so the rise level of
       A sagged over random data and OUT stuck low.
     - fatal
     - No reference. A is autozeroed by shorting it to B.
     - lane bench, ``lane.a_spread_mv`` (V(A) at every rising IN edge of the
       PRBS, spread 20 mV or less) at slow and fast. The 2 us of 1010 is not
       run.
     - Miss. 18 mV at tt, 42 mV at slow, 21 mV at slow_hot, 14 mV at fast
       (CI run of 25 December 2026, commit cc22b17, first-cut core).
   * - L1, B1, O4
     - At slow a stack of two replica gate-source voltages left A too low for
       a 0.25 V wire step, so s_rise was about 390 mV.
     - fatal
     - The rise trip point is the first stage's own.
     - lane bench at slow (``lane.errors``), trim bench at slow
       (``trim.hysteresis_mv``, ``trim.min_swing_mv``)
     - Met for errors: 0 at every corner. Trim at slow over 30 samples:
       hysteresis 103.2 mV or more (met), smallest swing 176.4 to 192.2 mV,
       28 samples over 180 mV (miss) (CI run of 25 December 2026, commit cc22b17).
   * - O2, L3
     - A follower raised C during runs of ones and idle, and refresh did not
       touch C, so the first 0 after idle was lost.
     - fatal
     - C is autozeroed against the keeper in PHI1 and by REFRESH with OUT
       high, and held at VSS by MNC while OUT is low.
     - sequence bench (idles of 0.5, 4 and 5 us in the high state,
       ``sequence.errors``) at every corner
     - Met: 0 errors at every corner (CI run of 25 December 2026, commit cc22b17, first-cut core).
   * - O3
     - A follower precharge ended at a different level after RESET than after
       a data pulse.
     - serious
     - The autozero settles to an equilibrium. RESET holds MNZ on and its
       release kicks A once.
     - sequence bench, ``sequence.a_spread_mv`` (V(A) at every rising IN
       edge, after RESET, refresh and data falls), 20 mV or less
     - Miss. 22 mV at tt, 52 mV at slow, 26 mV at slow_hot, 23 mV at fast
       (CI run of 25 December 2026, commit cc22b17, first-cut core).
   * - L4
     - RESET could not pull A down from a high power-up state, and a reset
       with the wire high left OUT wrong.
     - serious
     - RESET forces TX low, and the autozero pulls A to V_M from either side.
     - sequence bench from A at VDD with B and OUT adverse, and with ENABLE
       dropped after a 1 (``sequence.errors``, ``sequence.first_bit_ns``)
     - Met: first correct bit 10.7, 10.4, 10.5 and 10.8 ns at tt, slow,
       slow_hot and fast, and 0 errors at every corner (CI run of 25 December 2026, commit cc22b17).
   * - L2, B3
     - A follower from VDD leaked onto A in the high state, so no size met
       both the drift and the restore limit.
     - serious
     - In the high state A lies between MN4 and MNZ with both far ends at
       VSS. In the low state MNZ's gate is below both terminals.
     - idle bench at fast, both states (``idle.a_drift_mv``)
     - Met. 28.9 mV at fast: MN4, gated by OUT, holds A at VSS in the high
       state (CI run of 25 December 2026, commit cc22b17).
   * - B4
     - The trim bench bisected every code and took about 95 s per sample.
     - serious
     - Thresholds from one slow ramp each way at the default code and its
       neighbours, further codes only while one is better, bisection only at
       the chosen code.
     - ``signoff sim`` of the trim bench for one slow sample, CPU time
       recorded (``trim.cpu_s``)
     - Miss of the 30 s budget at slow: 34 to 73 s a sample at tt and 36 to
       71 s at slow, and ``make test`` took 5839 s of CPU against 6000 s
       (both from the CI run of 25 December 2026, commit cc22b17). The four
       clean-clone runs before it took 9635 to 10744 s with the same benches
       (design note 27).
   * - B5
     - MN1 idled in moderate inversion, about 0.6 uA at fast.
     - minor
     - Idle current is cut by the data kick plus the IDLE step.
     - idle bench at fast (``idle.current_na``)
     - Miss (stretch row). 61.8 uA at fast (CI run of 24 December 2026, commit 39425e8, first-cut core).
   * - L6
     - Sampling 1.5 ns after the IN edge lands in the next bit at 1 Gb/s.
     - minor
     - OUT is sampled 0.75 bit periods after the IN edge.
     - ``tests/test_lane_measure.py`` (late edges), lane_1g bench
     - Sampling tested. lane_1g: 90 errors at tt (stretch row, schematic).

3. Findings on the revised plan
===============================

The revised plan was read once more for what the revision changed.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - At slow a minimum-length MNZ stops conducting short of V_M, and the
       same dead band stops MPC short of the C equilibrium.
     - fatal
     - Long-channel MN1 and MNZ. The C switch was later changed to an NMOS
       T-switch, because V_C at slow (about 0.40 V) lies below the threshold
       of a PMOS switch (design note 3).
     - autozero bench at slow (``autozero.residual_a_mv``,
       ``autozero.residual_c_mv``), 10 mV or less
     - Miss. A 38 to 51 mV, C 63 to 83 mV over the four corners (CI run of 25 December 2026, commit cc22b17,
       first-cut core).
   * - R2
     - RESET released the OUT force and MNZ together with B at mid-rail, so
       OUT could pulse high with the wire low.
     - serious
     - The falling edge of RESET fires the HOLD2 tail and the C_KA kick.
     - sequence bench at slow and fast, ``sequence.reset_out_mv`` (largest
       OUT in the 20 ns after each RESET fall while IN is low)
     - Met: OUT at most 0.8 mV in the 20 ns after each RESET fall at tt,
       slow, slow_hot and fast (``signoff sim`` of the sequence bench at
       each corner, the deck of the CI run).
   * - R3
     - After PHI1 only the weak keeper pulled B to VSS, so the hold could not
       be sized for both slow and fast.
     - serious
     - MNB and MPB take B to its rail in a short hold tail.
     - lane bench at slow and fast, ``lane.b_release_mv`` (B when HOLD1
       falls), and lane_1g at tt
     - Partly. B is 48 to 246 mV when HOLD1 falls (CI run of 24 December
       2026, commit 39425e8), below the B sense threshold of 0.57 to 0.76 V,
       and no bit is lost.
   * - R4
     - The autozero needs microamperes at slow, and a 100 mV kick leaves the
       fast corner idling at about 1 uA.
     - serious
     - The IDLE step moves the deciding net about 150 mV further.
     - idle bench at fast with IDLE high (``idle.current_na``)
     - Miss. 61.8 uA at fast with IDLE high (CI run of 24 December 2026,
       commit 39425e8, first-cut core).

   * - R5
     - A series limit closed from PHI2 to the next PHI2 sits in series with
       MP2 in the high state, so only I_A - I_K charges B at a fall, and OUT
       never falls where I_A is at most I_K.
     - fatal
     - The limit acts in the low state only and is bypassed from the rise of
       OUT to the next PHI2 (LIM from the pulse generator).
     - lane bench at slow and slow_hot, falling-edge delay, on the next core
     - Open. The lane still has the first cut, which has no limit. No state
       of the next core with the limit received at fast. The next core now
       receives at every corner without the limit, at 391 fJ/bit at tt
       (design note 14, attempt 10).
   * - R6
     - With a series limit the loop keeps only MN1's gm and V_M steps from the
       self-biased point, so A ends high after a data PHI2 but settles after
       RESET, and s_rise depends on history.
     - fatal
     - Series limit chosen by the study (design note 13). Every autozero ends
       with the same closed phase. The trim reads every code after a data
       fall.
     - autozero bench at every corner (``autozero.residual_a_mv``,
       ``autozero.spread_a_mv``), trim bench at tt and slow
     - Miss on the first cut (see the rows of the results table). The trim
       now primes its ramp run with a data fall, so that the code read first
       no longer sees the RESET level. In the next core a refresh no longer
       grounds A, so its PHI2 starts from A's resting level like a data PHI2,
       and KAB is set by the refresh request, so the refresh ends with the
       kick. Its autozero bench gives an A spread of 14.3 mV at tt and
       24.4 mV at slow (design notes 24 and 25).
   * - R7
     - C_KA, an IDLE step capacitor and three trim load units leave k about
       0.56, so the 0.75 line could not be met.
     - serious
     - C_IA and C_IC go, IDLE cuts the stack, k budget 0.70.
     - lane bench, ``lane.k_a`` and ``lane.k_c`` at every corner (rows
       ``coupling_a`` and ``coupling_c``)
     - Miss on the first cut: about 0.63 on A and on C at tt. The next core
       gives 0.59 to 0.65 on A and 0.66 to 0.70 on C in attempt 10 (design
       note 14), and with its drawn charge pump 0.66 and 0.68 on A and 0.73
       and 0.75 on C at tt and slow (design note 25).
   * - R8
     - At tt the kick cuts a moderate-inversion current only to a quarter,
       so the stack carries 8 to 22 uA between edges.
     - serious
     - Line of 10 uA, total 160 fJ/bit, pulse generator and switch drivers
       35 fJ/bit.
     - lane bench energy by block at tt (``lane.energy_<block>_fj``)
     - Miss on the first cut: first stage 206, pulse generator 56, charge
       pump 52, driver 41 of 355 fJ/bit (``signoff sim`` of the lane at tt,
       trim array extracted).
   * - R9
     - A bias that restarts within 10 ns after IDLE needs standing current,
       and a bias turned down wakes in 8 to 40 ns.
     - serious
     - The bias keeps running through IDLE. The sequencer waits W cycles
       (1 to 8) after IDLE falls.
     - bias bench at every corner (rows ``bias_start``, ``bias_idle``,
       ``bias_spread``), sequencer with W = 1 and 3 in Icarus
     - On the drawn and extracted bias the start is met at every corner (6.87
       to 8.48 ns), after the slow release of the boost copy and a kick set on
       the extraction (design note 21). The schematic bias starts in 9.75 to
       11.30 ns, over 10 ns at slow and slow_hot. Over 12 mismatch samples
       only 2 or 3 of 12 start within 10 ns, at most 72.1 ns (``signoff sim
       --samples 12``, design note 21, pending). The lines stay within
       0.12% through 4 us of IDLE and the unit current is 4.52 to 5.36 uA
       (``signoff sim`` runs of design note 21). The bias draws 6.6 to
       7.8 uA through IDLE, over the 500 nA of the stretch row
       ``idle_current`` on its own. The bias is not yet connected in the
       lane, so W stays 1.

4. Cases from the reading of the sequencer and wake path
========================================================

These cases were found by reading the plan and the specification. Each is
kept as a row or a run of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - S1
     - With TX_VALID held high and constant data, no refresh came, so C
       leaked to its trip point after about 10 us and OUT flipped and stuck.
     - fatal
     - The refresh timer counts cycles since the last refresh whatever
       TX_VALID does. At 400 cycles READY drops, a refresh runs and READY
       returns.
     - ``make long`` (sequence_long bench, outside CI), 15 us of constant
       zeros and of ones with TX_VALID high, row ``function_long`` at fast
     - Met at fast: 0 errors, 17 refreshes in the run (``make long`` with
       the present bit clock, run once outside CI on 23 December 2026,
       first-cut core, schematic with the trim array extracted).
   * - S2
     - REFRESH could rise at the edge where a registered sender had just
       launched a bit on READY.
     - serious
     - REFRESH rises two cycles after READY falls.
     - ``make long``, TX_VALID rising one cycle before, at and after the
       timeout, with a registered sender
     - Met at fast: 0 errors in the three trials (the same ``make long``
       run).
   * - S3
     - Waking with IN high, a RESET that falls at the driver before the
       receiver lets the wire rise while A is still held, so OUT stays low.
     - serious
     - IN must be low from before RESET falls until the next clock edge after
       it (a pin rule). The sender drives IN low while ENABLE is low.
     - sequence bench with RESET to the receiver 500 ps late, ``make long``
       with RESET to the driver 500 ps late
     - Met on the receiver-late side, 0 errors at every corner (CI run of 25 December 2026, commit cc22b17).
       The driver-late side met at fast,
       first correct bit 11.46 ns (the same ``make long`` run).
   * - S4
     - Drift was measured with IDLE low, but the lane idles with IDLE high,
       where the IDLE step on A in the high state turns MNZ on.
     - serious
     - A is stepped only while OUT is low. Drift is measured with IDLE high
       too, in both states.
     - idle bench at fast (``idle.a_drift_mv`` over all four windows,
       ``idle.out_flips``), ``make long`` with 9 us idles
     - Drift met (28.9 mV at fast). OUT flips: 0 (CI run of 25 December 2026, commit cc22b17).

5. Faults found in the first cut
================================

The first cut was read as at a design review, from its netlists and from
waveforms of the lane, sequence and autozero benches. The table lists each
fault with its repair and the run that covers it. Most repairs belong to the
next core, which is not yet in the lane (design note 14); D1 and D3 are
repaired in the first cut itself (design note 26). The results are those of
the first cut.

.. list-table::
   :header-rows: 1
   :widths: 8 34 24 20 20

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Result
   * - D1
     - At slow a data PHI1 starts C near VSS and ends 60 to 140 mV short of
       V_C, a refresh PHI1 starts near V_C and settles. C_KC was sized on the
       short level, so the first fall after a refresh in the high state takes
       2.1 to 2.4 ns.
     - A C precharge that ends at V_C from every start, and C_KC sized after
       it.
     - sequence bench at every corner (``sequence.errors``), autozero bench
       (``autozero.residual_c_mv``, ``autozero.spread_c_mv``)
     - Done in the first cut (design note 26): MNCZ clears C before a
       refresh PHI1, MN4 holds A at VSS in the high state and C_KC is 12 fF.
       The sequence bench gives 0 errors at every corner and the C spread at
       the openings is 3.4 to 15.2 mV (CI run of 24 December 2026, commit 39425e8). The next core holds C at
       VCL in the low state and precharges it from VCL in every PHI1 (design
       note 14).
   * - D2
     - At slow IN to HOLD1 fall takes 2.04 ns, longer than a bit.
     - Switch gates from the pulse generator's own drivers, budgets of the
       plan.
     - lane bench at every corner (``lane.restore_ps``)
     - Open (row ``restore`` pending).
   * - D3
     - TAIL1 and TAIL2B start 60 to 130 ps before the switches they follow
       open, so C drops 82 mV and A is lifted 38 mV.
     - Each tail from the chain of the switch it follows.
     - lane bench at slow and fast, tail start against switch opening
     - Done in the first cut for TAIL1: XTD starts it two stages after
       PHI1 falls, after P1S, and HOLD1 and TAIL1 end two stages later, so B
       is at 48 to 246 mV when HOLD1 falls (CI run of 24 December 2026, commit 39425e8). TAIL2B is
       unchanged. The next pulse generator takes each tail from its switch
       chain.
   * - D4
     - At slow A before a rise is 0.44 V after data, 0.49 V after RESET and
       0.50 V after a refresh, and MNC leaves C at 0.06 to 0.25 V during ZA.
     - MNC fast enough that C is at VSS before PHI2, the same start for every
       autozero.
     - precharge spread rows at every corner (``lane.a_spread_mv``,
       ``sequence.a_spread_mv``), trim bench
     - Open (rows ``precharge_spread_data`` and ``precharge_spread_wake``
       pending). The trim now reads every code after a data fall, which
       removed a 50 to 80 mV low reading of the first code.
   * - D5
     - At fast IDLE steps A by 94 mV and C by 88 mV, not 150, the stack idles
       at 30 to 120 uA, and B rests at 0.48 V and drives the drift.
     - The limit and a footer cut the stack in IDLE, B at its rail.
     - idle bench at fast, both states, IDLE low and high
     - Met for the drift in the first cut: MN4 now holds A at VSS in the
       high state, and A drifts 28.9 mV in the low state at fast (CI run of
       24 December 2026, commit 39425e8). The stretch row ``idle_current`` is unmet. The next first
       stage's stack idles at 5.4 uA at tt in attempt 10 (design note 14).
   * - D6
     - At slow the B sense inverter switches at B = 0.19 to 0.37 V with B
       resting at 1.065 V, which takes 440 of the 967 ps.
     - A sense stage whose threshold tracks B's resting rail at slow.
     - lane delay at slow
     - Open (row ``delay`` pending). In the next core at slow a CMOS
       inverter on B switches only within about 0.51 to 0.55 V, so B must
       swing 0.5 to 0.7 V on either edge (design note 14).
   * - D7
     - The autozero bench measured at 0.9 VDD of ZA and PHI1, 165 to 206 ps
       before the switches open, and never saw a refresh.
     - Measure where the switch gate reaches the net, add a refresh in each
       state.
     - autozero bench, ``tests/test_trim_sequence_idle.py`` (opening point
       and pulse count)
     - Done. The bench has RESET, 1-0-1-0, a refresh in each state and a
       last fall, and reads each net where its switch gate comes within
       0.1 V of it.
   * - D8
     - Trim moved s_rise by 12 mV over all codes, s_fall was 288 mV at every
       code at slow, the hysteresis figure hid it, and the fallback had a
       100 mV resolution.
     - s_rise and s_fall printed as figures, bisection to 5 mV.
     - trim bench at tt and slow, 30 samples each
     - Done for the measurement: ``trim.s_rise_mv`` and ``trim.s_fall_mv``
       are printed, read statically on 2 mV/ns ramps, every code is read
       after a data fall, and the smallest swing is bisected to 5 mV. The
       trim range is unchanged, about 4 mV of s_rise a code step.
   * - F1
     - B rested at the sense threshold when high; a fast mismatch sample lost
       93 bits; ramps overstated s_fall.
     - Refresh clears C, A held, later tail, high threshold, static trim.
     - ``make mismatch``, ``bit_errors_crossing``, trim
     - 0 errors, ten samples and crossing.
