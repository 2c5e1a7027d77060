"""Supply and temperature ramp."""
from dataclasses import dataclass

import numpy as np

from model import budget as budgets
from model import link, picode, stateye

SUPPLY = (0.665, 0.735)
SUPPLY_RAMP = 1e-6
TEMPERATURE = (0.0, 105.0)
TEMPERATURE_RAMP = 10e-6

# Judge the frozen-CDR case
# The tables must carry the delay change that the end points' own runs gave, to rounding. The frozen run
# must show at least 90% of it, because its last word lies past the ramp's end.
DELAY_AGREEMENT = 0.05e-12
DRIFT_FLOOR = 0.9


def ramp(time):
    """Supply (V) and temperature (C) at a time (s) after the ramp starts."""
    if time < 0:
        raise ValueError("the ramp starts at time 0")
    vdd = SUPPLY[0] + (SUPPLY[1] - SUPPLY[0]) * min(time / SUPPLY_RAMP, 1.0)
    temp = TEMPERATURE[0] + (TEMPERATURE[1] - TEMPERATURE[0]) * min(time / TEMPERATURE_RAMP, 1.0)
    return vdd, temp


@dataclass
class Point:
    """Block results at one supply and temperature."""
    vdd: float
    temp: float
    delay: float
    pulse: np.ndarray
    slicer_step: float
    measured: float = float("nan")


class RampTables:
    """Block results at the four corners of the ramp, interpolated along it.

    The sampling-phase shift is the change of the clock path's delay since the
    ramp started. The data path's own change is already in the pulse.
    """

    def __init__(self, time, points):
        self.time = np.asarray(time)
        self.points = {(round(p.vdd, 4), round(p.temp, 2)): p for p in points}
        wanted = {(round(v, 4), round(t, 2)) for v in SUPPLY for t in TEMPERATURE}
        if set(self.points) != wanted:
            raise ValueError(f"ramp tables need the points {sorted(wanted)}, got {sorted(self.points)}")
        for p in points:
            if p.pulse.shape != self.time.shape or not np.all(np.isfinite(p.pulse)):
                raise ValueError(f"pulse at {p.vdd} V, {p.temp} C does not fit the time grid")
            if not (np.isfinite(p.delay) and p.slicer_step > 0):
                raise ValueError(f"delay or slicer step missing at {p.vdd} V, {p.temp} C")
        self.start_delay = self.blend(*ramp(0.0), "delay")

    def point(self, vdd, temp):
        return self.points[(round(vdd, 4), round(temp, 2))]

    def weights(self, vdd, temp):
        """Bilinear weight of each corner point at one supply and temperature."""
        x = (vdd - SUPPLY[0]) / (SUPPLY[1] - SUPPLY[0])
        y = (temp - TEMPERATURE[0]) / (TEMPERATURE[1] - TEMPERATURE[0])
        if not (-1e-9 <= x <= 1 + 1e-9 and -1e-9 <= y <= 1 + 1e-9):
            raise ValueError(f"{vdd} V, {temp} C lies outside the tables")
        return {
            (round(SUPPLY[0], 4), round(TEMPERATURE[0], 2)): (1 - x) * (1 - y),
            (round(SUPPLY[1], 4), round(TEMPERATURE[0], 2)): x * (1 - y),
            (round(SUPPLY[0], 4), round(TEMPERATURE[1], 2)): (1 - x) * y,
            (round(SUPPLY[1], 4), round(TEMPERATURE[1], 2)): x * y,
        }

    def blend(self, vdd, temp, name):
        return sum(w * getattr(self.points[key], name) for key, w in self.weights(vdd, temp).items())

    def delay_at(self, vdd, temp):
        """Clock path delay (s) at one supply and temperature inside the tables."""
        return self.blend(vdd, temp, "delay")

    def at(self, time):
        """(sampling-phase shift in ps, pulse, slicer step) at a time along the ramp."""
        vdd, temp = ramp(time)
        shift = (self.blend(vdd, temp, "delay") - self.start_delay) * 1e12
        return shift, self.blend(vdd, temp, "pulse"), self.blend(vdd, temp, "slicer_step")


