"""Model case builder tests, on synthetic block results."""
import json

import numpy as np
import pytest

from bench import ngspice
from bench.blocks import case as model_case
from bench.blocks import clock, front
from bench.blocks.sources import CLOCK_EDGE, CLOCK_PERIOD, CLOCK_START
from model import picode, tracking
from model.slice_model import load_case

PERIOD = CLOCK_PERIOD
STEP = PERIOD / picode.CODES


def square(time, delay, period=PERIOD, vdd=0.7):
    """Clock that rises delay after each period boundary, half a period high."""
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def test_delay_table_follows_an_even_walk_through_a_wrap():
    codes = np.arange(0, 64, 4)
    for first in (20e-12, 100e-12):
        measured = (first + codes * STEP) % PERIOD
        table = clock.delay_table(codes, measured)
        assert table == pytest.approx(first + np.arange(64) * STEP, abs=1e-15)


def test_delay_table_is_linear_between_measured_codes():
    codes = np.arange(0, 64, 4)
    bow = 3e-12 * np.sin(2 * np.pi * codes / 16)
    table = clock.delay_table(codes, 60e-12 + codes * STEP + bow)
    assert table[4] == pytest.approx(60e-12 + 4 * STEP + bow[1])
    assert table[6] == pytest.approx(60e-12 + 6 * STEP + 0.5 * (bow[1] + bow[2]))
    assert table[62] == pytest.approx(60e-12 + 62 * STEP + 0.5 * bow[-1])


def test_delay_table_refuses_garbled_walks():
    codes = np.arange(0, 64, 4)
    good = 60e-12 + codes * STEP
    with pytest.raises(ValueError):
        clock.delay_table(codes, np.full(codes.size, 60e-12))
    with pytest.raises(ValueError):
        clock.delay_table(codes, good[::-1])
    with pytest.raises(ValueError):
        clock.delay_table(codes[::-1], good)
    with pytest.raises(ValueError):
        clock.delay_table(codes, np.where(codes == 8, np.nan, good))
    with pytest.raises(ValueError):
        clock.delay_table(codes[:-1], good)


def test_window_delays_read_each_code_and_the_odd_edge():
    starts = [500e-12, 750e-12, 1000e-12]
    stop = 1250e-12
    delays = [30e-12, 37.8e-12, 45.6e-12]
    odd_errors = [0.4e-12, -0.7e-12, 0.1e-12]
    time = np.arange(0, stop + PERIOD, 0.05e-12)
    reference = CLOCK_START + CLOCK_EDGE / 2
    clk_e = np.zeros_like(time)
    clk_o = np.zeros_like(time)
    for index, (begin, delay, error) in enumerate(zip(starts, delays, odd_errors)):
        end = starts[index + 1] if index + 1 < len(starts) else time[-1] + 1
        inside = (time >= begin) & (time < end)
        clk_e[inside] = square(time[inside], reference + delay)
        clk_o[inside] = square(time[inside], reference + delay + PERIOD / 2 + error)
    found, errors = clock.window_delays(time, clk_e, clk_o, 0.7, starts, stop)
    assert found == pytest.approx(delays, abs=0.06e-12)
    assert errors == pytest.approx(odd_errors, abs=0.06e-12)


def test_window_delays_fail_without_a_settled_edge():
    time = np.arange(0, 1e-9, 0.1e-12)
    with pytest.raises(ngspice.SpiceError):
        clock.window_delays(time, np.zeros_like(time), square(time, 10e-12), 0.7, [300e-12], 550e-12)
    clk_e = square(time, 10e-12)
    with pytest.raises(ngspice.SpiceError):
        clock.window_delays(time, clk_e, np.zeros_like(time), 0.7, [300e-12], 550e-12)


def test_signed_worst_keeps_the_sign_either_way():
    assert clock.signed_worst([0.3e-12, -0.8e-12, 0.5e-12]) == pytest.approx(-0.8e-12)
    assert clock.signed_worst([-0.3e-12, 0.8e-12, -0.5e-12]) == pytest.approx(0.8e-12)
    with pytest.raises(ValueError):
        clock.signed_worst([])


def test_clock_skew_places_the_lane_grid():
    # ck_i crosses at 60 ps and the lane's first bit leaves at 200 ps: 60 - 200 + 125
    assert model_case.clock_skew(200e-12) == pytest.approx(110e-12)
    assert model_case.clock_skew(0.0) == pytest.approx(60e-12)


def test_keep_crops_around_the_peak():
    time = np.arange(0, 8e-9, 1e-12)
    pulse = np.exp(-((time - 2e-9) / 40e-12) ** 2)
    first, step, kept = front.keep(time, pulse, before=2, after=3)
    assert first == pytest.approx(2e-9 - 125e-12, abs=1.01e-12)
    assert step == pytest.approx(1e-12)
    assert abs(kept.size - 313) <= 1
    with pytest.raises(ValueError):
        front.keep(time, pulse, before=40, after=3)


def flat_response(gain, delay=1e-9):
    frequency = (np.arange(front.AC_POINTS) + 1) * front.AC_STEP
    return gain * np.exp(-2j * np.pi * frequency * delay)


