# ----------------------------------------------------------------------------
# test_bias_figures.py  --  known-answer tests of the bias figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from pyrecv import bias_figures
from pyrecv.bias_figures import VECTORS, idle_figures, last_exit, start_time
from pyrecv.waves import MeasureError

VDD = 1.2
STEP = 0.5e-9
END = 4500e-9
RAMP_START = 5e-9
IDLE_RISE = 200e-9
IDLE_FALL = 4200e-9
UNIT = 5e-6
VBN = 0.42
VBP = 0.55


def settle(time, start, delay, value, initial=0.0):
    """Step from initial to value at start + delay."""
    return np.where(time >= start + delay, value, initial)


def bench_waves(start_n=20e-9, start_p=20e-9, idle_dip=0.0, dip_on="iunitn",
                recover=0.0, ibias=1.5e-6, ibias_idle=None, ripple=0.0):
    """Waveforms shaped as benches/bias.sp writes them."""
    time = np.arange(0.0, END + STEP / 2, STEP)
    vdd = np.clip((time - RAMP_START) / 1e-9, 0.0, 1.0) * VDD
    idle = np.where((time > IDLE_RISE) & (time < IDLE_FALL), VDD, 0.0)
    waves = {
        "time": time,
        "vdd": vdd,
        "idle": idle,
        "vbn": settle(time, RAMP_START, start_n, VBN),
        "vbp": VDD - settle(time, RAMP_START, start_p, VDD - VBP),
        "ibias": np.full_like(time, ibias),
        "iunitn": settle(time, RAMP_START, start_n, UNIT),
        "iunitp": settle(time, RAMP_START, start_p, UNIT),
    }
    if ibias_idle is not None:
        waves["ibias"] = np.where(idle > 0, ibias_idle, ibias)
    if idle_dip:
        # dip at the middle of IDLE, and a slow return after it when asked
        middle = (time > 2000e-9) & (time < 2100e-9)
        waves[dip_on] = np.where(middle, waves[dip_on] * (1 - idle_dip), waves[dip_on])
        if recover:
            late = (time >= IDLE_FALL) & (time < IDLE_FALL + recover)
            waves[dip_on] = np.where(late, waves[dip_on] * (1 - idle_dip), waves[dip_on])
    if ripple:
        toggling = (time >= 4400e-9) & (time <= 4500e-9)
        square = np.where(np.floor(time / 2e-9) % 2 == 0, ripple / 2, -ripple / 2)
        waves["vbn"] = np.where(toggling, waves["vbn"] + square, waves["vbn"])
    return waves


def write_wrdata(path, waves):
    time = waves["time"]
    data = np.column_stack([part for name in VECTORS for part in (time, waves[name])])
    np.savetxt(path, data)


def run_post(tmp_path, capsys, waves):
    path = tmp_path / "bias.txt"
    write_wrdata(path, waves)
    assert bias_figures.main(["--file", str(path)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


# ---------------------------------------------------------------------------
# Settling band
# ---------------------------------------------------------------------------
def test_last_exit_interpolates_the_re_entry():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.9, 1.0, 1.0])
    # deviation 0.1 at t = 1 and 0 at t = 2, so the band is entered at 1.5
    assert last_exit(time, value, 1.0, 0.0, 3.0) == pytest.approx(1.5)


def test_last_exit_counts_a_late_excursion():
    time = np.linspace(0.0, 10.0, 101)
    value = np.where((time > 6.0) & (time < 7.0), 1.2, 1.0)
    assert last_exit(time, value, 1.0, 0.0, 10.0) == pytest.approx(7.0, abs=0.11)


def test_last_exit_still_outside_at_the_end_fails():
    time = np.linspace(0.0, 10.0, 101)
    with pytest.raises(MeasureError):
        last_exit(time, np.full_like(time, 2.0), 1.0, 0.0, 10.0)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
def test_start_is_the_later_line_in_either_order():
    for start_n, start_p in ((12e-9, 30e-9), (30e-9, 12e-9)):
        waves = bench_waves(start_n=start_n, start_p=start_p)
        # VDD reaches 90% 0.9 ns into the ramp
        assert start_time(waves, VDD) == pytest.approx(30e-9 - 0.9e-9, abs=STEP)


def test_start_is_not_a_constant():
    fast = start_time(bench_waves(start_n=8e-9, start_p=8e-9), VDD)
    slow = start_time(bench_waves(start_n=16e-9, start_p=16e-9), VDD)
    assert fast == pytest.approx(7.1e-9, abs=STEP)
    assert slow == pytest.approx(15.1e-9, abs=STEP)


