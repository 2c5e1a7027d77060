"""Slice model tests."""
import json
import math
import pathlib

import numpy as np
import pytest

from model import picode
from model.slice_model import (CASE_FIELDS, SLICERS, Codes, Prbs, SliceModel, load_case, pi_decode_table,
                               weights_word)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UI = 62.5
SAMPLE_PS = 500.0
STEP_MV = 1.0


def make_case(points, **changes):
    """A noise-free case whose pulse is linear between (ps after the sampling instant, mV) points."""
    times = [SAMPLE_PS + t for t, _ in points]
    grid = np.arange(SAMPLE_PS - 4 * UI, SAMPLE_PS + 8 * UI, 1.0)
    delays = [code * picode.STEP_PS for code in range(picode.CODES)]
    case = {
        "ui_ps": UI,
        "pulse": {"start_ps": float(grid[0]), "step_ps": 1.0,
                  "mv": list(np.interp(grid, times, [v for _, v in points], left=0.0, right=0.0))},
        "clock_skew_ps": SAMPLE_PS - delays[0],
        "pi_delay_ps": delays,
        "odd_edge_error_ps": 0.0,
        "threshold_step_mv": STEP_MV,
        "tap2_step_mv": 1.0,
        "tap3_step_mv": 1.0,
        "slicer_offset_mv": {name: 0.0 for name in SLICERS},
        "path_offset_mv": 0.0,
        "ladder_tau_ps": 400.0,
        "input_noise_mv": 0.0,
        "slicer_noise_mv": 0.0,
        "jitter_ps": 0.0,
        "prbs": 7,
        "prbs_seed": 0x35,
        "noise_seed": 1,
        "ctle_code": 16,
        "kappa": 0.0,
    }
    case.update(changes)
    return case


def codes_at(pi_code=0, **fields):
    si, sq, weights = picode.pi_controls(pi_code)
    th = {name: 0 for name in SLICERS}
    th.update(fields.pop("th", {}))
    return Codes(si=si, sq=sq, w=weights_word(weights), th={k: v & 0x1FF for k, v in th.items()}, **fields)


def run(model, codes, words):
    """Data and error bits of several words, earliest first, with the symbols sent at each bit."""
    data, errors, sent = [], [], []
    for _ in range(words):
        first = (model.word_index + model.lead_words) * 16 + 2 * model.wraps
        word, error = model.word(codes)
        data += [(word >> i) & 1 for i in range(16)]
        errors += [(error >> i) & 1 for i in range(8)]
        sent += list(model.symbols[np.arange(first, first + 16)] > 0)
    return np.array(data), np.array(errors), np.array(sent, dtype=int)


ONE_POSTCURSOR = [(-UI, 0.0), (0.0, 100.0), (UI, 40.0), (2 * UI, 0.0)]


def test_one_postcursor_decisions_and_errors():
    model = SliceModel(make_case(ONE_POSTCURSOR))
    codes = codes_at(th={"pe": 40, "ne": -40, "po": 40, "no": -40, "er": 120})
    run(model, codes, 4)
    data, errors, sent = run(model, codes, 20)
    print(f"{np.sum(data != sent)} decision errors, {errors.sum()} error bits in {len(errors)}")
    assert np.array_equal(data, sent)

    # Only (d, d-1) = (1, 1) reaches 140 mV, above the 120 mV error threshold
    assert np.array_equal(errors[1:], sent[2::2] & sent[1::2][:-1])


def test_wrong_decision_propagates_through_the_mux():
    model = SliceModel(make_case(ONE_POSTCURSOR))
    run(model, codes_at(th={"pe": 40, "ne": -40, "po": 40, "no": -40}), 4)
    assert model.bit_errors == 0

    # A D- slicer that never decides 1 holds every bit after the first 0 at 0
    data, _, sent = run(model, codes_at(th={"pe": 40, "ne": 150, "po": 40, "no": 150}), 10)
    stuck = data[32:]
    print(f"{stuck.sum()} ones decided against {sent[32:].sum()} sent")
    assert not stuck.any() and sent[32:].any()


def test_forcing_selects_one_slicer():
    model = SliceModel(make_case(ONE_POSTCURSOR))
    plus = codes_at(th={"pe": -212, "ne": 250, "po": 250, "no": -212}, force_e=2, force_o=2)
    run(model, plus, 3)
    data, _, _ = run(model, plus, 4)
    assert data[0::2].all() and not data[1::2].any()
    minus = codes_at(th={"pe": 250, "ne": -212, "po": -212, "no": 250}, force_e=1, force_o=1)
    run(model, minus, 3)
    data, _, _ = run(model, minus, 4)
    assert data[0::2].all() and not data[1::2].any()


def ones_in_cal(offset_mv, code):
    case = make_case(ONE_POSTCURSOR, input_noise_mv=2.0,
                     slicer_offset_mv={"pe": offset_mv, "ne": 0.0, "po": 0.0, "no": 0.0, "er": 0.0})
    model = SliceModel(case)
    codes = codes_at(cal=1, force_e=2, th={"pe": code})
    run(model, codes, 4)
    data, _, _ = run(model, codes, 100)
    return data[0::2].mean()


def test_cal_balances_where_the_code_cancels_the_offset():
    assert ones_in_cal(-5.0, 5) == pytest.approx(0.5, abs=0.1)
    assert ones_in_cal(-5.0, 10) < 0.05
    assert ones_in_cal(-5.0, 0) > 0.95
    assert ones_in_cal(5.0, 5) < 0.05


