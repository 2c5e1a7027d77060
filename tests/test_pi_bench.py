"""PI bench measurement tests."""
import math

import numpy as np
import pytest

from bench import pi_bench
from model.picode import CODES, PERIOD_PS

STEP_PS = PERIOD_PS / CODES


def ideal_delays(offset=30.0):
    return offset + np.arange(CODES) * STEP_PS


def clock(time_ps, rising_ps, vdd=0.7, edge_ps=10.0):
    """Return a 50 % clock with linear edges whose first rise is centred at rising_ps."""
    position = (time_ps - rising_ps + edge_ps / 2) % PERIOD_PS
    high = PERIOD_PS / 2
    level = np.clip(np.minimum(position / edge_ps, (high + edge_ps / 2 - position) / edge_ps + 0.5), 0, 1)
    return vdd * level


def test_crossings_of_a_ramp():
    time_ps = np.linspace(0, 100, 101)
    values = np.where(time_ps < 50, 0.0, 0.7)
    values[40:61] = np.linspace(0, 0.7, 21)
    print("crossings of a ramp")
    assert pi_bench.crossings(time_ps, values, 0.35) == pytest.approx([50.0])
    assert len(pi_bench.crossings(time_ps, values, 0.35, rising=False)) == 0


def test_inl_of_a_known_bow():
    bow = 2.0 * np.sin(2 * math.pi * np.arange(CODES) / 16)
    phases = (ideal_delays() + bow) % PERIOD_PS
    delays = pi_bench.unwrap_delays(phases)
    errors = pi_bench.inl(delays)
    print(f"INL of a 2 ps bow: {np.abs(errors).max():.3f} ps")
    assert np.abs(errors).max() == pytest.approx(2.0, abs=0.01)
    assert pi_bench.reversals(delays) == 0


def test_inl_ignores_offset_and_wrap():
    phases = (ideal_delays(offset=110.0)) % PERIOD_PS
    errors = pi_bench.inl(pi_bench.unwrap_delays(phases))
    assert np.abs(errors).max() < 1e-9


def test_one_late_code_is_one_reversal():
    delays = ideal_delays()
    delays[10] += 3.0
    assert pi_bench.reversals(delays) == 1
    assert pi_bench.inl(delays)[10] == pytest.approx(3.0 - 3.0 / CODES)


def test_wrap_step_counts_as_reversal():
    delays = ideal_delays()
    delays[63] += 3.0
    steps = pi_bench.code_steps(delays)
    assert steps[-1] == pytest.approx(STEP_PS - 3.0)
    assert pi_bench.reversals(delays) == 1


def test_worst_in_both_orders():
    assert pi_bench.worst([0.5, -0.7, 0.2]) == -0.7
    assert pi_bench.worst([-0.7, 0.5, 0.2]) == -0.7
    assert pi_bench.worst([0.2, 0.5, 0.9]) == 0.9
    assert pi_bench.worst([0.9, 0.5, 0.2]) == 0.9


def test_period_deviation_finds_step_and_missing_edge():
    edges = 10.0 + PERIOD_PS * np.arange(8)
    edges[5:] += 2.0
    assert pi_bench.period_deviation(edges, 0, 900) == pytest.approx(2.0)
    missing = np.delete(edges, 4)
    assert pi_bench.period_deviation(missing, 0, 900) == pytest.approx(PERIOD_PS + 2.0)
    assert pi_bench.period_deviation(edges[:3], 0, 900) > PERIOD_PS


def test_code_phases_of_known_clocks():
    time_ps = np.arange(0, 1000, 0.25)
    columns = {
        "ck_i": clock(time_ps, 10.0),
        "clk_e": clock(time_ps, 57.0),
        "clk_o": clock(time_ps, 57.0 + PERIOD_PS / 2 + 1.5),
    }
    phases, edge_errors = pi_bench.code_phases(time_ps, columns, [300.0, 550.0], 800.0, 0.7)
    print(f"phases {phases}, edge errors {edge_errors}")
    assert phases == pytest.approx([47.0, 47.0], abs=0.01)
    assert edge_errors == pytest.approx([1.5, 1.5], abs=0.01)


def test_wrong_count_or_nan_raises():
    with pytest.raises(ValueError):
        pi_bench.unwrap_delays(ideal_delays()[:63])
    bad = ideal_delays()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        pi_bench.unwrap_delays(bad)
    with pytest.raises(ValueError):
        pi_bench.worst([])


def test_double_winding_raises():
    phases = (30.0 + np.arange(CODES) * 2 * STEP_PS) % PERIOD_PS
    with pytest.raises(ValueError):
        pi_bench.unwrap_delays(phases)


def test_garbled_or_missing_table_raises(tmp_path):
    with pytest.raises(RuntimeError):
        pi_bench.read_table(tmp_path / "absent.txt", ["ck_i"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ck_i)\n0 0.1\n1e-12 abc\n2e-12 0.3\n")
    with pytest.raises(RuntimeError):
        pi_bench.read_table(garbled, ["ck_i"])
    short = tmp_path / "short.txt"
    short.write_text("time v(ck_i)\n0 0.1\n1e-12\n2e-12 0.3\n")
    with pytest.raises(RuntimeError):
        pi_bench.read_table(short, ["ck_i"])
    good = tmp_path / "good.txt"
    good.write_text("time v(ck_i)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    with pytest.raises(RuntimeError):
        pi_bench.read_table(good, ["clk_e"])
    time_ps, columns = pi_bench.read_table(good, ["ck_i"])
    assert time_ps == pytest.approx([0, 1, 2])


def test_mismatch_rewrites_every_transistor():
    netlist = "* title\nNa d g s b nmos_slvt l=20n nfin=2 ; two fins\nR1 a b 1k\nNb d g s b pmos_slvt l=20n nfin=1\n"
    first = pi_bench.with_mismatch(netlist, 1)
    again = pi_bench.with_mismatch(netlist, 1)
    other = pi_bench.with_mismatch(netlist, 2)
    lines = first.splitlines()
    assert first == again and first != other
    assert "delvtrand=" in lines[1] and lines[1].endswith("; two fins")
    assert "delvtrand=" in lines[3]
    assert lines[2] == "R1 a b 1k"
