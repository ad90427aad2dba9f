# ----------------------------------------------------------------------------
# trim.py  --  production trim search of one mismatch sample
# ----------------------------------------------------------------------------
import argparse
import os
import resource
import subprocess
import sys

import numpy as np

from pyrecv.lane import bit_starts, count_errors
from pyrecv.stimulus import pwl_points
from pyrecv.waves import MeasureError, crossings, emit, load_wrdata, ngspice_failures, value_at

HYSTERESIS_MIN = 0.060
SWING_MAX = 0.180
DEFAULT_CODE = 0b100
CODES = range(8)
FULL_SWING = 0.35

# Every run starts from all nodes at 0 V (uic) and is initialised by its RESET,
# because the operating point does not converge for some samples at slow.
RESET_END = 12e-9

# ramp run: a priming rise and fall after RESET, so that every code is read
# after a data fall as on the wire, then one slow rise from the settled low
# state at each code read, each followed by a fast step to the full swing, a
# refresh and a fast fall, then one fast rise and one slow fall for s_fall,
# which the trim of the A coupling does not move. OUT rises during a slow
# rise with C autozeroed near the threshold, and a fall from the full swing
# to 0 alone would not take it low again; the refresh at the full swing
# autozeroes C there, so the fall is a full-swing data fall.
FAST_EDGE = 0.2e-9
REFRESH_AFTER = 0.5e-9
REFRESH_WIDTH = 3e-9
REFRESH_CLEAR = 0.5e-9
RESTART = REFRESH_AFTER + REFRESH_WIDTH + REFRESH_CLEAR
SETTLE = 2.8e-9
PRIME_RISE = RESET_END + 2e-9
PRIME_FALL = PRIME_RISE + 5e-9
RISE_DELAY = 1e-9
RISE_RAMP = 10e-9
RISE_TOP = 0.30
CODE_PERIOD = RISE_DELAY + RISE_RAMP + 2 * FAST_EDGE + RESTART + SETTLE
FIRST_CODE = PRIME_FALL + FAST_EDGE + SETTLE
FALL_HOLD = 3e-9
FALL_RAMP = 12e-9

# A threshold is read where OUT leaves its rail by a tenth of the supply.
LEAVE = 0.1

# The ramps above, at about 30 mV/ns, choose the code. Near its threshold the
# receiver takes a few nanoseconds to decide, and meanwhile such a ramp moves
# on, so it reads 15 to 35 mV above the level at which a held input step
# flips OUT. The figures are therefore read again in a static run: for the
# chosen code, the default code and the fall, RX steps to FINE_BELOW under
# the ramp reading, holds there for FINE_HOLD, then moves on at FINE_RATE
# (2 mV/ns) over FINE_SPAN, where the decision time adds a few millivolts at
# most. Where OUT has already left its rail at the end of the hold, the window
# is run again from RX at rest.
FINE_BELOW = 0.050
FINE_SPAN = 0.055
FINE_RATE = 2e6
FINE_HOLD = 1e-9

# pattern run: a 16-bit word after RESET. The word holds the cases that limit
# a reduced swing: a lone 1 after six 0s, a lone 0 between 1s, six 1s, then a
# lone 0 and a last 1, so every decision that follows a one-bit restore is
# tried in both directions. The smallest swing is searched to RESOLUTION above
# the larger static threshold, which is taken as failing (smallest_swing).
PATTERN = (0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 0, 1)
PATTERN_BITS = len(PATTERN)
PATTERN_START = RESET_END + 2e-9
PATTERN_UI = 2e-9
PATTERN_STOP = PATTERN_START + (PATTERN_BITS + 1) * PATTERN_UI
RESOLUTION = 0.005
# Where the smallest swing lies depends on how fast the receiver decides at
# small overdrive, which the 30 mV/ns ramps show as their reading's lag over
# the static threshold. Where the larger ramp reading lies at most SLOW_LAG
# over the larger static threshold (26 to 28 mV at tt, 38 to 42 mV at slow
# in the CI run of commit 23d0126), the decision of a lone bit ends within
# the bit, and the smallest swing lies 10 to 15 mV over the static threshold:
# the search tries NEAR_FLOOR above it first. Otherwise the decision runs
# into the next bit, the smallest swing lies 10 to 20 mV over the ramp
# reading, and the search tries GUESS_ABOVE over it first.
NEAR_FLOOR = (2 * RESOLUTION, 3 * RESOLUTION)
SLOW_LAG = 0.033
GUESS_ABOVE = 0.015

