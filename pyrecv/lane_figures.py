# ----------------------------------------------------------------------------
# lane_figures.py  --  figures of the lane and lane_1g benches
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from pyrecv.lane import (bit_starts, count_errors, coupling_ratios, edge_delays, energy_per_bit,
                         prbs7, restore_times, worst)
from pyrecv.waves import MeasureError, crossings, emit, load_wrdata, measure_each

VECTORS = ["in", "out", "rx", "a", "b", "c", "p1s", "p2s", "hold1", "vdd", "vddi", "ivdd", "ivddi",
           "driver", "pulse_gen", "charge_pump", "trim_array", "first_stage"]
ERROR_VECTORS = ["in", "out", "vdd"]
BLOCKS = VECTORS[-5:]


def figures(path, bits, start, ui, full):
    """Print every figure that can be measured; return the names of the rest.

    The error count must always be measured. A lane that loses edges has no
    delay or restore time, so those figures are left out, and their rows fail
    as not measured.
    """
    waves = load_wrdata(path, VECTORS if full else ERROR_VECTORS)
    time = waves["time"]
    vdd = float(waves["vdd"].max())
    if vdd < 0.9:
        raise MeasureError(f"supply in the file is {vdd:.3f} V, not a lane supply")
    starts = bit_starts(time, waves["in"], vdd, start, ui, len(bits))
    emit("errors", count_errors(time, waves["out"], vdd, starts, bits, ui))
    if not full:
        return []

    def delay():
        delays = edge_delays(time, waves["in"], waves["out"], vdd, 0.75 * ui)
        emit("delay_ps", worst([value for _, _, value in delays], "IN-to-OUT delay"), 1e12)

    def restore():
        restores = restore_times(time, waves["in"], waves["p1s"], waves["p2s"], vdd, 2 * ui)
        emit("restore_ps", worst(restores, "restore time"), 1e12)

    def energy():
        supplies = [(waves["vdd"], waves["ivdd"]), (waves["vddi"], waves["ivddi"])]
        emit("energy_fj", energy_per_bit(time, supplies, start, start + len(bits) * ui, len(bits)), 1e15)
        for block in BLOCKS:
            parts = [(waves["vdd"], waves[block])]
            if block == "driver":
                parts.append((waves["vddi"], waves["ivddi"]))
            emit(f"energy_{block}_fj", energy_per_bit(time, parts, start, start + len(bits) * ui, len(bits)), 1e15)

    def coupling():
        k_a, k_c = coupling_ratios(time, waves["in"], waves["rx"], waves["a"], waves["c"], vdd)
        emit("k_a", k_a)
        emit("k_c", k_c)

    def spread():
        rises, _ = crossings(time, waves["in"], vdd / 2, 1)
        emit("a_spread_mv", float(np.ptp(np.interp(rises, time, waves["a"]))), 1e3)

    def release():
        releases, _ = crossings(time, waves["hold1"], vdd / 2, -1)
        if len(releases) == 0:
            raise MeasureError("HOLD1 never falls")
        emit("b_release_mv", float(np.max(np.interp(releases, time, waves["b"]))), 1e3)

    return measure_each("lane_figures", [("delay_ps", delay), ("restore_ps", restore), ("energy_fj", energy), ("k", coupling),
                       ("a_spread_mv", spread), ("b_release_mv", release)])


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane bench figures")
    parser.add_argument("--file", default=None, help="wrdata file (default $SIGNOFF_DIR/lane.txt)")
    parser.add_argument("--bits", type=int, default=200)
    parser.add_argument("--ui", type=float, default=2e-9)
    parser.add_argument("--start", type=float, default=55e-9)
    parser.add_argument("--errors-only", action="store_true")
    parser.add_argument("--wave", default="lane.txt", help="wrdata file name in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = args.file
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("lane_figures: no --file and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(os.environ["SIGNOFF_DIR"], args.wave)
    try:
        figures(path, prbs7(args.bits), args.start, args.ui, not args.errors_only)
    except MeasureError as error:
        print(f"lane_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
