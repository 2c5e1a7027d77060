"""Voltage and timing budgets."""
from dataclasses import dataclass, field, replace

import numpy as np

from model import link, picode, stateye

UI_PS = link.UI * 1e12


@dataclass(frozen=True)
class Term:
    value: float
    unit: str
    source: str


def _stated(value, unit, source):
    return field(default_factory=lambda: Term(value, unit, source))


@dataclass
class Budget:
    """Noise, jitter and deterministic terms that the statistical eye and the budgets take."""
    front_noise: Term
    slicer_noise: Term = _stated(
        0.8, "mV rms",
        "stated: the StrongARM's input-referred noise, which no .noise run can give for a clocked latch")
    random_jitter: Term = _stated(0.3, "ps rms", "assumed for the off-slice PLL (ennis-tap architecture, Budgets)")
    pi_step: Term = _stated(picode.STEP_PS, "ps", "one PI code, 125 ps / 64")
    cdr_dither: Term = _stated(
        picode.STEP_PS, "ps", "one PI code (allowance until the logic bench prints the code's peak-to-peak)")
    odd_edge: Term = _stated(
        1.0, "ps", "allowance for the odd edge against the even one (the seeds' worst must stay below)")
    tracking_lag: Term = _stated(0.02 * UI_PS, "ps", "allowance of 0.02 UI (the ramp's lag must stay below)")
    offset: Term = _stated(5.0, "mV", "allowance after trim and the path-offset loop (slicer bench offset_trimmed_mv)")
    dac_inl: Term = _stated(1.25, "mV", "allowance of one nominal threshold step (the slicer bench prints no INL)")
    mismatch: Term = _stated(
        5.0, "mV", "allowance for even/odd gain and tap mismatch (the seeds' step mismatch must stay below)")

    @property
    def sigma(self):
        """Total noise at the slicer input (V rms)."""
        return 1e-3 * float(np.hypot(self.front_noise.value, self.slicer_noise.value))

    @property
    def jitter(self):
        return self.random_jitter.value * 1e-12

    @property
    def timing_threshold(self):
        """Voltage term that the timing eye is taken at (V)."""
        return self.mismatch.value * 1e-3

    def timing_deductions(self):
        """(item, UI, source) taken from each side of the timing eye."""
        return [
            ("PI step", self.pi_step.value / UI_PS, self.pi_step.source),
            ("CDR dither", self.cdr_dither.value / UI_PS, self.cdr_dither.source),
            ("Odd edge against even edge", self.odd_edge.value / UI_PS, self.odd_edge.source),
            ("Tracking lag", self.tracking_lag.value / UI_PS, self.tracking_lag.source),
        ]

    def closed_loop(self):
        """Copy for a margin taken at the phase that a running CDR holds.

        That phase already carries the code step, the dither and the lag, so
        those terms are set to zero.
        """
        held = Term(0.0, "ps", "in the phase that the loop holds")
        return replace(self, pi_step=held, cdr_dither=held, tracking_lag=held)

    def assumptions(self):
        """One line naming the noise and jitter that a rate from the model assumes."""
        return (f"noise {self.sigma * 1e3:.2f} mV rms (front end {self.front_noise.value:.2f}, "
                f"slicer {self.slicer_noise.value:.2f}), random jitter {self.random_jitter.value:.2f} ps rms")


# Figures that the bench's own seed runs must give, with their printed names
SEED_FIGURES = {
    "odd_edge_ps": "seed_odd_edge_ps",
    "step_mismatch_mv": "seed_step_mismatch_mv",
    "path_gain_ratio": "seed_path_gain_ratio",
    "seeds": "seed_count",
}