def test_offset_beyond_the_trim_range_cannot_balance():
    assert ones_in_cal(-110.0, 63) > 0.99
    assert ones_in_cal(110.0, -63) < 0.01


def test_threshold_settles_with_its_time_constant():
    model = SliceModel(make_case(ONE_POSTCURSOR))
    run(model, codes_at(th={"er": 100}), 1)
    expected = 100 * (1 - math.exp(-16 * UI / 400.0))
    print(f"threshold after one word {model.thresholds[4]:.2f} mV, expected {expected:.2f}")
    assert model.thresholds[4] == pytest.approx(expected, rel=1e-6)


RAMP = [(-45.0, 0.0), (-30.0, 70.0), (30.0, 130.0), (45.0, 0.0)]


def level_fraction(changes, threshold, **hooks):
    """Share of d = 1 error samples above a threshold, with hooks set."""
    model = SliceModel(make_case(RAMP, **changes))
    for name, value in hooks.items():
        setattr(model, name, value)
    codes = codes_at(th={"er": threshold})
    run(model, codes, 4)
    _, errors, sent = run(model, codes, 20)
    ones = sent[0::2] == 1
    return errors[ones].mean()


def test_phase_offset_hook_moves_the_sampling_instant_later():
    assert level_fraction({}, 105) == 0.0
    assert level_fraction({}, 95) == 1.0
    assert level_fraction({}, 105, phase_offset_ps=10.0) == 1.0
    assert level_fraction({}, 95, phase_offset_ps=-10.0) == 0.0


def test_gain_hook_scales_the_signal():
    assert level_fraction({}, 80, gain=0.5) == 0.0
    assert level_fraction({}, 40, gain=0.5) == 1.0


def test_input_cut_leaves_alternating_decisions():
    model = SliceModel(make_case(ONE_POSTCURSOR, path_offset_mv=1.0))
    model.cut = True
    codes = codes_at(th={"pe": 40, "ne": -40, "po": 40, "no": -40})
    data, _, _ = run(model, codes, 4)
    print("".join(map(str, data[:16])))
    assert np.all(data[1:] != data[:-1])


def test_whole_ui_of_phase_keeps_the_bit_count():
    for shift in (UI, -UI):
        model = SliceModel(make_case(ONE_POSTCURSOR))
        model.phase_offset_ps = shift
        codes = codes_at(th={"pe": 40, "ne": -40, "po": 40, "no": -40})
        run(model, codes, 20)
        print(f"shift {shift:+.1f} ps: {model.bit_errors} errors in {model.bits_checked}")
        assert model.bits_checked == 320 and model.bit_errors == 0


def test_pi_codes_decode_both_ways_around():
    table = pi_decode_table()
    assert len(table) == picode.CODES
    for code in range(picode.CODES):
        si, sq, weights = picode.pi_controls(code)
        assert table[(si, sq, weights_word(weights))] == code

    model = SliceModel(make_case(ONE_POSTCURSOR))
    sequence = [62, 63, 0, 1, 0, 63]
    for code in sequence:
        model.word(codes_at(code))
    assert model.wraps == 0
    for code in [62, 63, 0, 1]:
        model.word(codes_at(code))
    assert model.wraps == 1


def test_pi_jump_and_illegal_state_raise():
    model = SliceModel(make_case(ONE_POSTCURSOR))
    model.word(codes_at(10))
    with pytest.raises(ValueError):
        model.word(codes_at(12))
    with pytest.raises(ValueError):
        model.word(Codes(si=0, sq=0, w=0b101))


def test_lock_point_of_the_stated_cursors():
    model = SliceModel.from_file(CASES / "lock_cut.json")
    phase = model.lock_phase(0.25)
    before, main, after, second, third = model.cursors(phase, [-1, 0, 1, 2, 3])
    print(f"lock at code {model.code_position(phase):.2f}: {before:.2f} {main:.2f} {after:.2f} mV")
    assert after - before == pytest.approx(0.25 * main, abs=0.05)
    assert (before, main, after, second, third) == pytest.approx((12.5, 110.0, 40.0, 15.0, 8.0), abs=0.3)
    assert model.code_position(phase) == pytest.approx(26.3, abs=0.1)

    # A larger kappa locks earlier
    assert model.lock_phase(0.4) < phase < model.lock_phase(0.1)


def test_prbs7_period_and_balance():
    prbs = Prbs(7, 1)
    symbols = prbs[np.arange(254)]
    assert np.array_equal(symbols[:127], symbols[127:])
    assert np.sum(symbols[:127] > 0) == 64


def test_bad_case_files_fail(tmp_path):
    case = make_case(ONE_POSTCURSOR)
    for name in ("pulse", "pi_delay_ps", "slicer_offset_mv"):
        broken = dict(case)
        del broken[name]
        path = tmp_path / f"without_{name}.json"
        path.write_text(json.dumps(broken))
        with pytest.raises(ValueError):
            load_case(path)
    short = dict(case, pi_delay_ps=case["pi_delay_ps"][:63])
    (tmp_path / "short.json").write_text(json.dumps(short))
    with pytest.raises(ValueError):
        load_case(tmp_path / "short.json")
    (tmp_path / "garbled.json").write_text("{\"ui_ps\": 62.5, ")
    with pytest.raises(ValueError):
        load_case(tmp_path / "garbled.json")
    with pytest.raises(ValueError):
        Prbs(31, 0)


def test_committed_cases_hold_every_field():
    for name in ("slice_tt", "lock_cut"):
        path = CASES / f"{name}.json"
        with open(path) as handle:
            assert "generated" in handle.readline()
        case = load_case(path)
        assert set(CASE_FIELDS) <= set(case["sources"])
