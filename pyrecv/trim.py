# ----------------------------------------------------------------------------
# trim.py  --  production trim search of one mismatch sample
# ----------------------------------------------------------------------------
import argparse
import os
import resource
import subprocess
import sys

import numpy as np

from pyrecv.lane import bit_starts, count_errors, prbs7
from pyrecv.stimulus import pwl_points
from pyrecv.waves import MeasureError, crossings, emit, load_wrdata

HYSTERESIS_MIN = 0.060
SWING_MAX = 0.180
DEFAULT_CODE = 0b100
FULL_SWING = 0.35

# Every run starts from all nodes at 0 V (uic) and is initialised by its RESET,
# because the operating point does not converge for some samples at slow.

# ramp run (ns): RESET to 10, up 12-27, REFRESH 30-40, down 45-60
RAMP_STOP = 62e-9
RAMP_UP = (12e-9, 27e-9)
RAMP_DOWN = (45e-9, 60e-9)

# pattern run: 32 bits of PRBS7 from 14 ns
PATTERN_BITS = 32
PATTERN_START = 14e-9
PATTERN_UI = 2e-9
PATTERN_STOP = PATTERN_START + (PATTERN_BITS + 1) * PATTERN_UI
BISECTION_STEPS = 4
BISECTION_SPAN = 0.040

DECK = """* pyrecv trim session
.include {header}
.include {netlist}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {root}/benches/wire.inc
.include {root}/cells/receiver.sp
.param t2=1 t1=0 t0=0 v0=0 v1={full} v2=0 dlo=1 dhi=1 rhi=1

VDD    vdd    0  {{vdd}}
VBENCH vbench 0  {{vdd}}
VDDI   vddi   0  pwl(0 {{v0}} 12n {{v0}} 27n {{v1}} 45n {{v1}} 60n {{v2}})
VRSTS  rst_s  0  pwl(0 {{vdd}} 10n {{vdd}} 10.05n 0)
VREFS  ref_s  0  pwl(0 0 30n 0 30.05n {{rhi*vdd}} 40n {{rhi*vdd}} 40.05n 0)
VDATA  data   0  pwl({pattern})
VT2S   t2s    0  {{t2*vdd}}
VT1S   t1s    0  {{t1*vdd}}
VT0S   t0s    0  {{t0*vdd}}
XBIN   in     data   vbench 0  sg13g2_buf_2
XBRST  reset  rst_s  vbench 0  sg13g2_buf_2
XBREF  refr   ref_s  vbench 0  sg13g2_buf_2
XBT2   trim2  t2s    vbench 0  sg13g2_buf_1
XBT1   trim1  t1s    vbench 0  sg13g2_buf_1
XBT0   trim0  t0s    vbench 0  sg13g2_buf_1
XTLO   low    vbench 0         sg13g2_tielo

XDRV   in  reset tx vdd vddi 0                               driver
XWIRE  tx  rx  0                                             wire
XRX    rx  out reset refr low trim2 trim1 trim0 vdd 0        receiver
XLOAD  outl out vbench 0                                     sg13g2_buf_1

.options method=gear reltol=1e-4
.end
"""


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


def thresholds(time, rx, out, vdd, top):
    """s_rise and s_fall from one slow ramp each way.

    s_rise is RX when OUT rises during the upward ramp. s_fall is how far RX
    has fallen from its top when OUT falls during the downward ramp.
    """
    rises, _ = crossings(time, out, vdd / 2, 1)
    falls, _ = crossings(time, out, vdd / 2, -1)
    rises = rises[(rises > RAMP_UP[0]) & (rises < RAMP_DOWN[0])]
    falls = falls[(falls > RAMP_DOWN[0]) & (falls < RAMP_STOP)]
    s_rise = float(np.interp(rises[0], time, rx)) if len(rises) == 1 else None
    s_fall = float(top - np.interp(falls[0], time, rx)) if len(falls) == 1 else None
    return s_rise, s_fall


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


def ramp(session, folder, code, vdd):
    session.run(code_params(code) + f"\nalterparam v0=0\nalterparam v1={FULL_SWING}\nalterparam v2=0"
                "\nalterparam dlo=1\nalterparam dhi=1\nalterparam rhi=1\nreset"
                f"\ntran 50p {RAMP_STOP} uic\nwrdata ramp.txt v(rx) v(out)")
    waves = load_wrdata(os.path.join(folder, "ramp.txt"), ["rx", "out"])
    top = float(np.interp(RAMP_DOWN[0], waves["time"], waves["rx"]))
    return thresholds(waves["time"], waves["rx"], waves["out"], vdd, top)


def pattern_errors(session, folder, swing, vdd, bits):
    session.run(f"alterparam v0={swing}\nalterparam v1={swing}\nalterparam v2={swing}"
                "\nalterparam dlo=0\nalterparam dhi=1\nalterparam rhi=0\nreset"
                f"\ntran 20p {PATTERN_STOP} uic\nwrdata pattern.txt v(in) v(out)")
    waves = load_wrdata(os.path.join(folder, "pattern.txt"), ["in", "out"])
    starts = bit_starts(waves["time"], waves["in"], vdd, PATTERN_START, PATTERN_UI, len(bits))
    return count_errors(waves["time"], waves["out"], vdd, starts, bits, PATTERN_UI)


def smallest_swing(test, low, high, steps):
    """Bisection of the smallest swing that test() passes, between low and high.

    test(high) must pass; returns the smallest passing swing found.
    """
    if not test(high):
        return None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if test(middle):
            high = middle
        else:
            low = middle
    return high


def search(session, folder, vdd):
    table = {code: ramp(session, folder, code, vdd) for code in range(8)}
    code = best_code(table)
    bits = prbs7(PATTERN_BITS)
    s_rise, s_fall = table[code]
    estimate = max(s_rise, s_fall)
    low = max(0.0, estimate - BISECTION_SPAN)
    high = min(FULL_SWING, estimate + BISECTION_SPAN)
    test = lambda swing: pattern_errors(session, folder, swing, vdd, bits) == 0
    swing = smallest_swing(test, low, high, BISECTION_STEPS)
    if swing is None:
        swing = smallest_swing(test, high, FULL_SWING, 1)
    if swing is None:
        raise MeasureError(f"the 32-bit pattern fails at {FULL_SWING} V at code {code:03b}")
    return table, code, swing


def pattern_pwl(vdd_low="{dlo*vdd}", vdd_high="{dhi*vdd}"):
    points = pwl_points(prbs7(PATTERN_BITS), PATTERN_START, PATTERN_UI, low=vdd_low, high=vdd_high)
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
                                 pdk=os.environ.get("PDK_ROOT", "/opt/pdk"),
                                 full=FULL_SWING, pattern=pattern_pwl()))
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
    for entry in sorted(table):
        s_rise, s_fall = table[entry]
        text = lambda value: "none" if value is None else f"{value * 1e3:.1f} mV"
        print(f"code {entry:03b}: s_rise {text(s_rise)}, s_fall {text(s_fall)}", file=sys.stderr)
    before = margin(*table[DEFAULT_CODE])
    s_rise, s_fall = table[code]
    emit("code", code)
    emit("hysteresis_mv", min(s_rise, s_fall), 1e3)
    emit("min_swing_mv", swing, 1e3)
    emit("margin_after_mv", min(min(s_rise, s_fall) - HYSTERESIS_MIN, SWING_MAX - swing), 1e3)
    if before is not None:
        emit("margin_before_mv", before, 1e3)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", usage.ru_utime + usage.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