DECK = """* pyrecv trim {kind} run
.include {header}
.include {netlist}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {root}/benches/wire.inc
.include {root}/cells/receiver.sp
.param swing={full} t2=1 t1=0 t0=0

VDD    vdd    0  {{vdd}}
VBENCH vbench 0  {{vdd}}
VDDI   vddi   0  pwl({vddi})
VIN    in     0  pwl({pattern})
VRESET reset  0  pwl(0 {{vdd}} {reset_end} {{vdd}} {reset_edge} 0)
VTRIM2 trim2  0  pwl({trim2})
VTRIM1 trim1  0  pwl({trim1})
VTRIM0 trim0  0  pwl({trim0})
VREFR  refr   0  pwl({refresh})
VLOW   low    0  0

XDRV   in  reset tx vdd vddi 0                               driver
XWIRE  tx  rx  0                                             wire
XRX    rx  out reset refr low trim2 trim1 trim0 vdd 0        receiver
XLOAD  outl out vbench 0                                     sg13g2_buf_1

* rshunt: 1 TOhm on every node, which lets the ramp run of some samples step
* through the fast VDDI fall instead of stopping with a timestep too small
.options method=gear reltol=1e-4 rshunt=1e12
.end
"""


def code_start(index):
    return FIRST_CODE + index * CODE_PERIOD


def fall_start(count):
    """Start of the fall window of a ramp run over count codes."""
    return code_start(count)


def ramp_stop(count):
    return fall_start(count) + FAST_EDGE + FALL_HOLD + FALL_RAMP + 1e-9


def prime_points():
    """(time, RX level) of RESET and the priming rise and fall that start
    both the ramp run and the static run."""
    return [(0.0, 0.0), (PRIME_RISE, 0.0), (PRIME_RISE + FAST_EDGE, FULL_SWING),
            (PRIME_FALL, FULL_SWING), (PRIME_FALL + FAST_EDGE, 0.0)]


def ramp_profile(codes):
    """(time, RX level) points of a ramp run over the codes given, which IN
    high passes to TX."""
    points = prime_points()
    for index in range(len(codes)):
        rise = code_start(index) + RISE_DELAY
        top = rise + RISE_RAMP
        points += [(rise, 0.0), (top, RISE_TOP), (top + FAST_EDGE, FULL_SWING),
                   (top + FAST_EDGE + RESTART, FULL_SWING), (top + 2 * FAST_EDGE + RESTART, 0.0)]
    start = fall_start(len(codes))
    top = start + FAST_EDGE
    points += [(start, 0.0), (top, FULL_SWING), (top + FALL_HOLD, FULL_SWING),
               (top + FALL_HOLD + FALL_RAMP, 0.0)]
    return points


def ramp_refreshes(codes):
    """Start times of the refresh pulses of a ramp run, one after each code."""
    return [code_start(index) + RISE_DELAY + RISE_RAMP + FAST_EDGE + REFRESH_AFTER
            for index in range(len(codes))]


def refresh_pwl(starts, high="{vdd}"):
    """REFRESH: a pulse of REFRESH_WIDTH at each start, at the level high."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6g} 0", f"{start + 50e-12:.6g} {high}",
                   f"{start + REFRESH_WIDTH:.6g} {high}", f"{start + REFRESH_WIDTH + 50e-12:.6g} 0"]
    return " ".join(points)


def code_pwl(codes, changes, bit):
    """One trim pin: codes[0] from the start, then codes[i] from changes[i - 1]."""
    levels = ["{vdd}" if (code >> bit) & 1 else "0" for code in codes]
    points = [f"0 {levels[0]}"]
    for index, change in enumerate(changes, 1):
        if levels[index] != levels[index - 1]:
            points += [f"{change:.6g} {levels[index - 1]}", f"{change + 50e-12:.6g} {levels[index]}"]
    return " ".join(points)


def ramp_trim_pwl(codes, bit):
    """One trim pin of a ramp run: each code from the start of its window.
    The fall window keeps the last code."""
    return code_pwl(codes, [code_start(index) for index in range(1, len(codes))], bit)


def points_pwl(points):
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


# ----------------------------------------------------------------------------
# Static readings
# ----------------------------------------------------------------------------
FINE_ABOVE = FINE_SPAN - FINE_BELOW

# a reading whose OUT had left its rail before its slow ramp began
EARLY = "early"


def fine_windows(table, code):
    """(kind, code, start, span) of the static run: the chosen code's rise,
    the default code's rise where it differs and was read, and the fall."""
    def window(kind, which, reading):
        start = max(0.0, reading - FINE_BELOW)
        return kind, which, start, reading + FINE_ABOVE - start
    windows = [window("rise", code, table[code][0])]
    if code != DEFAULT_CODE and table[DEFAULT_CODE][0] is not None:
        windows.append(window("rise", DEFAULT_CODE, table[DEFAULT_CODE][0]))
    windows.append(window("fall", code, table[code][1]))
    return windows


