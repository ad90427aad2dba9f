# ----------------------------------------------------------------------------
# lane.py  --  bit errors, delay, restore and energy of a lane run
# ----------------------------------------------------------------------------
import numpy as np

from pyrecv.waves import MeasureError, crossings, value_at


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), one bit per step, from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def bit_starts(time, vin, vdd, start, ui, count):
    """Start time of every bit, taken from the IN edges where there is one.

    Bits without an edge keep the nominal grid shifted by the mean offset of
    the measured edges, so the sampling point follows the stimulus buffers.
    """
    edges, _ = crossings(time, vin, vdd / 2)
    nominal = start + ui * np.arange(count)
    if len(edges) == 0:
        return nominal
    offsets = []
    for edge in edges:
        index = int(round((edge - start) / ui))
        if 0 <= index < count and abs(edge - nominal[index]) < ui / 2:
            offsets.append(edge - nominal[index])
    shift = float(np.mean(offsets)) if offsets else 0.0
    starts = nominal + shift
    for edge in edges:
        index = int(round((edge - start - shift) / ui))
        if 0 <= index < count:
            starts[index] = edge
    return starts


def count_errors(time, vout, vdd, starts, bits, ui, previous=0):
    """Number of bits in error, by error_flags."""
    return int(sum(error_flags(time, vout, vdd, starts, bits, ui, previous)))


def error_flags(time, vout, vdd, starts, bits, ui, previous=0):
    """Error flag of every bit, by the lane's definition.

    OUT is sampled 0.75 bit periods after each bit's IN edge. A bit is in
    error if the sample differs from the bit sent, or if by its sample point
    OUT has made more transitions than the data asked for and one of them lies
    in this bit (an extra transition, such as a glitch). A late edge is an
    error of its own bit only.
    """
    if len(starts) != len(bits):
        raise MeasureError("bit count and bit start count differ")
    samples = np.asarray(starts) + 0.75 * ui
    levels = value_at(time, vout, samples) > vdd / 2
    edges, _ = crossings(time, vout, vdd / 2)
    flags = []
    window_start = samples[0] - ui
    observed = 0
    expected = 0
    last = previous
    for index, bit in enumerate(bits):
        window_end = samples[index]
        inside = int(np.count_nonzero((edges > window_start) & (edges <= window_end)))
        observed += inside
        expected += 1 if bit != last else 0
        extra = inside > 0 and observed > expected
        flags.append(bool(levels[index]) != bool(bit) or extra)
        if extra:
            observed = expected
        window_start = window_end
        last = bit
    return flags


def edge_delays(time, vin, vout, vdd, window):
    """Delay from every IN edge to the next OUT edge of the same direction.

    Returns a list of (in_time, direction, delay). An IN edge with no matching
    OUT edge within window gets delay None.
    """
    in_edges, in_dirs = crossings(time, vin, vdd / 2)
    out_edges, out_dirs = crossings(time, vout, vdd / 2)
    result = []
    for edge, direction in zip(in_edges, in_dirs):
        match = out_edges[(out_edges > edge) & (out_edges < edge + window) & (out_dirs == direction)]
        result.append((edge, int(direction), float(match[0] - edge) if len(match) else None))
    return result


def worst(values, what):
    """Largest value; any missing value makes the figure unmeasurable."""
    if not values:
        raise MeasureError(f"no {what} to measure")
    if any(value is None for value in values):
        raise MeasureError(f"{what}: an edge has no response")
    return max(values)


def restore_times(time, vin, rise_pulse, fall_pulse, vdd, window):
    """IN edge to the falling 50% point of the restore pulse it causes.

    A rising IN edge ends with the fall of rise_pulse (PHI1), a falling one
    with the fall of fall_pulse (ZA).
    """
    in_edges, in_dirs = crossings(time, vin, vdd / 2)
    ends = {1: crossings(time, rise_pulse, vdd / 2, -1)[0],
            -1: crossings(time, fall_pulse, vdd / 2, -1)[0]}
    starts = {1: crossings(time, rise_pulse, vdd / 2, 1)[0],
              -1: crossings(time, fall_pulse, vdd / 2, 1)[0]}
    result = []
    for edge, direction in zip(in_edges, in_dirs):
        begun = starts[direction][(starts[direction] > edge) & (starts[direction] < edge + window)]
        if len(begun) == 0:
            result.append(None)
            continue
        finished = ends[direction][ends[direction] > begun[0]]
        result.append(float(finished[0] - edge) if len(finished) and finished[0] < edge + window else None)
    return result


def energy_per_bit(time, supplies, start, stop, count):
    """Energy drawn from the supplies between start and stop, per bit.

    supplies is a list of (voltage, current) pairs, with the current flowing
    out of the supply into the circuit, as a waveform.
    """
    if count <= 0 or stop <= start:
        raise MeasureError("energy window is empty")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("energy window holds fewer than two samples")
    total = 0.0
    for voltage, current in supplies:
        power = voltage * np.asarray(current)
        total += np.trapezoid(power[mask], time[mask])
    return total / count


def coupling_ratios(time, vin, rx, a, c, vdd, begin=0.05, end=0.30):
    """Coupling ratios k of net A and k_C of net C, median over the wire edges.

    Each ratio is the change of the net over the change of RX while RX moves
    from begin to end of its step, before the first stage decides. k is taken
    at rising edges alone, because A is held at VSS in the high state, and k_C
    at falling edges alone, because C is held at VSS in the low state.
    """
    ratios_a = []
    ratios_c = []
    in_edges, in_dirs = crossings(time, vin, vdd / 2)
    for index, (edge, direction) in enumerate(zip(in_edges, in_dirs)):
        stop = in_edges[index + 1] if index + 1 < len(in_edges) else time[-1]
        begin_time = max(edge - 100e-12, time[0])
        before = value_at(time, rx, begin_time)
        window = (time >= begin_time) & (time <= stop)
        after = rx[window].max() if direction > 0 else rx[window].min()
        step = after - before
        if abs(step) < 0.05:
            continue
        first, _ = crossings(time[window], rx[window], before + begin * step, direction)
        last, _ = crossings(time[window], rx[window], before + end * step, direction)
        if len(first) == 0 or len(last) == 0:
            continue
        moved = value_at(time, rx, last[0]) - value_at(time, rx, first[0])
        if direction > 0:
            ratios_a.append((value_at(time, a, last[0]) - value_at(time, a, first[0])) / moved)
        else:
            ratios_c.append((value_at(time, c, last[0]) - value_at(time, c, first[0])) / moved)
    if not ratios_a or not ratios_c:
        raise MeasureError("no wire edge to take the coupling ratios from")
    return float(np.median(ratios_a)), float(np.median(ratios_c))
