"""Lane measurement tests."""
import numpy as np
import pytest

from model import measure
from model.prbs import prbs7


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    runs = np.convolve(1 - bits[:127], np.ones(7), mode="valid")
    assert runs.max() < 7


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_crossings_rising_and_falling():
    t = np.linspace(0.1e-9, 0.9e-9, 8001)
    v = np.sin(2 * np.pi * 2e9 * t)
    rising = measure.crossings(t, v, 0.0, rising=True)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert rising == pytest.approx([500e-12], abs=0.2e-12)
    assert falling == pytest.approx([250e-12, 750e-12], abs=0.2e-12)


def test_crossings_level_moves_edge():
    t = np.linspace(0, 100e-12, 1001)
    ramp = t / 100e-12
    assert measure.crossings(t, ramp, 0.25)[0] == pytest.approx(25e-12, abs=1e-15)
    assert measure.crossings(t, ramp, 0.5)[0] == pytest.approx(50e-12, abs=1e-15)


def test_align_finds_lag_and_errors():
    sent = prbs7(300)
    received = np.concatenate([np.ones(17, dtype=int), sent.copy()])
    received[17 + 100] ^= 1
    received[17 + 200] ^= 1
    errors, compared, lag = measure.align_bits(sent, received, 8, 60, 254)
    assert (errors, lag) == (2, 17)
    assert compared == 300 - 8


def test_align_counts_an_early_error():
    sent = prbs7(300)
    received = np.concatenate([np.zeros(40, dtype=int), sent.copy()])
    received[40 + 30] ^= 1
    errors, compared, lag = measure.align_bits(sent, received, 16, 96, 127)
    assert (errors, compared, lag) == (1, 284, 40)


def test_align_never_takes_a_lag_beyond_the_window():
    # one period late the stream would match with no error, so it must not be tried
    sent = prbs7(400)
    received = np.concatenate([np.zeros(20, dtype=int), sent.copy()])
    received[20 + 30] ^= 1
    errors, _, lag = measure.align_bits(sent, received, 16, 96, 127)
    assert (errors, lag) == (1, 20)
    errors, _, lag = measure.align_bits(sent, received, 16, 200, 127)
    assert (errors, lag) == (0, 147)


def test_align_counts_inverted_stream_as_errors():
    sent = prbs7(300)
    errors, compared, lag = measure.align_bits(sent, 1 - sent, 0, 60, 127)
    assert errors > compared // 3


def test_align_rejects_garbled_and_short_input():
    sent = prbs7(300)
    with pytest.raises(ValueError):
        measure.align_bits(sent, np.array([0, 1, 2]), 0, 2, 1)
    with pytest.raises(ValueError):
        measure.align_bits(sent, sent[:100], 0, 60, 127)
    with pytest.raises(ValueError):
        measure.align_bits([], sent, 0, 60, 1)


def edges_and_values(bits, latency, phase, side=0, amplitude=0.1, count=60):
    """Sampling edges of one phase and the slicer input there, bit n launched at n UI."""
    ui = 62.5e-12
    index = np.arange(side, side + 2 * count, 2) + 4
    times = (index + latency + phase) * ui
    return times, amplitude * (2 * bits[index] - 1), index


def test_bit_indices_known_latency():
    bits = prbs7(200)
    for side in (0, 1):
        times, values, index = edges_and_values(bits, 23, 0.45, side)
        found, latency = measure.bit_indices(times, values, 0.0, bits, 62.5e-12, range(40))
        assert latency == 23
        assert np.array_equal(found, index)


def test_bit_indices_picks_the_best_in_either_order():
    bits = prbs7(200)
    times, values, index = edges_and_values(bits, 23, 0.45)
    forward, _ = measure.bit_indices(times, values, 0.0, bits, 62.5e-12, range(40))
    backward, _ = measure.bit_indices(times, values, 0.0, bits, 62.5e-12, range(39, -1, -1))
    assert np.array_equal(forward, index) and np.array_equal(backward, index)


