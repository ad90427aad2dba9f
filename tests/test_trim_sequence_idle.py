# ----------------------------------------------------------------------------
# test_trim_sequence_idle.py  --  known-answer tests of the other figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from pyrecv import idle_figures, sequence_figures, trim
from pyrecv.waves import MeasureError

VDD = 1.2


def write_wrdata(path, time, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


# ---------------------------------------------------------------------------
# Trim thresholds, code choice and bisection
# ---------------------------------------------------------------------------
ALL = list(trim.CODES)


def ramp_waves(rise_by_code, s_fall, polarity=1, codes=ALL):
    """RX and OUT of a ramp run over codes with the given thresholds (None:
    never rises)."""
    time = np.arange(0, trim.ramp_stop(len(codes)), 10e-12)
    points = trim.ramp_profile(codes)
    rx = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    out = np.zeros_like(time)
    for index, code in enumerate(codes):
        begin = trim.code_start(index) + trim.RISE_DELAY
        end = begin + trim.RISE_RAMP
        if rise_by_code[code] is not None:
            out[(time > begin) & (time <= end) & (rx >= rise_by_code[code])] = VDD
    top = trim.fall_start(len(codes)) + trim.FAST_EDGE
    out[(time > top) & (rx > trim.FULL_SWING - s_fall)] = VDD
    out[(time > top) & (time < top + trim.FALL_HOLD)] = VDD
    return time, rx, out if polarity > 0 else VDD - out


@pytest.mark.parametrize("codes", [ALL, [3, 4, 5], [5, 4, 3], [2]])
@pytest.mark.parametrize("step", [0.010, -0.010])
def test_threshold_table_at_every_code_in_both_orders(step, codes):
    rises = {code: 0.110 + step * (code - 4) for code in trim.CODES}
    time, rx, out = ramp_waves(rises, 0.125, codes=codes)
    table = trim.threshold_table(time, rx, out, VDD, codes)
    assert sorted(table) == sorted(codes)
    for code in codes:
        assert table[code][0] == pytest.approx(rises[code], abs=1.5e-3)
        assert table[code][1] == pytest.approx(0.125, abs=1.5e-3)


def test_threshold_table_rejects_missing_and_inverted_edges():
    rises = {code: 0.1 for code in trim.CODES}
    rises[3] = None
    time, rx, out = ramp_waves(rises, 0.12)
    table = trim.threshold_table(time, rx, out, VDD, ALL)
    assert table[3][0] is None and table[2][0] == pytest.approx(0.1, abs=1.5e-3)
    # OUT of the wrong sense: no rise from a low start and no fall from a high one
    time, rx, out = ramp_waves({code: 0.1 for code in trim.CODES}, 0.12, polarity=-1)
    assert all(value == (None, None) for value in trim.threshold_table(time, rx, out, VDD, ALL).values())
    # a fall read at the window of another code count is no reading
    time, rx, out = ramp_waves({code: 0.1 for code in trim.CODES}, 0.12, codes=[3, 4, 5])
    assert trim.threshold_table(time, rx, out, VDD, [3, 4])[4][1] is None


@pytest.mark.parametrize("codes", [ALL, [3, 4, 5], [6]])
def test_ramp_run_steps_through_every_code_while_rx_is_low(codes):
    def pin(bit, when):
        words = trim.ramp_trim_pwl(codes, bit).split()
        times = [float(word) for word in words[0::2]]
        values = [1.0 if word == "{vdd}" else 0.0 for word in words[1::2]]
        assert set(words[1::2]) <= {"{vdd}", "0"}
        return np.interp(when, times, values)
    profile = trim.ramp_profile(codes)
    for index, code in enumerate(codes):
        middle = trim.code_start(index) + trim.RISE_DELAY + trim.RISE_RAMP / 2
        assert sum(int(round(pin(bit, middle))) << bit for bit in range(3)) == code
        change = trim.code_start(index) + 25e-12
        assert np.interp(change, [p[0] for p in profile], [p[1] for p in profile]) == 0.0


@pytest.mark.parametrize("codes", [ALL, [3, 4, 5]])
def test_every_code_is_read_after_a_full_swing_fall(codes):
    times = np.array([point[0] for point in trim.ramp_profile(codes)])
    levels = np.array([point[1] for point in trim.ramp_profile(codes)])
    assert np.all(np.diff(times) >= 0)
    for index in range(len(codes)):
        rise = trim.code_start(index) + trim.RISE_DELAY
        before = np.arange(trim.RESET_END, rise, 10e-12)
        wave = np.interp(before, times, levels)
        top = np.nonzero(wave >= trim.FULL_SWING - 1e-9)[0]
        assert len(top), f"code {index} has no full-swing level before its rise"
        gap = rise - before[top[-1]]
        assert trim.SETTLE < gap < trim.SETTLE + trim.RISE_DELAY + trim.FAST_EDGE + 1e-12
        assert np.all(wave[top[-1] + 30:] == 0.0)
    # the fall window follows the last code and ends before the run does
    assert times[-1] < trim.ramp_stop(len(codes))
    assert levels[-1] == 0.0 and times[-1] - times[-2] == pytest.approx(trim.FALL_RAMP)


def test_margin_is_the_smaller_of_both_bounds():
    # hysteresis 70 mV leaves 10 mV, largest threshold 150 mV leaves 30 mV
    assert trim.margin(0.070, 0.150) == pytest.approx(0.010)
    assert trim.margin(0.150, 0.070) == pytest.approx(0.010)
    assert trim.margin(None, 0.1) is None


def test_best_code_and_tie_break():
    table = {code: (0.05 + 0.01 * code, 0.11) for code in range(8)}
    # margins rise with s_rise until it passes s_fall: code 6 (110/110) is best
    assert trim.best_code(table) == 6
    flat = {code: (0.11, 0.11) for code in range(8)}
    assert trim.best_code(flat) == trim.DEFAULT_CODE
    with pytest.raises(MeasureError):
        trim.best_code({code: (None, 0.1) for code in range(8)})


@pytest.mark.parametrize("s_fall", [0.080, 0.095, 0.110, 0.125, 0.140, 0.175])
@pytest.mark.parametrize("step", [0.006, -0.006])
def test_code_choice_reads_neighbours_until_none_is_better(step, s_fall):
    """The search reads the default code and its neighbours, then one code
    further at a time, and ends on the code best_code picks from all eight."""
    rises = {code: 0.105 - step * (code - trim.DEFAULT_CODE) for code in trim.CODES}
    runs = []
    def ramp(codes):
        runs.append(list(codes))
        return {code: (rises[code], s_fall) for code in codes}
    code, table = trim.choose_code(ramp)
    everything = {code: (rises[code], s_fall) for code in trim.CODES}
    assert code == trim.best_code(everything)
    assert runs[0] == [trim.DEFAULT_CODE - 1, trim.DEFAULT_CODE, trim.DEFAULT_CODE + 1]
    assert all(len(run) == 1 for run in runs[1:])
    assert code - 1 in table or code == 0
    assert code + 1 in table or code == 7
    assert table[code] == everything[code]


def test_code_choice_far_from_the_default_and_without_readings():
    # s_rise under s_fall at every code: the margin grows with s_rise, and
    # the search climbs one code a run up to code 111
    rises = {code: 0.050 + 0.008 * code for code in trim.CODES}
    runs = []
    def ramp(codes):
        runs.append(list(codes))
        return {code: (rises[code], 0.110) for code in codes}
    code, table = trim.choose_code(ramp)
    assert code == 7 and runs == [[3, 4, 5], [6], [7]]
    # the same from the other side, down to code 000
    code, table = trim.choose_code(lambda codes: {code: (rises[7 - code], 0.110) for code in codes})
    assert code == 0 and sorted(table) == [0, 1, 2, 3, 4, 5]
    # the larger threshold is s_fall at every code, so all codes tie
    runs.clear()
    code, table = trim.choose_code(lambda codes: runs.append(codes) or {code: (rises[code], 0.200) for code in codes})
    assert code == trim.DEFAULT_CODE and len(runs) == 1
    # the first run gives no fall: no code has both thresholds
    with pytest.raises(MeasureError):
        trim.choose_code(lambda codes: {code: (0.1, None) for code in codes})
    # a missing s_rise at the default code moves the search to a neighbour
    code, table = trim.choose_code(
        lambda codes: {code: (None if code == trim.DEFAULT_CODE else 0.100, 0.120) for code in codes})
    assert code in (trim.DEFAULT_CODE - 1, trim.DEFAULT_CODE + 1)


def search_calls(edge, floor, guess, near=trim.NEAR_FLOOR):
    calls = []
    def passes(swing):
        calls.append(swing)
        return swing >= edge
    return trim.smallest_swing(passes, floor, guess, trim.FULL_SWING, near), calls


@pytest.mark.parametrize("edge", [0.121, 0.128, 0.137, 0.171, 0.188, 0.192, 0.206, 0.263])
@pytest.mark.parametrize("guess", [0.150, 0.190, 0.230])
def test_search_finds_the_edge_to_the_resolution(edge, guess):
    floor = 0.120
    found, calls = search_calls(edge, floor, guess)
    assert edge <= found <= edge + trim.RESOLUTION + 1e-9
    assert all(floor < swing <= trim.FULL_SWING for swing in calls)
    assert calls[0] == pytest.approx(floor + trim.NEAR_FLOOR[0])
    # a swing that passed lies above every swing that failed
    assert min(s for s in calls if s >= edge) > max([floor] + [s for s in calls if s < edge])
    assert len(calls) <= 12
    # no swing is run twice
    assert len(set(np.round(calls, 9))) == len(calls)


def test_search_ends_in_two_runs_near_the_floor_or_the_guess():
    # typical: the edge lies within 15 mV of the floor
    for edge in (0.123, 0.127, 0.133):
        found, calls = search_calls(edge, 0.120, 0.160)
        assert len(calls) == 2 and edge <= found <= edge + trim.RESOLUTION
    # slow: the search starts at the guess, and the edge lies within one
    # resolution of it on either side
    for edge, tried in ((0.187, [0.190, 0.185]), (0.193, [0.190, 0.195])):
        found, calls = search_calls(edge, 0.130, 0.190, near=())
        assert calls == pytest.approx(tried) and edge <= found <= edge + trim.RESOLUTION
    # with the trials near the floor, a guess under them steps on from them
    found, calls = search_calls(0.149, 0.120, 0.050)
    assert calls[:3] == pytest.approx([0.130, 0.135, 0.140]) and 0.149 <= found <= 0.154 + 1e-9
    # without them, a guess under the floor starts one resolution above it
    found, calls = search_calls(0.131, 0.120, 0.050, near=())
    assert calls[0] == pytest.approx(0.125) and 0.131 <= found <= 0.136 + 1e-9


@pytest.mark.parametrize("edge", [0.121, 0.171, 0.188, 0.263, 0.349])
@pytest.mark.parametrize("guess", [0.150, 0.190, 0.230])
def test_search_from_the_guess_finds_the_edge(edge, guess):
    found, calls = search_calls(edge, 0.120, guess, near=())
    assert edge <= found <= edge + trim.RESOLUTION + 1e-9
    assert calls[0] == pytest.approx(guess)
    assert min(s for s in calls if s >= edge) > max([0.120] + [s for s in calls if s < edge])
    assert len(set(np.round(calls, 9))) == len(calls) <= 12


def test_search_fails_when_the_full_swing_fails():
    calls = []
    assert trim.smallest_swing(lambda swing: calls.append(swing) or False, 0.3, 0.32, trim.FULL_SWING) is None
    assert max(calls) == pytest.approx(trim.FULL_SWING)
    # the guess above the full swing is tried at the full swing
    calls.clear()
    assert trim.smallest_swing(lambda swing: calls.append(swing) or swing >= 0.35, 0.2, 0.5, trim.FULL_SWING) \
        == pytest.approx(trim.FULL_SWING)
    assert calls[2] == pytest.approx(trim.FULL_SWING)


# ---------------------------------------------------------------------------
# Sequence figures
# ---------------------------------------------------------------------------
def sequence_file(path, glitch=0.0, late_first=False, ready_at=21e-9, power_up_refresh=False):
    time = np.arange(0, 200e-9, 20e-12)
    # RESET starts part-way up, falls, and is raised by the sequencer at 1 ns,
    # while OUT starts high from its power-up state
    reset = np.where(time < 20.05e-9, VDD, 0.0)
    reset = np.where(time < 0.3e-9, 0.7, np.where(time < 1e-9, 0.0, reset))
    bits = [0] * 6 + [1, 0, 1, 1, 0, 0, 1, 0] * 10
    first = 21e-9 + 0.1e-9
    vin = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = first + index * 2e-9
        vin = np.where(time >= start, VDD * bit, vin)
    delay = 0.3e-9
    vout = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = first + index * 2e-9 + delay
        value = bit
        if late_first and index == 6:
            value = 0
        vout = np.where(time >= start, VDD * value, vout)
    vout = np.where(time < 0.5e-9, VDD, vout)
    vin = np.where(time < 0.2e-9, 0.0, np.where(time < 0.6e-9, VDD, vin))
    refresh = np.where((time > 150e-9) & (time < 160e-9), VDD, 0.0)
    if power_up_refresh:
        # REFRESH starts just under VDD/2 and rises through it while OUT
        # leaves its power-up level
        refresh = np.where(time < 0.2e-9, 0.45 * VDD, np.where(time < 0.4e-9, 0.55 * VDD, refresh))
    ready = np.where(time > ready_at, VDD, 0.0)
    if glitch:
        high = np.interp(150e-9, time, vout) > VDD / 2
        bump = (time > 150.5e-9) & (time < 150.7e-9)
        vout = np.where(bump, vout - glitch if high else vout + glitch, vout)
    # A is far off its level during the power-up pulse of IN, before the first wake
    a = np.where(time < 0.8e-9, 0.1, 0.4)
    write_wrdata(path, time, [vin, vout, reset, refresh, np.full_like(time, VDD), a, ready])
    return first


def parse(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.strip().splitlines())}