def fine_schedule(windows):
    """Times of each window of a static run: (begin, ramp_begin, ramp_end, end).

    A rise window starts from RX at rest after a full-swing fall, with its
    code set at begin. A fall window first takes RX to the full swing and
    holds it there for FALL_HOLD.
    """
    schedule = []
    begin = FIRST_CODE
    for kind, _, _, span in windows:
        step = begin + RISE_DELAY + (FAST_EDGE + FALL_HOLD if kind == "fall" else 0.0)
        ramp_begin = step + FAST_EDGE + FINE_HOLD
        ramp_end = ramp_begin + span / FINE_RATE
        end = ramp_end + 2 * FAST_EDGE + SETTLE + (RESTART if kind == "rise" else 0.0)
        schedule.append((begin, ramp_begin, ramp_end, end))
        begin = end
    return schedule


def fine_profile(windows):
    """(time, RX level) points of a static run, after the same RESET and
    priming rise and fall as the ramp run."""
    points = prime_points()
    for (kind, _, start, span), (begin, ramp_begin, ramp_end, _) in zip(windows, fine_schedule(windows)):
        step = ramp_begin - FINE_HOLD - FAST_EDGE
        if kind == "rise":
            points += [(step, 0.0), (step + FAST_EDGE, start), (ramp_begin, start),
                       (ramp_end, start + span), (ramp_end + FAST_EDGE, FULL_SWING),
                       (ramp_end + FAST_EDGE + RESTART, FULL_SWING),
                       (ramp_end + 2 * FAST_EDGE + RESTART, 0.0)]
        else:
            top = step - FALL_HOLD
            points += [(top - FAST_EDGE, 0.0), (top, FULL_SWING), (step, FULL_SWING),
                       (step + FAST_EDGE, FULL_SWING - start), (ramp_begin, FULL_SWING - start),
                       (ramp_end, FULL_SWING - start - span), (ramp_end + FAST_EDGE, 0.0)]
    return points


def fine_refreshes(windows):
    """Start times of the refresh pulses of a static run, one after each rise."""
    return [ramp_end + FAST_EDGE + REFRESH_AFTER
            for (kind, _, _, _), (_, _, ramp_end, _) in zip(windows, fine_schedule(windows)) if kind == "rise"]


def fine_trim_pwl(windows, bit):
    """One trim pin of a static run: each window's code from its begin."""
    return code_pwl([code for _, code, _, _ in windows], [begin for begin, _, _, _ in fine_schedule(windows)[1:]], bit)


def fine_readings(time, rx, out, vdd, windows):
    """The threshold of each window of a static run, EARLY or None.

    A rise reads RX where OUT first leaves VSS by LEAVE of the supply during
    the slow ramp; a fall reads how far RX has fallen from the full swing
    where OUT first leaves VDD. OUT must be on its rail when the slow ramp
    begins (EARLY if it has already left it); a ramp without a crossing
    reads None.
    """
    rises, _ = crossings(time, out, LEAVE * vdd, 1)
    falls, _ = crossings(time, out, (1 - LEAVE) * vdd, -1)
    readings = []
    for (kind, _, _, _), (_, ramp_begin, ramp_end, _) in zip(windows, fine_schedule(windows)):
        level = value_at(time, out, ramp_begin)
        if kind == "rise":
            if level >= LEAVE * vdd:
                readings.append(EARLY)
                continue
            inside = rises[(rises > ramp_begin) & (rises < ramp_end)]
            readings.append(float(np.interp(inside[0], time, rx)) if len(inside) else None)
        else:
            if level <= (1 - LEAVE) * vdd:
                readings.append(EARLY)
                continue
            inside = falls[(falls > ramp_begin) & (falls < ramp_end)]
            top = float(value_at(time, rx, ramp_begin - FINE_HOLD - FAST_EDGE))
            readings.append(top - float(np.interp(inside[0], time, rx)) if len(inside) else None)
    return readings