def margin_along(tables, launch, times, phase_at, taps_at, budget, pre=2, post=12):
    """Worse-side timing margin (UI) at each time along the ramp.

    phase_at(time) is the sampling phase after launch that the CDR's code gives
    before the ramp moves the clock, and taps_at(time, step) the taps in force
    (volts) for the slicer step there.
    """
    margins = []
    for time in times:
        shift, pulse, step = tables.at(time)
        margins.append(budgets.timing_margin(tables.time, pulse, launch, phase_at(time) + shift * 1e-12,
                                             taps_at(time, step), budget, pre, post))
    return np.array(margins)


def unwrap_codes(codes, count=picode.CODES):
    """PI codes with the wraps from 63 to 0 and back taken out."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or not np.all(np.isfinite(codes)):
        raise ValueError("no PI codes, or codes that are not finite")
    steps = (np.diff(codes) + count / 2) % count - count / 2
    return codes[0] + np.concatenate([[0.0], np.cumsum(steps)])


def excursion(codes):
    """Largest minus smallest PI code over a run, wraps taken out."""
    unwrapped = unwrap_codes(codes)
    return float(unwrapped.max() - unwrapped.min())


def wrap(delta, period=link.UI):
    """Phase differences moved by whole periods into [-period/2, period/2)."""
    return (np.asarray(delta, dtype=float) + period / 2) % period - period / 2


def centred_mean(values, window):
    """Moving average over an odd window centred on each point, shortened at the ends."""
    values = np.asarray(values, dtype=float)
    if window < 1 or window % 2 == 0:
        raise ValueError("the window must be a positive odd number of points")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no values, or values that are not finite")
    half = window // 2
    sums = np.concatenate([[0.0], np.cumsum(values)])
    index = np.arange(values.size)
    low = np.maximum(index - half, 0)
    high = np.minimum(index + half + 1, values.size)
    return (sums[high] - sums[low]) / (high - low)


def largest_lag(cdr_phase, ideal_phase, reference=0.0):
    """Signed lag of largest size, the CDR's phase less the ideal one less a settled reference.

    Phases are in seconds and the difference is taken modulo one UI.
    """
    cdr_phase = np.asarray(cdr_phase, dtype=float)
    ideal_phase = np.asarray(ideal_phase, dtype=float)
    if cdr_phase.shape != ideal_phase.shape or cdr_phase.size == 0:
        raise ValueError("the CDR and ideal phases must be equal, non-empty series")
    if not (np.all(np.isfinite(cdr_phase)) and np.all(np.isfinite(ideal_phase))):
        raise ValueError("phases must be finite")
    lag = wrap(wrap(cdr_phase - ideal_phase) - reference)
    return float(lag[np.argmax(np.abs(lag))])


def eye_edges(time, pulse, phase, taps, budget, pre=2, post=12, step=0.25e-12):
    """Edges (s) of the 1e-12 eye around a phase with the taps in force, or None when it is closed there."""
    eye = stateye.statistical_eye(time, pulse, 0.0, phase, taps, budget.sigma, budget.jitter,
                                  threshold=budget.timing_threshold, pre=pre, post=post, step=step,
                                  vertical=False)
    if not eye.open:
        return None
    return phase - eye.left, phase + eye.right


def edge_margins(edges, phases, deduction):
    """Margin (UI) from the earliest phase to the left edge and from the latest to the right edge.

    deduction (UI) comes off both sides. A closed eye (edges None) gives minus one UI on each.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("no sampling phases, or phases that are not finite")
    if edges is None:
        return -1.0, -1.0
    left_edge, right_edge = edges
    if not left_edge < right_edge:
        raise ValueError("the eye's left edge must lie before its right edge")
    return ((phases.min() - left_edge) / link.UI - deduction,
            (right_edge - phases.max()) / link.UI - deduction)


