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


def sweep_file(path, rows=5, garble=None):
    """A DC sweep as wrdata writes it, every device at 10 uA, 0.1 mS and 0.1 fF."""
    names = ["v-sweep"]
    for flavour in build_tables.FLAVOURS:
        for bias in ("mid", "low"):
            for kind in ("nmos", "pmos"):
                names += [f"@n{kind}_{flavour}_{bias}[{p}]" for p in ("ids", "gm", "gds", "cgg")]
    values = {"ids": 10e-6, "gm": 1e-4, "gds": 1e-6, "cgg": 1e-16}
    lines = [" ".join(names)]
    for row in range(rows):
        fields = [f"{row * 0.01:.3f}"] + [f"{values[name.split('[')[1][:-1]]:.4e}" for name in names[1:]]
        lines.append(" ".join(fields))
    if garble:
        lines[2] = garble
    path.write_text("\n".join(lines) + "\n")
    return path


def test_gmid_rows_from_a_sweep(tmp_path):
    data = build_tables.read(sweep_file(tmp_path / "gmid.txt"))
    rows = build_tables.gmid_rows(data, 0.7)
    assert len(rows) == 2 * len(build_tables.FLAVOURS) * 2 * 5
    assert rows[0]["gm_over_id"] == pytest.approx(10.0)
    assert rows[0]["id_per_fin_ua"] == pytest.approx(10.0)
    assert rows[0]["ft_ghz"] == pytest.approx(1e-4 / (2 * np.pi * 1e-16) * 1e-9)
    assert {row["vds"] for row in rows} == {0.35, build_tables.VDS_LOW}


def test_garbled_or_missing_sweep_fails(tmp_path):
    with pytest.raises(RuntimeError):
        build_tables.read(sweep_file(tmp_path / "short.txt", garble="0.01 1e-5"))
    with pytest.raises(RuntimeError):
        build_tables.read(sweep_file(tmp_path / "nan.txt", garble="0.01 " + " ".join(["nan"] * 48)))
    with pytest.raises(RuntimeError):
        build_tables.read(tmp_path / "missing.txt")


def test_trip_points_from_the_log():
    text = "Doing analysis\nv(trip_rvt) = 3.50e-01\nv(trip_lvt) = 3.40e-01\nv(trip_slvt) = 3.30e-01\n"
    assert build_tables.trip_points(text) == {"rvt": 0.35, "lvt": 0.34, "slvt": 0.33}
    with pytest.raises(RuntimeError):
        build_tables.trip_points(text.replace("v(trip_lvt) = 3.40e-01", "v(trip_lvt) = nothing"))
