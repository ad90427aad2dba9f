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
from pyrecv.waves import MeasureError, crossings, emit, load_wrdata, value_at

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
# state at every code, each followed by a fast step to the full swing and a
# fast fall, then one fast rise and one slow fall for s_fall, which the trim
# of the A coupling does not move
FAST_EDGE = 0.2e-9
SETTLE = 2.8e-9
PRIME_RISE = RESET_END + 2e-9
PRIME_FALL = PRIME_RISE + 5e-9
RISE_DELAY = 1e-9
RISE_RAMP = 10e-9
RISE_TOP = 0.30
CODE_PERIOD = RISE_DELAY + RISE_RAMP + 2 * FAST_EDGE + SETTLE
FIRST_CODE = PRIME_FALL + FAST_EDGE + SETTLE
FALL_START = FIRST_CODE + len(CODES) * CODE_PERIOD
FALL_HOLD = 3e-9
FALL_RAMP = 12e-9
RAMP_STOP = FALL_START + FAST_EDGE + FALL_HOLD + FALL_RAMP + 1e-9

# A threshold is read where OUT leaves its rail by a tenth of the supply, so
# the decision time adds little to the ramp reading.
LEAVE = 0.1

# pattern run: a 16-bit word after RESET, bisected to RESOLUTION above the
# larger ramp threshold, which is taken as the failing end. The word holds the
# cases that limit a reduced swing: a lone 1 after six 0s, a lone 0 between
# 1s, six 1s, then a lone 0 and a last 1, so every decision that follows a
# one-bit restore is tried in both directions.
PATTERN = (0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 0, 1)
PATTERN_BITS = len(PATTERN)
PATTERN_START = RESET_END + 2e-9
PATTERN_UI = 2e-9
PATTERN_STOP = PATTERN_START + (PATTERN_BITS + 1) * PATTERN_UI
SWING_STEP = 0.020
RESOLUTION = 0.005

DECK = """* pyrecv trim session
.include {header}
.include {netlist}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {root}/benches/wire.inc
.include {root}/cells/receiver.sp
.param ramp=1 swing={full} t2=1 t1=0 t0=0

VDD    vdd    0  {{vdd}}
VBENCH vbench 0  {{vdd}}
VDDI   vddi   0  pwl({vddi})
VIN    in     0  pwl({pattern})
VRESET reset  0  pwl(0 {{vdd}} {reset_end} {{vdd}} {reset_edge} 0)
VTRIM2 trim2  0  pwl({trim2})
VTRIM1 trim1  0  pwl({trim1})
VTRIM0 trim0  0  pwl({trim0})
VLOW   low    0  0

XDRV   in  reset tx vdd vddi 0                               driver
XWIRE  tx  rx  0                                             wire
XRX    rx  out reset low low trim2 trim1 trim0 vdd 0         receiver
XLOAD  outl out vbench 0                                     sg13g2_buf_1

* rshunt: 1 TOhm on every node, which lets the ramp run of some samples step
* through the fast VDDI fall instead of stopping with a timestep too small
.options method=gear reltol=1e-4 rshunt=1e12
.end
"""


def code_start(index):
    return FIRST_CODE + index * CODE_PERIOD


def ramp_profile():
    """(time, RX level) points of the ramp run, which IN high passes to TX."""
    points = [(0.0, 0.0), (PRIME_RISE, 0.0), (PRIME_RISE + FAST_EDGE, FULL_SWING),
              (PRIME_FALL, FULL_SWING), (PRIME_FALL + FAST_EDGE, 0.0)]
    for index in range(len(CODES)):
        rise = code_start(index) + RISE_DELAY
        top = rise + RISE_RAMP
        points += [(rise, 0.0), (top, RISE_TOP), (top + FAST_EDGE, FULL_SWING),
                   (top + 2 * FAST_EDGE, 0.0)]
    top = FALL_START + FAST_EDGE
    points += [(FALL_START, 0.0), (top, FULL_SWING), (top + FALL_HOLD, FULL_SWING),
               (top + FALL_HOLD + FALL_RAMP, 0.0)]
    return points


def vddi_pwl():
    """VDDI: the ramp profile in a ramp run, the pattern swing otherwise."""
    return " ".join(f"{time:.6g} {{ramp*{level:.6g}+(1-ramp)*swing}}" for time, level in ramp_profile())


def trim_pwl(bit):
    """One trim pin: every code in turn in a ramp run, the code's own bit otherwise."""
    name = f"t{bit}"
    points = [f"0 {{(ramp*{(CODES[0] >> bit) & 1}+(1-ramp)*{name})*vdd}}"]
    for index in range(1, len(CODES)):
        level = (CODES[index] >> bit) & 1
        if level == (CODES[index - 1] >> bit) & 1:
            continue
        change = code_start(index)
        before = (CODES[index - 1] >> bit) & 1
        points.append(f"{change:.6g} {{(ramp*{before}+(1-ramp)*{name})*vdd}}")
        points.append(f"{change + 50e-12:.6g} {{(ramp*{level}+(1-ramp)*{name})*vdd}}")
    return " ".join(points)


