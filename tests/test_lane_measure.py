# ----------------------------------------------------------------------------
# test_lane_measure.py  --  known-answer tests of the lane figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from pyrecv import lane_figures
from pyrecv.lane import (bit_starts, count_errors, coupling_ratios, edge_delays, energy_per_bit,
                         prbs7, restore_times, worst)
from pyrecv.waves import MeasureError, crossings, load_wrdata

VDD = 1.2
UI = 2e-9
START = 10e-9
STEP = 5e-12


def square(time, bits, start, ui, delay=0.0, edge=50e-12):
    """Rail-to-rail data waveform with linear edges, bits delayed by delay."""
    value = np.zeros_like(time)
    level = 0.0
    last = 0
    for index, bit in enumerate(bits):
        t0 = start + index * ui + delay
        if bit != last:
            ramp = np.clip((time - t0) / edge, 0.0, 1.0)
            target = VDD if bit else 0.0
            value = np.where(time >= t0, level + (target - level) * ramp, value)
            level = target
            last = bit
    return value


def grid(count):
    return np.arange(0.0, START + (count + 1) * UI, STEP)


# ---------------------------------------------------------------------------
# PRBS
# ---------------------------------------------------------------------------
def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, 0)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
def test_crossings_interpolate_and_sign():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    times, directions = crossings(time, value, 0.25)
    assert times == pytest.approx([0.25, 2.75])
    assert list(directions) == [1, -1]
    assert crossings(time, value, 0.25, -1)[0] == pytest.approx([2.75])


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------
def test_clean_delayed_lane_has_no_errors():
    bits = prbs7(40)
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    vout = square(time, bits, START, UI, delay=0.4e-9)
    starts = bit_starts(time, vin, VDD, START, UI, len(bits))
    assert count_errors(time, vout, VDD, starts, bits, UI) == 0


def test_late_output_counts_every_edge():
    bits = [0, 1, 0, 1, 0, 1, 1, 0]
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    vout = square(time, bits, START, UI, delay=0.8 * UI)
    starts = bit_starts(time, vin, VDD, START, UI, len(bits))
    assert count_errors(time, vout, VDD, starts, bits, UI) == 6


def test_inverted_output_is_all_errors():
    bits = prbs7(30)
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    vout = VDD - square(time, bits, START, UI, delay=0.3e-9)
    starts = bit_starts(time, vin, VDD, START, UI, len(bits))
    assert count_errors(time, vout, VDD, starts, bits, UI) == len(bits)


def test_output_edges_before_the_window_are_ignored():
    bits = [0, 1, 0, 1, 1, 0]
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    vout = square(time, bits, START, UI, delay=0.3e-9)
    # OUT starts high and falls long before the first bit, as at power-up
    vout = np.where(time < 2e-9, VDD, vout)
    starts = bit_starts(time, vin, VDD, START, UI, len(bits))
    assert count_errors(time, vout, VDD, starts, bits, UI) == 0


def test_glitch_between_samples_is_one_error():
    bits = [0, 1, 1, 1, 0, 0]
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    vout = square(time, bits, START, UI, delay=0.3e-9)
    # a 200 ps drop of OUT in the middle of bit 2, away from its sample point
    middle = START + 2 * UI + 1.0e-9
    vout = np.where((time > middle) & (time < middle + 0.2e-9), 0.0, vout)
    starts = bit_starts(time, vin, VDD, START, UI, len(bits))
    assert count_errors(time, vout, VDD, starts, bits, UI) == 1


