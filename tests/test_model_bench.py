"""Model bench measurement tests, on synthetic runs."""
import json
from types import SimpleNamespace

import numpy as np
import pytest

from bench import model_bench
from model import budget as budgets
from model import link, tracking
from model.slice_model import SliceModel

UI = link.UI


def rectangle(height=0.1, step=0.01e-12):
    t = np.arange(-200e-12, 3000e-12, step)
    return t, np.where((t >= 0) & (t < UI), height, 0.0)


def quiet_budget():
    return budgets.Budget(front_noise=budgets.Term(0.5, "mV rms", "test")).closed_loop()


def jitter_edge():
    """Distance (s) of the 1e-12 edge from a hard step under the budget's random jitter."""
    from model import stateye
    return stateye.q_inverse(stateye.TARGET_BER) * quiet_budget().jitter


def test_margins_on_a_rectangle_pulse():
    t, pulse = rectangle()
    budget = quiet_budget()
    deduction = 1.0 / (UI * 1e12)
    edges = tracking.eye_edges(t, pulse, UI / 2, {}, budget)
    assert edges[0] == pytest.approx(jitter_edge(), abs=0.3e-12)
    assert edges[1] == pytest.approx(UI - jitter_edge(), abs=0.3e-12)

    # Earliest 5 ps early, latest 10 ps late: the right side is the worse by 5 ps
    left, right = tracking.visited_margins(t, pulse, [UI / 2 - 5e-12, UI / 2 + 10e-12, UI / 2], {}, budget)
    assert left == pytest.approx((UI / 2 - 5e-12 - jitter_edge()) / UI - deduction, abs=0.005)
    assert right == pytest.approx((UI / 2 - 10e-12 - jitter_edge()) / UI - deduction, abs=0.005)
    assert left - right == pytest.approx(5e-12 / UI, abs=0.003)


def test_margins_refuse_missing_phases_and_report_a_closed_eye():
    with pytest.raises(ValueError):
        tracking.edge_margins((0.0, UI), [], 0.0)
    with pytest.raises(ValueError):
        tracking.edge_margins((0.0, UI), [np.nan, 1e-12], 0.0)
    with pytest.raises(ValueError):
        tracking.edge_margins((UI, 0.0), [UI / 2], 0.0)
    assert max(tracking.edge_margins(None, [UI / 2], 0.0)) < 0


@pytest.mark.parametrize("values, expected", [([3e-12, -5e-12, 1e-12], -5e-12),
                                              ([-3e-12, 5e-12, 1e-12], 5e-12)])
def test_lag_keeps_the_largest_either_way(values, expected):
    ideal = np.array([100e-12, 110e-12, 120e-12])
    assert tracking.largest_lag(ideal + values, ideal) == pytest.approx(expected)


def test_lag_takes_off_the_settled_difference_and_wraps():
    ideal = np.array([100e-12, 110e-12])
    assert tracking.largest_lag(ideal + np.array([2e-12, 4e-12]), ideal, 2e-12) == pytest.approx(2e-12)
    assert tracking.largest_lag(ideal + UI - 1e-12, ideal) == pytest.approx(-1e-12)
    with pytest.raises(ValueError):
        tracking.largest_lag(ideal, ideal[:1])
    with pytest.raises(ValueError):
        tracking.largest_lag(ideal + np.nan, ideal)


def test_code_excursion_across_the_wrap():
    assert tracking.excursion([62, 63, 0, 1, 0]) == 3
    assert tracking.excursion([1, 0, 63, 62, 63]) == 3
    assert tracking.excursion([10, 12, 9, 11]) == 3
    with pytest.raises(ValueError):
        tracking.excursion([])


def test_centred_mean_holds_a_ramp_and_smooths_a_dither():
    ramp = np.arange(20.0)
    assert tracking.centred_mean(ramp, 5)[2:-2] == pytest.approx(ramp[2:-2])
    dither = np.tile([1.0, -1.0], 10)
    assert np.abs(tracking.centred_mean(dither, 9)[4:-4]).max() == pytest.approx(1 / 9)
    with pytest.raises(ValueError):
        tracking.centred_mean(ramp, 4)