@pytest.mark.parametrize("peak", [19, 9])
def test_ctle_search_finds_the_best_code(monkeypatch, peak):
    asked = []

    def responses(corner, codes, wlf=1.0):
        asked.append(list(codes))
        return {code: flat_response(1.0 - 0.02 * abs(code - peak)) for code in codes}, 0.0, {}

    monkeypatch.setattr(front, "front_responses", responses)
    code, _, pulse, eyes = front.choose_ctle(None)
    assert code == peak
    assert max(eyes, key=eyes.get) == peak
    assert sum(len(codes) for codes in asked) <= 8
    assert len(asked) == 2


@pytest.mark.parametrize("codes, eyes, peak", [((8, 16, 24), (0.78, 0.94, 0.90), 18.4),
                                               ((0, 8, 16), (0.82, 0.98, 0.86), 8.0 + 8 * 0.04 / 0.56)])
def test_parabola_peak_leans_to_the_better_neighbour(codes, eyes, peak):
    assert front.parabola_peak(codes, eyes) == pytest.approx(peak)
    assert front.parabola_peak(codes[::-1], eyes[::-1]) == pytest.approx(peak)


def test_parabola_peak_at_an_end_and_on_bad_input():
    assert front.parabola_peak((16, 24, 31), (0.5, 0.7, 0.95)) == 31
    assert front.parabola_peak((0, 8, 16), (0.9, 0.5, 0.6)) == 0
    with pytest.raises(ValueError):
        front.parabola_peak((8, 8, 16), (0.1, 0.2, 0.3))
    with pytest.raises(ValueError):
        front.parabola_peak((0, 8, 16), (0.1, np.nan, 0.3))


def fake_case(tmp_path):
    case = json.loads((ngspice.ROOT / "tests" / "cases" / "slice_tt.json").read_text())
    sources = case.pop("sources")
    case.pop("generated")
    return case, sources


def test_written_case_loads_and_names_its_command(tmp_path):
    case, sources = fake_case(tmp_path)
    path = tmp_path / "case.json"
    model_case.write_case(path, case, sources, "python3 bench/model_bench.py --corner ss")
    assert "python3 bench/model_bench.py --corner ss" in path.read_text().splitlines()[0]
    assert load_case(path)["kappa"] == case["kappa"]


def test_case_without_a_source_is_not_written(tmp_path):
    case, sources = fake_case(tmp_path)
    del sources["jitter_ps"]
    with pytest.raises(ValueError):
        model_case.write_case(tmp_path / "case.json", case, sources, "test")
    case, sources = fake_case(tmp_path)
    del case["pi_delay_ps"]
    with pytest.raises(ValueError):
        model_case.write_case(tmp_path / "case.json", case, sources, "test")


class DeckCorner:
    """A corner that keeps each deck and answers with a stored log."""

    def __init__(self, answer, folder=None):
        self.answer = answer
        self.folder = folder
        self.vdd = 0.7
        self.decks = {}

    def run(self, name, body, outputs=()):
        self.decks[name] = body
        return self.answer


NODES_LOG = "\n".join(["point_offset 0.0503", "point_bias iref 0.235", "point_bias vbn_ctle 0.336",
                       "point_bias vbn_sum 0.277", "point_bias vbn_tap 0.294", "point_nodes"]
                      + [f"x{name}.dac_p = 0.5" for name in ("dpe", "dne", "err", "dpo", "dno")]
                      + [f"{net} = 0.4" for net in front.FRONT_NETS] + ["point_end"])


def test_path_offset_averages_both_tap_states():
    corner = DeckCorner("point_offset 0.0503\npoint_offset -0.0463\n")
    assert front.path_offset(corner, front.Codes()) == pytest.approx(0.002)
    deck = corner.decks["offset"].splitlines()
    assert deck.count("op") == 2 and "print all" not in deck and ".options klu" in deck
    assert deck.index("alter vd2 dc = 0") > deck.index("op")
    with pytest.raises(ngspice.SpiceError):
        front.path_offset(DeckCorner("point_offset 0.0503\n"), front.Codes())


def test_operating_point_takes_one_state_with_its_nodes():
    corner = DeckCorner(NODES_LOG)
    offset, bias, nodes = front.operating_point(corner, front.Codes())
    assert offset == pytest.approx(0.0503)
    assert bias["vbn_tap"] == pytest.approx(0.294)
    assert nodes["sum_o_n"] == pytest.approx(0.4) and nodes["xdno.dac_p"] == pytest.approx(0.5)
    deck = corner.decks["point"].splitlines()
    assert deck.count("op") == 1 and not any(line.startswith("alter") for line in deck)


def test_noise_and_fit_decks_keep_their_solvers(tmp_path):
    # no table is written, so each run stops after its deck
    corner = DeckCorner("noise_total 1.8e-3\n", tmp_path)
    with pytest.raises(ngspice.SpiceError):
        front.front_noise(corner, 22)
    deck = corner.decks["noise"].splitlines()
    assert "op" not in deck and not any("klu" in line for line in deck)
    with pytest.raises(ngspice.SpiceError):
        front.front_transient(corner, front.Codes(), [1, 0] * 20, front.FIT_START)
    deck = corner.decks["front_prbs"].splitlines()
    assert front.FIT_OPTIONS in deck
    assert f".tran 0.5p {front.FIT_START + 42 * front.UI:.4e} 0 {front.FIT_MAX_STEP:.3e}" in deck


