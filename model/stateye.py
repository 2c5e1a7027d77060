"""Statistical eye."""
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

from model import link

TARGET_BER = 1e-12
ISI_RESOLUTION = 10e-6
GRID_STEPS = 4096
PHASE_STEP = 0.1e-12
JITTER_SPAN = 8.0
HERMITE_NODES = 9


def q_inverse(probability):
    """x such that Q(x) = probability."""
    return float(-special.ndtri(probability))


def isi_distribution(residuals, resolution=ISI_RESOLUTION):
    """Values of sum r_k d_k over every equally likely symbol pattern, and their probabilities.

    The distribution is built on a grid, one cursor at a time, so any number of
    cursors costs little. The grid step is resolution (volts), or the whole
    span over GRID_STEPS where the ISI is large, and each cursor is rounded to
    it, which moves no value by more than half a step per cursor.
    """
    residuals = np.asarray(residuals, dtype=float)
    if not np.all(np.isfinite(residuals)):
        raise ValueError("residual cursors must be finite")
    step = max(resolution, float(np.sum(np.abs(residuals))) / GRID_STEPS)
    shifts = np.abs(np.rint(residuals / step).astype(np.int64))
    probability = np.ones(1)
    for shift in shifts[shifts > 0]:
        spread = np.zeros(probability.size + 2 * shift)
        spread[:probability.size] += 0.5 * probability
        spread[2 * shift:] += 0.5 * probability
        probability = spread
    values = (np.arange(probability.size) - probability.size // 2) * step
    keep = probability > 0
    return values[keep], probability[keep]


def log_error(distributions, weights, sigma, threshold):
    """log P(level + noise < threshold) for a one, over weighted level distributions.

    The ISI distribution is symmetric, so a zero read above -threshold has the
    same probability. A positive threshold is a voltage term taken against the
    symbol that it hurts.
    """
    if sigma < 0:
        raise ValueError("noise sigma must not be negative")
    terms = []
    for (levels, probability), weight in zip(distributions, weights):
        margin = np.asarray(levels) - threshold
        if sigma == 0:
            share = float(np.sum(probability[margin < 0]))
            terms.append(np.log(weight * share) if share > 0 else -np.inf)
        else:
            terms.append(np.log(weight) + special.logsumexp(special.log_ndtr(-margin / sigma), b=probability))
    return float(special.logsumexp(terms))


def error_rate(distribution, sigma, threshold):
    """P(level + noise < threshold) for a one over one level distribution."""
    levels, probability = distribution
    margin = np.asarray(levels) - threshold
    if sigma < 0:
        raise ValueError("noise sigma must not be negative")
    if sigma == 0:
        return float(np.sum(probability[margin < 0]))
    return float(np.sum(probability * special.ndtr(-margin / sigma)))


def contour(distributions, weights, sigma, ber=TARGET_BER):
    """Threshold at which a one is read wrong with probability ber (its eye's lower edge)."""
    if sigma == 0:
        levels = np.concatenate([d[0] for d in distributions])
        share = np.concatenate([w * d[1] for d, w in zip(distributions, weights)])
        order = np.argsort(levels)
        cumulative = np.cumsum(share[order])
        return float(levels[order][np.searchsorted(cumulative, ber, side="right")])
    low = min(np.min(d[0]) for d in distributions) - 40 * sigma
    high = max(np.max(d[0]) for d in distributions) + 40 * sigma
    target = np.log(ber)
    return float(optimize.brentq(lambda v: log_error(distributions, weights, sigma, v) - target, low, high,
                                 xtol=1e-10, rtol=1e-12))


def levels_at(time, pulse, launch, phase, taps, pre=2, post=12):
    """Levels of a one at the slicer after the DFE, over every pattern of its neighbours."""
    k, q = link.cursors(time, pulse, launch, phase, pre, post)
    values, probability = isi_distribution(link.residuals(k, q, taps))
    return q[k == 0][0] + values, probability


def jitter_weights(jitter_rms, step=PHASE_STEP):
    """Gaussian weights on a phase grid, out to JITTER_SPAN sigma."""
    if jitter_rms <= 0:
        return np.zeros(1, dtype=int), np.ones(1)
    reach = int(np.ceil(JITTER_SPAN * jitter_rms / step))
    shifts = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (shifts * step / jitter_rms) ** 2)
    return shifts, weights / weights.sum()


