# ----------------------------------------------------------------------------
# plot_lane.py  --  lane waveform plot for the README
# ----------------------------------------------------------------------------
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pyrecv.lane_figures import VECTORS
from pyrecv.waves import load_wrdata


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a window of a lane run")
    parser.add_argument("lane_file", help="lane.txt of a lane bench run")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, default=65e-9)
    parser.add_argument("--stop", type=float, default=90e-9)
    args = parser.parse_args(argv)
    waves = load_wrdata(args.lane_file, VECTORS)
    time = waves["time"]
    window = (time >= args.start) & (time <= args.stop)
    ns = time[window] * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(ns, waves["in"][window], label="IN")
    axes[0].plot(ns, waves["out"][window], label="OUT")
    axes[1].plot(ns, waves["a"][window], label="A")
    axes[1].plot(ns, waves["b"][window], label="B")
    axes[1].plot(ns, waves["c"][window], label="C")
    axes[2].plot(ns, waves["p1s"][window], label="P1S")
    axes[2].plot(ns, waves["p2s"][window], label="P2S")
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right", fontsize=7)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
