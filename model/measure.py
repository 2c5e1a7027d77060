"""Lane measurements."""
import numpy as np


def read_table(path, columns):
    """Read an ngspice wrdata file into a dict of named columns.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: empty or non-finite data")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    """Signal interpolated at the given instants."""
    instants = np.asarray(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("sampling instant outside the waveform")
    return np.interp(instants, time, signal)


def align_bits(sent, received, min_count):
    """Find the lag at which received[k] == sent[k - lag] best, and count the errors there.

    Returns (errors, compared, lag). Every lag that leaves at least min_count bits to
    compare is tried; the lowest error rate wins, and ties go to the smallest lag.
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if sent.size == 0 or received.size == 0:
        raise ValueError("no bits to align")
    if not (np.isin(sent, (0, 1)).all() and np.isin(received, (0, 1)).all()):
        raise ValueError("bits must be 0 or 1")
    best = None
    for lag in range(received.size):
        count = min(received.size - lag, sent.size)
        if count < min_count:
            break
        errors = int(np.count_nonzero(received[lag:lag + count] != sent[:count]))
        if best is None or errors * best[1] < best[0] * count:
            best = (errors, count, lag)
    if best is None:
        raise ValueError(f"fewer than {min_count} bits to compare at any lag")
    return best


def vertical_margin(values, bits, previous, h1_pos, h1_neg):
    """Smallest signed distance of each sample from the threshold of the slicer it uses.

    values are the differential slicer inputs at the sampling instants (V), bits the
    bits sent there (0/1), previous the bit before each (0/1). The D+ slicer
    (threshold h1_pos) decides after a one, the D- slicer (h1_neg) after a zero.
    A wrong decision gives a negative margin.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits, dtype=int)
    previous = np.asarray(previous, dtype=int)
    if not values.size == bits.size == previous.size or values.size == 0:
        raise ValueError("values, bits and previous bits must have one equal, non-zero length")
    threshold = np.where(previous == 1, h1_pos, h1_neg)
    sign = np.where(bits == 1, 1.0, -1.0)
    return float(np.min(sign * (values - threshold)))


def energy_per_bit(time, supply_current, vdd, bit_rate, start, stop):
    """Energy per bit (J) from the supply current drawn from vdd (A, positive) over a window."""
    current = time_mean(time, supply_current, start, stop)
    if current < 0:
        raise ValueError("supply current must be drawn from vdd (positive)")
    return current * vdd / bit_rate


def time_mean(time, signal, start, stop):
    """Mean of a waveform over [start, stop] by the trapezoid rule."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples in the averaging window")
    t, v = time[keep], signal[keep]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))