def synthetic_tables(delay, t, pulse, step=1.25e-3, measured=None):
    """Tables whose delays follow delay(vdd, temp); measured(vdd, temp) gives the runs' own, delay when None."""
    measured = delay if measured is None else measured
    points = [tracking.Point(v, c, delay(v, c), pulse(v, c) if callable(pulse) else pulse, step, measured(v, c))
              for v in tracking.SUPPLY for c in tracking.TEMPERATURE]
    return tracking.RampTables(t, points)


@pytest.mark.parametrize("sign", [1, -1])
def test_frozen_cdr_loses_the_tables_delay_change(sign):
    # a clock that drifts 6 ps with temperature and 2 ps against the supply; the pulse holds
    t, pulse = rectangle()
    tables = synthetic_tables(lambda v, c: 50e-12 + sign * (6e-12 * c / 105 - 2e-12 * (v - 0.665) / 0.07), t, pulse)
    budget = quiet_budget()
    times = [0.0, 0.5e-6, 1e-6, 5e-6, 10e-6]
    shifts = [tables.at(time)[0] * 1e-12 for time in times]
    margins = [tracking.visited_margins(t, pulse, [UI / 2 + shift], {}, budget) for shift in shifts]
    lost, change = tracking.frozen_drift(margins, shifts)
    assert change == pytest.approx(4e-12 / UI, abs=1e-6)
    assert lost == pytest.approx(change, abs=0.004)


def test_frozen_drift_picks_the_furthest_point_either_way():
    margins = [(0.30, 0.30), (0.33, 0.27), (0.25, 0.35)]
    assert tracking.frozen_drift(margins, [0.0, 3e-12, -5e-12]) == pytest.approx((0.05, 5e-12 / UI))
    assert tracking.frozen_drift(margins, [0.0, 5e-12, -3e-12]) == pytest.approx((0.03, 5e-12 / UI))
    with pytest.raises(ValueError):
        tracking.frozen_drift(margins[:1], [0.0])
    with pytest.raises(ValueError):
        tracking.frozen_drift(margins, [0.0, np.nan, 1e-12])


@pytest.mark.parametrize("threshold", [0.437, 0.062])
def test_bisection_finds_the_failing_amplitude(threshold):
    found = tracking.tolerance(lambda amplitude: amplitude > threshold, 0.0, 1.0, 0.02)
    assert threshold - 0.02 <= found <= threshold


def test_bisection_ends_and_misuse():
    assert tracking.tolerance(lambda amplitude: True, 0.0, 1.0, 0.02) == 0.0
    assert tracking.tolerance(lambda amplitude: False, 0.0, 1.0, 0.02) == 1.0
    search = tracking.Bisection(0.0, 1.0, 0.02)
    with pytest.raises(ValueError):
        search.report(0.5, True)
    with pytest.raises(ValueError):
        tracking.Bisection(1.0, 0.0, 0.02)


def tt_case():
    """The logic bench's tt case with its pulse padded with zeros to reach the eye's 40 postcursors."""
    case = json.loads((model_bench.ROOT / "tests" / "cases" / "slice_tt.json").read_text())
    pulse = case["pulse"]
    before, after = int(10 * 62.5 / pulse["step_ps"]), int(30 * 62.5 / pulse["step_ps"])
    pulse["mv"] = [0.0] * before + pulse["mv"] + [0.0] * after
    pulse["start_ps"] -= before * pulse["step_ps"]
    return case


def test_taps_in_force_take_signs_and_offsets():
    case = tt_case()
    step = case["threshold_step_mv"]
    taps = model_bench.taps_in_force(case, 0x20 | 7, 5, 30, 512 - 30, step)
    offsets = case["slicer_offset_mv"]
    assert taps[1] == pytest.approx(1e-3 * (30 * step + (offsets["pe"] - offsets["ne"]) / 2))
    assert taps[2] == pytest.approx(-7e-3 * case["tap2_step_mv"])
    assert taps[3] == pytest.approx(5e-3 * case["tap3_step_mv"])


def kept_rows(case, phases, code=20, t2=5, t3=3, th_pe=30, th_ne=512 - 30):
    step = case["threshold_step_mv"]
    return [(index, code, phase * 1e12, phase * 1e12, phase * 1e12, t2, t3, th_pe, th_ne, step)
            for index, phase in enumerate(phases)]


