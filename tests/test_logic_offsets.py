"""Path offset of the logic bench"""
import math

import pytest

from bench.logic.offsets import centre_misses, delta_target, worst_side


def make_case(step=1.25, path=2.5, **offsets):
    values = {"pe": 0.0, "ne": 0.0, "po": 0.0, "no": 0.0, "er": 5.0}
    values.update(offsets)
    return {"threshold_step_mv": step, "path_offset_mv": path, "slicer_offset_mv": values}


TRIMS = {"pe": 0, "ne": 0, "po": 0, "no": 0, "er": -5}


def test_delta_centres_the_error_slicer():
    # (2.5 - 5.0) / 1.25 + 5 codes
    assert delta_target(make_case(), TRIMS) == pytest.approx(3.0)


def test_delta_follows_step_and_sign_of_the_path_offset():
    assert delta_target(make_case(step=2.5), TRIMS) == pytest.approx(4.0)
    assert delta_target(make_case(path=-2.5), TRIMS) == pytest.approx(-1.0)
    assert delta_target(make_case(er=-5.0), dict(TRIMS, er=5)) == pytest.approx(1.0)


def test_centres_include_trim_offset_and_delta():
    case = make_case(step=1.0, path=0.5, pe=2.0, ne=-1.0, po=3.0)
    trims = dict(TRIMS, pe=-2, ne=1)
    misses = centre_misses(case, trims, 1.5)
    assert misses["even"] == pytest.approx(1.0)
    assert misses["odd"] == pytest.approx(2.5)
    assert centre_misses(case, trims, -1.5)["even"] == pytest.approx(-2.0)


def test_worst_side_in_either_order_keeps_its_sign():
    assert worst_side({"even": 1.0, "odd": -2.5}) == ("odd", -2.5)
    assert worst_side({"even": -2.5, "odd": 1.0}) == ("even", -2.5)
    assert worst_side({"even": 0.25, "odd": 0.5}) == ("odd", 0.5)
    assert worst_side({"even": 0.5, "odd": 0.25}) == ("even", 0.5)


@pytest.mark.parametrize("change", [
    lambda c: c.pop("path_offset_mv"),
    lambda c: c.pop("threshold_step_mv"),
    lambda c: c["slicer_offset_mv"].pop("er"),
    lambda c: c.update(slicer_offset_mv=None),
    lambda c: c.update(threshold_step_mv=0.0),
    lambda c: c.update(threshold_step_mv=-1.25),
    lambda c: c.update(threshold_step_mv=math.nan),
    lambda c: c.update(path_offset_mv="2.5"),
])
def test_garbled_case_fails(change):
    case = make_case()
    change(case)
    with pytest.raises(ValueError):
        delta_target(case, TRIMS)
    with pytest.raises(ValueError):
        centre_misses(case, TRIMS, 0.0)


@pytest.mark.parametrize("trims", [{}, None, dict(TRIMS, er=None), dict(TRIMS, er=2.5), dict(TRIMS, er=True)])
def test_missing_or_garbled_trim_fails(trims):
    with pytest.raises(ValueError):
        delta_target(make_case(), trims)


@pytest.mark.parametrize("trims, delta", [
    ({"er": 0}, 0.0),
    (dict(TRIMS, no=None), 0.0),
    (TRIMS, math.inf),
    (TRIMS, None),
])
def test_garbled_centre_input_fails(trims, delta):
    with pytest.raises(ValueError):
        centre_misses(make_case(), trims, delta)


def test_no_sides_fail():
    with pytest.raises(ValueError):
        worst_side({})
