# ----------------------------------------------------------------------------
# plot_bias.py  --  bias start-up plot for the README
# ----------------------------------------------------------------------------
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pyrecv.bias_figures import BEFORE_IDLE, VECTORS, window_mean
from pyrecv.waves import load_wrdata


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the start-up of bias runs")
    parser.add_argument("runs", nargs="+", metavar="CORNER=BIAS_TXT", help="bias.txt of a bias bench run")
    parser.add_argument("output")
    parser.add_argument("--stop", type=float, default=180e-9)
    args = parser.parse_args(argv)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for run in args.runs:
        corner, path = run.split("=", 1)
        waves = load_wrdata(path, VECTORS)
        time = waves["time"]
        shown = time <= args.stop
        for axis, name in zip(axes, ("iunitn", "iunitp")):
            final = window_mean(time, waves[name], BEFORE_IDLE)
            axis.plot(time[shown] * 1e9, waves[name][shown] / final, label=corner)
    for axis, label in zip(axes, ("NMOS unit", "PMOS unit")):
        axis.axhspan(0.95, 1.05, color="0.85")
        axis.set_ylim(0.5, 1.5)
        axis.set_ylabel(f"{label} / final")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right", fontsize=7)
    axes[-1].set_xlabel("time (ns), VDD ramp at 5 to 6 ns")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
