"""PI bench measurement tests."""
import math
import types

import numpy as np
import pytest

from bench import ngspice, pi_bench
from bench.blocks import clock, seeds
from model.picode import CODES, PERIOD_PS

STEP_PS = PERIOD_PS / CODES


def ideal_delays(offset=30.0):
    return offset + np.arange(CODES) * STEP_PS


def clock_wave(time_ps, rising_ps, vdd=0.7, edge_ps=10.0):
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
    assert clock.signed_worst([0.5, -0.7, 0.2]) == -0.7
    assert clock.signed_worst([-0.7, 0.5, 0.2]) == -0.7
    assert clock.signed_worst([0.2, 0.5, 0.9]) == 0.9
    assert clock.signed_worst([0.9, 0.5, 0.2]) == 0.9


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
        "ck_i": clock_wave(time_ps, 10.0),
        "clk_e": clock_wave(time_ps, 57.0),
        "clk_o": clock_wave(time_ps, 57.0 + PERIOD_PS / 2 + 1.5),
    }
    phases, edge_errors = pi_bench.code_phases(time_ps, columns, [300.0, 550.0], 800.0, 0.7)
    print(f"phases {phases}, edge errors {edge_errors}")
    assert phases == pytest.approx([47.0, 47.0], abs=0.01)
    assert edge_errors == pytest.approx([1.5, 1.5], abs=0.01)


def test_edge_error_keeps_to_one_code():
    time_ps = np.arange(0, 1000, 0.25)
    odd = np.where(time_ps < 480.0, clock_wave(time_ps, 57.0 + PERIOD_PS / 2 + 1.5),
                   clock_wave(time_ps, 57.0 + PERIOD_PS / 2 + 3.5))
    columns = {"ck_i": clock_wave(time_ps, 10.0), "clk_e": clock_wave(time_ps, 57.0), "clk_o": odd}
    _, edge_errors = pi_bench.code_phases(time_ps, columns, [300.0], 480.0, 0.7)
    assert edge_errors == pytest.approx([1.5], abs=0.01)
    late = {**columns, "clk_o": clock_wave(time_ps, 57.0 + PERIOD_PS / 2 - 0.8)}
    _, edge_errors = pi_bench.code_phases(time_ps, late, [300.0], 480.0, 0.7)
    assert edge_errors == pytest.approx([-0.8], abs=0.01)


def test_wrong_count_or_nan_raises():
    with pytest.raises(ValueError):
        pi_bench.unwrap_delays(ideal_delays()[:63])
    bad = ideal_delays()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        pi_bench.unwrap_delays(bad)
    with pytest.raises(ValueError):
        clock.signed_worst([])


def test_double_winding_raises():
    phases = (30.0 + np.arange(CODES) * 2 * STEP_PS) % PERIOD_PS
    with pytest.raises(ValueError):
        pi_bench.unwrap_delays(phases)


