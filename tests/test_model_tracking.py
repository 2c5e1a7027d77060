"""Ramp table tests."""
import numpy as np
import pytest

from model import budget as budgets
from model import link, tracking

UI = link.UI


def flat_pulse(height=0.1):
    t = np.arange(-200e-12, 1200e-12, 0.01e-12)
    return t, np.where((t >= 0) & (t < UI), height, 0.0)


def tables(delay, pulse_at=None, step=1.25e-3):
    """Tables whose entries follow delay(vdd, temp) and pulse_at(vdd, temp)."""
    t, flat = flat_pulse()
    points = [tracking.Point(v, c, delay(v, c), flat if pulse_at is None else pulse_at(t, v, c), step)
              for v in tracking.SUPPLY for c in tracking.TEMPERATURE]
    return tracking.RampTables(t, points)


def test_ramp_ends_and_clamps():
    assert tracking.ramp(0.0) == pytest.approx((0.665, 0.0))
    assert tracking.ramp(0.5e-6) == pytest.approx((0.700, 5.25))
    assert tracking.ramp(1e-6) == pytest.approx((0.735, 10.5))
    assert tracking.ramp(10e-6) == pytest.approx((0.735, 105.0))
    assert tracking.ramp(30e-6) == pytest.approx((0.735, 105.0))
    with pytest.raises(ValueError):
        tracking.ramp(-1e-9)


def test_bilinear_tables_are_exact_for_bilinear_delays():
    delay = lambda v, c: 50e-12 + 40e-12 * (0.7 - v) + 0.09e-12 * c + 0.5e-12 * (v - 0.665) * c
    ramp_tables = tables(delay)
    for time in (0.0, 0.3e-6, 1e-6, 4e-6, 10e-6):
        v, c = tracking.ramp(time)
        shift, _, _ = ramp_tables.at(time)
        assert shift == pytest.approx((delay(v, c) - delay(0.665, 0.0)) * 1e12, abs=1e-9)


def test_shift_sign_follows_the_clock_delay():
    # a clock that slows with temperature samples later, a positive shift
    ramp_tables = tables(lambda v, c: 50e-12 + 0.1e-12 * c)
    assert ramp_tables.at(10e-6)[0] == pytest.approx(10.5, abs=1e-9)
    assert tables(lambda v, c: 50e-12 - 0.1e-12 * c).at(10e-6)[0] == pytest.approx(-10.5, abs=1e-9)


def test_pulses_blend_between_points():
    ramp_tables = tables(lambda v, c: 50e-12, pulse_at=lambda t, v, c: np.full(t.shape, c))
    _, pulse, _ = ramp_tables.at(5e-6)
    assert pulse == pytest.approx(np.full(pulse.shape, 52.5))


def test_frozen_cdr_loses_the_delay_change():
    # the pulse holds still while the clock drifts 5 ps late, so the late side loses 5 ps
    ramp_tables = tables(lambda v, c: 50e-12 + 5e-12 * c / 105)
    budget = budgets.Budget(front_noise=budgets.Term(1.0, "mV rms", "test"))
    margins = tracking.margin_along(ramp_tables, 0.0, [0.0, 10e-6], lambda time: UI / 2,
                                    lambda time, step: {}, budget)
    assert margins[0] - margins[1] == pytest.approx(5e-12 / UI, abs=0.002)


def test_tracking_cdr_holds_the_margin():
    # a code that moves against the clock's drift keeps the edge where it was
    ramp_tables = tables(lambda v, c: 50e-12 + 5e-12 * c / 105)
    budget = budgets.Budget(front_noise=budgets.Term(1.0, "mV rms", "test"))
    phase_at = lambda time: UI / 2 - ramp_tables.at(time)[0] * 1e-12
    margins = tracking.margin_along(ramp_tables, 0.0, [0.0, 5e-6, 10e-6], phase_at, lambda time, step: {}, budget)
    assert margins == pytest.approx(np.full(3, margins[0]), abs=0.002)


def test_tables_reject_missing_or_garbled_points():
    t, flat = flat_pulse()
    points = [tracking.Point(v, c, 50e-12, flat, 1.25e-3) for v in tracking.SUPPLY for c in tracking.TEMPERATURE]
    with pytest.raises(ValueError):
        tracking.RampTables(t, points[:3])
    bad = points[:3] + [tracking.Point(0.735, 105.0, 50e-12, flat[:-5], 1.25e-3)]
    with pytest.raises(ValueError):
        tracking.RampTables(t, bad)
    bad = points[:3] + [tracking.Point(0.735, 105.0, float("nan"), flat, 1.25e-3)]
    with pytest.raises(ValueError):
        tracking.RampTables(t, bad)


def test_measured_change_takes_the_end_points_across_a_period():
    # the end point's delay wrapped past the 125 ps period, which the change must see through
    period = 125e-12
    for start, end, change in ((118e-12, 3.5e-12, 10.5e-12), (3.5e-12, 118e-12, -10.5e-12)):
        ramp_tables = tables(lambda v, c: 50e-12)
        ramp_tables.point(0.665, 0.0).measured = start
        ramp_tables.point(0.735, 105.0).measured = end
        ramp_tables.point(0.735, 0.0).measured = 70e-12
        assert tracking.measured_change(ramp_tables, period) == pytest.approx(change)


def test_measured_change_fails_without_the_runs_delays():
    ramp_tables = tables(lambda v, c: 50e-12)
    ramp_tables.point(0.665, 0.0).measured = 60e-12
    with pytest.raises(ValueError):
        tracking.measured_change(ramp_tables, 125e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_frozen_case_passes_on_a_drifting_clock(sign):
    change = sign * 6e-12
    assert tracking.frozen_failures(change, change + 0.01e-12, change * 0.98) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_frozen_case_fails_on_drift_free_tables(sign):
    failures = tracking.frozen_failures(sign * 6e-12, 0.0, 0.0)
    assert len(failures) == 2


def test_frozen_case_fails_on_each_check_alone():
    # tables off the runs by 0.1 ps, the run short of the floor or drifting the wrong way
    assert len(tracking.frozen_failures(6e-12, 6.1e-12, 6e-12)) == 1
    assert len(tracking.frozen_failures(6e-12, 6e-12, 5.3e-12)) == 1
    assert len(tracking.frozen_failures(-6e-12, -6e-12, 6e-12)) == 1


@pytest.mark.parametrize("tracked, frozen, short", [(0.28, 0.21, False), (0.21, 0.28, True), (0.21, 0.21, True)])
def test_tracked_shortfall_in_both_orders(tracked, frozen, short):
    assert (tracking.tracked_shortfall(tracked, frozen) is not None) == short


def test_tracked_shortfall_fails_on_missing_margins():
    with pytest.raises(ValueError):
        tracking.tracked_shortfall(float("nan"), 0.21)
    with pytest.raises(ValueError):
        tracking.tracked_shortfall(0.28, float("nan"))


def test_frozen_case_fails_without_a_measured_drift_or_with_missing_figures():
    assert tracking.frozen_failures(0.0, 0.0, 0.0) != []
    assert tracking.frozen_failures(float("nan"), 6e-12, 6e-12) != []
    assert tracking.frozen_failures(6e-12, 6e-12, float("nan")) != []