# ---------------------------------------------------------------------------
# Delay and restore
# ---------------------------------------------------------------------------
def test_worst_delay_is_the_slow_edge_in_either_order():
    bits = [0, 1, 0, 1, 0]
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    for slow_rise in (True, False):
        vout = np.zeros_like(time)
        for index, bit in enumerate(bits[1:], start=1):
            delay = (0.4e-9 if bit else 0.25e-9) if slow_rise else (0.25e-9 if bit else 0.4e-9)
            t0 = START + index * UI + delay
            target = VDD if bit else 0.0
            vout = np.where(time >= t0, target, vout)
        delays = edge_delays(time, vin, vout, VDD, 0.75 * UI)
        measured = worst([delay for _, _, delay in delays], "delay")
        assert measured == pytest.approx(0.4e-9 - 25e-12, abs=6e-12)
        rises = [delay for _, direction, delay in delays if direction == 1]
        falls = [delay for _, direction, delay in delays if direction == -1]
        assert (max(rises) > max(falls)) == slow_rise


def test_missing_output_edge_fails():
    bits = [0, 1, 0]
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    vout = np.zeros_like(time)
    delays = edge_delays(time, vin, vout, VDD, 0.75 * UI)
    with pytest.raises(MeasureError):
        worst([delay for _, _, delay in delays], "delay")


def test_restore_uses_phi1_after_rise_and_za_after_fall():
    bits = [0, 1, 0]
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    rise_edge = START + UI + 25e-12
    fall_edge = START + 2 * UI + 25e-12
    phi1 = np.where((time > rise_edge + 0.3e-9) & (time < rise_edge + 0.9e-9), VDD, 0.0)
    za = np.where((time > fall_edge + 0.3e-9) & (time < fall_edge + 1.1e-9), VDD, 0.0)
    restores = restore_times(time, vin, phi1, za, VDD, 2 * UI)
    assert restores[0] == pytest.approx(0.9e-9, abs=6e-12)
    assert restores[1] == pytest.approx(1.1e-9, abs=6e-12)
    swapped = restore_times(time, vin, za, phi1, VDD, 2 * UI)
    assert swapped[0] is None or swapped[0] != pytest.approx(0.9e-9, abs=6e-12)


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------
def test_energy_of_constant_currents():
    time = np.linspace(0, 10e-9, 1001)
    supplies = [(np.full_like(time, 1.2), np.full_like(time, 10e-6)),
                (np.full_like(time, 0.3), np.full_like(time, 20e-6))]
    energy = energy_per_bit(time, supplies, 0, 10e-9, 5)
    # (12 uW + 6 uW) x 10 ns / 5 bits = 36 fJ
    assert energy == pytest.approx(36e-15, rel=1e-6)


def test_energy_empty_window_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        energy_per_bit(time, [(time, time)], 1e-9, 1e-9, 1)