def test_bit_indices_reject_a_missing_edge():
    bits = prbs7(200)
    times, values, _ = edges_and_values(bits, 23, 0.45)
    with pytest.raises(ValueError):
        measure.bit_indices(np.delete(times, 10), np.delete(values, 10), 0.0, bits, 62.5e-12, range(40))
    with pytest.raises(ValueError):
        measure.bit_indices(times[:1], values[:1], 0.0, bits, 62.5e-12, range(40))


def test_threshold_range_is_one_lsb_plus_five_percent():
    step = 1.2e-3
    assert measure.threshold_in_range(30 * step + 0.9 * step, 30, step)
    assert not measure.threshold_in_range(30 * step + 1.2 * step + 0.06 * 36e-3, 30, step)
    assert measure.threshold_in_range(-100 * step - 7.1e-3, -100, step)
    assert not measure.threshold_in_range(-100 * step - 7.3e-3, -100, step)
    assert not measure.threshold_in_range(-30 * step, 30, step)
    assert not measure.threshold_in_range(15 * step, 30, step)
    with pytest.raises(ValueError):
        measure.threshold_in_range(float("nan"), 30, step)
    with pytest.raises(ValueError):
        measure.threshold_in_range(0.0, 30, -step)


def test_margin_uses_threshold_of_previous_bit():
    values = np.array([0.08, -0.02])
    bits = np.array([1, 0])
    previous = np.array([1, 1])
    # both after a one: D+ at +0.05 decides
    assert measure.vertical_margin(values, bits, previous, 0.05, -0.05) == pytest.approx(0.03)
    # after zeros the D- slicer at -0.05 sees the second sample on the wrong side
    assert measure.vertical_margin(values, bits, 1 - previous, 0.05, -0.05) == pytest.approx(-0.03)


def test_margin_picks_worst_in_either_order():
    bits = np.array([1, 1, 0])
    previous = np.array([0, 0, 0])
    forward = measure.vertical_margin(np.array([0.10, 0.04, -0.2]), bits, previous, 0.0, 0.0)
    backward = measure.vertical_margin(np.array([0.04, 0.10, -0.2]), bits, previous, 0.0, 0.0)
    assert forward == backward == pytest.approx(0.04)


def test_margin_sign_of_wrong_decision():
    assert measure.vertical_margin([0.03], [0], [0], 0.0, 0.0) == pytest.approx(-0.03)


def test_margin_rejects_length_mismatch():
    with pytest.raises(ValueError):
        measure.vertical_margin([0.1, 0.2], [1], [1], 0, 0)


def test_energy_known_answer():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(t.size, 10e-3)
    energy = measure.energy_per_bit(t, current, 0.7, 16e9, 0, 10e-9)
    assert energy == pytest.approx(0.4375e-12, rel=1e-9)


def test_energy_weights_time_not_samples():
    # dense samples at a low current must not outweigh a long high stretch
    t = np.concatenate([np.linspace(0, 1e-9, 1000, endpoint=False), np.linspace(1e-9, 10e-9, 10)])
    current = np.where(t < 1e-9, 0.0, 20e-3)
    energy = measure.energy_per_bit(t, current, 0.7, 16e9, 0, 10e-9)
    assert energy == pytest.approx(0.9 * 20e-3 * 0.7 / 16e9, rel=0.02)


def test_energy_rejects_reversed_current():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, -np.ones(11) * 1e-3, 0.7, 16e9, 0, 1e-9)


def test_margin_rejects_a_non_finite_sample_or_threshold():
    with pytest.raises(ValueError):
        measure.vertical_margin([0.1, float("nan")], [1, 0], [0, 1], 0.02, -0.02)
    with pytest.raises(ValueError):
        measure.vertical_margin([0.1, -0.1], [1, 0], [0, 1], float("inf"), -0.02)


def test_margin_rejects_a_bit_other_than_0_and_1():
    with pytest.raises(ValueError):
        measure.vertical_margin([0.1, -0.1], [1, 2], [0, 1], 0.02, -0.02)
    with pytest.raises(ValueError):
        measure.vertical_margin([0.1, -0.1], [1, 0], [-1, 1], 0.02, -0.02)
