# ----------------------------------------------------------------------------
# idle_figures.py  --  drift of net A and idle current
# ----------------------------------------------------------------------------
import sys

import numpy as np

from pyrecv.waves import MeasureError, crossings, emit, file_main, load_wrdata

VECTORS = ["a", "out", "idle", "vdd", "vddi", "ivdd", "ivddi"]

# Idle windows of benches/idle.sp: (name, start, end, IDLE level, OUT level)
WINDOWS = [
    ("low_idle_low", 50e-9, 5050e-9, 0, 0),
    ("low_idle_high", 5050e-9, 10050e-9, 1, 0),
    ("high_idle_low", 10100e-9, 15100e-9, 0, 1),
    ("high_idle_high", 15100e-9, 20100e-9, 1, 1),
]
SETTLE = 100e-9
LOOK_PAST = 40e-9
CURRENT_SPAN = 1e-6


def window_figures(waves, start, end):
    """Drift of A over the window after SETTLE, and the mean supply current
    over its last CURRENT_SPAN."""
    time = waves["time"]
    begin = start + SETTLE
    if time[0] > begin or time[-1] < end:
        raise MeasureError("idle window lies outside the simulation")
    drift = np.interp(end, time, waves["a"]) - np.interp(begin, time, waves["a"])
    mask = (time >= end - CURRENT_SPAN) & (time <= end)
    if np.count_nonzero(mask) < 10:
        raise MeasureError("too few samples for the idle current")
    current = np.mean(waves["ivdd"][mask] + waves["ivddi"][mask])
    return drift, current


def figures(path):
    waves = load_wrdata(path, VECTORS)
    time = waves["time"]
    vdd = float(waves["vdd"].max())
    drifts = []
    currents = []
    flips = 0
    for _, start, end, idle_level, out_level in WINDOWS:
        drift, current = window_figures(waves, start, end)
        drifts.append(abs(drift))
        if idle_level:
            currents.append(current)
        edges, _ = crossings(time, waves["out"], vdd / 2)
        flips += int(np.count_nonzero((edges > start + SETTLE) & (edges < end + LOOK_PAST)))
        level = np.interp(end - 1e-9, time, waves["out"]) > vdd / 2
        if level != bool(out_level):
            flips += 1
    emit("a_drift_mv", max(drifts), 1e3)
    emit("current_na", max(currents), 1e9)
    emit("out_flips", flips)


def main(argv=None):
    return file_main("idle_figures", "idle.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
