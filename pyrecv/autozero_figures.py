# ----------------------------------------------------------------------------
# autozero_figures.py  --  residual of the A and C autozero
# ----------------------------------------------------------------------------
import sys

import numpy as np

from pyrecv.waves import MeasureError, crossings, emit, file_main, load_wrdata

VECTORS = ["a", "c", "za", "phi1", "vm", "vc", "vdd"]
RELEASE = 0.9


def residuals(time, net, pulse, target, vdd):
    """net minus target where each pulse starts to fall (RELEASE x VDD)."""
    ends, _ = crossings(time, pulse, RELEASE * vdd, -1)
    if len(ends) == 0:
        raise MeasureError("no pulse ends in the run")
    return np.interp(ends, time, net) - np.interp(ends, time, target)


def figures(path):
    waves = load_wrdata(path, VECTORS)
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    a = residuals(time, waves["a"], waves["za"], waves["vm"], vdd)
    c = residuals(time, waves["c"], waves["phi1"], waves["vc"], vdd)
    emit("residual_a_mv", float(np.max(np.abs(a))), 1e3)
    emit("residual_c_mv", float(np.max(np.abs(c))), 1e3)
    emit("v_m_mv", float(np.median(waves["vm"])), 1e3)
    emit("v_c_mv", float(np.median(waves["vc"])), 1e3)


def main(argv=None):
    return file_main("autozero_figures", "autozero.txt", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
