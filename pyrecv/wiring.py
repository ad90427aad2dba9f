# ----------------------------------------------------------------------------
# wiring.py  --  wiring capacitance of nets in an extracted cell
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from collections import defaultdict

from pyrecv.waves import MeasureError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Figures of the charge pump: net, nets left out of its load
PUMP_LOADS = {
    "a_load_ff":  ("A", ["RX"]),
    "c_load_ff":  ("C", ["RX"]),
    "rx_load_ff": ("RX", ["A", "C"]),
}
PUMP_COUPLINGS = {
    "a_rx_ff": ("A", "RX"),
    "c_rx_ff": ("C", "RX"),
}


class Wiring:
    """Capacitors between the nets of one subcircuit."""

    def __init__(self, ports, pairs):
        self.ports = ports
        self.pairs = pairs

    def between(self, first, second):
        return self.pairs.get(frozenset((first, second)), 0.0)

    def load(self, net, leaving_out=()):
        """Every capacitor on net, except those to the nets left out."""
        if net not in self.ports:
            raise MeasureError(f"{net} is not a port of the cell")
        for other in leaving_out:
            if other not in self.ports:
                raise MeasureError(f"{other} is not a port of the cell")
        return sum(value for nets, value in self.pairs.items()
                   if net in nets and not nets & set(leaving_out))


def spice_value(text):
    """A SPICE number such as 4.57e-16, 6f or 1.5p."""
    lower = text.lower()
    scale = 1.0
    if lower and lower[-1] in SUFFIXES:
        lower, scale = lower[:-1], SUFFIXES[lower[-1]]
    try:
        value = float(lower) * scale
    except ValueError as error:
        raise MeasureError(f"capacitor value {text!r} is not a number") from error
    if value < 0:
        raise MeasureError(f"capacitor value {text!r} is negative")
    return value


def read_wiring(path, cell):
    """Two-terminal capacitors of subcircuit cell in the netlist at path."""
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read netlist ({error})") from error

    ports, pairs, closed = None, defaultdict(float), False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
            continue
        if keyword == ".ends":
            closed = True
            break
        if keyword.startswith("+"):
            raise MeasureError(f"{path}:{number}: continuation lines are not read")
        if keyword.startswith("c"):
            if len(words) != 4:
                raise MeasureError(f"{path}:{number}: capacitor line is not 'name net net value'")
            _, first, second, value = words
            if first != second:
                pairs[frozenset((first, second))] += spice_value(value)

    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    if not closed:
        raise MeasureError(f"{path}: subcircuit {cell} has no .ends")
    if not pairs:
        raise MeasureError(f"{path}: subcircuit {cell} holds no capacitors")
    return Wiring(ports, dict(pairs))


def pump_figures(wiring):
    figures = {}
    for name, (net, leaving_out) in PUMP_LOADS.items():
        figures[name] = wiring.load(net, leaving_out) * 1e15
    for name, (first, second) in PUMP_COUPLINGS.items():
        figures[name] = wiring.between(first, second) * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring of the extracted charge pump")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="charge_pump")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
        figures = pump_figures(read_wiring(args.netlist, args.cell))
    except MeasureError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
