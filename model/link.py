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


def main_cursor(k, q):
    """q0, which must be present and positive."""
    found = np.asarray(q)[np.asarray(k) == 0]
    if found.size != 1:
        raise ValueError("no main cursor among the samples")
    if not found[0] > 0:
        raise ValueError(f"main cursor {found[0]:.3g} is not positive")
    return float(found[0])


def distortion(k, q):
    """D = sum |q_k| / q0 over k != 0."""
    q0 = main_cursor(k, q)
    return float(np.sum(np.abs(np.asarray(q)[np.asarray(k) != 0])) / q0)


def residuals(k, q, taps):
    """Cursors k != 0 less the weights that the DFE takes off them.

    taps maps a postcursor index to its weight: b1 at the unrolled thresholds, b2 and
    b3 at the summer. The slicer pair that a previous one selects sits at +b1, which
    leaves (q1 - b1) d[n-1] in the decision, as a subtracted tap would.
    """
    k = np.asarray(k)
    return np.array([value - taps.get(int(index), 0.0) for index, value in zip(k, q) if index != 0])


def peak_distortion(k, q, taps):
    """Worst-case eye opening on one side, and D = sum |q_k| / q0 over k != 0."""
    q0 = float(np.asarray(q)[np.asarray(k) == 0][0])
    eye = q0 - float(np.sum(np.abs(residuals(k, q, taps))))
    spread = distortion(k, q) if q0 > 0 else np.inf
    return eye, spread


def best_phase(time, pulse, launch, taps_from_cursors, pre=2, post=12, step=0.5e-12):
    """Sampling phase after launch that opens the peak-distortion eye most, and that eye.

    taps_from_cursors(k, q) returns the DFE weights that would be chosen at a phase.
    """
    peak = time[np.argmax(pulse)] - launch
    best = None
    for phase in np.arange(peak - UI / 2, peak + UI / 2, step):
        k, q = cursors(time, pulse, launch, phase, pre, post)
        eye, _ = peak_distortion(k, q, taps_from_cursors(k, q))
        if best is None or eye > best[1]:
            best = (phase, eye)
    return best


def tap_weight(weight, lsb, magnitude_bits=5):
    """Weight that a sign-magnitude tap DAC gives for the nearest code, clipped at full scale."""
    if not lsb > 0:
        raise ValueError("tap step must be positive")
    magnitude = min(2 ** magnitude_bits - 1, int(round(abs(weight) / lsb)))
    return float(np.copysign(magnitude * lsb, weight))


def threshold_weight(volts, step, bits=9):
    """Threshold that a two's complement DAC gives for the nearest code, clipped at its range."""
    if not step > 0:
        raise ValueError("threshold step must be positive")
    code = int(max(-2 ** (bits - 1), min(2 ** (bits - 1) - 1, round(volts / step))))
    return code * step


def quantised_taps(k, q, lsb2, lsb3, step):
    """Taps set to the postcursors as the DACs can give them: h1 at the thresholds, b2 and b3 at the summer."""
    k = np.asarray(k)
    return {1: threshold_weight(float(q[k == 1][0]), step),
            2: tap_weight(float(q[k == 2][0]), lsb2),
            3: tap_weight(float(q[k == 3][0]), lsb3)}


