"""Link model tests."""
import numpy as np
import pytest

from model import link
from model.prbs import prbs7

R, C = 400.0, 4.7e-12


def rc_pulse():
    t = np.linspace(-1e-9, 20e-9, 210001)
    return t, np.where(t >= 0, np.exp(-np.clip(t, 0, None) / (R * C)) / C, 0.0)


def test_rc_pulse_cursors_and_spread():
    t, pulse = rc_pulse()
    k, q = link.cursors(t, pulse, 0.0, 0.0, pre=0, post=12)
    ratio = np.exp(-link.UI / (R * C))
    assert q == pytest.approx(np.exp(-k * link.UI / (R * C)) / C, rel=1e-4)
    eye, spread = link.peak_distortion(k, q, {})
    assert spread == pytest.approx(sum(ratio ** n for n in range(1, 13)), rel=1e-4)
    assert eye == pytest.approx(q[0] * (1 - spread), rel=1e-4)


def test_taps_remove_their_cursors():
    k = np.arange(-1, 4)
    q = np.array([0.01, 0.1, 0.05, 0.02, 0.01])
    eye, _ = link.peak_distortion(k, q, {1: 0.05, 2: 0.02, 3: 0.01})
    assert eye == pytest.approx(0.09)
    eye_wrong_sign, _ = link.peak_distortion(k, q, {1: -0.05, 2: 0.02, 3: 0.01})
    assert eye_wrong_sign == pytest.approx(-0.01)


def test_noise_variance_from_snr():
    assert link.noise_variance(10.0) == pytest.approx(0.1, rel=1e-3)
    assert link.noise_variance(14.0) == pytest.approx(0.0398, rel=1e-3)


def test_lane_levels_superpose_bits():
    k = np.arange(0, 3)
    q = np.array([0.1, 0.04, 0.02])
    bits = np.array([1, 0, 1, 1])
    levels, first = link.lane_levels(bits, k, q, {2: 0.02})
    # bit 2 is +1 after (0, 1): tap 1 stays, tap 2 is removed
    assert first == 2
    assert levels == pytest.approx([0.1 - 0.04, 0.1 + 0.04])


def test_burst_short_with_small_first_tap():
    k = np.arange(0, 2)
    q = np.array([0.1, 0.02])
    bits = prbs7(200)
    assert link.error_burst(bits, k, q, {}, 0.0, 0.02, -0.02, forced=50) == 1


def test_burst_spreads_with_large_first_tap():
    k = np.arange(0, 2)
    q = np.array([0.1, 0.09])
    bits = np.array([1, 0] * 60)
    assert link.error_burst(bits, k, q, {}, 0.0, 0.09, -0.09, forced=51) > 1


def test_burst_rejects_forced_bit_outside():
    k = np.arange(0, 2)
    with pytest.raises(ValueError):
        link.error_burst(prbs7(50), k, np.array([0.1, 0.0]), {}, 0.0, 0, 0, forced=50)