def seed_figures(seeds):
    """Seed figures as floats; a missing, garbled or impossible one raises ValueError."""
    if not isinstance(seeds, dict):
        raise ValueError("no seed figures")
    values = {}
    for name in SEED_FIGURES:
        try:
            values[name] = float(seeds[name])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"the seed figure {name} is missing or garbled") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"the seed figure {name} is not finite")
    if values["odd_edge_ps"] < 0 or values["step_mismatch_mv"] < 0:
        raise ValueError("a seed figure that is a size is negative")
    if values["path_gain_ratio"] < 1:
        raise ValueError(f"the path gain ratio {values['path_gain_ratio']:g} is below 1")
    if values["seeds"] < 1 or values["seeds"] != int(values["seeds"]):
        raise ValueError(f"{values['seeds']:g} is not a count of seeds")
    return values


def print_seeds(seeds):
    """Print the seed figures as name = value lines."""
    for name, value in seed_figures(seeds).items():
        print(f"{SEED_FIGURES[name]} = {value:.4g}")


def measured_terms(corner, q0, seeds, odd_edge_ps=None):
    """Odd-edge and even/odd mismatch terms from the corner's seed runs, for a main cursor q0 (V).

    seeds holds the figures of bench/blocks/seeds.py. odd_edge_ps is the
    nominal odd edge that the case's own PI sweep measured, which stands in for
    the seeds' worst when it is the larger.
    """
    figures = seed_figures(seeds)
    count = int(figures["seeds"])
    odd_edge = Term(figures["odd_edge_ps"], "ps", f"seed runs at {corner}, worst odd edge of {count} seeds")
    if odd_edge_ps is not None and abs(odd_edge_ps) > odd_edge.value:
        odd_edge = Term(abs(odd_edge_ps), "ps", f"the case's PI sweep at {corner}, nominal, above the seeds' "
                                                f"worst of {odd_edge.value:.3f} ps")

    # Take the gain ratio as a step at the main cursor
    value = figures["step_mismatch_mv"] + (figures["path_gain_ratio"] - 1) * q0 * 1e3
    mismatch = Term(value, "mV", f"seed runs at {corner} over {count} seeds, step mismatch "
                                 f"{figures['step_mismatch_mv']:.3f} mV plus (path gain ratio "
                                 f"{figures['path_gain_ratio']:.4f} - 1) q0")
    return {"odd_edge": odd_edge, "mismatch": mismatch}


def print_tables(voltage, timing, voltage_title, timing_title, closing):
    """Print the voltage and timing budget tables under their titles, then a closing line."""
    print(voltage_title)
    print(table(["Item", "mV", "Target", "Source"], voltage, ["{}", "{:.2f}", "{}", "{}"]))
    print()
    print(timing_title)
    print(table(["Item", "Left (UI)", "Right (UI)", "Target", "Source"], timing,
                ["{}", "{:+.3f}", "{:+.3f}", "{}", "{}"]))
    print()
    print(closing)


def side_margins(eye, budget):
    """Timing margin (UI) left on each side of an eye after the deterministic terms."""
    deduction = sum(value for _, value, _ in budget.timing_deductions())
    return eye.left / link.UI - deduction, eye.right / link.UI - deduction


def timing_margin(time, pulse, launch, phase, taps, budget, pre=2, post=12):
    """Timing margin at 1e-12 in UI on the worse side, for a pulse sampled at phase after launch.

    taps are the weights in force (b1 at the thresholds, b2 and b3 at the summer).
    """
    eye = stateye.statistical_eye(time, pulse, launch, phase, taps, budget.sigma, budget.jitter,
                                  threshold=budget.timing_threshold, pre=pre, post=post, vertical=False)
    return min(side_margins(eye, budget))