def static_thresholds(static, coarse, code):
    """{code: (s_rise, s_fall)} from static runs, for the chosen code and the
    default code where it could be read. static(windows) runs one static run
    and returns its readings. A window read EARLY runs again from RX at rest
    up to its ramp reading; the chosen code's rise and the fall must be read."""
    windows = fine_windows(coarse, code)
    readings = static(windows)
    again = [index for index, reading in enumerate(readings) if reading == EARLY]
    if again:
        retry = [(kind, which, 0.0, start + span) for kind, which, start, span in (windows[i] for i in again)]
        for index, reading in zip(again, static(retry)):
            readings[index] = reading
    fall = readings[-1]
    if fall in (None, EARLY) or readings[0] in (None, EARLY):
        raise MeasureError(f"the static run did not read the thresholds of code {code:03b}")
    return {which: (reading, fall) for (kind, which, _, _), reading in zip(windows, readings)
            if kind == "rise" and reading not in (None, EARLY)}


class Session:
    """One ngspice process, driven through its pipe mode."""

    def __init__(self, deck, folder, log="ngspice.log"):
        self.count = 0
        self.log = open(os.path.join(folder, log), "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run("set num_threads=1")

    def run(self, commands):
        self.count += 1
        mark = f"pyrecv_done_{self.count}"
        self.process.stdin.write(commands + f"\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise MeasureError("ngspice ended before the command finished")
        text = "".join(lines)
        if ngspice_failures(text):
            raise MeasureError(f"ngspice reported a problem: {text.strip()[-400:]}")
        return text

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait()
        self.log.close()


def run_alone(deck, folder, log, command):
    """Run command on deck in an ngspice process of its own, logged to log."""
    session = Session(deck, folder, log)
    try:
        session.run(command)
    finally:
        session.close()


def code_params(code):
    return f"alterparam t2={(code >> 2) & 1}\nalterparam t1={(code >> 1) & 1}\nalterparam t0={code & 1}"


def threshold_table(time, rx, out, vdd, codes):
    """s_rise at each code read and the one s_fall, from a ramp run.

    s_rise is RX where OUT first leaves VSS during the slow rise of a code, if
    OUT was low when the rise began and rose exactly once. s_fall is how far RX
    has fallen from its top where OUT leaves VDD during the slow fall. A code
    or a fall without such a crossing gets None.
    """
    rises, _ = crossings(time, out, LEAVE * vdd, 1)
    falls, _ = crossings(time, out, (1 - LEAVE) * vdd, -1)
    table = {}
    for index, code in enumerate(codes):
        begin = code_start(index) + RISE_DELAY
        end = begin + RISE_RAMP
        inside = rises[(rises > begin) & (rises < end)]
        low = value_at(time, out, begin) < LEAVE * vdd
        table[code] = float(np.interp(inside[0], time, rx)) if low and len(inside) == 1 else None
    begin = fall_start(len(codes)) + FAST_EDGE + FALL_HOLD
    inside = falls[(falls > begin) & (falls < begin + FALL_RAMP)]
    high = value_at(time, out, begin) > (1 - LEAVE) * vdd
    top = float(np.interp(begin, time, rx))
    s_fall = float(top - np.interp(inside[0], time, rx)) if high and len(inside) == 1 else None
    return {code: (s_rise, s_fall) for code, s_rise in table.items()}


def margin(s_rise, s_fall):
    """Trim margin of a code, or None where a threshold is missing."""
    if s_rise is None or s_fall is None:
        return None
    return min(min(s_rise, s_fall) - HYSTERESIS_MIN, SWING_MAX - max(s_rise, s_fall))


def best_code(table):
    """Code with the most margin; ties go to the one nearest the default."""
    usable = [(code, margin(*table[code])) for code in sorted(table)]
    usable = [(code, value) for code, value in usable if value is not None]
    if not usable:
        raise MeasureError("no trim code gave both thresholds")
    return max(usable, key=lambda item: (round(item[1], 6), -abs(item[0] - DEFAULT_CODE)))[0]


def first_codes():
    """The codes of the first ramp run: the default and its two neighbours."""
    return [code for code in (DEFAULT_CODE - 1, DEFAULT_CODE, DEFAULT_CODE + 1) if code in CODES]


def next_codes(table):
    """The code to read next, or None once the best code read has both its
    neighbours read (or none beyond it).

    Trimming the low-side coupling moves s_rise monotonically with the code,
    and the margin is a concave function of s_rise (the smaller of two
    concave bounds), so along the codes it rises to a peak or plateau and
    falls. The best code read is therefore the best of all codes once both
    its neighbours are read and neither is better, which best_code's tie
    break keeps nearest the default.
    """
    best = best_code(table)
    for neighbour in (best - 1, best + 1):
        if neighbour in CODES and neighbour not in table:
            return [neighbour]
    return None


def choose_code(ramp):
    """Code with the most margin by the ramp readings, and those readings.
    ramp(codes) runs one ramp run and returns its threshold table."""
    table = ramp(first_codes())
    while True:
        more = next_codes(table)
        if more is None:
            return best_code(table), table
        fall = table[next(iter(table))][1]
        table.update({code: (s_rise, fall) for code, (s_rise, _) in ramp(more).items()})


def ramp_run(write, folder, vdd, codes):
    """One ramp run over the codes given, in its own ngspice process."""
    deck = os.path.join(folder, "ramp.sp")
    write(deck, "ramp", vddi=points_pwl(ramp_profile(codes)), pattern="0 {vdd}",
          trims=[ramp_trim_pwl(codes, bit) for bit in (2, 1, 0)], refresh=refresh_pwl(ramp_refreshes(codes)))
    run_alone(deck, folder, "ramp.log", f"tran 50p {ramp_stop(len(codes)):.6g} 0 200p uic\nwrdata ramp.txt v(rx) v(out)")
    waves = load_wrdata(os.path.join(folder, "ramp.txt"), ["rx", "out"])
    return threshold_table(waves["time"], waves["rx"], waves["out"], vdd, codes)


def pattern_errors(session, folder, code, swing, vdd, bits):
    session.run(code_params(code) + f"\nalterparam swing={swing:.6g}\nreset"
                f"\ntran 20p {PATTERN_STOP:.6g} 0 100p uic\nwrdata pattern.txt v(in) v(out)")
    waves = load_wrdata(os.path.join(folder, "pattern.txt"), ["in", "out"])
    starts = bit_starts(waves["time"], waves["in"], vdd, PATTERN_START, PATTERN_UI, len(bits))
    return count_errors(waves["time"], waves["out"], vdd, starts, bits, PATTERN_UI)


def smallest_swing(test, floor, guess, ceiling, near=NEAR_FLOOR, resolution=RESOLUTION):
    """Smallest swing that test() passes, to resolution, above floor.

    floor, the larger static threshold, is taken as failing. The first trials
    are near (offsets) above it; if they fail, or near is empty, the next is
    guess, and from there the search steps up by one, two, four ...
    resolutions until a swing passes. If the first trial or the guess
    passed, the search steps down from it the same way until a swing fails.
    Then it bisects between the highest failing and the lowest passing
    swing. Returns None if ceiling fails too.
    """
    failed = [floor]

    def passes(swing):
        if test(swing):
            return True
        failed.append(swing)
        return False

    def gap(high):
        return high - max(swing for swing in failed if swing < high)

    high, walk = floor, False
    for high in sorted({min(floor + offset, ceiling) for offset in near}):
        walk = passes(high)
        if walk:
            break
    if not walk:
        if high >= ceiling:
            return None
        high = min(max(guess, high + resolution), ceiling)
        walk = passes(high)
        step, ok = resolution, walk
        while not ok:
            if high >= ceiling:
                return None
            high, step = min(high + step, ceiling), 2 * step
            ok = passes(high)
    # a first or guessed trial that passed may lie far above the last failure
    step = resolution
    while walk and gap(high) > resolution + 1e-9 and step < gap(high) and passes(high - step):
        high, step = high - step, 2 * step
    while gap(high) > resolution + 1e-9:
        middle = high - 0.5 * gap(high)
        if passes(middle):
            high = middle
    return high


def print_table(table, what):
    text = lambda value: "none" if value is None else f"{value * 1e3:.1f} mV"
    for code in sorted(table):
        s_rise, s_fall = table[code]
        print(f"{what} code {code:03b}: s_rise {text(s_rise)}, s_fall {text(s_fall)}", file=sys.stderr)


def search(session, folder, vdd, ramp, static):
    """Code, static thresholds and smallest swing of one sample.

    Ramp runs choose the code (ramp(codes) runs one); static(windows) reads
    the thresholds of the chosen and default codes, and the pattern word is
    searched above the larger static threshold of the chosen code, first
    near it, or first GUESS_ABOVE over the larger ramp reading where that
    lags the static threshold by more than SLOW_LAG.
    """
    code, coarse = choose_code(ramp)
    print_table(coarse, "ramp")
    table = static_thresholds(static, coarse, code)
    print_table(table, "static")
    bits = list(PATTERN)
    test = lambda swing: pattern_errors(session, folder, code, swing, vdd, bits) == 0
    floor, reading = max(table[code]), max(coarse[code])
    near = NEAR_FLOOR if reading - floor <= SLOW_LAG else ()
    swing = smallest_swing(test, floor, reading + GUESS_ABOVE, FULL_SWING, near)
    if swing is None:
        raise MeasureError(f"the pattern word fails at {FULL_SWING} V at code {code:03b}")
    return table, code, swing


def static_run(write, folder, vdd, windows):
    """One static run of the windows given, in its own ngspice process."""
    deck = os.path.join(folder, "static.sp")
    write(deck, "static", vddi=points_pwl(fine_profile(windows)), pattern="0 {vdd}",
          trims=[fine_trim_pwl(windows, bit) for bit in (2, 1, 0)], refresh=refresh_pwl(fine_refreshes(windows)))
    stop = fine_schedule(windows)[-1][3]
    # A few samples stop with a timestep too small in the driver at a fast
    # edge of RX; they are run again with the steps of the pattern runs.
    for attempt, steps in enumerate(("50p {stop:.6g} 0 200p", "20p {stop:.6g} 0 100p")):
        try:
            run_alone(deck, folder, f"static{attempt or ''}.log",
                      f"tran {steps.format(stop=stop)} uic\nwrdata static.txt v(rx) v(out)")
            break
        except MeasureError as error:
            if attempt or "too small" not in str(error):
                raise
    waves = load_wrdata(os.path.join(folder, "static.txt"), ["rx", "out"])
    return fine_readings(waves["time"], waves["rx"], waves["out"], vdd, windows)


def pattern_pwl():
    """IN: the pattern word."""
    points = pwl_points(list(PATTERN), PATTERN_START, PATTERN_UI)
    return " ".join(f"{time} {value}" for time, value in points)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search of one sample")
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"trim: {error.args[0]} is not set", file=sys.stderr)
        return 2
    root = os.getcwd()

    def write(path, kind, vddi, pattern, trims, refresh):
        with open(path, "w") as stream:
            stream.write(DECK.format(kind=kind, header=header, netlist=netlist, root=root,
                                     pdk=os.environ.get("PDK_ROOT", "/opt/pdk"), full=FULL_SWING,
                                     reset_end=f"{RESET_END:.6g}", reset_edge=f"{RESET_END + 50e-12:.6g}",
                                     vddi=vddi, pattern=pattern, trim2=trims[0], trim1=trims[1], trim0=trims[2],
                                     refresh=refresh))

    # the pattern runs share one ngspice process, whose swing and code
    # alterparam sets before each run
    deck = os.path.join(folder, "trim.sp")
    write(deck, "pattern", "0 {swing}", pattern_pwl(), [f"0 {{t{bit}*vdd}}" for bit in (2, 1, 0)], "0 0")
    session = None
    try:
        session = Session(deck, folder)
        table, code, swing = search(session, folder, vdd, lambda codes: ramp_run(write, folder, vdd, codes),
                                    lambda windows: static_run(write, folder, vdd, windows))
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
    before = margin(*table[DEFAULT_CODE]) if DEFAULT_CODE in table else None
    s_rise, s_fall = table[code]
    emit("code", code)
    emit("s_rise_mv", s_rise, 1e3)
    emit("s_fall_mv", s_fall, 1e3)
    emit("hysteresis_mv", min(s_rise, s_fall), 1e3)
    emit("min_swing_mv", swing, 1e3)
    emit("margin_after_mv", min(min(s_rise, s_fall) - HYSTERESIS_MIN, SWING_MAX - swing), 1e3)
    if before is None:
        print(f"trim: no margin before trim, code {DEFAULT_CODE:03b} lacks a threshold", file=sys.stderr)
    else:
        emit("margin_before_mv", before, 1e3)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", usage.ru_utime + usage.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
