"""Budget tests."""
import types

import numpy as np
import pytest

from bench.blocks import seeds
from model import budget as budgets
from model import link, stateye

UI = link.UI


def flat_pulse(height=0.1):
    t = np.arange(-200e-12, 1200e-12, 0.01e-12)
    return t, np.where((t >= 0) & (t < UI), height, 0.0)


def rc_pulse(height=0.2, tau=20e-12):
    t = np.arange(-200e-12, 1500e-12, 0.05e-12)
    step = lambda x: np.where(x > 0, 1 - np.exp(-np.clip(x, 0, None) / tau), 0.0)
    return t, height * (step(t) - step(t - UI))


def quiet_budget(**terms):
    return budgets.Budget(front_noise=budgets.Term(1.0, "mV rms", "test"), **terms)


def test_sigma_adds_in_power():
    budget = budgets.Budget(front_noise=budgets.Term(1.2, "mV rms", "test"),
                            slicer_noise=budgets.Term(0.5, "mV rms", "test"))
    assert budget.sigma == pytest.approx(1.3e-3)


def test_architecture_deductions_leave_0_177_ui():
    budget = quiet_budget()
    deduction = sum(value for _, value, _ in budget.timing_deductions())
    assert deduction == pytest.approx(0.098, abs=1e-3)
    eye = stateye.Eye(0.0, 0.1, 0.05, 0.1, 0.275 * UI, 0.300 * UI, 0.0, True, np.zeros(1), np.zeros(1))
    left, right = budgets.side_margins(eye, budget)
    assert left == pytest.approx(0.177, abs=1e-3)
    assert right == pytest.approx(0.202, abs=1e-3)


def test_closed_loop_keeps_only_the_odd_edge():
    budget = quiet_budget().closed_loop()
    deduction = sum(value for _, value, _ in budget.timing_deductions())
    assert deduction == pytest.approx(1.0 / 62.5)
    assert quiet_budget().pi_step.value == pytest.approx(125 / 64)


def test_timing_margin_takes_the_worse_side_both_orders():
    t, pulse = flat_pulse()
    budget = quiet_budget()
    early = budgets.timing_margin(t, pulse, 0.0, UI / 2 - 4e-12, {}, budget)
    late = budgets.timing_margin(t, pulse, 0.0, UI / 2 + 4e-12, {}, budget)
    centre = budgets.timing_margin(t, pulse, 0.0, UI / 2, {}, budget)
    assert early == pytest.approx(late, abs=0.002)
    assert centre - early == pytest.approx(4e-12 / UI, abs=0.002)


def test_centred_eye_finds_the_middle_of_a_flat_pulse():
    t, pulse = flat_pulse()
    eye, taps, _ = budgets.centred_eye(t, pulse, 0.0, 20e-12, lambda k, q: {}, quiet_budget())
    assert eye.phase == pytest.approx(UI / 2, abs=0.3e-12)
    assert eye.left == pytest.approx(eye.right, abs=0.3e-12)


def test_centred_eye_fails_on_a_closed_eye():
    t, pulse = rc_pulse(height=0.02, tau=60e-12)
    with pytest.raises(ValueError):
        budgets.centred_eye(t, pulse, 0.0, 60e-12, lambda k, q: {}, quiet_budget())


def test_kappa_from_cursors():
    k = np.arange(-1, 3)
    assert budgets.kappa(k, np.array([0.015, 0.1, 0.05, 0.01])) == pytest.approx(0.35)
    assert budgets.kappa(k, np.array([0.05, 0.1, 0.015, 0.01])) == pytest.approx(-0.35)


def test_voltage_rows_add_up():
    t, pulse = rc_pulse()
    budget = quiet_budget()
    k, q = link.cursors(t, pulse, 0.0, 60e-12)
    taps = link.quantised_taps(k, q, 1.3e-3, 0.9e-3, 1.25e-3)
    eye = stateye.statistical_eye(t, pulse, 0.0, 60e-12, taps, budget.sigma, budget.jitter)
    rows = budgets.voltage_rows(k, q, taps, budget, eye)
    values = {row[0]: row[1] for row in rows}
    assert values["Main cursor q0"] == pytest.approx(q[k == 0][0] * 1e3)
    assert values["Noise at 1e-12 (7.03 sigma)"] == pytest.approx(7.0345 * np.hypot(1.0, 0.8), rel=1e-4)
    assert rows[6][1] == pytest.approx(rows[0][1] - sum(row[1] for row in rows[1:6]))
    assert rows[7][1] == pytest.approx(eye.contour * 1e3 - 5.0 - 1.25 - 5.0)


