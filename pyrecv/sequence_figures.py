# ----------------------------------------------------------------------------
# sequence_figures.py  --  errors, wake time and refresh glitch of a run
# ----------------------------------------------------------------------------
import sys

import numpy as np

from pyrecv.lane import error_flags
from pyrecv.waves import MeasureError, crossings, emit, file_main, load_wrdata, measure_each

VECTORS = ["in", "out", "reset", "refresh", "vdd", "a", "ready"]
UI = 2e-9
FIRST_SLOT = 1e-9
WAKE_BITS = 20
LAUNCH = 9e-9
# READY rises on the edge where the sequencer drops RESET, which may reach the
# receiver later than READY is seen
READY_LEAD = 5e-9
REFRESH_WINDOW = 3e-9
RESET_WATCH = 20e-9


def enabled_windows(time, reset, vdd):
    """(start, end) of every span with RESET low, starting at its fall.

    Only a fall that follows a rise is a wake: at power-up the RESET node can
    start part-way up and fall before the sequencer first raises it.
    """
    falls, _ = crossings(time, reset, vdd / 2, -1)
    rises, _ = crossings(time, reset, vdd / 2, 1)
    if len(rises):
        falls = falls[falls > rises[0]]
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        windows.append((fall, later[0] if len(later) else time[-1]))
    if not windows:
        raise MeasureError("RESET never falls")
    return windows


def slot_starts(window, delay):
    """Bit slot starts inside a window, on the bit clock grid plus delay."""
    start, end = window
    first = FIRST_SLOT + UI * np.ceil((start - FIRST_SLOT - delay) / UI) + delay
    count = int(np.floor((end - first) / UI)) - 1
    return first + UI * np.arange(max(count, 0))


def first_launch(time, ready, vdd, window, starts):
    """Index of the first bit slot the sender can launch after READY rises.

    A registered sender samples READY at the clock edge after READY rises and
    launches its first bit there, about one 10 ns cycle later.
    """
    rises, _ = crossings(time, ready, vdd / 2, 1)
    rises = rises[(rises >= window[0] - READY_LEAD) & (rises < window[1])]
    if len(rises) == 0:
        raise MeasureError(f"READY does not rise after the wake at {window[0] * 1e9:.1f} ns")
    later = np.nonzero(starts >= rises[0] + LAUNCH)[0]
    if len(later) == 0:
        raise MeasureError(f"no bit slot after READY rises at {rises[0] * 1e9:.1f} ns")
    return int(later[0])


def stimulus_delay(time, vin, vdd):
    """Mean offset of the IN edges from the bit clock grid."""
    edges, _ = crossings(time, vin, vdd / 2)
    if len(edges) == 0:
        raise MeasureError("IN never switches")
    offsets = np.mod(edges - FIRST_SLOT, UI)
    offsets = np.where(offsets > UI / 2, offsets - UI, offsets)
    return float(np.mean(offsets))


def figures(path):
    """Print every figure that can be measured, the error count first."""
    waves = load_wrdata(path, VECTORS)
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    delay = stimulus_delay(time, waves["in"], vdd)
    windows = []
    errors = 0
    for window in enabled_windows(time, waves["reset"], vdd):
        starts = slot_starts(window, delay)
        if len(starts) < WAKE_BITS:
            raise MeasureError(f"enabled window at {window[0] * 1e9:.1f} ns is shorter than the wake burst")
        bits = [int(level > vdd / 2) for level in np.interp(starts + UI / 2, time, waves["in"])]
        flags = error_flags(time, waves["out"], vdd, starts, bits, UI, previous=0)
        errors += int(sum(flags))
        windows.append((window, starts, flags))
    emit("errors", errors)

    def first_bit():
        first_bits = []
        for window, starts, flags in windows:
            launched = first_launch(time, waves["ready"], vdd, window, starts)
            wake = range(launched, min(launched + WAKE_BITS, len(flags)))
            last_error = max([index for index in wake if flags[index]], default=launched - 1)
            if last_error + 1 >= len(starts):
                raise MeasureError(f"no correct bit after the wake at {window[0] * 1e9:.1f} ns")
            first_bits.append(starts[last_error + 1] + 0.75 * UI - window[0])
        emit("first_bit_ns", max(first_bits), 1e9)

    in_rises, _ = crossings(time, waves["in"], vdd / 2, 1)
    inside = np.zeros(len(in_rises), dtype=bool)
    for (start, end), _, _ in windows:
        inside |= (in_rises > start) & (in_rises < end)
    in_rises = in_rises[inside]

    def reset_out():
        after = []
        for fall in [window[0] for window, _, _ in windows]:
            later = in_rises[in_rises > fall]
            end = min(fall + RESET_WATCH, later[0] if len(later) else time[-1])
            after.append(float(np.max(waves["out"][(time >= fall) & (time <= end)])))
        emit("reset_out_mv", max(after), 1e3)

    def spread():
        emit("a_spread_mv", float(np.ptp(np.interp(in_rises, time, waves["a"]))), 1e3)

    def glitch():
        # At power-up REFRESH can start just under VDD/2 and rise through it
        # before the sequencer first raises RESET, which is not a refresh.
        wakes, _ = crossings(time, waves["reset"], vdd / 2, 1)
        if len(wakes) == 0:
            raise MeasureError("RESET never rises")
        rises, _ = crossings(time, waves["refresh"], vdd / 2, 1)
        rises = rises[rises > wakes[0]]
        if len(rises) == 0:
            raise MeasureError("no refresh in the run")
        excursions = []
        for rise in rises:
            mask = (time >= rise) & (time <= rise + REFRESH_WINDOW)
            held_high = np.interp(rise - 0.5e-9, time, waves["out"]) > vdd / 2
            segment = waves["out"][mask]
            excursions.append(float(np.max(vdd - segment)) if held_high else float(np.max(segment)))
        emit("glitch_mv", max(excursions), 1e3)
        emit("refreshes", len(rises))

    return measure_each("sequence_figures", [("first_bit_ns", first_bit), ("reset_out_mv", reset_out),
                       ("a_spread_mv", spread), ("glitch_mv", glitch)])


def main(argv=None):
    return file_main("sequence_figures", "sequence.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
