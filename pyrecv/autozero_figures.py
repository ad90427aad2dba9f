# ----------------------------------------------------------------------------
# autozero_figures.py  --  residual and spread of the A and C autozero
# ----------------------------------------------------------------------------
import sys

import numpy as np

from pyrecv.waves import MeasureError, crossings, emit, file_main, load_wrdata

VECTORS = ["a", "c", "c_switch", "a_switch", "vm", "vc", "vdd"]

# A switch is taken as open where its gate has fallen to this far above the
# net it connects, which leaves it in weak inversion.
OPEN_ABOVE = 0.1

# A pulse's final fall starts where its gate was last this near VDD. A net
# that swings below VSS after its switch has opened can bring the gate within
# OPEN_ABOVE of it again, which is not an opening.
HIGH = 0.9

# The next core's C switch gate is OUTB or P1S, so it dips for a few tens of
# ps between the fall of OUTB and the rise of P1S at every rise of OUT. A dip
# shorter than this is part of the pulse around it.
GLITCH = 0.1e-9

# openings in the run: A after RESET, three data falls and a refresh with OUT
# low; C after three data rises and a refresh with OUT high
A_OPENINGS = 5
C_OPENINGS = 4


def openings(time, net, gate, count, vdd):
    """Where the gate of each switch pulse comes down to OPEN_ABOVE over the
    net on its final fall. A pulse runs from a rise of the gate through
    VDD/2, or from the start of the run, to the next rise, and its final
    fall starts where the gate was last at HIGH of VDD. A dip of the gate
    shorter than GLITCH does not count as a pulse."""
    rises, _ = crossings(time, gate, vdd / 2, 1)
    falls, _ = crossings(time, gate, vdd / 2, -1)
    falls = np.array([fall for fall in falls if not np.any((rises > fall) & (rises < fall + GLITCH))])
    if len(falls) != count:
        raise MeasureError(f"{len(falls)} switch pulses in the run, expected {count}")
    closes, _ = crossings(time, gate - net, OPEN_ABOVE, -1)
    ends = []
    for fall in falls:
        earlier = rises[rises < fall]
        begin = earlier[-1] if len(earlier) else time[0]
        later = rises[rises > fall]
        end = later[0] if len(later) else time[-1]
        high = time[(time > begin) & (time < end) & (gate >= HIGH * vdd)]
        if len(high) == 0:
            raise MeasureError("a switch pulse never reaches its high level")
        inside = closes[(closes > high[-1]) & (closes < end)]
        if len(inside) == 0:
            raise MeasureError("a switch pulse ends without its gate reaching the net")
        ends.append(inside[0])
    return np.array(ends)


def residuals(time, net, gate, target, count, vdd):
    """net minus its equilibrium at every opening of its switch."""
    ends = openings(time, net, gate, count, vdd)
    return np.interp(ends, time, net) - np.interp(ends, time, target)


def figures(path):
    waves = load_wrdata(path, VECTORS)
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    a = residuals(time, waves["a"], waves["a_switch"], waves["vm"], A_OPENINGS, vdd)
    c = residuals(time, waves["c"], waves["c_switch"], waves["vc"], C_OPENINGS, vdd)
    emit("residual_a_mv", float(np.max(np.abs(a))), 1e3)
    emit("residual_c_mv", float(np.max(np.abs(c))), 1e3)
    emit("spread_a_mv", float(np.ptp(a)), 1e3)
    emit("spread_c_mv", float(np.ptp(c)), 1e3)
    emit("v_m_mv", float(np.median(waves["vm"][time > time[-1] / 2])), 1e3)
    emit("v_c_mv", float(np.median(waves["vc"][time > time[-1] / 2])), 1e3)


def main(argv=None):
    return file_main("autozero_figures", "autozero.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