# ---------------------------------------------------------------------------
# File reading and the bench entry point
# ---------------------------------------------------------------------------
def write_wrdata(path, time, columns):
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text("0 0 0\n1 nonsense 2\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, ["in", "out"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "lane.txt"
    time = np.linspace(0, 1, 5)
    write_wrdata(path, time, [time])
    with pytest.raises(MeasureError):
        load_wrdata(path, ["in", "out"])


def test_missing_file_exits_nonzero(tmp_path, capsys):
    assert lane_figures.main(["--file", str(tmp_path / "none.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_lost_edges_still_give_the_error_count(tmp_path, capsys):
    bits = prbs7(24)
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    flat = np.zeros_like(time)
    path = tmp_path / "lane.txt"
    columns = {name: flat for name in lane_figures.VECTORS}
    columns.update({"in": vin, "vdd": np.full_like(time, VDD), "vddi": np.full_like(time, 0.3)})
    write_wrdata(path, time, [columns[name] for name in lane_figures.VECTORS])
    assert lane_figures.main(["--file", str(path), "--bits", "24", "--start", str(START)]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.strip().splitlines())
    assert float(printed["errors"]) == sum(bits)
    assert "delay_ps" not in printed and "restore_ps" not in printed
    assert "delay_ps not measured" in captured.err


def test_bench_entry_point_prints_figures(tmp_path, capsys):
    bits = prbs7(24)
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    vout = square(time, bits, START, UI, delay=0.35e-9)
    phi1 = np.zeros_like(time)
    za = np.zeros_like(time)
    for edge in crossings(time, vin, VDD / 2)[0]:
        rising = vin[np.searchsorted(time, edge + 0.1e-9)] > VDD / 2
        pulse = (time > edge + 0.4e-9) & (time < edge + 0.8e-9)
        if rising:
            phi1 = np.where(pulse, VDD, phi1)
        else:
            za = np.where(pulse, VDD, za)
    vdd = np.full_like(time, VDD)
    rx = 0.3 * vin / VDD
    columns = {name: np.zeros_like(time) for name in lane_figures.VECTORS}
    columns.update({"in": vin, "out": vout, "rx": rx, "p1s": phi1, "p2s": za, "hold1": phi1, "vdd": vdd,
                    "vddi": np.full_like(time, 0.3), "ivdd": np.full_like(time, 50e-6),
                    "ivddi": np.full_like(time, 10e-6), "a": 0.45 + 0.7 * rx,
                    "b": np.full_like(time, 0.02), "c": 0.5 + 0.75 * rx})
    # block currents of 1 to 5 uA in file order
    for index, block in enumerate(lane_figures.BLOCKS):
        columns[block] = np.full_like(time, (index + 1) * 1e-6)
    path = tmp_path / "lane.txt"
    write_wrdata(path, time, [columns[name] for name in lane_figures.VECTORS])
    assert lane_figures.main(["--file", str(path), "--bits", "24", "--start", str(START)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["errors"]) == 0
    assert float(printed["delay_ps"]) == pytest.approx(350, abs=6)
    assert float(printed["restore_ps"]) == pytest.approx(800, abs=6)
    # (60 uW + 3 uW) x 2 ns = 126 fJ per bit
    assert float(printed["energy_fj"]) == pytest.approx(126, rel=1e-3)
    # driver 1 uA from VDD plus all of VDDI: (1.2 + 3) uW x 2 ns; pulse_gen 2 uA x 1.2 V x 2 ns
    assert float(printed["energy_driver_fj"]) == pytest.approx(8.4, rel=1e-3)
    assert float(printed["energy_pulse_gen_fj"]) == pytest.approx(4.8, rel=1e-3)
    assert float(printed["energy_first_stage_fj"]) == pytest.approx(12.0, rel=1e-3)
    assert float(printed["k_a"]) == pytest.approx(0.70, abs=1e-3)
    assert float(printed["k_c"]) == pytest.approx(0.75, abs=1e-3)
    # A rests at 0.45 V with the wire low at every rising edge
    assert float(printed["a_spread_mv"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["b_release_mv"]) == pytest.approx(20, abs=1e-6)


def test_coupling_ratios_by_net_and_edge():
    bits = [0, 1, 0, 1, 0, 1, 0]
    time = grid(len(bits))
    vin = square(time, bits, START, UI)
    # RX follows IN 60 ps late with a 100 ps edge
    rx = 0.3 * square(time, bits, START, UI, delay=60e-12, edge=100e-12) / VDD
    rising = np.cumsum(np.maximum(np.diff(rx, prepend=0), 0))
    falling = np.cumsum(np.minimum(np.diff(rx, prepend=0), 0))
    # A couples 0.6 on rises and is held (0.1 here) on falls; C couples 0.72
    # on falls and is held on rises; the held edges must not count
    a = 0.6 * rising + 0.1 * falling
    c = 0.1 * rising + 0.72 * falling
    k_a, k_c = coupling_ratios(time, vin, rx, a, c, VDD)
    assert k_a == pytest.approx(0.6, abs=1e-3)
    assert k_c == pytest.approx(0.72, abs=1e-3)
    # the same nets swapped give each the other's held ratio
    assert coupling_ratios(time, vin, rx, c, a, VDD) == pytest.approx((0.1, 0.1), abs=1e-3)
    # a net that does not move gives 0, and a lane with no RX step fails
    assert coupling_ratios(time, vin, rx, np.zeros_like(time), c, VDD)[0] == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError):
        coupling_ratios(time, vin, np.zeros_like(time), a, c, VDD)
