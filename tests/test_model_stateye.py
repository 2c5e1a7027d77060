"""Statistical eye tests."""
import numpy as np
import pytest

from model import link, stateye

UI = link.UI
Q_1E12 = 7.034483825  # Q(x) = 1e-12


def flat_pulse(height=0.1, width=UI):
    """One UI of flat top, so small timing moves leave q0 alone at the centre."""
    t = np.arange(-200e-12, 1200e-12, 0.01e-12)
    return t, np.where((t >= 0) & (t < width), height, 0.0)


def rc_pulse(height=0.15, tau=20e-12):
    t = np.arange(-200e-12, 1500e-12, 0.05e-12)
    step = lambda x: np.where(x > 0, 1 - np.exp(-np.clip(x, 0, None) / tau), 0.0)
    return t, height * (step(t) - step(t - UI))


def test_q_inverse_at_target():
    assert stateye.q_inverse(1e-12) == pytest.approx(Q_1E12, abs=1e-6)


def test_isi_distribution_enumerates_patterns():
    values, probability = stateye.isi_distribution([0.010, -0.004])
    assert values == pytest.approx([-0.014, -0.006, 0.006, 0.014], abs=1e-9)
    assert probability == pytest.approx([0.25] * 4)


def test_isi_distribution_merges_equal_sums():
    values, probability = stateye.isi_distribution([0.005, 0.005])
    assert values == pytest.approx([-0.01, 0.0, 0.01], abs=1e-9)
    assert probability == pytest.approx([0.25, 0.5, 0.25])


def test_isi_distribution_takes_long_tails():
    values, probability = stateye.isi_distribution(np.full(40, 1e-3))
    assert values.size == 41
    assert probability.sum() == pytest.approx(1.0)
    assert np.sum(probability * values ** 2) == pytest.approx(40 * 1e-6)
    assert values.min() == pytest.approx(-40e-3)
    assert probability[0] == pytest.approx(2.0 ** -40)


def test_isi_distribution_coarsens_a_wide_spread():
    residuals = np.array([0.3, 0.2, 0.0501])
    values, probability = stateye.isi_distribution(residuals)
    step = residuals.sum() / stateye.GRID_STEPS
    assert values.size == 8
    assert values.max() == pytest.approx(0.5501, abs=1.5 * step)
    assert probability == pytest.approx(np.full(8, 0.125))


def test_isi_distribution_rejects_garbled_cursors():
    with pytest.raises(ValueError):
        stateye.isi_distribution([0.01, np.nan])
    with pytest.raises(ValueError):
        stateye.isi_distribution([0.01, np.inf])


@pytest.mark.parametrize("sigma", [1e-3, 2e-3])
def test_gaussian_eye_height_is_q_function(sigma):
    t, pulse = flat_pulse(0.1)
    eye = stateye.statistical_eye(t, pulse, 0.0, UI / 2, {}, sigma, 0.3e-12)
    assert eye.height == pytest.approx(2 * (0.1 - Q_1E12 * sigma), abs=2e-6)


def test_double_sigma_is_caught():
    t, pulse = flat_pulse(0.1)
    one = stateye.statistical_eye(t, pulse, 0.0, UI / 2, {}, 1e-3, 0.0).height
    two = stateye.statistical_eye(t, pulse, 0.0, UI / 2, {}, 2e-3, 0.0).height
    assert one - two == pytest.approx(2 * Q_1E12 * 1e-3, abs=2e-6)


def test_noise_free_contour_is_peak_distortion():
    levels = stateye.levels_at(*rc_pulse(), 0.0, 60e-12, {})
    k, q = link.cursors(*rc_pulse(), 0.0, 60e-12)
    eye, _ = link.peak_distortion(k, q, {})
    assert stateye.contour([levels], [1.0], 0.0) == pytest.approx(eye, abs=2e-5)


def test_worst_pattern_dominates_the_tail():
    # residuals 20 and 10 mV: the pattern at -30 mV has probability 1/4
    distribution = (0.1 + np.array([-0.03, -0.01, 0.01, 0.03]), np.full(4, 0.25))
    sigma = 1e-3
    expected = 0.07 - sigma * stateye.q_inverse(4e-12)
    assert stateye.contour([distribution], [1.0], sigma) == pytest.approx(expected, abs=2e-6)


def test_jitter_narrows_the_bathtub():
    # one flat UI, so the width is UI less the jitter's reach on each side, where half the bits fail
    t, pulse = flat_pulse(0.1)
    for jitter in (0.5e-12, 1e-12):
        eye = stateye.statistical_eye(t, pulse, 0.0, UI / 2, {}, 1e-4, jitter)
        width = eye.left + eye.right
        assert width == pytest.approx(UI - 2 * jitter * stateye.q_inverse(2e-12), abs=0.1e-12)


def test_worse_side_both_orders():
    assert stateye.worse_side(0.2, 0.3) == ("left", 0.2)
    assert stateye.worse_side(0.3, 0.2) == ("right", 0.2)


def test_early_and_late_sampling_pick_their_own_side():
    t, pulse = flat_pulse(0.1)
    early = stateye.statistical_eye(t, pulse, 0.0, UI / 2 - 5e-12, {}, 1e-3, 0.3e-12)
    late = stateye.statistical_eye(t, pulse, 0.0, UI / 2 + 5e-12, {}, 1e-3, 0.3e-12)
    assert early.worse[0] == "left" and late.worse[0] == "right"
    assert early.right - early.left == pytest.approx(10e-12, abs=0.1e-12)
    assert early.worse[1] == pytest.approx(late.worse[1], abs=0.1e-12)


def test_threshold_term_narrows_the_eye():
    t, pulse = rc_pulse()
    plain = stateye.statistical_eye(t, pulse, 0.0, 55e-12, {}, 1e-3, 0.3e-12)
    shifted = stateye.statistical_eye(t, pulse, 0.0, 55e-12, {}, 1e-3, 0.3e-12, threshold=0.02)
    assert shifted.left + shifted.right < plain.left + plain.right - 1e-12


def test_closed_eye_gives_negative_margins():
    t, pulse = rc_pulse(height=0.15, tau=80e-12)
    eye = stateye.statistical_eye(t, pulse, 0.0, 60e-12, {}, 1e-3, 0.3e-12, threshold=0.01)
    assert not eye.open
    assert eye.left <= 0 and eye.right <= 0


def test_bathtub_needs_an_even_grid_and_a_pulse_that_covers_it():
    t, pulse = flat_pulse()
    with pytest.raises(ValueError):
        stateye.bathtub(t, pulse, 0.0, np.array([0.0, 1e-12, 3e-12]), {}, 1e-3, 0.0)
    with pytest.raises(ValueError):
        stateye.statistical_eye(t, pulse, 0.0, -150e-12, {}, 1e-3, 0.0)
    with pytest.raises(ValueError):
        stateye.statistical_eye(t, pulse, 0.0, UI / 2, {}, -1e-3, 0.0)