def bathtub(time, pulse, launch, phases, taps, sigma, jitter_rms, threshold=0.0, pre=2, post=12):
    """Error rate against sampling phase, taps held, with noise and random jitter inside.

    phases must be an even grid. Jitter is averaged over the grid, which is padded
    with its end values, so the grid should reach well outside the eye.
    """
    phases = np.asarray(phases, dtype=float)
    step = phases[1] - phases[0]
    if not np.allclose(np.diff(phases), step, rtol=1e-6, atol=1e-18) or step <= 0:
        raise ValueError("phases must be a rising, even grid")
    raw = np.array([error_rate(levels_at(time, pulse, launch, phase, taps, pre, post), sigma, threshold)
                    for phase in phases])
    shifts, weights = jitter_weights(jitter_rms, step)
    reach = int(shifts.max())
    padded = np.pad(raw, reach, mode="edge")
    return np.convolve(padded, weights[::-1], mode="valid")


def open_span(phases, rates, ber=TARGET_BER, near=None):
    """Edges of the run of phases whose error rate is at most ber.

    The run that holds the phase near is taken, else the widest. Edges are
    interpolated in log(rate) between grid points. A closed eye returns None, and
    a run that reaches the end of the grid raises.
    """
    phases = np.asarray(phases)
    rates = np.clip(np.asarray(rates), 1e-300, None)
    good = rates <= ber
    if not good.any():
        return None
    best, start = None, None
    for index, flag in enumerate(np.append(good, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            holds = near is not None and phases[start] <= near <= phases[index - 1]
            if best is None or holds or (not best[2] and index - start > best[1] - best[0]):
                best = (start, index, holds)
            start = None
    first, stop, _ = best
    last = stop - 1

    def edge(outer, inner):
        if outer < 0 or outer >= phases.size:
            raise ValueError("the open eye reaches the end of the phase grid")
        a, b = np.log(rates[outer]), np.log(rates[inner])
        share = (a - np.log(ber)) / (a - b)
        return phases[outer] + share * (phases[inner] - phases[outer])

    return edge(first - 1, first), edge(last + 1, last)


@dataclass
class Eye:
    """Statistical eye at one sampling phase (volts and seconds)."""
    phase: float
    q0: float
    contour: float
    height: float
    left: float
    right: float
    centre: float
    open: bool
    phases: np.ndarray
    rates: np.ndarray

    @property
    def worse(self):
        return worse_side(self.left, self.right)


def worse_side(left, right):
    """('left' or 'right', margin) of the smaller side margin."""
    return ("left", left) if left <= right else ("right", right)


def statistical_eye(time, pulse, launch, phase, taps, sigma, jitter_rms, threshold=0.0, ber=TARGET_BER,
                    pre=2, post=12, span=0.75 * link.UI, step=PHASE_STEP, vertical=True):
    """Eye height at phase and the timing margin on each side, both at ber.

    The height is the distance between the ones' and zeros' contours at ber, with
    the jitter averaged in by Gauss-Hermite quadrature. The side margins run from
    phase to the bathtub's edges at the given decision threshold (a deterministic
    voltage term). With vertical False the height is left as NaN.
    """
    k, q = link.cursors(time, pulse, launch, phase, pre, post)
    q0 = link.main_cursor(k, q)

    # Sweep the bathtub around the sampling phase
    phases = phase + np.arange(-span, span + step / 2, step)
    rates = bathtub(time, pulse, launch, phases, taps, sigma, jitter_rms, threshold, pre, post)
    edges = open_span(phases, rates, ber, near=phase)

    # Find the vertical contour with the jitter averaged in
    edge_v = np.nan
    if vertical:
        nodes, weights = np.polynomial.hermite_e.hermegauss(HERMITE_NODES if jitter_rms > 0 else 1)
        sets = [levels_at(time, pulse, launch, phase + jitter_rms * node, taps, pre, post) for node in nodes]
        edge_v = contour(sets, weights / weights.sum(), sigma, ber)

    # Take the side margins, negative where the phase lies outside the open span.
    # A closed eye counts both sides from its least bad phase, so neither is positive.
    if edges is None:
        best = phases[np.argmin(rates)]
        left = right = -abs(phase - best)
        centre = best
    else:
        left, right = phase - edges[0], edges[1] - phase
        centre = 0.5 * (edges[0] + edges[1])
    return Eye(phase, q0, edge_v, 2 * edge_v, left, right, centre, edges is not None, phases, rates)