def case_tables(case, delay, measured=None, moved=None):
    """Tables on the case's pulse; moved(vdd, temp) delays the pulse (s) at each point."""
    model = SliceModel(case)
    time = model.pulse_time * 1e-12
    pulse = model.pulse_mv * 1e-3
    if moved is not None:
        pulse = lambda v, c: np.interp(time - moved(v, c), time, model.pulse_mv * 1e-3)
    return synthetic_tables(delay, time, pulse, case["threshold_step_mv"] * 1e-3, measured)


def frozen_run(case, tables):
    """Kept rows of a frozen CDR that the tables' delay moves, on the pulse's main cursor plus two UI."""
    lock = SliceModel(case).lock_phase(case["kappa"]) * 1e-12
    words = np.arange(0, 10500)
    phases = [lock + 2 * UI + tables.at(word * model_bench.WORD)[0] * 1e-12 for word in words]
    return kept_rows(case, phases)


@pytest.fixture(scope="module")
def drifting():
    """A frozen run under a clock that drifts 5 ps with temperature, on the case's pulse."""
    case = tt_case()
    tables = case_tables(case, lambda v, c: 50e-12 + 5e-12 * c / 105)
    return case, tables, model_bench.frozen_figures(case, tables, frozen_run(case, tables), quiet_budget())


def test_frozen_figures_on_a_recorded_run(drifting):
    _, _, found = drifting
    assert found["change"] == pytest.approx(5e-12 / UI, abs=1e-4)
    assert found["run_change"] == pytest.approx(5e-12, abs=0.01e-12)
    assert found["lost"] == pytest.approx(found["change"], abs=0.005)
    assert found["worse"][-1] == pytest.approx(found["worse"][0] - found["change"], abs=0.005)


def test_frozen_figures_take_the_ramping_pulse():
    # the data path slows with the clock, so a frozen CDR keeps its margin
    case = tt_case()
    drift = lambda v, c: 5e-12 * c / 105
    tables = case_tables(case, lambda v, c: 50e-12 + drift(v, c), moved=drift)
    found = model_bench.frozen_figures(case, tables, frozen_run(case, tables), quiet_budget())
    assert found["change"] == pytest.approx(5e-12 / UI, abs=1e-4)
    assert abs(found["lost"]) < 0.005


def test_frozen_case_passes_on_a_drifting_table(drifting):
    _, tables, found = drifting
    figures, failures, shortfall = model_bench.frozen_checks(tables, found, float(found["worse"][0]) + 0.01)
    assert failures == []
    assert shortfall is None
    assert figures["end_delay_change_ps"] == pytest.approx(5.0)
    assert figures["drift_floor_ps"] == pytest.approx(4.5)
    assert figures["frozen_margin_ui"] == pytest.approx(min(found["worse"]))


def test_frozen_case_fails_on_a_drift_free_table():
    # the end points' runs measured 5 ps of drift, but the tables carry none
    case = tt_case()
    tables = case_tables(case, lambda v, c: 50e-12, measured=lambda v, c: 50e-12 + 5e-12 * c / 105)
    found = model_bench.frozen_figures(case, tables, frozen_run(case, tables), quiet_budget())
    assert found["lost"] == pytest.approx(0.0, abs=0.002)
    figures, failures, _ = model_bench.frozen_checks(tables, found, float(found["worse"][0]))
    assert figures["table_delay_change_ps"] == pytest.approx(0.0)
    assert len(failures) == 2


def test_frozen_case_fails_without_the_runs_delays():
    case = tt_case()
    tables = case_tables(case, lambda v, c: 50e-12 + 5e-12 * c / 105, measured=lambda v, c: float("nan"))
    found = {"worse": np.array([0.3, 0.25]), "run_change": 5e-12}
    with pytest.raises(ValueError):
        model_bench.frozen_checks(tables, found, 0.5)


def test_frozen_figures_fail_on_a_short_run():
    case = tt_case()
    tables = case_tables(case, lambda v, c: 50e-12 + 5e-12 * c / 105)
    with pytest.raises(model_bench.BenchFailure):
        model_bench.frozen_figures(case, tables, frozen_run(case, tables)[:9000], quiet_budget())


