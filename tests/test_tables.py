"""Sizing table measurements"""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "sizing"))
import build_tables  # noqa: E402


def growth(tau, start=0.1e-3, stop=60e-12, step=0.1e-12):
    time = np.arange(0.0, stop, step)
    return time, start * np.exp(time / tau)


def test_tau_known_answer():
    time, diff = growth(3e-12)
    assert build_tables.fit_tau(time, diff) == pytest.approx(3e-12, rel=1e-3)


def test_tau_ignores_sign_and_clipping():
    time, diff = growth(2e-12)
    clipped = -np.clip(diff, None, 0.7)
    assert build_tables.fit_tau(time, clipped) == pytest.approx(2e-12, rel=1e-3)


def test_tau_catches_factor_of_two():
    time, slow = growth(4e-12)
    _, fast = growth(2e-12)
    ratio = build_tables.fit_tau(time, slow) / build_tables.fit_tau(time, fast)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_tau_rejects_decay():
    time = np.arange(0.0, 60e-12, 0.1e-12)
    diff = 0.05 * np.exp(-time / 3e-12)
    with pytest.raises(ValueError):
        build_tables.fit_tau(time, diff)


def test_tau_rejects_flat_signal():
    time = np.arange(0.0, 60e-12, 0.1e-12)
    with pytest.raises(ValueError):
        build_tables.fit_tau(time, np.full(time.size, 1e-4))


def test_tau_rejects_garbled_input():
    time, diff = growth(3e-12)
    diff[diff.size // 3] = np.nan
    with pytest.raises(ValueError):
        build_tables.fit_tau(time, diff)
    with pytest.raises(ValueError):
        build_tables.fit_tau(time[:-5], diff)
    with pytest.raises(ValueError):
        build_tables.fit_tau([], [])


def test_crossing_known_answer():
    time = np.linspace(0.0, 100e-12, 1001)
    wave = np.interp(time, [0, 40e-12, 60e-12, 100e-12], [0.0, 0.0, 0.7, 0.7])
    assert build_tables.crossing(time, wave, 0.35, "rise") == pytest.approx(50e-12, abs=1e-15)


def test_crossing_tells_edges_apart():
    time = np.linspace(0.0, 200e-12, 2001)
    wave = np.interp(time, [0, 20e-12, 40e-12, 120e-12, 160e-12, 200e-12],
                     [0.7, 0.7, 0.0, 0.0, 0.7, 0.7])
    assert build_tables.crossing(time, wave, 0.35, "fall") == pytest.approx(30e-12, abs=1e-15)
    assert build_tables.crossing(time, wave, 0.35, "rise") == pytest.approx(140e-12, abs=1e-15)
    with pytest.raises(ValueError):
        build_tables.crossing(time, wave, 0.35, "fall", after=35e-12)


def test_crossing_rejects_bad_input():
    time = np.linspace(0.0, 100e-12, 101)
    with pytest.raises(ValueError):
        build_tables.crossing(time, np.zeros(101), 0.35, "rise")
    with pytest.raises(ValueError):
        build_tables.crossing(time, np.zeros(50), 0.35, "rise")
    with pytest.raises(ValueError):
        build_tables.crossing(time, np.full(101, np.nan), 0.35, "rise")
    with pytest.raises(ValueError):
        build_tables.crossing(time, np.zeros(101), 0.35, "up")


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0.0 0.1\n 1e-12 0.2\n")
    data = build_tables.read_wrdata(good)
    assert data["v(a)"].tolist() == [0.1, 0.2]

    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0.0 0.1 0.3\n")
    with pytest.raises(ValueError):
        build_tables.read_wrdata(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0.0 nan-ish\n")
    with pytest.raises(ValueError):
        build_tables.read_wrdata(garbled)
    with pytest.raises(FileNotFoundError):
        build_tables.read_wrdata(tmp_path / "missing.txt")
