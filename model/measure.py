"""Lane measurements."""
import numpy as np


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


def bit_indices(times, values, launch, bits, ui, latencies):
    """Index of the bit sent that each sample of one clock phase holds.

    times are the phase's sampling edges, one clock period (2 UI) apart, and
    values the slicer input there. Bit n leaves the driver at launch + n*ui.
    Each latency (whole UIs) is tried, and the one whose indices correlate best
    with the bits sent wins. Returns the indices and that latency.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    symbols = 2 * np.asarray(bits, dtype=int) - 1
    if times.size < 2 or times.size != values.size:
        raise ValueError("need at least two samples, one value each")
    steps = (times - times[0]) / (2 * ui)
    if np.any(np.abs(steps - np.round(steps)) > 0.25) or np.any(np.diff(np.round(steps)) != 1):
        raise ValueError("sampling edges are not one clock period apart")
    first = int(np.floor((times[0] - launch) / ui))
    best = None
    for latency in latencies:
        index = first - latency + 2 * np.round(steps).astype(int)
        keep = (index >= 0) & (index < symbols.size)
        if np.count_nonzero(keep) < 2:
            continue
        score = float(np.mean(values[keep] * symbols[index[keep]]))
        if best is None or score > best[0]:
            best = (score, latency, index)
    if best is None:
        raise ValueError("no latency puts the samples on the bits sent")
    return best[2], best[1]


def align_bits(sent, received, first_bit, max_lag, min_count):
    """Compare received[j] with sent[j - lag] at the one lag that fits best.

    Each lag from 0 to max_lag is tried over every sent bit from first_bit on
    that the received stream holds; the lowest error rate wins, ties going to
    the smaller lag. A lag that leaves fewer than min_count bits is not taken.
    Returns (errors, compared, lag).
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if sent.size == 0 or received.size == 0:
        raise ValueError("no bits to align")
    if not (np.isin(sent, (0, 1)).all() and np.isin(received, (0, 1)).all()):
        raise ValueError("bits must be 0 or 1")
    best = None
    for lag in range(max_lag + 1):
        start, stop = first_bit + lag, min(received.size, sent.size + lag)
        count = stop - start
        if count < min_count:
            continue
        errors = int(np.count_nonzero(received[start:stop] != sent[first_bit:stop - lag]))
        if best is None or errors * best[1] < best[0] * count:
            best = (errors, count, lag)
    if best is None:
        raise ValueError(f"fewer than {min_count} bits to compare at every lag up to {max_lag}")
    return best


def vertical_margin(values, bits, previous, h1_pos, h1_neg):
    """Smallest signed distance of each sample from the threshold of the slicer it uses.

    values are the differential slicer inputs at the sampling instants (V), bits the
    bits sent there (0/1), previous the bit before each (0/1). The D+ slicer
    (threshold h1_pos) decides after a one, the D- slicer (h1_neg) after a zero.
    A wrong decision gives a negative margin.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    previous = np.asarray(previous)
    if not values.size == bits.size == previous.size or values.size == 0:
        raise ValueError("values, bits and previous bits must have one equal, non-zero length")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite([h1_pos, h1_neg])):
        raise ValueError("a sample or threshold is not finite")
    if not (np.all(np.isin(bits, (0, 1))) and np.all(np.isin(previous, (0, 1)))):
        raise ValueError("bits must be 0 or 1")
    threshold = np.where(previous == 1, h1_pos, h1_neg)
    sign = np.where(bits == 1, 1.0, -1.0)
    return float(np.min(sign * (values - threshold)))


def threshold_in_range(measured, code, step):
    """Whether a slicer's measured threshold lies within 1 LSB plus 5% of code x step."""
    if not step > 0 or not np.isfinite(measured):
        raise ValueError("threshold step must be positive and the threshold finite")
    expected = code * step
    return abs(measured - expected) <= step + 0.05 * abs(expected)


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
