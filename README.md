# pyrecv

pyrecv is a hard macro for one lane of a low-swing on-chip bus in IHP SG13G2.
An NMOS-NMOS source-follower driver swings a 2 mm wire between VSS and VDDI
(0.25 to 0.35 V), and a series-capacitor charge-pump receiver restores the
signal to VDD logic at 500 Mb/s. After every decision a self-timed pulse
precharges the gate net that makes the next decision by shorting it to the
first stage's output (an autozero) and then kicks it a fixed step away from its
own trip point. A SystemVerilog sequencer wakes the lane, refreshes the gate
nets while the bus idles and steps them further from their trip points (IDLE)
to cut the idle current.

## Block diagram

```
 IN ──▶ driver ── TX ═══ 2 mm wire (bench model) ═══ RX ─┬─ C_CL + trim_array ─ A ─┐
 RESET ─▶ (TX low)                                       └─ C_CH ─────────────── C ─┤
                                                                                    ▼
                          PHI1, ZA, HOLD1, HOLD2 ──▶ charge_pump, first_stage ──▶ OUT
                                     pulse_gen ◀──────────────────────────────── OUT
 sequencer ── RESET, REFRESH, IDLE ──▶ pulse_gen, charge_pump      TRIM[2:0] ─▶ trim_array
```

## Results

The figures below come from `signoff run signoff/pyrecv.toml` on 2026-12-23,
on schematics with estimated wiring (no block is drawn or extracted yet).
Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V,
85 C). A row marked unmet is listed in `signoff/pending` with its reason.

| Row | Limit | tt | slow | fast | Status |
|-----|-------|----|------|------|--------|
| Errors, 200 bits at 500 Mb/s (lane) | 0 | 0 | 0 | 0 | met on the schematic, extraction not done |
| IN-to-OUT delay (lane) | 450 ps | 468 ps | 967 ps | 297 ps | unmet |
| Input edge to end of restore pulse (lane) | 1.2 ns | 1.11 ns | 1.81 ns | 0.83 ns | unmet at slow |
| Lane energy (lane) | 200 fJ/bit | 354 fJ/bit | | | unmet |
| Errors, whole sequence with sequencer (sequence) | 0 | 0 | 2 | 0 | met at tt (function_typical), unmet at slow |
| First correct bit after RESET (sequence) | 15 ns | 10.7 ns | 10.4 ns | 10.8 ns | met |
| OUT excursion during refresh (sequence) | 100 mV | 15 mV | 12 mV | 19 mV | met |
| Drift of A over 5 us idle (idle) | 50 mV | | | 113 mV | unmet |
| Hysteresis after trim, 30 samples (trim) | 60 mV min | 74 mV worst | 79 mV worst | | met |
| Smallest swing after trim, 30 samples (trim) | 180 mV | 250 mV worst | 272 mV worst | | unmet |
| Model delay error (model) | 15 % | | | | not built |
| Sequencer bench, slack and route | | | | | not built |
| Errors at 1 Gb/s, stretch (lane_1g) | 0 | 90 | | | unmet, stretch |
| Idle current, stretch (idle) | 500 nA | | | 59.7 uA | unmet, stretch |


Figure 1 shows two bits of the 200-bit pattern at tt: IN and OUT, the gate
net A and the first-stage node B, and the precharge pulses PHI1 (after a rise)
and ZA (after a fall). It was drawn by `doc/plot_lane.py` (which needs
matplotlib) from the lane bench of the same `signoff run`, schematic.

![Lane at tt](doc/lane_tt.png)

## Use

The project needs the `signoff` command, the IHP SG13G2 PDK under `PDK_ROOT`,
ngspice 45 with its Icarus co-simulation library (ivlng) and Icarus Verilog 13.
Python 3.11 needs numpy and pytest (`requirements.txt`). The measurement and
trim code use numpy alone, so scipy is not installed.

| Command | What it does |
|---------|--------------|
| `python3 -m pip install -r requirements.txt && make all` | sets up: Python packages, and the sequencer scenarios compiled for Icarus |
| `make typ` | runs the whole lane at typical on the 200-bit pattern and prints its figures |
| `make test` | the tests that CI runs: the unit tests of the measurement code, then `signoff run signoff/pyrecv.toml` |

CI (`.ci/run`) took 1574 s on 8 cores in a clean clone, against an aim of 30
minutes. The trim bench, at 130 to 210 s of CPU per mismatch sample against a
budget of 30 s, takes most of it.

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`,
which CI prints. `make corners`, `make sequence`, `make idle` and `make trim`
run single benches while designing. `make long` runs the long sequence
(9 us idles, 15 us of constant data, requests around the idle timeout) at fast.
It takes over 40 minutes of CPU, so it runs outside CI, and its results are
kept in the design review.

## Layout of the project

| Folder | Contents |
|--------|----------|
| `cells/` | one subcircuit a block: `driver`, `charge_pump`, `trim_array`, `first_stage`, `pulse_gen`, and `receiver` (the level above the four core blocks) |
| `rtl/` | `sequencer.sv` |
| `benches/` | ngspice decks, the wire model, the stimulus files and the sequencer scenario for d_cosim |
| `pyrecv/` | measurement code of the benches and the trim search |
| `tests/` | unit tests, and `faults/` with the planted test bugs |
| `signoff/` | `pyrecv.toml`, the locked `pyrecv.limits.toml` and `pending` |
| `doc/` | `design_review.rst` and `design_notes.rst` |

The sender must hold IN low from before RESET falls until the first clock edge
after it, and drive the lane only in cycles in which it sampled READY high.