def test_frozen_figures_fail_when_the_code_moves():
    case = tt_case()
    tables = case_tables(case, lambda v, c: 50e-12)
    rows = kept_rows(case, np.full(200, 1.7e-9))
    rows[150] = (150, 21) + rows[150][2:]
    with pytest.raises(model_bench.BenchFailure):
        model_bench.frozen_figures(case, tables, rows, quiet_budget())


def test_tables_on_another_grid_are_refused(tmp_path):
    case = tt_case()
    t, pulse = rectangle(step=0.5e-12)
    tables = synthetic_tables(lambda v, c: 50e-12, t, pulse)
    with pytest.raises(model_bench.BenchFailure):
        model_bench.table_arrays(tables, case)
    with pytest.raises(FileNotFoundError):
        model_bench.load_tables(tmp_path / "missing.npz")


def test_tables_survive_the_trip_to_the_simulator(tmp_path):
    case = tt_case()
    tables = case_tables(case, lambda v, c: 50e-12 + 0.1e-12 * c)
    path = tmp_path / "tables.npz"
    np.savez(path, **model_bench.table_arrays(tables, case))
    again = model_bench.load_tables(path)
    assert again.at(10e-6)[0] == pytest.approx(tables.at(10e-6)[0])
    assert tracking.measured_change(again, 125e-12) == pytest.approx(10.5e-12)
    arrays = dict(np.load(path))
    arrays["step"] = arrays["step"][:3]
    np.savez(path, **arrays)
    with pytest.raises(ValueError):
        model_bench.load_tables(path)
    arrays = dict(np.load(path))
    del arrays["measured"]
    np.savez(path, **arrays)
    with pytest.raises(KeyError):
        model_bench.load_tables(path)


def burst_case(q1_mv):
    """Case with q0 = 100 mV, one postcursor and the first tap set to it."""
    case = tt_case()
    step = case["pulse"]["step_ps"]
    time = case["pulse"]["start_ps"] + step * np.arange(len(case["pulse"]["mv"]))
    centre = time[0] + 10 * 62.5
    pulse = np.zeros_like(time)
    for k, value in ((0, 100.0), (1, q1_mv)):
        pulse += value * np.clip(1 - np.abs(time - centre - k * 62.5) / 62.5, 0, None)
    case["pulse"]["mv"] = list(pulse)
    case["slicer_offset_mv"] = {name: 0.0 for name in case["slicer_offset_mv"]}
    case["path_offset_mv"] = 0.0
    h1 = round(q1_mv / case["threshold_step_mv"])
    codes = {"t2": 0, "t3": 0, "th_pe": h1, "th_ne": 512 - h1}
    return case, (centre * 1e-12), codes


def test_burst_after_a_forced_decision():
    # with b1 below q0 / 2 a wrong decision cannot spread; above it, alternating bits carry it on
    case, phase, codes = burst_case(40.0)
    assert model_bench.burst_length(case, phase, codes) == 1
    case, phase, codes = burst_case(70.0)
    assert model_bench.burst_length(case, phase, codes) > 1


def test_steady_figures_separate_dither_from_wander():
    case = tt_case()
    lock = SliceModel(case).lock_phase(case["kappa"]) * 1e-12
    toggling = lock + np.tile([-1e-12, 1e-12], 1000)
    rows = kept_rows(case, toggling)
    rows = [(row[0], 20 + index % 2) + row[2:] for index, row in enumerate(rows)]
    found = model_bench.steady_figures(case, rows, lock)
    assert found["codes"] == 1
    assert found["mean"] == pytest.approx(lock, abs=1e-15)
    assert found["dither"] == pytest.approx(1e-12)
    assert found["wander"] < 0.01e-12
    drifting = lock + np.where(np.arange(2000) < 1000, 0.6e-12, -0.6e-12)
    found = model_bench.steady_figures(case, kept_rows(case, drifting), lock)
    assert found["wander"] == pytest.approx(0.6e-12, abs=0.01e-12)