def centred_eye(time, pulse, launch, phase, taps_at, budget, pre=2, post=12, tolerance=0.2e-12, rounds=8):
    """Eye sampled at its own centre, with the taps adapted where it samples.

    taps_at(k, q) gives the taps for the cursors at a phase. The phase moves to the
    bathtub's centre and the taps follow until the move is below tolerance.
    Returns the eye, the taps and the cursors there.
    """
    for _ in range(rounds):
        k, q = link.cursors(time, pulse, launch, phase, pre, post)
        taps = taps_at(k, q)
        eye = stateye.statistical_eye(time, pulse, launch, phase, taps, budget.sigma, budget.jitter,
                                      threshold=budget.timing_threshold, pre=pre, post=post, vertical=False)
        if not eye.open:
            raise ValueError("the statistical eye is closed at 1e-12")
        if abs(eye.centre - phase) < tolerance:
            eye = stateye.statistical_eye(time, pulse, launch, phase, taps, budget.sigma, budget.jitter,
                                          threshold=budget.timing_threshold, pre=pre, post=post)
            return eye, taps, (k, q)
        phase = eye.centre
    raise ValueError(f"the eye centre did not settle in {rounds} rounds")


def kappa(k, q):
    """Lock register value that puts the Mueller-Muller lock on this phase: (q1 - q-1) / q0."""
    q0 = link.main_cursor(k, q)
    return float((q[k == 1][0] - q[k == -1][0]) / q0)


def voltage_rows(k, q, taps, budget, eye):
    """Rows (item, mV, target, source) of the voltage budget at the sampling phase."""
    q0 = link.main_cursor(k, q)
    residual = link.residuals(k, q, {**taps, 1: float(q[k == 1][0])})
    h1_error = abs(float(q[k == 1][0]) - taps.get(1, 0.0))
    noise = stateye.q_inverse(stateye.TARGET_BER) * budget.sigma
    rows = [
        ("Main cursor q0", q0 * 1e3, ">= 110", "pulse at the slicer input"),
        ("Residual ISI (precursors, taps 4 and later, tap quantization)", np.sum(np.abs(residual)) * 1e3,
         "<= 40", "pulse and tap codes"),
        ("Offset after trim and the path-offset loop", budget.offset.value, "<= 5", budget.offset.source),
        ("Threshold DAC INL and h1 quantization", budget.dac_inl.value + h1_error * 1e3, "<= 3",
         f"{budget.dac_inl.value:.2f} mV INL, {h1_error * 1e3:.2f} mV h1 quantization"),
        ("Noise at 1e-12 (7.03 sigma)", noise * 1e3, "<= 11", budget.assumptions()),
        ("Even and odd paths' mismatch", budget.mismatch.value, "<= 5", budget.mismatch.source),
    ]
    margin = q0 * 1e3 - sum(row[1] for row in rows[1:])
    rows.append(("Vertical margin, terms added at their worst", margin, ">= 45", "q0 less the lines above"))
    stat = eye.contour * 1e3 - budget.offset.value - budget.dac_inl.value - budget.mismatch.value
    rows.append(("Vertical margin, statistical eye at 1e-12", stat, "",
                 "half the eye height less offset, INL and mismatch"))
    return rows


def timing_rows(eye, budget):
    """Rows (item, left UI, right UI, target, source) of the timing budget."""
    rows = [("Statistical eye at 1e-12, noise and jitter inside", eye.left / link.UI, eye.right / link.UI,
             ">= 0.275", f"{budget.assumptions()}, taken at {budget.mismatch.value:.1f} mV of mismatch")]
    for name, value, source in budget.timing_deductions():
        rows.append((name, -value, -value, "", source))
    left, right = side_margins(eye, budget)
    rows.append(("Timing margin", left, right, ">= 0.15", "eye less the lines above"))
    return rows


def table(headers, rows, formats):
    """Plain-text table with aligned columns."""
    cells = [list(headers)] + [[f.format(value) if not isinstance(value, str) else value
                                for f, value in zip(formats, row)] for row in rows]
    widths = [max(len(row[c]) for row in cells) for c in range(len(headers))]
    lines = []
    for index, row in enumerate(cells):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if index == 0:
            lines.append("  ".join("-" * width for width in widths))
    return "\n".join(lines)
