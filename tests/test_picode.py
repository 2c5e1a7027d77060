"""PI code map tests."""
import math

import pytest

from model.picode import CODES, MOVING, SLICES, phase_weights, pi_controls, pin_levels


def controls(code):
    si, sq, weights = pi_controls(code)
    return [si, sq] + weights


def test_every_step_moves_one_control():
    for code in range(CODES):
        following = (code + 1) % CODES
        changed = sum(a != b for a, b in zip(controls(code), controls(following)))
        assert changed == 1, f"{code} -> {following} moves {changed} controls"
    print(f"{CODES} steps, 63 to 0 included, move one control each")


def test_selects_flip_at_half_weight():
    for code in range(CODES):
        following = (code + 1) % CODES
        before, after = pi_controls(code), pi_controls(following)
        i_weight, q_weight = phase_weights(code)
        if before[0] != after[0]:
            assert abs(i_weight) == 0.5, f"si flips after {code} with I weight {i_weight}"
        if before[1] != after[1]:
            assert abs(q_weight) == 0.5, f"sq flips after {code} with Q weight {q_weight}"


def test_selects_flip_four_times():
    flips = sum(a != b for code in range(CODES)
                for a, b in zip(pi_controls(code)[:2], pi_controls((code + 1) % CODES)[:2]))
    assert flips == 4


def test_thermometer_fills_from_w0_and_w15_stays_low():
    _, _, weights = pi_controls(3)
    assert weights[::-1][:4] == [1, 1, 1, 0]
    for code in range(CODES):
        assert pi_controls(code)[2][0] == 0, f"w15 high at code {code}"


def test_quadrant_corners():
    assert pi_controls(0) == (0, 0, [0] * SLICES)
    assert pi_controls(15) == (0, 0, [0] + [1] * MOVING)
    assert pi_controls(16) == (1, 0, [0] + [1] * MOVING)
    assert pi_controls(32) == (1, 1, [0] * SLICES)
    assert pi_controls(48) == (0, 1, [0] + [1] * MOVING)
    assert pi_controls(63) == (0, 1, [0] * SLICES)


def test_weights_sum_to_sixteen():
    for code in range(CODES):
        i_weight, q_weight = phase_weights(code)
        assert abs(i_weight) + abs(q_weight) == 16


def test_ideal_phase_rises_with_code():
    previous = None
    for code in range(CODES):
        i_weight, q_weight = phase_weights(code)
        angle = math.atan2(q_weight, i_weight) % (2 * math.pi)
        if previous is not None:
            assert angle > previous
        assert abs(angle - 2 * math.pi * (code + 0.5) / CODES) < 0.08
        previous = angle
    print(f"phase of code 63: {math.degrees(previous):.2f} degrees")


def test_select_flip_is_a_full_step():
    steps = []
    for code in range(CODES):
        a = math.atan2(*phase_weights(code)[::-1])
        b = math.atan2(*phase_weights((code + 1) % CODES)[::-1])
        steps.append((b - a) % (2 * math.pi))
    for flip in range(15, CODES, 16):
        assert steps[flip] == pytest.approx(2 * math.atan2(0.5, 15.5), rel=1e-9)
        assert 0.85 < steps[flip] / steps[flip - 1] < 1.0
        assert 0.85 < steps[flip] / steps[(flip + 1) % CODES] < 1.0


def test_pin_levels():
    levels = pin_levels(17, 0.7)
    assert levels["si"] == 0.7 and levels["sq"] == 0.0
    assert levels["w13"] == 0.7 and levels["w14"] == 0.0 and levels["w15"] == 0.0
    assert len(levels) == SLICES + 2


def test_code_out_of_range():
    with pytest.raises(ValueError):
        pi_controls(64)
    with pytest.raises(ValueError):
        pi_controls(-1)