class Session:
    """One ngspice process, driven through its pipe mode."""

    def __init__(self, deck, folder):
        self.count = 0
        self.log = open(os.path.join(folder, "ngspice.log"), "w")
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
        for word in ("rror", "singular matrix", "too small"):
            if word in text:
                raise MeasureError(f"ngspice reported a problem: {text.strip()[-400:]}")
        return text

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait()
        self.log.close()


def code_params(code):
    return f"alterparam t2={(code >> 2) & 1}\nalterparam t1={(code >> 1) & 1}\nalterparam t0={code & 1}"


def threshold_table(time, rx, out, vdd):
    """s_rise at every code and the one s_fall, from a ramp run.

    s_rise is RX where OUT first leaves VSS during the slow rise of a code, if
    OUT was low when the rise began and rose exactly once. s_fall is how far RX
    has fallen from its top where OUT leaves VDD during the slow fall. A code
    or a fall without such a crossing gets None.
    """
    rises, _ = crossings(time, out, LEAVE * vdd, 1)
    falls, _ = crossings(time, out, (1 - LEAVE) * vdd, -1)
    table = {}
    for index, code in enumerate(CODES):
        begin = code_start(index) + RISE_DELAY
        end = begin + RISE_RAMP
        inside = rises[(rises > begin) & (rises < end)]
        low = value_at(time, out, begin) < LEAVE * vdd
        table[code] = float(np.interp(inside[0], time, rx)) if low and len(inside) == 1 else None
    begin = FALL_START + FAST_EDGE + FALL_HOLD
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


def ramp(session, folder, vdd):
    session.run("alterparam ramp=1\nreset"
                f"\ntran 50p {RAMP_STOP:.6g} 0 200p uic\nwrdata ramp.txt v(rx) v(out)")
    waves = load_wrdata(os.path.join(folder, "ramp.txt"), ["rx", "out"])
    return threshold_table(waves["time"], waves["rx"], waves["out"], vdd)


def pattern_errors(session, folder, code, swing, vdd, bits):
    session.run(code_params(code) + f"\nalterparam ramp=0\nalterparam swing={swing:.6g}\nreset"
                f"\ntran 20p {PATTERN_STOP:.6g} 0 100p uic\nwrdata pattern.txt v(in) v(out)")
    waves = load_wrdata(os.path.join(folder, "pattern.txt"), ["in", "out"])
    starts = bit_starts(waves["time"], waves["in"], vdd, PATTERN_START, PATTERN_UI, len(bits))
    return count_errors(waves["time"], waves["out"], vdd, starts, bits, PATTERN_UI)


def smallest_swing(test, floor, ceiling, step=SWING_STEP, resolution=RESOLUTION):
    """Smallest swing that test() passes, to resolution, above floor.

    floor is taken as failing. The first trial is one resolution above it,
    which ends the search where the thresholds alone limit the swing.
    Otherwise the search steps up until a swing passes, then bisects the
    last step. Returns None if ceiling fails too.
    """
    low = floor
    high = min(floor + resolution, ceiling)
    if test(high):
        return high
    for _ in range(int(np.ceil((ceiling - floor) / step)) + 1):
        if high >= ceiling:
            return None
        low, high = high, min(high + step, ceiling)
        if test(high):
            break
    else:
        return None
    while high - low > resolution + 1e-9:
        middle = 0.5 * (low + high)
        if test(middle):
            high = middle
        else:
            low = middle
    return high


def print_table(table):
    text = lambda value: "none" if value is None else f"{value * 1e3:.1f} mV"
    for code in sorted(table):
        s_rise, s_fall = table[code]
        print(f"code {code:03b}: s_rise {text(s_rise)}, s_fall {text(s_fall)}", file=sys.stderr)


def search(session, folder, vdd):
    table = ramp(session, folder, vdd)
    print_table(table)
    code = best_code(table)
    bits = list(PATTERN)
    test = lambda swing: pattern_errors(session, folder, code, swing, vdd, bits) == 0
    swing = smallest_swing(test, max(table[code]), FULL_SWING)
    if swing is None:
        raise MeasureError(f"the pattern word fails at {FULL_SWING} V at code {code:03b}")
    return table, code, swing


def pattern_pwl():
    """IN: held high in a ramp run, the pattern word otherwise."""
    points = pwl_points(list(PATTERN), PATTERN_START, PATTERN_UI, low="{ramp*vdd}", high="{vdd}")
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
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as stream:
        stream.write(DECK.format(header=header, netlist=netlist, root=root,
                                 pdk=os.environ.get("PDK_ROOT", "/opt/pdk"), full=FULL_SWING,
                                 reset_end=f"{RESET_END:.6g}", reset_edge=f"{RESET_END + 50e-12:.6g}",
                                 vddi=vddi_pwl(), pattern=pattern_pwl(),
                                 trim2=trim_pwl(2), trim1=trim_pwl(1), trim0=trim_pwl(0)))
    session = None
    try:
        session = Session(deck, folder)
        table, code, swing = search(session, folder, vdd)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
    before = margin(*table[DEFAULT_CODE])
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
