"""Link model tests."""
import numpy as np
import pytest

from model import link
from model.prbs import prbs7

# Detector and preamplifier RC of Decision Feedback Equalization of Fibre Optic Digital
# Communication Links, section 3.5.2
R, C = 400.0, 4.7e-12


def rc_pulse():
    t = np.linspace(-1e-9, 20e-9, 210001)
    return t, link.rc_pulse(t, R, C)


def closed_form(bit_rate):
    return 1 / np.expm1(1 / (bit_rate * R * C))


def test_rc_pulse_cursors_and_spread():
    t, pulse = rc_pulse()
    k, q = link.cursors(t, pulse, 0.0, 0.0, pre=0, post=12)
    ratio = np.exp(-link.UI / (R * C))
    assert q == pytest.approx(np.exp(-k * link.UI / (R * C)) / C, rel=1e-4)
    eye, spread = link.peak_distortion(k, q, {})
    assert spread == pytest.approx(sum(ratio ** n for n in range(1, 13)), rel=1e-4)
    assert eye == pytest.approx(q[0] * (1 - spread), rel=1e-4)


@pytest.mark.parametrize("bit_rate", [16e9, 150e6, 1e9])
def test_rc_distortion_closed_form(bit_rate):
    assert link.rc_distortion(R, C, bit_rate) == pytest.approx(closed_form(bit_rate), rel=1e-9)


def test_rc_distortion_tells_rates_and_rc_apart():
    assert link.rc_distortion(R, C, 16e9) == pytest.approx(29.5828, rel=1e-5)
    assert link.rc_distortion(R, C, 8e9) < 0.6 * link.rc_distortion(R, C, 16e9)
    assert link.rc_distortion(2 * R, C, 16e9) > 1.9 * link.rc_distortion(R, C, 16e9)


def test_rc_distortion_rejects_bad_values():
    for bad in [(-R, C, 16e9), (R, 0.0, 16e9), (R, C, 0.0)]:
        with pytest.raises(ValueError):
            link.rc_distortion(*bad)


def test_distortion_needs_a_positive_main_cursor():
    with pytest.raises(ValueError):
        link.distortion(np.array([1, 2]), np.array([0.1, 0.2]))
    with pytest.raises(ValueError):
        link.distortion(np.array([0, 1]), np.array([-0.1, 0.02]))


def test_taps_remove_their_cursors():
    k = np.arange(-1, 4)
    q = np.array([0.01, 0.1, 0.05, 0.02, 0.01])
    eye, _ = link.peak_distortion(k, q, {1: 0.05, 2: 0.02, 3: 0.01})
    assert eye == pytest.approx(0.09)
    eye_wrong_sign, _ = link.peak_distortion(k, q, {1: -0.05, 2: 0.02, 3: 0.01})
    assert eye_wrong_sign == pytest.approx(-0.01)


def test_noise_variance_from_snr():
    # table 4.1 of the same document, for a signal power of 1
    assert link.noise_variance(10.0) == pytest.approx(0.1, rel=1e-3)
    assert link.noise_variance(14.0) == pytest.approx(0.0398, rel=1e-3)
    assert link.noise_variance(14.0, signal_power=2.0) == pytest.approx(0.0796, rel=1e-3)
    with pytest.raises(ValueError):
        link.noise_variance(10.0, signal_power=0.0)


def test_tap_codes_round_clip_and_keep_sign():
    assert link.tap_weight(0.0101, 1e-3) == pytest.approx(0.010)
    assert link.tap_weight(-0.0101, 1e-3) == pytest.approx(-0.010)
    assert link.tap_weight(0.050, 1e-3) == pytest.approx(0.031)
    assert link.threshold_weight(0.0301, 1.25e-3) == pytest.approx(24 * 1.25e-3)
    assert link.threshold_weight(-0.5, 1.25e-3) == pytest.approx(-256 * 1.25e-3)
    assert link.threshold_weight(0.5, 1.25e-3) == pytest.approx(255 * 1.25e-3)
    with pytest.raises(ValueError):
        link.tap_weight(0.01, 0.0)


def test_quantised_taps_follow_cursors():
    k = np.arange(-1, 5)
    q = np.array([0.01, 0.12, 0.041, -0.0152, 0.0061, 0.002])
    taps = link.quantised_taps(k, q, 1.3e-3, 0.9e-3, 1.25e-3)
    assert taps[1] == pytest.approx(33 * 1.25e-3)
    assert taps[2] == pytest.approx(-12 * 1.3e-3)
    assert taps[3] == pytest.approx(7 * 0.9e-3)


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


def test_burst_runs_to_the_end_on_alternating_bits():
    # after the forced error the wrong h1 leaves 0.04 V against 0.06 V, so every later bit fails
    k = np.arange(0, 2)
    bits = np.array([1, 0] * 60)
    assert link.error_burst(bits, k, np.array([0.1, 0.06]), {}, 0.0, 0.06, -0.06, forced=50) == 70
    assert link.error_burst(bits, k, np.array([0.1, 0.04]), {}, 0.0, 0.04, -0.04, forced=50) == 1


def test_burst_spreads_with_large_first_tap():
    k = np.arange(0, 2)
    q = np.array([0.1, 0.09])
    bits = np.array([1, 0] * 60)
    assert link.error_burst(bits, k, q, {}, 0.0, 0.09, -0.09, forced=51) > 1


def test_burst_counts_taps_two_and_three():
    # a wrong decision fed into b2 = -0.06 takes 0.12 V off a 0.1 V cursor two bits later
    k = np.arange(0, 4)
    bits = np.ones(40, dtype=int)
    q = np.array([0.1, 0.0, -0.06, 0.0])
    assert link.error_burst(bits, k, q, {2: -0.06}, 0.0, 0.0, 0.0, forced=10) == 29
    q = np.array([0.1, 0.0, -0.04, 0.0])
    assert link.error_burst(bits, k, q, {2: -0.04}, 0.0, 0.0, 0.0, forced=10) == 1


def test_burst_rejects_forced_bit_outside():
    k = np.arange(0, 2)
    with pytest.raises(ValueError):
        link.error_burst(prbs7(50), k, np.array([0.1, 0.0]), {}, 0.0, 0, 0, forced=50)