def visited_margins(time, pulse, phases, taps, budget, pre=2, post=12, step=0.25e-12):
    """Timing margin (UI) on each side at an estimated 1e-12 over the sampling phases visited.

    The bathtub is taken once around the mean phase with the taps in force, and
    the budget's timing deductions come off both sides.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("no sampling phases, or phases that are not finite")
    edges = eye_edges(time, pulse, float(np.mean(phases)), taps, budget, pre, post, step)
    deduction = sum(value for _, value, _ in budget.timing_deductions())
    return edge_margins(edges, phases, deduction)


class Bisection:
    """Largest amplitude that passes, between low and high, asked for one trial at a time.

    The ends are tried first. A failing low gives low and a passing high gives
    high; otherwise the interval halves until it is no wider than resolution.
    """

    def __init__(self, low, high, resolution):
        if not (0 < resolution and low < high):
            raise ValueError("the search needs low < high and a positive resolution")
        self.low, self.high, self.resolution = low, high, resolution
        self.ends = [low, high]
        self.result = None

    def next(self):
        """Amplitude of the next trial, or None once the result is known."""
        if self.result is not None:
            return None
        if self.ends:
            return self.ends[0]
        return 0.5 * (self.low + self.high)

    def report(self, amplitude, failed):
        if amplitude != self.next():
            raise ValueError(f"a trial at {amplitude} was not asked for")
        if self.ends:
            self.ends.pop(0)
            if amplitude == self.low and failed:
                self.result = self.low
            elif amplitude == self.high and not failed:
                self.result = self.high
        elif failed:
            self.high = amplitude
        else:
            self.low = amplitude
        if self.result is None and not self.ends and self.high - self.low <= self.resolution:
            self.result = self.low


def tolerance(fails, low, high, resolution):
    """Largest amplitude that passes, fails(amplitude) being True where the estimate fails."""
    search = Bisection(low, high, resolution)
    while (amplitude := search.next()) is not None:
        search.report(amplitude, fails(amplitude))
    return search.result


def frozen_drift(margins, shifts):
    """Margin lost on the side that the clock drifts toward, and the tables' delay change, in UI.

    margins holds (left, right) in UI at each point of a run with the CDR frozen,
    the first at the start, and shifts the tables' sampling-phase shift (s) at the
    same points. Both come from the point where the shift strays furthest from the
    first.
    """
    shifts = np.asarray(shifts, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if shifts.size < 2 or margins.shape != (shifts.size, 2):
        raise ValueError("frozen run needs a (left, right) margin at each of two or more shifts")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(margins))):
        raise ValueError("margins and shifts must be finite")
    moved = shifts - shifts[0]
    index = int(np.argmax(np.abs(moved)))
    change = moved[index] / link.UI
    side = 1 if change > 0 else 0
    return float(margins[0, side] - margins[index, side]), float(abs(change))


def measured_change(tables, period):
    """Clock path delay change (s) over the ramp, from the delays that the runs at its two end points gave.

    The delays are taken modulo period, so a change of half a period or more cannot be told apart.
    """
    first = tables.point(*ramp(0.0)).measured
    last = tables.point(*ramp(TEMPERATURE_RAMP)).measured
    if not (np.isfinite(first) and np.isfinite(last)):
        raise ValueError("the ramp's end points carry no measured clock delay")
    return float(wrap(last - first, period))


def frozen_failures(measured, table_change, run_change):
    """Reasons that the frozen-CDR case fails, none when it passes.

    measured is the clock path's change (s) between the ramp's end points from
    their own runs, table_change the tables' change (s) over the ramp and
    run_change the phase change (s) that the frozen run saw.
    """
    values = (measured, table_change, run_change)
    if not all(np.isfinite(value) for value in values):
        return [f"the frozen case has figures that are not finite: {values}"]
    failures = []
    if abs(table_change - measured) > DELAY_AGREEMENT:
        failures.append(f"the tables move the clock path {table_change * 1e12:+.3f} ps over the ramp, its end "
                        f"points' runs {measured * 1e12:+.3f} ps")
    floor = DRIFT_FLOOR * abs(measured)
    if not np.sign(measured) * run_change > floor:
        failures.append(f"the frozen run moved the sampling phase {run_change * 1e12:+.3f} ps, not past "
                        f"{floor * 1e12:.3f} ps in the direction of the measured {measured * 1e12:+.3f} ps")
    return failures


def tracked_shortfall(tracked, frozen):
    """Why the tracked margin (UI) along the ramp does not stay above the frozen one, None when it does."""
    if not (np.isfinite(tracked) and np.isfinite(frozen)):
        raise ValueError(f"the tracked or frozen margin is not finite: {tracked}, {frozen}")
    if tracked > frozen:
        return None
    return f"the tracked margin {tracked:.4f} UI does not stay above the frozen {frozen:.4f} UI"