def test_timing_rows_end_on_the_margin():
    budget = quiet_budget()
    eye = stateye.Eye(0.0, 0.1, 0.05, 0.1, 0.3 * UI, 0.25 * UI, 0.0, True, np.zeros(1), np.zeros(1))
    rows = budgets.timing_rows(eye, budget)
    assert rows[-1][1] == pytest.approx(0.3 - 0.098, abs=1e-3)
    assert rows[-1][2] == pytest.approx(0.25 - 0.098, abs=1e-3)
    text = budgets.table(["Item", "Left (UI)", "Right (UI)", "Target", "Source"], rows,
                         ["{}", "{:+.3f}", "{:+.3f}", "{}", "{}"])
    assert "Timing margin" in text and "+0.152" in text


def seed_run(**figures):
    return {"odd_edge_ps": 1.2, "step_mismatch_mv": 4.0, "path_gain_ratio": 1.02, "seeds": 20,
            "codes": [0, 21, 42], "corner": "ss", **figures}


def test_measured_terms_take_the_seed_runs_and_the_gain_ratio():
    terms = budgets.measured_terms("ss", 0.2, seed_run())
    assert terms["odd_edge"].value == pytest.approx(1.2)
    assert terms["mismatch"].value == pytest.approx(4.0 + 0.02 * 200)
    assert "ss" in terms["odd_edge"].source and "20 seeds" in terms["mismatch"].source
    swapped = budgets.measured_terms("ss", 0.2, seed_run(step_mismatch_mv=0.02 * 200, path_gain_ratio=1 + 4.0 / 200))
    assert swapped["mismatch"].value == pytest.approx(terms["mismatch"].value)


def test_measured_terms_take_the_larger_of_the_seeds_and_the_nominal_odd_edge():
    assert budgets.measured_terms("tt", 0.2, seed_run(), 0.6)["odd_edge"].value == pytest.approx(1.2)
    assert budgets.measured_terms("tt", 0.2, seed_run(), -3.6)["odd_edge"].value == pytest.approx(3.6)
    assert "PI sweep" in budgets.measured_terms("tt", 0.2, seed_run(), 3.6)["odd_edge"].source
    assert budgets.measured_terms("tt", 0.2, seed_run(odd_edge_ps=4.0), 3.6)["odd_edge"].value == pytest.approx(4.0)


def test_measured_terms_fail_without_seed_figures():
    with pytest.raises(TypeError):
        budgets.measured_terms("tt", 0.2)
    for seeds in (None, {}, [1.2, 4.0, 1.02, 20]):
        with pytest.raises(ValueError):
            budgets.measured_terms("tt", 0.2, seeds)
    for name in budgets.SEED_FIGURES:
        figures = seed_run()
        del figures[name]
        with pytest.raises(ValueError):
            budgets.measured_terms("tt", 0.2, figures)


def test_measured_terms_fail_on_garbled_seed_figures():
    for garbled in ({"odd_edge_ps": "abc"}, {"odd_edge_ps": float("nan")}, {"step_mismatch_mv": None},
                    {"step_mismatch_mv": -1.0}, {"path_gain_ratio": 0.98}, {"seeds": 0}, {"seeds": 2.5},
                    {"odd_edge_ps": float("inf")}):
        with pytest.raises(ValueError):
            budgets.measured_terms("tt", 0.2, seed_run(**garbled))


def test_print_seeds_names_every_figure(capsys):
    budgets.print_seeds(seed_run())
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["seed_odd_edge_ps = 1.2", "seed_step_mismatch_mv = 4", "seed_path_gain_ratio = 1.02",
                     "seed_count = 20"]
    with pytest.raises(ValueError):
        budgets.print_seeds(seed_run(seeds="twenty"))


def test_no_typed_seed_figure_stays_in_the_model():
    for name in ("ODD_EDGE_SEEDS_PS", "STEP_MISMATCH_MV", "PATH_GAIN_RATIO"):
        assert not hasattr(budgets, name)


def test_seed_run_takes_the_worst_odd_edge_in_either_order(monkeypatch):
    corner = types.SimpleNamespace(name="ff")
    for edges in ([(1, 0, 0.4), (2, 21, -1.1), (3, 42, 0.9)], [(3, 42, 0.9), (2, 21, -1.1), (1, 0, 0.4)]):
        monkeypatch.setattr(seeds, "odd_edges", lambda corner, parallel: list(edges))
        monkeypatch.setattr(seeds, "paths", lambda corner, parallel, step: [
            {"even": {"h1": 0.060, "b2": 0.050, "b3": 0.030, "gain": 2.0},
             "odd": {"h1": 0.0615, "b2": 0.0497, "b3": 0.030, "gain": 2.05}}])
        found = seeds.run(corner, 1.2e-3)
        assert found["odd_edge_ps"] == pytest.approx(1.1)
        assert found["step_mismatch_mv"] == pytest.approx(1.5)
        assert found["path_gain_ratio"] == pytest.approx(1.025)
        assert found["corner"] == "ff" and budgets.seed_figures(found)["seeds"] == len(seeds.SEEDS)
