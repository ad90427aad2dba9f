# ----------------------------------------------------------------------------
# bias_figures.py  --  start-up, IDLE and supply figures of the bias
# ----------------------------------------------------------------------------
import sys

import numpy as np

from pyrecv.waves import MeasureError, crossings, emit, file_main, load_wrdata

VECTORS = ["vdd", "idle", "vbn", "vbp", "ibias", "iunitn", "iunitp"]

# Windows of benches/bias.sp (s)
BEFORE_IDLE = (180e-9, 200e-9)
FINAL = (4300e-9, 4400e-9)
SWITCHING = (4420e-9, 4500e-9)
IDLE_CURRENT_SPAN = 1e-6
TOLERANCE = 0.05


def window_mean(time, value, window):
    mask = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"too few samples in {window[0] * 1e9:g}-{window[1] * 1e9:g} ns")
    return float(np.mean(value[mask]))


def last_exit(time, value, reference, start, end):
    """Time after which value stays within TOLERANCE of reference up to end.

    Returns start when value never leaves the band in (start, end).
    """
    if reference == 0:
        raise MeasureError("zero reference value")
    mask = (time >= start) & (time <= end)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("settling window lies outside the simulation")
    deviation = np.abs(value / reference - 1.0)
    outside = np.nonzero(mask & (deviation > TOLERANCE))[0]
    if outside.size == 0:
        return start
    index = outside[-1]
    if index + 1 >= len(time) or time[index + 1] > end:
        raise MeasureError("value is still outside the band at the end of the window")
    # interpolate the re-entry between the last sample outside and the next
    d0, d1 = deviation[index], deviation[index + 1]
    fraction = (d0 - TOLERANCE) / (d0 - d1) if d0 != d1 else 0.0
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def monitored(waves, vdd):
    """Mirror currents and line levels, each as a value whose drift matters.

    VBP is taken from VDD, because that is the gate drive of a PMOS unit.
    """
    return {
        "iunitn": waves["iunitn"],
        "iunitp": waves["iunitp"],
        "vbn": waves["vbn"],
        "vbp": vdd - waves["vbp"],
    }


def start_time(waves, vdd):
    time = waves["time"]
    ramp, _ = crossings(time, waves["vdd"], 0.9 * vdd, 1)
    if ramp.size == 0:
        raise MeasureError("VDD never reaches 90%")
    settled = []
    for name in ("iunitn", "iunitp"):
        final = window_mean(time, waves[name], BEFORE_IDLE)
        settled.append(last_exit(time, waves[name], final, ramp[0], BEFORE_IDLE[1]))
    return max(settled) - ramp[0]


def idle_edges(waves, vdd):
    time = waves["time"]
    rises, _ = crossings(time, waves["idle"], vdd / 2, 1)
    falls, _ = crossings(time, waves["idle"], vdd / 2, -1)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasureError("expected one IDLE pulse")
    return rises[0], falls[0]


def idle_figures(waves, vdd):
    """Worst shift in the IDLE window (percent) and the wake time after it."""
    time = waves["time"]
    rise, fall = idle_edges(waves, vdd)
    worst = 0.0
    wake = 0.0
    for name, value in monitored(waves, vdd).items():
        before = window_mean(time, value, BEFORE_IDLE)
        mask = (time >= rise) & (time <= fall)
        if np.count_nonzero(mask) < 2:
            raise MeasureError("IDLE window has no samples")
        shift = float(np.max(np.abs(value[mask] / before - 1.0)))
        worst = max(worst, shift)
        back = last_exit(time, value, before, fall, FINAL[1])
        wake = max(wake, back - fall)
    return 100.0 * worst, wake


def ripple(waves, name):
    time = waves["time"]
    mask = (time >= SWITCHING[0]) & (time <= SWITCHING[1])
    if np.count_nonzero(mask) < 10:
        raise MeasureError("switching window lies outside the simulation")
    return float(np.ptp(waves[name][mask]))


def figures(path):
    waves = load_wrdata(path, VECTORS)
    time = waves["time"]
    vdd = float(waves["vdd"].max())
    if vdd <= 0:
        raise MeasureError("VDD never rises")
    rise, fall = idle_edges(waves, vdd)

    emit("start_ns", start_time(waves, vdd), 1e9)
    shift, wake = idle_figures(waves, vdd)
    emit("idle_shift_pct", shift)
    emit("wake_ns", wake, 1e9)

    emit("current_ua", window_mean(time, waves["ibias"], FINAL), 1e6)
    emit("current_idle_ua", window_mean(time, waves["ibias"], (fall - IDLE_CURRENT_SPAN, fall)), 1e6)

    unit_n = window_mean(time, waves["iunitn"], FINAL)
    unit_p = window_mean(time, waves["iunitp"], FINAL)
    emit("i_unit_ua", 0.5 * (unit_n + unit_p), 1e6)
    emit("i_unit_n_ua", unit_n, 1e6)
    emit("i_unit_p_ua", unit_p, 1e6)

    emit("ripple_vbn_mv", ripple(waves, "vbn"), 1e3)
    emit("ripple_vbp_mv", ripple(waves, "vbp"), 1e3)


def main(argv=None):
    return file_main("bias_figures", "bias.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