def test_start_counts_an_overshoot_that_returns_late():
    waves = bench_waves(start_n=10e-9, start_p=10e-9)
    time = waves["time"]
    waves["iunitp"] = np.where((time > 20e-9) & (time < 60e-9), 1.2 * UNIT, waves["iunitp"])
    assert start_time(waves, VDD) == pytest.approx(60e-9 - 5.9e-9, abs=STEP)


# ---------------------------------------------------------------------------
# IDLE
# ---------------------------------------------------------------------------
def test_idle_shift_takes_the_worst_vector_in_either_order():
    for first, second in (("iunitn", "iunitp"), ("iunitp", "iunitn")):
        waves = bench_waves(idle_dip=0.03, dip_on=first)
        time = waves["time"]
        waves[second] = np.where((time > 3000e-9) & (time < 3100e-9),
                                 waves[second] * 1.08, waves[second])
        shift, wake = idle_figures(waves, VDD)
        assert shift == pytest.approx(8.0, abs=1e-6)
        assert wake == 0.0


def test_idle_shift_reads_vbp_from_vdd():
    waves = bench_waves()
    time = waves["time"]
    # VBP 13 mV lower is 2% more gate drive on 0.65 V
    waves["vbp"] = np.where((time > 1000e-9) & (time < 1100e-9), VBP - 0.013, waves["vbp"])
    shift, _ = idle_figures(waves, VDD)
    assert shift == pytest.approx(2.0, abs=1e-6)


def test_idle_shift_ignores_the_start_up():
    # a large start-up transient lies outside the IDLE window
    waves = bench_waves(start_n=150e-9)
    shift, _ = idle_figures(waves, VDD)
    assert shift == pytest.approx(0.0, abs=1e-9)


def test_wake_measures_from_the_fall_of_idle():
    waves = bench_waves(idle_dip=0.10, recover=40e-9)
    shift, wake = idle_figures(waves, VDD)
    assert shift == pytest.approx(10.0, abs=1e-6)
    assert wake == pytest.approx(40e-9, abs=STEP)


# ---------------------------------------------------------------------------
# Bench entry point
# ---------------------------------------------------------------------------
def test_entry_point_prints_every_figure(tmp_path, capsys):
    waves = bench_waves(start_n=14e-9, start_p=22e-9, ibias=1.5e-6, ibias_idle=0.75e-6, ripple=6e-3)
    printed = run_post(tmp_path, capsys, waves)
    assert printed["start_ns"] == pytest.approx(21.1, abs=0.5)
    assert printed["idle_shift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert printed["wake_ns"] == 0.0
    assert printed["current_ua"] == pytest.approx(1.5, rel=1e-6)
    assert printed["current_idle_ua"] == pytest.approx(0.75, rel=1e-6)
    assert printed["i_unit_ua"] == pytest.approx(5.0, rel=1e-6)
    assert printed["ripple_vbn_mv"] == pytest.approx(6.0, rel=1e-6)
    assert printed["ripple_vbp_mv"] == pytest.approx(0.0, abs=1e-9)


def test_unit_currents_are_kept_apart(tmp_path, capsys):
    waves = bench_waves()
    waves["iunitp"] = waves["iunitp"] * 0.8
    printed = run_post(tmp_path, capsys, waves)
    assert printed["i_unit_n_ua"] == pytest.approx(5.0, rel=1e-6)
    assert printed["i_unit_p_ua"] == pytest.approx(4.0, rel=1e-6)
    assert printed["i_unit_ua"] == pytest.approx(4.5, rel=1e-6)


def test_missing_idle_pulse_fails(tmp_path, capsys):
    waves = bench_waves()
    waves["idle"] = np.zeros_like(waves["time"])
    path = tmp_path / "bias.txt"
    write_wrdata(path, waves)
    assert bias_figures.main(["--file", str(path)]) == 1
    assert "IDLE" in capsys.readouterr().err


def test_missing_file_exits_nonzero(tmp_path, capsys):
    assert bias_figures.main(["--file", str(tmp_path / "none.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_exits_nonzero(tmp_path, capsys):
    path = tmp_path / "bias.txt"
    path.write_text("0 0 0 0\n1 nonsense 2 3\n")
    assert bias_figures.main(["--file", str(path)]) == 1
    assert capsys.readouterr().err