def built_case(case, scale=1.0):
    model = SliceModel(case)
    return SimpleNamespace(case=case, time=model.pulse_time * 1e-12, pulse=model.pulse_mv * 1e-3 * scale,
                           tap_steps=(case["tap2_step_mv"] * 1e-3, case["tap3_step_mv"] * 1e-3),
                           slicer_step=case["threshold_step_mv"] * 1e-3, front_noise=1.8e-3, noise_source="test",
                           fit_cursors=range(-3, 12))


def quick_kappa(monkeypatch):
    """Stand in for the statistical eye's kappa with q1 over q0 at the pulse's peak."""
    def kappa(time, pulse, steps, budget):
        peak = time[np.argmax(pulse)]
        return float(np.interp(peak + UI, time, pulse) / np.max(pulse))
    monkeypatch.setattr(model_bench.model_case, "centred_kappa", kappa)


def test_corner_point_matches_the_case_on_a_ramp_point(capsys, monkeypatch):
    quick_kappa(monkeypatch)
    case = tt_case()
    built = built_case(case)
    tables = case_tables(case, lambda v, c: 50e-12, moved=lambda v, c: 2e-12 * c / 105)
    tables.points[(0.665, 105.0)].pulse = built.pulse
    found = model_bench.point_figures(SimpleNamespace(name="ss", vdd=0.665, temp=105), built, tables)
    assert found["corner_on_ramp_point"]
    assert found["corner_point_pulse_error_mv"] == 0.0
    assert found["case_peak_mv"] == pytest.approx(max(case["pulse"]["mv"]))
    assert model_bench.match_failures(found) == []
    assert "corner's own point" in capsys.readouterr().out


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_corner_point_off_the_case_fails(scale, monkeypatch):
    # at tt the blend of four points 2% off the case misses the peak by about 2.7 mV, past the limit
    quick_kappa(monkeypatch)
    case = tt_case()
    built = built_case(case)
    tables = case_tables(case, lambda v, c: 50e-12)
    for point in tables.points.values():
        point.pulse = point.pulse * scale
    found = model_bench.point_figures(SimpleNamespace(name="tt", vdd=0.70, temp=25), built, tables)
    assert not found["corner_on_ramp_point"]
    assert found["corner_point_peak_error_mv"] == pytest.approx((scale - 1) * max(case["pulse"]["mv"]), rel=1e-6)
    assert abs(found["corner_point_kappa_error"]) < 1e-6
    assert len(model_bench.match_failures(found)) == 1


def test_corner_point_blend_within_the_limits_passes(monkeypatch):
    quick_kappa(monkeypatch)
    case = tt_case()
    built = built_case(case)
    tables = case_tables(case, lambda v, c: 50e-12)
    for (vdd, temp), point in tables.points.items():
        point.pulse = point.pulse * (1 + 0.004 * (1 if vdd > 0.7 else -1))
    found = model_bench.point_figures(SimpleNamespace(name="tt", vdd=0.70, temp=25), built, tables)
    assert abs(found["corner_point_peak_error_mv"]) < 0.01
    assert model_bench.match_failures(found) == []


@pytest.mark.parametrize("name, value", [("corner_point_kappa_error", 0.02), ("corner_point_kappa_error", -0.02),
                                         ("corner_point_peak_error_mv", 2.5), ("corner_point_peak_error_mv", -2.5)])
def test_match_failures_see_each_figure_either_way(name, value):
    found = {"corner_on_ramp_point": False, "corner_point_pulse_error_mv": 3.0, "corner_point_peak_error_mv": 0.0,
             "corner_point_kappa_error": 0.0}
    assert model_bench.match_failures(found) == []
    found[name] = value
    assert len(model_bench.match_failures(found)) == 1
    found["corner_on_ramp_point"] = True
    assert len(model_bench.match_failures(found)) == 2
    found[name] = float("nan")
    assert len(model_bench.match_failures(found)) == 2


def test_corner_point_on_another_grid_is_refused(monkeypatch):
    quick_kappa(monkeypatch)
    case = tt_case()
    built = built_case(case)
    t, pulse = rectangle(step=0.5e-12)
    tables = synthetic_tables(lambda v, c: 50e-12, t, pulse)
    with pytest.raises(model_bench.BenchFailure):
        model_bench.point_figures(SimpleNamespace(name="tt", vdd=0.70, temp=25), built, tables)
