"""Slicer bench measurement tests"""
import types

import numpy as np
import pytest

from bench import ngspice, slicer_bench
from bench.blocks import seeds, slicer


def test_crossing_lands_between_last_zero_and_first_one():
    levels = np.array([-3.0, -2.0, -1.0, 0.0, 1.0, 2.0]) * 1e-3
    assert slicer.crossing(levels, [0, 0, 0, 1, 1, 1]) == pytest.approx(-0.5e-3)


def test_crossing_rejects_chatter_and_missing_edge():
    levels = np.linspace(-1e-3, 1e-3, 5)
    for bad in ([0, 1, 0, 1, 1], [1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [1, 1, 0, 0, 0]):
        with pytest.raises(ValueError):
            slicer.crossing(levels, bad)


def test_crossing_rejects_garbled_input():
    with pytest.raises(ValueError):
        slicer.crossing([0.0, 1e-3], [0, 1, 1])
    with pytest.raises(ValueError):
        slicer.crossing([1e-3, 0.0], [0, 1])
    with pytest.raises(ValueError):
        slicer.crossing([0.0, 1e-3], [0, 2])


def test_decisions_sample_once_per_cycle():
    period, start = slicer.PERIOD, slicer.START
    times = np.linspace(0, start + 4 * period, 4001)
    bits = [0, 1, 1, 0]
    cycle = np.clip(((times - start) // period).astype(int), 0, 3)
    wave = 0.7 * np.array(bits)[cycle]
    assert slicer.decisions_from_wave(times, wave, 0.7, 4).tolist() == bits


def test_decisions_reject_mid_rail_and_short_wave():
    times = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        slicer.decisions_from_wave(times, np.full(101, 0.35), 0.7, 4)
    with pytest.raises(ValueError):
        slicer.decisions_from_wave(times, np.zeros(101), 0.7, 40)


def test_worst_abs_in_both_orders():
    assert slicer_bench.worst_abs([1e-3, -7e-3, 3e-3]) == pytest.approx(7e-3)
    assert slicer_bench.worst_abs([3e-3, -7e-3, 1e-3][::-1]) == pytest.approx(7e-3)
    with pytest.raises(ValueError):
        slicer_bench.worst_abs([])


def test_largest_step_in_both_orders_and_reversal():
    pairs = {(0, 1): (0.0, 1.2e-3), (63, 64): (80e-3, 82.4e-3)}
    assert slicer_bench.largest_step(pairs) == pytest.approx(2.4e-3)
    reordered = dict(reversed(list(pairs.items())))
    assert slicer_bench.largest_step(reordered) == pytest.approx(2.4e-3)
    with pytest.raises(ValueError):
        slicer_bench.largest_step({(0, 1): (1e-3, 0.0)})
    with pytest.raises(ValueError):
        slicer_bench.largest_step({(0, 2): (0.0, 2e-3)})


def test_code_bits_are_twos_complement():
    assert slicer.code_bits(-1) == [1] * 9
    assert slicer.code_bits(1) == [0] * 8 + [1]
    assert slicer.code_bits(-256) == [1] + [0] * 8
    with pytest.raises(ValueError):
        slicer.code_bits(256)


def test_trim_cancels_offset():
    assert slicer_bench.pick_trim(10e-3, 1.25e-3) == -8
    assert slicer_bench.pick_trim(-10e-3, 1.25e-3) == 8


def test_trim_takes_the_step_it_is_given():
    assert slicer_bench.pick_trim(10e-3, 1.1e-3) == -9
    assert slicer_bench.pick_trim(10e-3, 2.5e-3) == -4
    assert slicer_bench.pick_trim(1.0, 1.25e-3) == slicer.CODE_MIN
    for step in (0.0, -1.25e-3, float("nan")):
        with pytest.raises(ValueError):
            slicer_bench.pick_trim(10e-3, step)
    with pytest.raises(ValueError):
        slicer_bench.pick_trim(float("nan"), 1.25e-3)


def test_bracket_takes_the_nearest_zero_and_one_in_any_order():
    levels = np.array([0.0, 2e-3, 1e-3, 1.5e-3, 1.25e-3, 1.125e-3])
    decisions = [0, 1, 0, 1, 1, 0]
    assert slicer.bracket(levels, decisions) == pytest.approx((1.125e-3, 1.25e-3))
    order = [3, 0, 5, 1, 4, 2]
    assert slicer.bracket(levels[order], np.array(decisions)[order]) == pytest.approx((1.125e-3, 1.25e-3))


def test_bracket_is_open_on_the_side_never_reached():
    assert slicer.bracket([0.0, 1e-3, 2e-3], [0, 0, 0]) == (pytest.approx(2e-3), float("inf"))
    assert slicer.bracket([0.0, 1e-3, 2e-3], [1, 1, 1]) == (float("-inf"), pytest.approx(0.0))


def test_bracket_takes_a_small_overlap_as_spread():
    levels, decisions = [0.0, 2e-3, 1.01e-3, 1.0e-3], [0, 1, 0, 1]
    assert slicer.bracket(levels, decisions, 0.02e-3) == pytest.approx((1.01e-3, 1.0e-3))
    with pytest.raises(ValueError):
        slicer.bracket(levels, decisions)
    with pytest.raises(ValueError):
        slicer.bracket(levels, decisions, 0.005e-3)


def test_bracket_rejects_chatter_and_garbled_input():
    with pytest.raises(ValueError):
        slicer.bracket([0.0, 1e-3, 2e-3], [0, 1, 0])
    with pytest.raises(ValueError):
        slicer.bracket([0.0, 1e-3], [0, 1, 1])
    with pytest.raises(ValueError):
        slicer.bracket([0.0, float("nan")], [0, 1])
    with pytest.raises(ValueError):
        slicer.bracket([0.0, 1e-3], [0, 2])


def rate_windows(deck):
    """Areas of the windows in the deck's Vrate source, in order."""
    line = next(line for line in deck.splitlines() if line.startswith("Vrate "))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    times, heights = np.array(values[0::2]), np.array(values[1::2])
    areas, start = [], None
    for index in range(1, len(times)):
        if heights[index - 1] == 0 and heights[index] > 0:
            start = index - 1
        if heights[index - 1] > 0 and heights[index] == 0:
            segment = slice(start, index + 1)
            areas.append(float(np.sum(np.diff(times[segment] * 1e12) * (heights[segment][1:] + heights[segment][:-1]) / 2)))
    return areas, times


def test_approach_deck_halves_each_move_after_the_lead(tmp_path):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    deck = runner.approach_deck("a", [("slicer_s1", 48, 0.06, 0.064, 0.504)], 5, 2, [tmp_path / "n.sp"])
    areas, times = rate_windows(deck)
    assert areas == pytest.approx([0.5, 0.25, 0.125, 0.0625], rel=1e-4)
    first = times[times > 0][0]
    assert first == pytest.approx(slicer.START + (2 + slicer.SAR_WINDOW[0]) * slicer.PERIOD)
    assert "Vctr0 ctr0 0 0.060000" in deck and "-6.400000e-02 * v(rate)" in deck
    assert "X0 inp0 inn0 clk0 0 0 0 high high 0 0 0 0 q0 qb0 vdd 0 slicer_s1" in deck
    assert f".tran 2p {slicer.START + 7 * slicer.PERIOD:.4e}" in deck


def sar_table(threshold, centre, reach, tests, lead, vdd=0.7):
    """Waveforms that an ideal slicer and the deck's moves would give."""
    cycles = lead + tests
    levels = [centre - reach - 0.05] * lead
    level = centre
    for test in range(1, tests + 1):
        levels.append(level)
        level += (-1 if level > threshold else 1) * reach * 2.0 ** -test
    time = np.linspace(0, slicer.START + cycles * slicer.PERIOD, 40 * cycles + 1)
    cycle = np.clip(np.floor((time - slicer.START + 0.4 * slicer.PERIOD) / slicer.PERIOD), 0, cycles - 1).astype(int)
    inputs = np.array(levels)[cycle]
    decided = np.clip(np.floor((time - slicer.START) / slicer.PERIOD), 0, cycles - 1).astype(int)
    q = np.where(np.array(levels)[decided] > threshold, vdd, 0.0)
    return {"time": time, "v(q0)": q, "v(inp0)": 0.5 + inputs / 2, "v(inn0)": 0.5 - inputs / 2}


def fake_run(folder):
    """Runner.run that leaves an empty result file for every deck."""
    def run(self, decks):
        for name, _ in decks:
            (folder / name).with_suffix(".txt").touch()
        return {name: folder for name, _ in decks}
    return run


def test_approach_reads_the_threshold_within_its_bracket(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    tables = {}
    monkeypatch.setattr(slicer.Runner, "run", fake_run(tmp_path))
    monkeypatch.setattr(ngspice, "read", lambda path, names=None: tables[path.stem])
    for threshold in (12.34e-3, -30.1e-3):
        tables["probe_0"] = sar_table(threshold, 0.0, 0.064, 10, 2)
        found, widths = runner.approach("probe", [("slicer_s1", 0, 0.5)], [0.0], 0.064, 10, lead=2)
        assert widths[0] == pytest.approx(0.125e-3)
        assert abs(found[0] - threshold) <= widths[0] / 2


def test_approach_takes_a_late_flip_near_the_threshold(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    table = sar_table(12.34e-3, 0.0, 0.064, 10, 1)
    late = slicer.START + 9 * slicer.PERIOD
    table["v(q0)"] = np.where(table["time"] >= late, 0.7 - table["v(q0)"], table["v(q0)"])
    monkeypatch.setattr(slicer.Runner, "run", fake_run(tmp_path))
    monkeypatch.setattr(ngspice, "read", lambda path, names=None: table)
    found, widths = runner.approach("late", [("slicer_s1", 0, 0.5)], [0.0], 0.064, 10, lead=1)
    assert widths[0] == pytest.approx(0.125e-3)
    assert found[0] == pytest.approx(12.3125e-3)
    with pytest.raises(ValueError):
        runner.approach("late", [("slicer_s1", 0, 0.5)], [0.0], 0.064, 11, lead=0)


def test_approach_fails_on_a_missing_or_undecided_run(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    table = sar_table(12.34e-3, 0.0, 0.064, 10, 1)
    table["v(q0)"] = np.full_like(table["v(q0)"], 0.35)
    monkeypatch.setattr(slicer.Runner, "run", fake_run(tmp_path))
    monkeypatch.setattr(ngspice, "read", lambda path, names=None: table)
    with pytest.raises(ValueError):
        runner.approach("mid", [("slicer_s1", 0, 0.5)], [0.0], 0.064, 10, lead=1)
    monkeypatch.undo()
    monkeypatch.setattr(slicer.Runner, "run", lambda self, decks: {name: tmp_path for name, _ in decks})
    with pytest.raises(ngspice.SpiceError):
        runner.approach("gone", [("slicer_s1", 0, 0.5)], [0.0], 0.064, 10, lead=1)


def test_approach_searches_wider_then_fails(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    tables = {"far_0": sar_table(0.1003, 0.0, 0.032, 6, 1), "far_wide_0": sar_table(0.1003, 0.0, 0.128, 8, 1)}
    monkeypatch.setattr(slicer.Runner, "run", fake_run(tmp_path))
    monkeypatch.setattr(ngspice, "read", lambda path, names=None: tables[path.stem])
    found, widths = runner.approach("far", [("slicer_s1", 0, 0.5)], [0.0], 0.032, 6, lead=1)
    assert widths[0] == pytest.approx(1e-3)
    assert abs(found[0] - 0.1003) <= widths[0] / 2
    tables["far_wide_0"] = sar_table(0.3, 0.0, 0.128, 8, 1)
    tables["far_0"] = sar_table(0.3, 0.0, 0.032, 6, 1)
    with pytest.raises(ValueError):
        runner.approach("far", [("slicer_s1", 0, 0.5)], [0.0], 0.032, 6, lead=1)


def test_bracketed_fails_on_a_wide_bracket():
    slicer_bench.bracketed("x", [0.05e-3, 0.09e-3], 0.1e-3)
    with pytest.raises(RuntimeError):
        slicer_bench.bracketed("x", [0.05e-3, 0.2e-3], 0.1e-3)


def test_mismatch_is_seeded_and_renames():
    text = ".subckt slicer a b\nNm1 a b 0 0 nmos_slvt l=20n nfin=1 ; why\n.ends slicer\n"
    first = slicer.mismatched_netlist(text, 3)
    assert first == slicer.mismatched_netlist(text, 3)
    assert first != slicer.mismatched_netlist(text, 4)
    assert ".subckt slicer_s3" in first and "delvtrand=" in first


def test_slicer_subckt_is_cut_from_a_shared_netlist():
    text = (".subckt rx_bias a b\nNm0 a b 0 0 nmos_slvt l=20n nfin=1\n.ends rx_bias\n"
            ".subckt slicer a b\nNm1 a b 0 0 nmos_slvt l=20n nfin=1\n.ends slicer\n"
            ".subckt dfe_summer a b\nNm2 a b 0 0 nmos_slvt l=20n nfin=1\n.ends dfe_summer\n")
    cut = slicer.subckt(text, "slicer")
    assert cut.startswith(".subckt slicer") and "Nm1" in cut
    assert "Nm0" not in cut and "Nm2" not in cut
    with pytest.raises(ValueError):
        slicer.subckt(".subckt rx_bias a b\n.ends rx_bias\n", "slicer")


def test_nominal_lsb_scales_with_supply():
    assert slicer.nominal_lsb(0.7) == pytest.approx(1.249e-3, rel=1e-3)
    assert slicer.nominal_lsb(0.665) < slicer.nominal_lsb(0.735)


def test_slicer_levels_divide_the_span_and_reject_reversal(tmp_path, monkeypatch):
    results = [(60e-3, -57.6e-3)]
    monkeypatch.setattr(slicer.Runner, "measure", lambda self, *args, **kwargs: results[0])
    corner = types.SimpleNamespace(vdd=0.7, header=tmp_path / "h.spice", netlist=tmp_path / "n.sp",
                                   folder=tmp_path / "run")
    step, offset = slicer.slicer_levels(corner)
    assert step == pytest.approx(117.6e-3 / 96)
    assert offset == pytest.approx(1.2e-3)
    assert (tmp_path / "run" / "slicer_step").is_dir()
    results[0] = (-1e-3, 1e-3)
    with pytest.raises(RuntimeError):
        slicer.slicer_levels(corner)


def test_refine_searches_again_only_for_missed_thresholds(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    monkeypatch.setattr(slicer.Runner, "staircase",
                        lambda self, name, stairs, includes=(), strict=True: [float("nan"), 2e-3])
    wider = []

    def measure(self, name, jobs, guess, span, cycles, includes=()):
        wider.append((jobs, span))
        return [7e-3]

    monkeypatch.setattr(slicer.Runner, "measure", measure)
    found = runner.refine("nominal", [("slicer", 5, 0.54), ("slicer", 2, 0.54)], [6e-3, 2e-3], 1e-3, 9)
    assert found == [7e-3, 2e-3]
    assert wider == [([("slicer", 5, 0.54)], pytest.approx(10e-3))]


def test_measure_narrows_each_round(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    spans = []

    def staircase(self, name, stairs, includes=(), strict=True):
        spans.append(stairs[0][2][-1] - stairs[0][2][0])
        return [stairs[0][2].mean() + 1e-4]

    monkeypatch.setattr(slicer.Runner, "staircase", staircase)
    found = runner.measure("probe", [("slicer", 0, 0.54)], [0.0], 0.048, 9, rounds=3)
    assert spans == pytest.approx([0.096, 0.024, 0.006])
    assert found == pytest.approx([3e-4])


def test_mismatch_streams_differ_within_a_seed():
    text = ".subckt dfe_summer a b\nNm1 a b 0 0 nmos_slvt l=20n nfin=1\n.ends dfe_summer\n"
    even = slicer.mismatched_netlist(text, 3, name="dfe_summer", suffix="e3", stream=2)
    odd = slicer.mismatched_netlist(text, 3, name="dfe_summer", suffix="o3", stream=3)
    assert ".subckt dfe_summer_e3" in even and ".ends dfe_summer_e3" in even
    assert even.split("delvtrand=")[1] != odd.split("delvtrand=")[1]
    assert even == slicer.mismatched_netlist(text, 3, name="dfe_summer", suffix="e3", stream=2)


def test_subckt_cuts_the_summer_and_fails_when_absent():
    text = (".subckt dfe_summer a b\nNm2 a b 0 0 nmos_slvt l=20n nfin=1\n.ends dfe_summer\n"
            ".subckt dfe_summer_x a b\nNm3 a b 0 0 nmos_slvt l=20n nfin=1\n.ends dfe_summer_x\n")
    cut = slicer.subckt(text, "dfe_summer")
    assert "Nm2" in cut and "Nm3" not in cut
    with pytest.raises(ValueError):
        slicer.subckt(text, "rx_bias")


def test_ladder_steps_follow_the_ladder_between_measured_codes():
    ladder = {code: code * 1.25e-3 for code in range(-4, 5)}
    ladder[1] = 1.0e-3
    points = {-4: -10e-3, 0: 0.0, 4: 10e-3}
    thresholds = slicer_bench.ladder_steps(ladder, points)
    assert thresholds[2] == pytest.approx(5e-3)
    assert thresholds[1] == pytest.approx(2e-3)
    assert thresholds[-4] == pytest.approx(-10e-3)


def test_ladder_steps_reject_gaps_and_reversals():
    ladder = {code: code * 1.25e-3 for code in range(-4, 5)}
    with pytest.raises(ValueError):
        slicer_bench.ladder_steps(ladder, {0: 0.0, 4: 5e-3})
    with pytest.raises(ValueError):
        slicer_bench.ladder_steps(ladder, {-4: 5e-3, 4: -5e-3})
    with pytest.raises(ValueError):
        slicer_bench.ladder_steps(ladder, {-4: -5e-3})


def _path(h1, b2, b3, gain):
    return {"h1": h1, "b2": b2, "b3": b3, "gain": gain}


def test_even_odd_figures_take_the_worst_seed_in_both_orders():
    pairs = [
        {"even": _path(60e-3, 50e-3, 33e-3, 2.0), "odd": _path(61e-3, 50e-3, 33e-3, 2.2)},
        {"even": _path(60e-3, 54e-3, 33e-3, 2.0), "odd": _path(60e-3, 50e-3, 33.5e-3, 1.9)},
    ]
    mismatch, ratio = seeds.even_odd_figures(pairs)
    assert mismatch == pytest.approx(4.0)
    assert ratio == pytest.approx(1.1)
    mismatch, ratio = seeds.even_odd_figures(pairs[::-1])
    assert mismatch == pytest.approx(4.0)
    assert ratio == pytest.approx(1.1)
    swapped = [{"even": pair["odd"], "odd": pair["even"]} for pair in pairs]
    assert seeds.even_odd_figures(swapped) == pytest.approx((4.0, 1.1))


def test_even_odd_figures_reject_missing_and_garbled_entries():
    good = {"even": _path(60e-3, 50e-3, 33e-3, 2.0), "odd": _path(60e-3, 50e-3, 33e-3, 2.0)}
    with pytest.raises(ValueError):
        seeds.even_odd_figures([])
    with pytest.raises(ValueError):
        seeds.even_odd_figures([good, {"even": _path(60e-3, 50e-3, 33e-3, 2.0)}])
    with pytest.raises(ValueError):
        seeds.even_odd_figures([{"even": _path(float("nan"), 50e-3, 33e-3, 2.0), "odd": good["odd"]}])
    with pytest.raises(ValueError):
        seeds.even_odd_figures([{"even": _path(60e-3, 50e-3, 33e-3, 0.0), "odd": good["odd"]}])


def path_table(values, points=slicer.PATH_POINTS):
    """Sweep table that holds each state's outputs flat from its point on."""
    states = len(slicer.PATH_STATES)
    sweep = np.linspace(0, states - 1, (states - 1) * points + 1)
    index = np.round(sweep).astype(int)
    table = {"v-sweep": sweep}
    for name in ("e_p", "e_n", "o_p", "o_n"):
        table[f"v({name})"] = np.array([values[state][name] for state in index])
    return table


def test_path_states_pick_each_state_of_the_sweep():
    values = [{"e_p": 0.55 + 0.01 * state, "e_n": 0.45, "o_p": 0.5, "o_n": 0.52 - 0.02 * state}
              for state in range(len(slicer.PATH_STATES))]
    found = slicer.path_states(path_table(values))
    assert found["e_high"] == pytest.approx(0.10)
    assert found["e_d3_low"] == pytest.approx(0.12)
    assert found["o_minus"] == pytest.approx(0.06)
    assert found["e_level"] == pytest.approx(0.50)
    assert found["o_level"] == pytest.approx(0.51)
    path = slicer.path_values(found, "e")
    assert path["b2"] == pytest.approx(0.005) and path["gain"] == pytest.approx(-0.01 / (2 * slicer.GAIN_STEP))


def test_path_states_fail_on_a_short_or_partial_sweep():
    values = [{"e_p": 0.5, "e_n": 0.5, "o_p": 0.5, "o_n": 0.5}] * len(slicer.PATH_STATES)
    table = path_table(values)
    short = {name: column[:-5] for name, column in table.items()}
    with pytest.raises(ngspice.SpiceError):
        slicer.path_states(short)
    del table["v(o_n)"]
    with pytest.raises(ngspice.SpiceError):
        slicer.path_states(table)


def test_path_deck_walks_the_states_from_one_source(tmp_path):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    name, deck = slicer.path_deck(runner, 3, tmp_path / "e.sp", tmp_path / "o.sp")
    assert name == "paths_s3"
    assert f"dc Vstate 0 4 {1 / slicer.PATH_POINTS:g}" in deck
    assert "Bd2 d2 0 V = 0.7000 * min(abs(v(state) - 1), 1)" in deck
    assert "Xe in_p in_n e_p e_n d2 d2b d3 d3b" in deck and deck.count("dfe_summer_o3") == 1


def two_cells():
    return (".subckt slicer a b\nNm1 a b 0 0 nmos_slvt l=20n nfin=1\n.ends slicer\n"
            ".subckt dfe_summer a b\nNm2 a b 0 0 nmos_slvt l=20n nfin=1\n.ends dfe_summer\n")


def test_offset_set_is_the_even_path_slicer(tmp_path):
    text = two_cells()
    alone = slicer.offset_copies(tmp_path / "alone", text, [2, 5])
    even, odd, summers = slicer.mismatched_copies(tmp_path / "all", text, [2, 5])
    assert [path.read_text() for path in alone] == [path.read_text() for path in even]
    assert [path.stem for path in alone] == ["slicer_s2", "slicer_s5"]
    assert odd[0].read_text() != even[0].read_text()


def test_path_values_halve_the_tap_changes():
    found = {"e_high": 0.010, "e_d2_low": 0.110, "e_d3_low": 0.070, "e_plus": 0.030, "e_minus": -0.010,
             "e_level": 0.54}
    values = slicer.path_values(found, "e")
    assert values["b2"] == pytest.approx(0.050)
    assert values["b3"] == pytest.approx(0.030)
    assert values["gain"] == pytest.approx(2.0)
    with pytest.raises(KeyError):
        slicer.path_values(found, "o")


def test_summer_levels_fail_away_from_the_ladder(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    found = {"ladder_level": 0.504, "level_off": 0.505, "level_full": 0.503, "level_negative": 0.503}
    monkeypatch.setattr(slicer.Runner, "results", lambda self, name, deck, names: dict(found))
    assert slicer.summer_levels(runner)["level_off"] == pytest.approx(0.505)
    found["level_negative"] = 0.492
    with pytest.raises(RuntimeError):
        slicer.summer_levels(runner)
    found["level_negative"], found["level_off"] = 0.503, 0.516
    with pytest.raises(RuntimeError):
        slicer.summer_levels(runner)


def test_ladder_levels_map_names_back_to_codes(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    seen = {}

    def results(self, name, deck, names):
        seen["deck"] = deck
        return {"ladder_m256": -0.318, "ladder_0": 0.0, "ladder_255": 0.317}

    monkeypatch.setattr(slicer.Runner, "results", results)
    levels = slicer.ladder_levels(runner, 0.504, [-256, 0, 255])
    assert levels == {-256: -0.318, 0: 0.0, 255: 0.317}
    assert "alter Vt8 dc = 0.7" in seen["deck"] and seen["deck"].count("op\n") == 3


def test_timestep_failure_reruns_with_a_finer_step(tmp_path, monkeypatch):
    calls = []

    def run(deck, folder, outputs=()):
        calls.append(deck[1])
        if "maxstep=2p" in deck[1]:
            raise ngspice.SpiceError("x.sp: ngspice failed (exit 0): ['Error: timestep too small']")
        return "log"

    monkeypatch.setattr(ngspice, "run", run)
    deck = ("x.sp", "* x\n.option method=gear maxstep=2p\n.tran 2p 1n\n.end\n")
    assert slicer.run_with_fallback(deck, tmp_path) == "log"
    assert "maxstep=1p" in calls[-1] and "\n.tran 1p " in calls[-1]
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, outputs=(): (_ for _ in ()).throw(
        ngspice.SpiceError("x.sp: ngspice failed (exit 1): ['Error: no such vector']")))
    with pytest.raises(ngspice.SpiceError):
        slicer.run_with_fallback(deck, tmp_path)


def test_refine_continues_the_staircase_on_the_missed_side(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    calls = []

    def staircase(self, name, stairs, includes=(), strict=True):
        calls.append((name, [levels for _, _, levels, _ in stairs]))
        if len(calls) == 1:
            return [float("inf"), 2e-3, float("-inf")]
        return [levels[3] + 0.25e-3 for _, _, levels, _ in stairs]

    monkeypatch.setattr(slicer.Runner, "staircase", staircase)
    monkeypatch.setattr(slicer.Runner, "measure", lambda self, *args, **kwargs: pytest.fail("searched wider"))
    jobs = [("slicer", code, 0.54) for code in (5, 2, -1)]
    found = runner.refine("nominal", jobs, [6e-3, 2e-3, -1e-3], 1e-3, 5, shifts=1)
    print(calls)
    assert [name for name, _ in calls] == ["nominal", "nominal_next0"]
    above, below = calls[1][1]
    assert above[0] == pytest.approx(7e-3) and above[-1] == pytest.approx(9e-3)
    assert below[-1] == pytest.approx(-2e-3) and below[0] == pytest.approx(-4e-3)
    assert found == pytest.approx([8.75e-3, 2e-3, -2.25e-3])


def test_refine_searches_wider_when_the_next_staircase_misses(tmp_path, monkeypatch):
    runner = slicer.Runner(0.7, tmp_path / "h.spice", [tmp_path / "n.sp"], tmp_path)
    monkeypatch.setattr(slicer.Runner, "staircase",
                        lambda self, name, stairs, includes=(), strict=True: [float("inf")] * len(stairs))
    wider = []

    def measure(self, name, jobs, guess, span, cycles, includes=()):
        wider.append((name, guess, span))
        return [9e-3]

    monkeypatch.setattr(slicer.Runner, "measure", measure)
    found = runner.refine("nominal", [("slicer", 5, 0.54)], [6e-3], 1e-3, 9, shifts=1)
    assert found == [9e-3]
    assert wider == [("nominal_wide", [6e-3], pytest.approx(10e-3))]
