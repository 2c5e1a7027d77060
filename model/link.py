"""Pulse-response link model."""
import numpy as np

UI = 62.5e-12


def cursors(time, pulse, launch, phase, pre=2, post=12):
    """Samples q[k] of a pulse response at launch + phase + k*UI for k = -pre..post."""
    k = np.arange(-pre, post + 1)
    instants = launch + phase + k * UI
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("cursor instants outside the pulse waveform")
    return k, np.interp(instants, time, pulse)


def peak_distortion(k, q, taps):
    """Worst-case eye opening (one side) and D = sum|q_k|/q0 over k != 0.

    taps maps a postcursor index to the weight that the DFE removes there (b1 is
    applied at the thresholds, b2 and b3 at the summer); what is left of every
    other cursor adds up at its worst.
    """
    q0 = q[k == 0][0]
    residual = 0.0
    for index, value in zip(k, q):
        if index == 0:
            continue
        residual += abs(value - taps.get(int(index), 0.0))
    spread = float(np.sum(np.abs(q[k != 0])) / q0) if q0 != 0 else np.inf
    return q0 - residual, spread


def best_phase(time, pulse, launch, taps_from_cursors, pre=2, post=12, step=0.5e-12):
    """Sampling phase after launch that opens the peak-distortion eye most.

    taps_from_cursors(k, q) returns the DFE weights that would be chosen at that phase.
    """
    peak = time[np.argmax(pulse)] - launch
    best = None
    for phase in np.arange(peak - UI / 2, peak + UI / 2, step):
        k, q = cursors(time, pulse, launch, phase, pre, post)
        eye, _ = peak_distortion(k, q, taps_from_cursors(k, q))
        if best is None or eye > best[1]:
            best = (phase, eye)
    return best


def lane_levels(bits, k, q, taps, offset=0.0):
    """Noise-free slicer input for each bit of a stream, with the DFE removing taps 2 and 3.

    Tap 1 stays in the signal, because the unrolled slicers take it at their thresholds.
    Returns the levels for bits index max(k) .. len-1-pre, and the index of the first.
    """
    symbols = 2 * np.asarray(bits) - 1
    first, last = int(k.max()), len(bits) - 1 - int(-k.min())
    levels = np.full(last - first + 1, offset, dtype=float)
    for index, value in zip(k, q):
        weight = value - (taps.get(int(index), 0.0) if index >= 2 else 0.0)
        levels += weight * symbols[first - index:last - index + 1]
    return levels, first


def error_burst(bits, k, q, taps, offset, h1_pos, h1_neg, forced):
    """Length of the error run that starts with a forced wrong decision at bit index forced.

    Decisions feed taps 1 to 3 as the slicers would, so a wrong one spreads. The run
    ends at the last error before three correct decisions in a row, because after
    those the taps hold only correct bits.
    """
    symbols = 2 * np.asarray(bits) - 1
    first, stop = int(k.max()), len(bits) - int(-k.min())
    if not first <= forced < stop:
        raise ValueError("forced bit outside the stream")
    decided = symbols.copy()
    last_error = forced
    for n in range(forced, stop):
        level = offset + sum(value * symbols[n - index] for index, value in zip(k, q))
        level -= sum(taps.get(i, 0.0) * decided[n - i] for i in (2, 3))
        threshold = h1_pos if decided[n - 1] > 0 else h1_neg
        decided[n] = 1 if level > threshold else -1
        if n == forced:
            decided[n] = -symbols[n]
        if decided[n] != symbols[n]:
            last_error = n
        elif n - last_error >= 3:
            break
    return last_error - forced + 1


def noise_variance(snr_db):
    """Noise variance for a unit signal at a given SNR."""
    return 10 ** (-snr_db / 10)
