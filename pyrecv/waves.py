# ----------------------------------------------------------------------------
# waves.py  --  ngspice wrdata reader and threshold crossings
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform or figure that cannot be measured."""


# lines of an ngspice log or pipe output that void its results; 'rror' and
# 'too small' match anywhere in a line (Error, ERROR, errors; timestep or
# delta too small)
FAILURE = re.compile(r"rror|\bfatal\b|too small|simulation\(s\) aborted|singular matrix|"
                     r"unable to open|unable to find|undefined parameter|no such command", re.I)


def ngspice_failures(log):
    """Lines of an ngspice log that void the run."""
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def load_wrdata(path, names):
    """Read a wrdata file written as 'wrdata FILE v1 v2 ...' into a dict.

    ngspice writes a scale column before every vector, so a file of n vectors
    has 2n columns. Every scale column must equal the first one.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read waveform file ({error})") from error
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasureError(f"{path}: scale column of {names[index]} differs from the first")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, value, level, direction=0):
    """Times where value crosses level; direction +1 rising, -1 falling, 0 both.

    Returns (times, directions), linearly interpolated between samples.
    """
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    directions = []
    for index in change:
        rising = bool(above[index + 1])
        sign = 1 if rising else -1
        if direction and sign != direction:
            continue
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        fraction = (level - v0) / (v1 - v0) if v1 != v0 else 0.0
        times.append(t0 + fraction * (t1 - t0))
        directions.append(sign)
    return np.array(times), np.array(directions, dtype=int)


def value_at(time, value, when):
    """Linear interpolation of value at the times given."""
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("sample time outside the simulated window")
    return np.interp(when, time, value)


def emit(name, value, unit_scale=1.0):
    """Print one figure in the form signoff reads."""
    if value is None or not np.isfinite(value):
        raise MeasureError(f"figure {name} could not be measured")
    print(f"{name} = {value * unit_scale:.6g}")


def measure_each(tool, steps):
    """Run every (name, step); a step that cannot measure is named on stderr.

    Returns the names of the figures left out.
    """
    missing = []
    for name, step in steps:
        try:
            step()
        except MeasureError as error:
            print(f"{tool}: {name} not measured: {error}", file=sys.stderr)
            missing.append(name)
    return missing


def file_main(tool, default_name, figures, argv=None):
    """Entry point of a bench post: figures(path) on --file or $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=f"{tool} bench figures")
    parser.add_argument("--file", default=None)
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_name)
    try:
        figures(path)
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return 0