def test_sequence_clean_run(tmp_path, capsys):
    first = sequence_file(tmp_path / "sequence.txt")
    assert sequence_figures.main(["--file", str(tmp_path / "sequence.txt")]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["errors"] == 0
    # READY rises at 21 ns, so the first launched bit is the slot at 31.1 ns
    expected = (first + 5.75 * 2e-9 - 20.05e-9) * 1e9
    assert figures["first_bit_ns"] == pytest.approx(expected, abs=0.1)
    assert figures["glitch_mv"] == pytest.approx(0, abs=1)
    assert figures["reset_out_mv"] == pytest.approx(0, abs=1)
    assert figures["a_spread_mv"] == pytest.approx(0, abs=1e-6)


def test_ready_rising_just_before_the_late_reset(tmp_path, capsys):
    first = sequence_file(tmp_path / "sequence.txt", ready_at=19.6e-9)
    assert sequence_figures.main(["--file", str(tmp_path / "sequence.txt")]) == 0
    figures = parse(capsys.readouterr().out)
    # the launch is one cycle after READY: the slot at 29.1 ns
    assert figures["first_bit_ns"] == pytest.approx((first + 4.75 * 2e-9 - 20.05e-9) * 1e9, abs=0.1)


def test_sequence_glitch_and_lost_first_bit(tmp_path, capsys):
    sequence_file(tmp_path / "sequence.txt", glitch=0.25, late_first=True)
    assert sequence_figures.main(["--file", str(tmp_path / "sequence.txt")]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["glitch_mv"] == pytest.approx(250, abs=1)
    assert figures["errors"] >= 1
    # bit 6 is lost, so the first correct bit is bit 7
    assert figures["first_bit_ns"] == pytest.approx((21.1e-9 + 7.75 * 2e-9 - 20.05e-9) * 1e9, abs=0.1)


def test_refresh_rise_at_power_up_is_not_a_refresh(tmp_path, capsys):
    sequence_file(tmp_path / "sequence.txt", glitch=0.05, power_up_refresh=True)
    assert sequence_figures.main(["--file", str(tmp_path / "sequence.txt")]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["glitch_mv"] == pytest.approx(50, abs=1)
    assert figures["refreshes"] == 1


def test_sequence_without_reset_fails(tmp_path):
    path = tmp_path / "sequence.txt"
    time = np.linspace(0, 100e-9, 1000)
    write_wrdata(path, time, [time * 0] * 4 + [np.full_like(time, VDD), time * 0, time * 0])
    assert sequence_figures.main(["--file", str(path)]) == 1


# ---------------------------------------------------------------------------
# Idle figures
# ---------------------------------------------------------------------------
def idle_file(path, drift_low=0.020, drift_high_state=-0.035, current_high_state=300e-9):
    time = np.arange(0, 20300e-9, 5e-9)
    a = np.full_like(time, 0.45)
    out = np.zeros_like(time)
    ivdd = np.full_like(time, 100e-9)
    for name, start, end, idle, level in idle_figures.WINDOWS:
        mask = (time > start + 3e-9) & (time <= end + 3e-9)
        drift = drift_low if name == "low_idle_low" else (drift_high_state if name == "high_idle_low" else 0.0)
        a = np.where(mask, 0.45 + drift * (time - start) / (end - start), a)
        if level:
            out = np.where(time >= start, VDD, out)
        if idle and level:
            ivdd = np.where(mask, current_high_state, ivdd)
    write_wrdata(path, time, [a, out, time * 0, np.full_like(time, VDD), np.full_like(time, 0.3),
                              ivdd, np.zeros_like(time)])


def test_idle_picks_the_worst_drift_and_current_in_either_order(tmp_path, capsys):
    for low, high, current in [(0.020, -0.035, 300e-9), (0.035, -0.020, 300e-9)]:
        idle_file(tmp_path / "idle.txt", low, high, current)
        assert idle_figures.main(["--file", str(tmp_path / "idle.txt")]) == 0
        figures = parse(capsys.readouterr().out)
        span = (5000e-9 - idle_figures.SETTLE) / 5000e-9
        assert figures["a_drift_mv"] == pytest.approx(35 * span, abs=0.2)
        assert figures["current_na"] == pytest.approx(300, rel=1e-3)
        assert figures["out_flips"] == 0


def test_idle_garbled_file_fails(tmp_path):
    path = tmp_path / "idle.txt"
    path.write_text("garbage\n")
    assert idle_figures.main(["--file", str(path)]) == 1


# ---------------------------------------------------------------------------
# Autozero residual
# ---------------------------------------------------------------------------
def autozero_file(path, a_levels, c_levels, extra_pulse=False, dip=0.0, dip_low=0.0, dip_net=0.3,
                  undershoot=False):
    """Switch pulses of the autozero run with the net level at each opening.
    A dip of the given length down to dip_low, with C at dip_net, opens each
    C pulse."""
    time = np.arange(0, 104e-9, 10e-12)
    p2s_at = [50e-9, 57.5e-9, 61.5e-9, 67e-9, 100.5e-9]
    p1s_at = [55.5e-9, 59.5e-9, 80.5e-9, 86e-9] + ([90e-9] if extra_pulse else [])
    a = np.full_like(time, 0.2)
    c = np.full_like(time, 0.1)
    p1s = np.zeros_like(time)
    p2s = np.zeros_like(time)
    for end, level in zip(p2s_at, a_levels):
        p2s[(time > end - 0.5e-9) & (time < end)] = VDD
        a[(time > end - 0.5e-9) & (time < end + 0.2e-9)] = level
        if undershoot:
            # A swings below VSS after the opening and comes back
            a[(time >= end + 0.2e-9) & (time < end + 1.2e-9)] = -0.2
    for end, level in zip(p1s_at, c_levels + [0.4] * extra_pulse):
        p1s[(time > end - 0.5e-9) & (time < end)] = VDD
        c[(time > end - 0.5e-9) & (time < end + 0.2e-9)] = level
        if dip:
            p1s[(time > end - 0.5e-9 - 2 * dip) & (time < end - 0.5e-9 - dip)] = VDD
            p1s[(time >= end - 0.5e-9 - dip) & (time <= end - 0.5e-9)] = dip_low
            c[(time > end - 0.5e-9 - 2 * dip) & (time <= end - 0.5e-9)] = dip_net
    write_wrdata(path, time, [a, c, p1s, p2s, np.full_like(time, 0.5), np.full_like(time, 0.4),
                              np.full_like(time, VDD)])


@pytest.mark.parametrize("order", [1, -1])
def test_autozero_residual_and_spread_at_the_switch_openings(tmp_path, capsys, order):
    from pyrecv import autozero_figures
    # A ends 4 mV high once and 7 mV low once; C 9 mV low once and 2 mV high once
    a_levels = [0.504, 0.5, 0.5, 0.493, 0.5][::order]
    c_levels = [0.391, 0.4, 0.402, 0.4][::order]
    path = tmp_path / "autozero.txt"
    autozero_file(path, a_levels, c_levels)
    assert autozero_figures.main(["--file", str(path)]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["residual_a_mv"] == pytest.approx(7, abs=0.01)
    assert figures["residual_c_mv"] == pytest.approx(9, abs=0.01)
    assert figures["spread_a_mv"] == pytest.approx(11, abs=0.01)
    assert figures["spread_c_mv"] == pytest.approx(11, abs=0.01)
    assert figures["v_m_mv"] == pytest.approx(500) and figures["v_c_mv"] == pytest.approx(400)


def test_autozero_short_dip_of_the_switch_gate_is_not_an_opening(tmp_path, capsys):
    from pyrecv import autozero_figures
    a_levels = [0.504, 0.5, 0.5, 0.493, 0.5]
    c_levels = [0.391, 0.4, 0.402, 0.4]
    path = tmp_path / "autozero.txt"
    # a 30 ps dip ahead of every C pulse, with C 100 mV low during the dip
    autozero_file(path, a_levels, c_levels, dip=30e-12)
    assert autozero_figures.main(["--file", str(path)]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["residual_c_mv"] == pytest.approx(9, abs=0.01)
    assert figures["spread_c_mv"] == pytest.approx(11, abs=0.01)
    # a 300 ps dip that stays above VDD/2 but comes within 0.1 V of C
    autozero_file(path, a_levels, c_levels, dip=300e-12, dip_low=0.65, dip_net=0.6)
    assert autozero_figures.main(["--file", str(path)]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["residual_c_mv"] == pytest.approx(9, abs=0.01)
    assert figures["spread_c_mv"] == pytest.approx(11, abs=0.01)
    # a 300 ps gap makes two pulses of each
    autozero_file(path, a_levels, c_levels, dip=300e-12)
    assert autozero_figures.main(["--file", str(path)]) == 1


def test_autozero_net_below_vss_after_the_opening_is_not_an_opening(tmp_path, capsys):
    from pyrecv import autozero_figures
    path = tmp_path / "autozero.txt"
    autozero_file(path, [0.504, 0.5, 0.5, 0.493, 0.5], [0.391, 0.4, 0.402, 0.4], undershoot=True)
    assert autozero_figures.main(["--file", str(path)]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["residual_a_mv"] == pytest.approx(7, abs=0.01)
    assert figures["spread_a_mv"] == pytest.approx(11, abs=0.01)


def test_autozero_needs_every_opening(tmp_path):
    from pyrecv import autozero_figures
    path = tmp_path / "autozero.txt"
    autozero_file(path, [0.5] * 5, [0.4] * 4, extra_pulse=True)
    assert autozero_figures.main(["--file", str(path)]) == 1
    autozero_file(path, [0.5] * 4, [0.4] * 4)
    assert autozero_figures.main(["--file", str(path)]) == 1


def test_autozero_opening_is_where_the_gate_reaches_the_net():
    from pyrecv import autozero_figures
    time = np.arange(0, 10e-9, 1e-12)
    # gate falls from 1.2 V to 0 over 4 to 5 ns; the net rises 0.40 to 0.50 V
    # over the same ns, so they come 0.1 V apart 7/13 ns into the fall
    gate = np.interp(time, [0, 1e-9, 1.01e-9, 4e-9, 5e-9], [0, 0, 1.2, 1.2, 0])
    net = np.interp(time, [0, 4e-9, 5e-9], [0.4, 0.4, 0.5])
    ends = autozero_figures.openings(time, net, gate, 1, VDD)
    assert ends[0] == pytest.approx(4e-9 + 7e-9 / 13, abs=2e-12)
    residual = autozero_figures.residuals(time, net, gate, np.full_like(time, 0.44), 1, VDD)
    assert residual[0] == pytest.approx(0.4 + 0.1 * 7 / 13 - 0.44, abs=1e-4)


@pytest.mark.parametrize("lag, edge", [(0.030, 0.168), (0.040, 0.212)])
def test_search_chains_the_ramp_the_static_run_and_the_pattern(monkeypatch, lag, edge):
    coarse = {code: (0.100 + 0.005 * code, 0.150) for code in trim.CODES}
    ramps = []
    def ramp(codes):
        ramps.append(list(codes))
        return {code: coarse[code] for code in codes}
    code = trim.best_code(coarse)
    runs = []
    def static(windows):
        runs.append(windows)
        # static readings lag under the ramp readings
        return [(coarse[which][0] if kind == "rise" else coarse[which][1]) - lag
                for kind, which, _, _ in windows]
    tried = []
    def errors(session, folder, which, swing, vdd, bits):
        tried.append((which, swing))
        return 0 if swing >= edge else 3
    monkeypatch.setattr(trim, "pattern_errors", errors)
    table, found, swing = trim.search(None, "unused", VDD, ramp, static)
    assert found == code and len(runs) == 1 and ramps[0] == trim.first_codes()
    assert table[code] == pytest.approx((coarse[code][0] - lag, 0.150 - lag))
    # a lag up to SLOW_LAG: the search tries NEAR_FLOOR over the larger
    # static threshold, then GUESS_ABOVE over the larger ramp reading of the
    # chosen code; a longer lag: the guess first
    guess = max(coarse[code]) + trim.GUESS_ABOVE
    first = [max(table[code]) + near for near in trim.NEAR_FLOOR] + [guess] if lag <= trim.SLOW_LAG else [guess]
    assert [entry[1] for entry in tried[:len(first)]] == pytest.approx(first)
    assert all(entry[0] == code for entry in tried)
    assert edge <= swing <= edge + trim.RESOLUTION + 1e-9


# ---------------------------------------------------------------------------
# Static readings of the trim search
# ---------------------------------------------------------------------------
WINDOWS = [("rise", 0b110, 0.060, 0.090), ("rise", 0b100, 0.040, 0.090), ("fall", 0b110, 0.030, 0.090)]


def static_waves(windows, thresholds, leave_early=()):
    """RX and OUT of a static run whose receiver switches at the thresholds
    given (s_rise of each rise window, s_fall of the fall)."""
    time = np.arange(0, trim.fine_schedule(windows)[-1][3], 10e-12)
    points = trim.fine_profile(windows)
    rx = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    out = np.zeros_like(time)
    for index, ((kind, _, _, _), (begin, ramp_begin, ramp_end, end)) in enumerate(
            zip(windows, trim.fine_schedule(windows))):
        inside = (time > begin + trim.RISE_DELAY) & (time < ramp_end + trim.FAST_EDGE)
        if kind == "rise":
            out[inside & (rx >= thresholds[index])] = VDD
        else:
            top = trim.FULL_SWING
            out[(time > begin + trim.RISE_DELAY + trim.FAST_EDGE) & (time < end)
                & (rx > top - thresholds[index])] = VDD
        if index in leave_early:
            # OUT has switched during the hold before the slow ramp
            hold = (time > ramp_begin - trim.FINE_HOLD / 2) & (time < ramp_end)
            out[hold] = VDD if kind == "rise" else 0.0
    return time, rx, out


@pytest.mark.parametrize("rises", [(0.085, 0.070), (0.070, 0.085)])
def test_static_readings_of_both_codes_in_both_orders(rises):
    time, rx, out = static_waves(WINDOWS, list(rises) + [0.095])
    readings = trim.fine_readings(time, rx, out, VDD, WINDOWS)
    assert readings[0] == pytest.approx(rises[0], abs=1e-3)
    assert readings[1] == pytest.approx(rises[1], abs=1e-3)
    assert readings[2] == pytest.approx(0.095, abs=1e-3)


def test_static_reading_early_missing_and_wrong_sense():
    time, rx, out = static_waves(WINDOWS, [0.085, 0.070, 0.095], leave_early=(0, 2))
    readings = trim.fine_readings(time, rx, out, VDD, WINDOWS)
    assert readings[0] == trim.EARLY and readings[2] == trim.EARLY
    assert readings[1] == pytest.approx(0.070, abs=1e-3)
    # thresholds beyond the windows' ramps give no reading
    time, rx, out = static_waves(WINDOWS, [0.200, 0.200, 0.200])
    assert trim.fine_readings(time, rx, out, VDD, WINDOWS) == [None, None, None]
    # OUT of the wrong sense never starts on the rail the window needs
    time, rx, out = static_waves(WINDOWS, [0.085, 0.070, 0.095])
    assert trim.fine_readings(time, rx, VDD - out, VDD, WINDOWS) == [trim.EARLY] * 3


def test_static_run_ramps_at_2_mv_per_ns_from_the_start_level():
    points = trim.fine_profile(WINDOWS)
    times = [point[0] for point in points]
    levels = [point[1] for point in points]
    assert np.all(np.diff(times) >= 0)
    for (kind, _, start, span), (begin, ramp_begin, ramp_end, end) in zip(WINDOWS, trim.fine_schedule(WINDOWS)):
        at = lambda when: float(np.interp(when, times, levels))
        sign = 1 if kind == "rise" else -1
        first = start if kind == "rise" else trim.FULL_SWING - start
        assert at(ramp_begin) == pytest.approx(first, abs=1e-9)
        assert at(ramp_begin - trim.FINE_HOLD) == pytest.approx(first, abs=1e-9)
        slope = (at(ramp_end) - at(ramp_begin)) / (ramp_end - ramp_begin)
        assert sign * slope == pytest.approx(2e6, rel=1e-6)
        assert sign * (at(ramp_end) - at(ramp_begin)) == pytest.approx(span, abs=1e-9)
        # every window begins with RX at rest after a full-swing fall
        assert at(begin) == 0.0
        assert ramp_end - ramp_begin == pytest.approx(span / 2e6)
    # a fall window holds the full swing for FALL_HOLD before it steps down
    begin, ramp_begin, _, _ = trim.fine_schedule(WINDOWS)[2]
    step = ramp_begin - trim.FINE_HOLD - trim.FAST_EDGE
    assert float(np.interp(step - trim.FALL_HOLD, times, levels)) == pytest.approx(trim.FULL_SWING)


def test_static_run_sets_each_window_code():
    def code_at(when):
        value = 0
        for bit in (2, 1, 0):
            words = trim.fine_trim_pwl(WINDOWS, bit).split()
            times = [float(word) for word in words[0::2]]
            levels = [1.0 if word == "{vdd}" else 0.0 for word in words[1::2]]
            value |= int(round(float(np.interp(when, times, levels)))) << bit
        return value
    for (_, code, _, _), (_, ramp_begin, ramp_end, _) in zip(WINDOWS, trim.fine_schedule(WINDOWS)):
        assert code_at(ramp_begin) == code and code_at(ramp_end) == code


def test_static_windows_start_below_the_ramp_readings():
    coarse = {code: (0.150, 0.110) for code in trim.CODES}
    coarse[0b110] = (0.130, 0.110)
    coarse[trim.DEFAULT_CODE] = (0.040, 0.110)
    windows = trim.fine_windows(coarse, 0b110)
    assert [window[:2] for window in windows] == [("rise", 0b110), ("rise", trim.DEFAULT_CODE), ("fall", 0b110)]
    assert windows[0][2] == pytest.approx(0.130 - trim.FINE_BELOW)
    assert windows[1][2] == 0.0
    assert windows[2][2] == pytest.approx(0.110 - trim.FINE_BELOW)
    for _, which, start, span in windows[:2]:
        assert start + span == pytest.approx(coarse[which][0] + trim.FINE_ABOVE)
    # the default code alone gives one rise window
    assert len(trim.fine_windows(coarse, trim.DEFAULT_CODE)) == 2


def test_static_thresholds_rerun_early_windows_from_rest():
    coarse = {code: (0.150, 0.120) for code in trim.CODES}
    runs = []
    def static(windows):
        runs.append(windows)
        if len(runs) == 1:
            return [trim.EARLY, 0.140, 0.100]
        return [0.070]
    table = trim.static_thresholds(static, coarse, 0b110)
    assert runs[1] == [("rise", 0b110, 0.0, 0.150 + trim.FINE_ABOVE)]
    assert table == {0b110: (0.070, 0.100), trim.DEFAULT_CODE: (0.140, 0.100)}
    # the default code may go unread, the chosen code and the fall may not
    assert trim.static_thresholds(lambda windows: [0.09, None, 0.1], coarse, 0b110) == {0b110: (0.09, 0.1)}
    for readings in ([None, 0.1, 0.1], [0.1, 0.1, None], [0.1, 0.1, trim.EARLY]):
        with pytest.raises(MeasureError):
            trim.static_thresholds(lambda windows, readings=readings: list(readings) if len(windows) == 3 else [None],
                                   coarse, 0b110)


def test_pattern_word_holds_lone_bits_after_long_runs():
    word = "".join(str(bit) for bit in trim.PATTERN)
    assert "0000001" in word and "1111110" in word
    assert "010" in word and "101" in word
    assert trim.PATTERN[0] == 0
    points = trim.pattern_pwl().split()
    edges = len(points) // 2 - 1
    assert edges == 2 * sum(1 for a, b in zip((0,) + trim.PATTERN, trim.PATTERN) if a != b)


def test_every_refresh_pulse_sits_in_a_full_swing_hold():
    """A refresh after each slow rise autozeroes C at the full swing, so the
    fall that follows is a full-swing data fall; it must start after RX has
    reached the full swing and end before RX falls."""
    def check(points, starts, count):
        times = [point[0] for point in points]
        levels = [point[1] for point in points]
        assert len(starts) == count
        for start in starts:
            for when in np.linspace(start - trim.REFRESH_AFTER, start + trim.REFRESH_WIDTH + trim.REFRESH_CLEAR, 9):
                assert float(np.interp(when, times, levels)) == pytest.approx(trim.FULL_SWING)
            # the fall to rest follows
            after = start + trim.REFRESH_WIDTH + trim.REFRESH_CLEAR + trim.FAST_EDGE
            assert float(np.interp(after, times, levels)) == pytest.approx(0.0)
    check(trim.ramp_profile(ALL), trim.ramp_refreshes(ALL), len(trim.CODES))
    check(trim.ramp_profile([3, 4, 5]), trim.ramp_refreshes([3, 4, 5]), 3)
    check(trim.fine_profile(WINDOWS), trim.fine_refreshes(WINDOWS), 2)
    words = trim.refresh_pwl(trim.ramp_refreshes([3, 4, 5])).split()
    assert set(words[1::2]) == {"0", "{vdd}"}
    assert len(words) // 2 == 1 + 4 * 3


def test_static_run_is_repeated_once_with_shorter_steps(monkeypatch, tmp_path):
    commands = []
    class Fake:
        def __init__(self, deck, folder, log):
            self.log = log
        def run(self, text):
            commands.append((self.log, text.split("\n")[0]))
            if len(commands) == 1:
                raise MeasureError("ngspice reported a problem: Timestep too small")
        def close(self):
            pass
    monkeypatch.setattr(trim, "Session", Fake)
    monkeypatch.setattr(trim, "load_wrdata", lambda path, names: {"time": None, "rx": None, "out": None})
    monkeypatch.setattr(trim, "fine_readings", lambda *args: ["read"])
    write = lambda *args, **kwargs: None
    assert trim.static_run(write, str(tmp_path), VDD, WINDOWS) == ["read"]
    assert [log for log, _ in commands] == ["static.log", "static1.log"]
    assert "200p" in commands[0][1] and "100p" in commands[1][1]
    # a second failure, or any other problem, is not repeated
    commands.clear()
    def other(self, text):
        commands.append(text)
        raise MeasureError("ngspice reported a problem: singular matrix")
    monkeypatch.setattr(Fake, "run", other)
    with pytest.raises(MeasureError):
        trim.static_run(write, str(tmp_path), VDD, WINDOWS)
    assert len(commands) == 1


def test_session_fails_on_an_ngspice_failure_line(monkeypatch, tmp_path):
    """Session.run returns ngspice's answer, and raises where the answer
    holds a line that voids the run."""
    answers = {2: "No. of Data Rows : 1239\n", 3: "Simulation interrupted due to error!\n"}
    class Pipe:
        def __init__(self):
            self.lines = []
        def write(self, text):
            for line in text.splitlines():
                if line.startswith("echo pyrecv_done_"):
                    count = int(line.rsplit("_", 1)[1])
                    self.lines += [answers.get(count, ""), f"{line[5:]}\n"]
        def flush(self):
            pass
    class Process:
        def __init__(self, command, **kwargs):
            self.stdin = Pipe()
            self.stdout = self
        def __iter__(self):
            while self.stdin.lines:
                yield self.stdin.lines.pop(0)
        def wait(self):
            pass
    monkeypatch.setattr(trim.subprocess, "Popen", Process)
    session = trim.Session("deck.sp", str(tmp_path))
    assert "1239" in session.run("tran 20p 48n")
    with pytest.raises(MeasureError):
        session.run("tran 20p 48n")
    session.close()