@pytest.mark.parametrize("peak, first", [(20, 10), (31, 21)])
def test_fit_cursors_sit_around_the_peak(peak, first):
    time = np.arange(0, 80 * front.UI, front.FIT_STEP)
    pulse = np.exp(-((time - peak * front.UI) / 30e-12) ** 2)
    cursors = front.fit_cursors(time, pulse)
    assert (cursors.start, cursors.stop) == (first, peak + front.KEEP_AFTER + 2)


class RampCorner:
    """Stands in for Corner at one supply and temperature."""

    def __init__(self, name, label, vdd=None, temp=None, netlist=None, wlf=1.0):
        self.name, self.vdd, self.temp = name, vdd, temp


def ramp_fakes(monkeypatch, grids=None):
    """Block runs of the ramp points that answer from the supply and temperature, and the points they ran."""
    fitted, stepped = [], []
    grid = np.arange(0, 60 * front.UI, front.FIT_STEP)

    def prbs_pulse(corner, ctle, cursors, wlf=1.0):
        fitted.append((corner.vdd, corner.temp, ctle, cursors))
        time = grid if grids is None else grids.pop(0)
        return time, np.full(time.shape, corner.vdd + corner.temp * 1e-3), 1e-4

    def slicer_step(corner, expected=None):
        stepped.append((corner.vdd, corner.temp))
        return 1.2e-3

    monkeypatch.setattr(model_case, "Corner", RampCorner)
    monkeypatch.setattr(front, "prbs_pulse", prbs_pulse)
    monkeypatch.setattr(clock, "pi_delay", lambda corner, code: (118e-12 + 0.1e-12 * corner.temp) % PERIOD)
    monkeypatch.setattr(model_case.slicer, "slicer_step", slicer_step)
    return grid, fitted, stepped


def test_ramp_tables_fit_every_point_and_keep_the_measured_delays(monkeypatch):
    grid, fitted, stepped = ramp_fakes(monkeypatch)
    tables = model_case.ramp_tables("tt", "test", 22, 40, step_ratio=1.0, cursors=range(3, 61))
    assert len(fitted) == 4 and len(stepped) == 4
    assert {entry[2:] for entry in fitted} == {(22, range(3, 61))}
    hot = tables.point(0.735, 105.0)
    assert hot.pulse == pytest.approx(np.full(grid.shape, 0.735 + 0.105))
    assert hot.measured == pytest.approx((118e-12 + 10.5e-12) % PERIOD)
    assert hot.delay - tables.point(0.665, 0.0).delay == pytest.approx(10.5e-12)
    assert tracking.measured_change(tables, PERIOD) == pytest.approx(10.5e-12)


def test_ramp_tables_take_the_corners_own_runs_at_its_point(monkeypatch):
    grid, fitted, stepped = ramp_fakes(monkeypatch)
    own = model_case.PointRuns(0.665, 105.0, grid, np.full(grid.shape, 0.5), 1.3e-3)
    tables = model_case.ramp_tables("ss", "test", 22, 40, step_ratio=1.0, cursors=range(3, 61), own=own)
    assert (0.665, 105.0) not in [entry[:2] for entry in fitted] and len(fitted) == 3
    assert (0.665, 105.0) not in stepped and len(stepped) == 3
    point = tables.point(0.665, 105.0)
    assert point.pulse is own.pulse and point.slicer_step == 1.3e-3


def test_ramp_tables_refuse_pulses_on_two_grids(monkeypatch):
    grid = np.arange(0, 60 * front.UI, front.FIT_STEP)
    ramp_fakes(monkeypatch, grids=[grid, grid, grid + front.FIT_STEP / 2, grid])
    with pytest.raises(ValueError):
        model_case.ramp_tables("tt", "test", 22, 40, step_ratio=1.0, cursors=range(3, 61))


def test_centred_kappa_gives_the_stored_case_its_kappa():
    case, sources = fake_case(None)
    step = case["pulse"]["step_ps"]
    before, after = int(10 * 62.5 / step), int(30 * 62.5 / step)
    mv = [0.0] * before + case["pulse"]["mv"] + [0.0] * after
    time = (case["pulse"]["start_ps"] - before * step + step * np.arange(len(mv))) * 1e-12
    budget = model_case.budgets.Budget(front_noise=model_case.budgets.Term(case["input_noise_mv"], "mV rms", "test"))
    steps = (case["tap2_step_mv"] * 1e-3, case["tap3_step_mv"] * 1e-3, case["threshold_step_mv"] * 1e-3)
    kappa = model_case.centred_kappa(time, np.array(mv) * 1e-3, steps, budget)
    assert model_case.quantised(kappa) == case["kappa"]
    assert kappa == pytest.approx(case["kappa"], abs=model_case.KAPPA_LSB / 2)