def fit_pulse(time, signal, launch, bits, ks, step, ui=UI):
    """Pulse fitted by least squares to a waveform that a stream of bits drove.

    Bit n (0 or 1, sent as -1 or +1) is launched at launch + n*ui, and the
    driver sits at 0 before the first bit. At each phase on a grid of the
    given step within one UI, the samples one UI apart are fitted with the
    cursors ks and a constant. Only samples whose every cursor falls on a bit
    sent and lies within the waveform, because the driver holds its last
    level after the stream.
    Returns the pulse's time grid (s after launch), its values, the constant
    at each phase and the rms residual over every fitted sample.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    symbols = 2.0 * np.asarray(bits, dtype=int) - 1.0
    ks = np.arange(int(min(ks)), int(max(ks)) + 1)
    if time.size != signal.size or time.size < 2 or not np.all(np.isfinite(signal)):
        raise ValueError("the waveform is empty, uneven or not finite")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    phases = np.arange(0.0, ui - step / 2, step)
    last = min(symbols.size + ks[0], int(np.floor((time[-1] - launch) / ui)))
    rows = np.arange(max(ks[0], 0, int(np.ceil((time[0] - launch) / ui))), last)
    history = rows[:, None] - ks[None, :]
    design = np.where(history >= 0, symbols[np.clip(history, 0, None)], 0.0)
    design = np.hstack([design, np.ones((rows.size, 1))])
    if rows.size < 2 * design.shape[1]:
        raise ValueError(f"{rows.size} samples a phase are too few for {design.shape[1]} unknowns")
    pulse = np.empty((ks.size, phases.size))
    offsets = np.empty(phases.size)
    squares = 0.0
    for j, phase in enumerate(phases):
        instants = launch + rows * ui + phase
        if instants[0] < time[0] or instants[-1] > time[-1]:
            raise ValueError("the fitted samples reach outside the waveform")
        values = np.interp(instants, time, signal)
        solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
        if rank < design.shape[1]:
            raise ValueError("the bits sent cannot separate the cursors")
        pulse[:, j] = solution[:-1]
        offsets[j] = solution[-1]
        squares += float(np.sum((values - design @ solution) ** 2))
    grid = (ks[:, None] * ui + phases[None, :]).ravel()
    return grid, pulse.ravel(), offsets, float(np.sqrt(squares / (rows.size * phases.size)))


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


def levels_at(time, pulse, bits, indices, phases, taps, offset=0.0, pre=2, post=12):
    """Noise-free slicer input for given bits of a stream, each sampled at its own phase.

    Bit n is sampled at phases[i] after its launch, for n = indices[i]. The
    driver sits at 0 before the first bit and holds the last one after the
    stream. The DFE removes taps 2 and 3, and tap 1 stays in the signal, as in
    lane_levels.
    """
    time = np.asarray(time, dtype=float)
    indices = np.asarray(indices, dtype=int)
    phases = np.asarray(phases, dtype=float)
    symbols = 2.0 * np.asarray(bits, dtype=int) - 1.0
    if indices.size == 0 or indices.size != phases.size:
        raise ValueError("need one phase for each sampled bit")
    if indices.min() < 0 or indices.max() >= symbols.size:
        raise ValueError("sampled bits outside the stream")
    k = np.arange(-pre, post + 1)
    instants = phases[:, None] + k[None, :] * UI
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("cursor instants outside the pulse waveform")
    weights = np.interp(instants, time, pulse) - np.array([taps.get(int(i), 0.0) if i >= 2 else 0.0 for i in k])
    history = indices[:, None] - k[None, :]
    sent = np.where(history < 0, 0.0, symbols[np.clip(history, 0, symbols.size - 1)])
    return offset + np.sum(weights * sent, axis=1)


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


def rc_pulse(time, resistance, capacitance):
    """(1/C) e^(-t/RC) for t >= 0, the response of R parallel to C to a unit charge."""
    time = np.asarray(time, dtype=float)
    tau = resistance * capacitance
    return np.where(time >= 0, np.exp(-np.clip(time, 0, None) / tau) / capacitance, 0.0)


def rc_distortion(resistance, capacitance, bit_rate, tail=1e-12):
    """D of the RC pulse sampled at its start and every bit after it.

    The postcursors run until they fall below tail times q0.
    """
    if not (resistance > 0 and capacitance > 0 and bit_rate > 0):
        raise ValueError("R, C and the bit rate must be positive")
    period = 1 / bit_rate
    count = int(np.ceil(np.log(1 / tail) * resistance * capacitance / period))
    if count > 10_000_000:
        raise ValueError(f"{count} postcursors: RC is too long for this bit rate")
    k = np.arange(0, count + 1)
    return distortion(k, rc_pulse(k * period, resistance, capacitance))


def noise_variance(snr_db, signal_power=1.0):
    """Noise variance that gives snr_db against a signal of the given power."""
    if not signal_power > 0:
        raise ValueError("signal power must be positive")
    return signal_power * 10 ** (-snr_db / 10)
