"""PI code map tests."""
import math

import pytest

from model.picode import CODES, SLICES, pi_controls, pin_levels


def weights_of(code):
    si, sq, w = pi_controls(code)
    q_weight = sum(w)
    return si, sq, SLICES - q_weight, q_weight


def test_every_step_toggles_one_weight():
    for code in range(CODES):
        following = (code + 1) % CODES
        _, _, before = pi_controls(code)
        _, _, after = pi_controls(following)
        changed = sum(a != b for a, b in zip(before, after))
        print(f"{code:2d} -> {following:2d}: {changed} weight bit")
        assert changed == 1


def test_selects_change_at_zero_weight():
    for code in range(CODES):
        following = (code + 1) % CODES
        si0, sq0, _, _ = weights_of(code)
        si1, sq1, i_weight, q_weight = weights_of(following)
        if si0 != si1:
            assert i_weight == 0, f"si changes at {following} with I weight {i_weight}"
        if sq0 != sq1:
            assert q_weight == 0, f"sq changes at {following} with Q weight {q_weight}"


def test_selects_change_four_times():
    changes = 0
    for code in range(CODES):
        a = pi_controls(code)[:2]
        b = pi_controls((code + 1) % CODES)[:2]
        changes += sum(x != y for x, y in zip(a, b))
    assert changes == 4


def test_thermometer_fills_from_w0():
    _, _, w = pi_controls(3)
    assert w[::-1][:4] == [1, 1, 1, 0]
    assert w[0] == 0


def test_quadrant_corners():
    assert pi_controls(0) == (0, 0, [0] * SLICES)
    assert pi_controls(16) == (1, 0, [1] * SLICES)
    assert pi_controls(32) == (1, 1, [0] * SLICES)
    assert pi_controls(48) == (0, 1, [1] * SLICES)


def test_ideal_phase_rises_with_code():
    previous = None
    for code in range(CODES):
        si, sq, i_weight, q_weight = weights_of(code)
        i_angle = math.pi if si else 0.0
        q_angle = 1.5 * math.pi if sq else 0.5 * math.pi
        x = i_weight * math.cos(i_angle) + q_weight * math.cos(q_angle)
        y = i_weight * math.sin(i_angle) + q_weight * math.sin(q_angle)
        angle = math.atan2(y, x) % (2 * math.pi)
        if previous is not None:
            assert angle > previous
        assert abs(angle - 2 * math.pi * code / CODES) < 0.08
        previous = angle


def test_pin_levels():
    levels = pin_levels(17, 0.7)
    assert levels["si"] == 0.7 and levels["sq"] == 0.0
    assert levels["w14"] == 0.7 and levels["w15"] == 0.0
    assert len(levels) == SLICES + 2


def test_code_out_of_range():
    with pytest.raises(ValueError):
        pi_controls(64)
    with pytest.raises(ValueError):
        pi_controls(-1)