def test_garbled_or_missing_table_raises(tmp_path):
    with pytest.raises(RuntimeError):
        pi_bench.waveforms(tmp_path / "absent.txt", ["ck_i"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ck_i)\n0 0.1\n1e-12 abc\n2e-12 0.3\n")
    with pytest.raises(RuntimeError):
        pi_bench.waveforms(garbled, ["ck_i"])
    short = tmp_path / "short.txt"
    short.write_text("time v(ck_i)\n0 0.1\n1e-12\n2e-12 0.3\n")
    with pytest.raises(RuntimeError):
        pi_bench.waveforms(short, ["ck_i"])
    good = tmp_path / "good.txt"
    good.write_text("time v(ck_i) v(xpi.sib)\n0 0.1 0.7\n1e-12 0.2 0.7\n2e-12 0.3 0.7\n")
    with pytest.raises(RuntimeError):
        pi_bench.waveforms(good, ["clk_e"])
    time_ps, columns = pi_bench.waveforms(good, ["ck_i", "xpi.sib"])
    assert time_ps == pytest.approx([0, 1, 2])
    assert columns["xpi.sib"] == pytest.approx([0.7] * 3)


def test_edge_faults_count_missing_and_extra_edges():
    edges = 10.0 + PERIOD_PS * np.arange(8)
    assert pi_bench.edge_faults(edges, 0, 1000) == 0
    assert pi_bench.edge_faults(np.delete(edges, 4), 0, 1000) == 1
    assert pi_bench.edge_faults(np.sort(np.append(edges, 447.5)), 0, 1000) == 2
    shifted = edges.copy()
    shifted[5:] += 2.0
    assert pi_bench.edge_faults(shifted, 0, 1000) == 0


def complement_columns(code, vdd, flip=None):
    levels = dict(zip(clock.PINS, clock.pin_states(code)))
    columns = {}
    for pin, complement in clock.COMPLEMENTS.items():
        level = (1 - levels[pin]) * vdd
        if complement == flip:
            level = vdd - level
        columns[f"xpi.{complement}"] = np.full(4, level)
    return columns


def test_control_state_check():
    time_ps = np.array([0.0, 100.0, 200.0, 300.0])
    clock.check_controls(time_ps, complement_columns(17, 0.7), 17, 150.0, 0.7)
    with pytest.raises(RuntimeError):
        clock.check_controls(time_ps, complement_columns(17, 0.7, flip="wb3"), 17, 150.0, 0.7)
    with pytest.raises(RuntimeError):
        clock.check_controls(time_ps, complement_columns(17, 0.7), 18, 150.0, 0.7)
    with pytest.raises(RuntimeError):
        clock.check_controls(time_ps, complement_columns(17, 0.7), 17, 400.0, 0.7)


def test_code_sources_move_one_pin_a_step():
    lines = clock.code_sources("", [15, 16, 15], [100.0, 400.0], 0.7)
    moving = [line for line in lines if line.count("p ") > 1]
    print(moving)
    assert len(moving) == 1 and moving[0].startswith("Vsi ")
    with pytest.raises(RuntimeError):
        clock.code_sources("", [0, 2], [100.0], 0.7)


def test_clock_loads_put_three_slicers_on_clk_e():
    lines = clock.clock_loads("_x")
    assert sum(line.startswith("Ntail_e") for line in lines) == 3
    assert sum(line.startswith("Ntail_o") for line in lines) == 2
    assert all("clk_e_x" in line or "clk_o_x" in line for line in lines)


def test_clock_wires_are_pi_sections_from_the_buffer():
    lines = clock.clock_loads("_x", wlf=2)
    assert "Rw_e_x clk_e_x_drv clk_e_x {wire_r_clk_e*rfac}" in lines
    assert "Cw_e_drv_x clk_e_x_drv 0 {wire_clk_e*cfac*2/2}" in lines
    assert "Cw_o_x clk_o_x 0 {(wire_clk_o/2 + 2*wire_slicer_clk)*cfac*2}" in lines
    path = clock.clock_path("_x", "si sq", "vdd_pi", "vdd_clkbuf")
    assert path[0] == f".include {clock.WIRES}" and path.count(path[0]) == 1
    assert any(line.startswith("Xclkbuf_x ck_e_x ck_o_x clk_e_x_drv clk_o_x_drv ") for line in path)
    assert "Rw_ck_i_x ck_i ck_i_pi_x {wire_r_ck_i*rfac}" in path


def test_mismatch_rewrites_every_transistor():
    netlist = "* title\nNa d g s b nmos_slvt l=20n nfin=2 ; two fins\nR1 a b 1k\nNb d g s b pmos_slvt l=20n nfin=1\n"
    first = clock.with_mismatch(netlist, 1)
    again = clock.with_mismatch(netlist, 1)
    other = clock.with_mismatch(netlist, 2)
    lines = first.splitlines()
    assert first == again and first != other
    assert "delvtrand=" in lines[1] and lines[1].endswith("; two fins")
    assert "delvtrand=" in lines[3]
    assert lines[2] == "R1 a b 1k"


def test_lanes_keep_to_their_own_folders(tmp_path, monkeypatch):
    launched = []

    def fake_run_all(decks, folder, parallel):
        assert parallel == 1
        launched.append((folder, [name for name, _ in decks]))
        return {name: f"log of {name}" for name, _ in decks}

    monkeypatch.setattr(ngspice, "run_all", fake_run_all)
    jobs = [(f"deck{index}.sp", "") for index in range(5)]
    logs, where = clock.run_lanes(jobs, tmp_path, 2)
    folders = {folder for folder, _ in launched}
    print(launched)
    assert len(folders) == 2 and tmp_path not in folders
    assert sorted(logs) == sorted(name for name, _ in jobs)
    assert where["deck0.sp"] != where["deck1.sp"] and where["deck0.sp"] == where["deck2.sp"]


def test_walk_holds_every_code_alike():
    change, starts, stop = clock.walk([0, 21, 42], 375.0)
    first = clock.SETTLE_PS + clock.SWEEP_OFFSET_PS
    assert starts == pytest.approx([first, first + 375.0, first + 750.0])
    assert change == pytest.approx(starts[1:])
    assert stop == pytest.approx(first + 1125.0)


def test_odd_edge_deck_holds_one_code_to_its_stop():
    text = clock.odd_edge_deck(["h.spice"], 0.7, 21, "e.txt")
    sources = [line for line in text.splitlines() if line.startswith("V") and "PWL(" in line]
    assert len(sources) == len(clock.PINS) and all(line.count("p ") == 1 for line in sources)
    levels = {line.split()[0][1:]: float(line.split()[-1].rstrip(")")) for line in sources}
    assert levels == {pin: level * 0.7 for pin, level in zip(clock.PINS, clock.pin_states(21))}
    assert f"tran 0.5p {clock.ODD_EDGE_STOP_PS:.1f}p 0 1p uic" in text
    assert "wrdata e.txt v(clk_e) v(clk_o) v(xpi.sib)" in text


def edge_columns(odd_errors, first_ps=52.0, stop_ps=clock.ODD_EDGE_STOP_PS):
    """clk_e rising every period from first_ps and clk_o with the given error at each, piecewise linear."""
    time_ps = np.arange(0.0, stop_ps, 0.25)
    even = np.zeros_like(time_ps)
    odd = np.zeros_like(time_ps)
    for index, error in enumerate(odd_errors):
        rise = first_ps + index * PERIOD_PS
        for wave, at in ((even, rise), (odd, rise + PERIOD_PS / 2 + error)):
            wave += 0.7 * np.clip((time_ps - at) / 10.0 + 0.5, 0, 1) - 0.7 * np.clip(
                (time_ps - at - PERIOD_PS / 2) / 10.0 + 0.5, 0, 1)
    return time_ps, even, odd


def test_settled_odd_edge_reads_the_last_period_with_its_sign():
    for error in (1.5, -0.8):
        time_ps, even, odd = edge_columns([20.0, 3.0, 1.2, error + 0.03, error, error])
        print(f"odd edge {error:+.2f} ps reads {clock.settled_odd_edge(time_ps, even, odd, 0.7):+.3f}")
        assert clock.settled_odd_edge(time_ps, even, odd, 0.7) == pytest.approx(error, abs=0.005)


def test_settled_odd_edge_fails_while_it_moves_or_without_edges():
    time_ps, even, odd = edge_columns([20.0, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4])
    with pytest.raises(RuntimeError):
        clock.settled_odd_edge(time_ps, even, odd, 0.7)
    time_ps, even, odd = edge_columns([20.0, 0.9, 0.7, 0.7], stop_ps=480.0)
    with pytest.raises(RuntimeError):
        clock.settled_odd_edge(time_ps, even, odd, 0.7)
    with pytest.raises(RuntimeError):
        clock.settled_odd_edge(time_ps, even, np.zeros_like(odd), 0.7)


def test_worst_seeds_rank_by_size_in_either_order():
    found = [(1, 0, 0.4), (2, 0, -1.2), (3, 0, 0.9), (4, 0, -0.1)]
    assert seeds.worst_seeds(found, 2) == [2, 3]
    assert seeds.worst_seeds(found[::-1], 2) == [2, 3]
    with pytest.raises(ValueError):
        seeds.worst_seeds(found[:1], 2)
    with pytest.raises(ValueError):
        seeds.worst_seeds([(1, 0, float("nan")), (2, 0, 0.3)], 2)


def test_odd_edges_run_the_worst_seeds_at_the_other_codes(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt pi a\nNa a a 0 0 nmos_slvt l=20n nfin=2\n.ends pi\n"
                       ".subckt clkbuf a\nNb a a 0 0 nmos_slvt l=20n nfin=2\n.ends clkbuf\n")
    corner = types.SimpleNamespace(name="ss", folder=tmp_path, netlist=netlist)
    asked = []

    def runs(corner, folder, netlists, pairs, parallel):
        asked.append(list(pairs))
        return [(seed, code, 0.1 * seed * (-1) ** seed + 0.01 * code) for seed, code in pairs]

    monkeypatch.setattr(seeds, "odd_edge_runs", runs)
    found = seeds.odd_edges(corner, 1)
    assert asked[0] == [(seed, seeds.ODD_EDGE_CODE) for seed in seeds.SEEDS]
    assert asked[1] == [(20, 21), (20, 42), (19, 21), (19, 42)]
    assert len(found) == len(seeds.SEEDS) + 4
    assert "delvtrand=" in (tmp_path / "seeds" / "pi" / "pi_seed3.sp").read_text()
