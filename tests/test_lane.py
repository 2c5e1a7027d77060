"""Lane bench evaluation on synthetic waveforms."""
import json

import numpy as np
import pytest

from bench import lane, ngspice
from bench.blocks import corner, front, sources
from bench.blocks import slicer as slicer_block
from model import link, prbs

VDD = 0.7
UI = lane.UI
H1 = 0.03
LEVELS = {"e": (H1, -H1), "o": (H1, -H1)}
STEP = 1.2e-3
LADDERS = {"dpe": H1, "dne": -H1, "err": 0.1, "dpo": H1, "dno": -H1}
REFERRAL = {name: (1.0, 0.0) for name in lane.SLICERS}
JUDGING = {"referral": REFERRAL, "levels_by_code": LEVELS}

# Delays of the synthetic slicer outputs and latches after their edge
OUTPUT_DELAY = 15e-12
LATCH_DELAY = 25e-12


def held(t, position, parity, values, lead):
    """A waveform that holds values[n] from bit n's edge plus lead (UI) until the next edge of that parity."""
    n = parity + 2 * np.floor((position - lead - parity) / 2).astype(int)
    inside = (n >= 0) & (n < values.size)
    wave = np.zeros(t.size)
    wave[inside] = values[n[inside]]
    return wave


def synthetic_lane(bits=320, lag=52, latency=20, phase=0.5, even_amplitude=0.1, odd_amplitude=0.07,
                   edit_stream=None, edit_levels=None, ladders=None, decide_at=None, select_inverted=False,
                   mux_passes_other=False, first_tap=0.3):
    """Waveforms of an ideal lane run.

    Bit n sits at the slicer inputs for one UI from LANE_START + (n + latency) UI,
    as amplitude x (d[n] + first_tap d[n-1]). The even clock samples the even bits,
    phase UI into each. The ladder nodes read ladders (V), and the slicers
    decide at decide_at (V, the ladders unless given). Each mux's select holds
    the decision on the bit before (inverted with select_inverted) and the mux
    passes the slicer that it names (the other one with mux_passes_other).
    The demux stream is the decisions, lag bits late, in words of q0 to q7
    read at the rising edge of clk2g.
    """
    sent = prbs.prbs7(bits)
    symbols = 2 * sent - 1
    stop = lane.LANE_START + (bits + 4) * UI
    t = np.arange(0.0, stop, 0.5e-12)
    ladders = dict(LADDERS, **(ladders or {}))
    decide_at = dict(ladders, **(decide_at or {}))

    # Build the slicer inputs and clocks
    position = (t - lane.LANE_START) / UI - latency
    index = np.floor(position).astype(int)
    valid = (index >= 1) & (index < bits)
    scale = np.ones(bits)
    for bit, factor in (edit_levels or {}).items():
        scale[bit] = factor
    per_bit = np.zeros(bits)
    per_bit[1:] = (symbols[1:] + first_tap * symbols[:-1]) * scale[1:]
    level = np.zeros(t.size)
    level[valid] = per_bit[index[valid]]
    cycle = np.mod(position - phase, 2.0)
    amplitude = np.where(np.arange(bits) % 2 == 0, even_amplitude, odd_amplitude)
    table = {
        "time": t,
        "sum_e": even_amplitude * level,
        "sum_o": odd_amplitude * level,
        "clk_e": np.where(cycle < 1.0, VDD, 0.0),
        "clk_o": np.where(cycle >= 1.0, VDD, 0.0),
        "pad": np.zeros(t.size),
        "ivdd": np.full(t.size, 10e-3),
    }

    # Decide every bit on its side's slicers and muxes
    inputs = amplitude * per_bit
    outputs = {name: (inputs > decide_at[name]).astype(int) for name in lane.SLICERS}
    selects, decisions = np.zeros(bits, dtype=int), np.zeros(bits, dtype=int)
    for n in range(bits):
        _, plus, minus = lane.WIRING["e" if n % 2 == 0 else "o"]
        selects[n] = (decisions[n - 1] if n else 0) ^ int(select_inverted)
        chosen = plus if selects[n] ^ int(mux_passes_other) else minus
        decisions[n] = outputs[chosen][n]

    # Hold each output and latch until its next edge, and each select around its own
    for name, _, side in sources.SLICERS:
        parity = 0 if side == "e" else 1
        values = np.where(np.arange(bits) % 2 == parity, outputs[name], 0)
        table[f"out_{name}"] = VDD * held(t, position, parity, values, phase + OUTPUT_DELAY / UI)
        table[f"th_{name}"] = np.full(t.size, ladders[name])
    for side, parity in (("e", 0), ("o", 1)):
        table[f"l_{side}"] = VDD * held(t, position, parity, decisions, phase + LATCH_DELAY / UI)
        table[f"sel_{side}"] = VDD * held(t, position, parity, selects, phase - 0.5)

    # Build the demux words, q0 the earliest bit
    first_word = 0.7e-9
    words = int(np.ceil((stop - first_word) / (8 * UI)))
    stream = np.zeros(8 * words, dtype=int)
    for j in range(stream.size):
        if 0 <= j - lag < bits:
            stream[j] = decisions[j - lag]
    if edit_stream:
        stream = edit_stream(stream)
    word = np.floor((t - first_word + 4 * UI) / (8 * UI)).astype(int)
    inside = (word >= 0) & (word < words)
    for b in range(8):
        q = np.zeros(t.size)
        q[inside] = stream[8 * word[inside] + b] * VDD
        table[f"q{b}"] = q
    rising = np.mod(t - first_word, 8 * UI) < 4 * UI
    table["clk2g"] = np.where(rising & (t >= first_word), VDD, 0.0)
    return table, sent


def judged(table, sent):
    """Figures of the lane, or None when a check stops the evaluation."""
    try:
        figures, _, _, _, _ = lane.evaluate(table, sent, VDD, **JUDGING)
    except lane.CheckFailed:
        return None
    return figures


def test_clean_lane_known_answers():
    table, sent = synthetic_lane()
    figures, sides, first, _, problems = lane.evaluate(table, sent, VDD, **JUDGING)
    assert figures["bit_errors"] == 0
    assert figures["lag_bits"] == 52
    assert first == lane.START_UP_BITS
    words = np.ceil((table["time"][-1] - 0.7e-9) / (8 * UI))
    assert figures["bits_compared"] == 8 * words - 52 - lane.START_UP_BITS
    assert figures["vmargin_even_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["vmargin_odd_mv"] == pytest.approx(70.0 - 9.0, abs=0.5)
    assert figures["vmargin_mv"] == pytest.approx(61.0, abs=0.5)
    assert figures["energy_pj_per_bit"] == pytest.approx(0.4375, rel=1e-3)
    assert figures["pad_mean_mv"] == pytest.approx(0.0, abs=1e-9)

    # the ladders sit at the codes, so both margins agree, and every slicer decision is clear and right
    assert figures["vmargin_by_code_mv"] == pytest.approx(figures["vmargin_mv"], abs=1e-9)
    assert problems == []
    assert figures["decisions_judged"] == 3 * sides["e"][2].size + 2 * sides["o"][2].size
    assert figures["slicer_disagreements"] == figures["mux_disagreements"] == figures["select_disagreements"] == 0
    assert figures["largest_disagreement_mv"] == 0.0


def test_phases_are_measured_per_side():
    table, sent = synthetic_lane(phase=0.4)
    figures = judged(table, sent)
    assert figures["sample_phase_even_ps"] == pytest.approx((20 + 0.4) * UI * 1e12, abs=0.6)
    assert figures["sample_phase_odd_ps"] == pytest.approx((20 + 0.4) * UI * 1e12, abs=0.6)
    assert figures["sample_phase_ps"] == figures["sample_phase_even_ps"]


def test_worst_side_in_both_orders():
    table, sent = synthetic_lane(even_amplitude=0.07, odd_amplitude=0.1)
    figures = judged(table, sent)
    assert figures["vmargin_even_mv"] == pytest.approx(61.0, abs=0.5)
    assert figures["vmargin_odd_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["vmargin_mv"] == pytest.approx(61.0, abs=0.5)


def test_error_at_bit_30_counts():
    def flip(stream):
        stream = stream.copy()
        stream[30 + 52] ^= 1
        return stream
    table, sent = synthetic_lane(edit_stream=flip)
    figures = judged(table, sent)
    assert figures["bit_errors"] == 1
    assert figures["lag_bits"] == 52


def test_margin_over_exactly_the_compared_bits():
    # a closed bit during start-up is not compared, one after it is
    table, sent = synthetic_lane(edit_levels={6: 0.2})
    assert judged(table, sent)["vmargin_even_mv"] == pytest.approx(100.0, abs=0.5)
    table, sent = synthetic_lane(edit_levels={30: -1.0})
    assert judged(table, sent)["vmargin_even_mv"] < 0.0


def test_swapped_even_and_odd_bits_fail():
    def swap(stream):
        pairs = stream.reshape(-1, 2)
        return pairs[:, ::-1].reshape(-1)
    table, sent = synthetic_lane(edit_stream=swap)
    figures = judged(table, sent)
    assert figures is None or figures["bit_errors"] > 10


def test_word_one_pair_early_fails():
    def slip(stream):
        # from word 20 on, every word arrives one pair early
        return np.concatenate([stream[:160], stream[162:], [0, 0]])
    table, sent = synthetic_lane(edit_stream=slip)
    figures = judged(table, sent)
    assert figures is None or figures["bit_errors"] > 10


def test_single_word_one_pair_early_fails():
    def early(stream):
        stream = stream.copy()
        stream[200:208] = stream[202:210]
        return stream
    table, sent = synthetic_lane(edit_stream=early)
    figures = judged(table, sent)
    assert figures is None or figures["bit_errors"] > 0


def test_lag_one_period_late_is_not_taken():
    # the first period's bits are compared, so a stream one period late shows errors
    table, sent = synthetic_lane(lag=52 + 127)
    figures = judged(table, sent)
    assert figures is None or figures["bit_errors"] > 20


def test_missing_or_garbled_waveforms_fail():
    table, sent = synthetic_lane()
    broken = dict(table)
    del broken["clk2g"]
    with pytest.raises(KeyError):
        lane.evaluate(broken, sent, VDD, **JUDGING)
    flat = dict(table)
    flat["clk2g"] = np.zeros(table["time"].size)
    with pytest.raises(lane.CheckFailed):
        lane.evaluate(flat, sent, VDD, **JUDGING)
    stopped = dict(table)
    stopped["clk_o"] = np.where(table["time"] < 10e-9, table["clk_o"], 0.0)
    with pytest.raises((ValueError, lane.CheckFailed)):
        lane.evaluate(stopped, sent, VDD, **JUDGING)


WRONG_SIGN = {"dpe": -H1, "dne": H1, "dpo": -H1, "dno": H1}


def evaluated(**options):
    table, sent = synthetic_lane(**options)
    figures, _, _, decided, problems = lane.evaluate(table, sent, VDD, **JUDGING)
    return figures, decided, problems


def test_swapped_select_costs_two_first_taps_and_fails_the_check():
    clean, _, _ = evaluated(odd_amplitude=0.1)
    figures, _, problems = evaluated(odd_amplitude=0.1, select_inverted=True)
    assert clean["vmargin_mv"] == pytest.approx(100.0, abs=1e-6)
    for key in ("vmargin_even_mv", "vmargin_odd_mv", "vmargin_mv"):
        assert figures[key] == pytest.approx(clean[key] - 2 * H1 * 1e3, abs=1e-6)
    assert figures["vmargin_by_code_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["bit_errors"] == 0
    assert figures["select_disagreements"] == figures["bits_compared"]
    assert any("selects differ" in line for line in problems)


def test_wrong_sign_first_tap_on_the_ladders_costs_two_first_taps_and_fails_the_check():
    # the slicers decide at the codes' thresholds, so every input between the two signs disagrees
    options = {"even_amplitude": 0.05, "odd_amplitude": 0.05, "first_tap": 0.6}
    clean, _, _ = evaluated(**options)
    figures, _, problems = evaluated(ladders=WRONG_SIGN, decide_at=LADDERS, **options)
    assert clean["vmargin_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["vmargin_mv"] == pytest.approx(50.0 - 2 * H1 * 1e3, abs=1e-6)
    assert figures["vmargin_by_code_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["bit_errors"] == 0
    assert figures["slicer_disagreements"] > 0
    assert figures["largest_disagreement_mv"] == pytest.approx(50.0, abs=1e-6)
    assert "slicer decisions disagree" in problems[0]


def test_wrong_sign_first_tap_that_the_slicers_apply_costs_two_first_taps():
    # a slicer that does what its ladders show passes the decision check, and the margin shows the fault
    figures, _, problems = evaluated(odd_amplitude=0.1, ladders=WRONG_SIGN)
    assert figures["vmargin_mv"] == pytest.approx(100.0 - 2 * H1 * 1e3, abs=1e-6)
    assert figures["vmargin_by_code_mv"] == pytest.approx(100.0, abs=1e-6)
    assert problems == []


def test_mux_passing_the_slicer_not_selected_fails():
    # bit 40 lands between the two thresholds, where only the selected slicer gives the right bit
    figures, _, problems = evaluated(mux_passes_other=True, edit_levels={40: 0.1})
    assert figures["mux_disagreements"] >= 1
    assert any("slicer that the select names" in line for line in problems)
    figures, _, problems = evaluated(edit_levels={40: 0.1})
    assert figures["mux_disagreements"] == 0 and problems == []


def slice_netlist():
    cells = ("slicer", "unroll_mux", "rx_slice")
    return "\n".join((ngspice.ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)


def test_mux_wiring_from_the_netlist():
    text = slice_netlist()
    assert lane.mux_wiring(text) == lane.WIRING
    swapped = text.replace("xmux_e dpe dne l_o", "xmux_e dne dpe l_o")
    assert lane.mux_wiring(swapped) == {"e": ("xmux_e", "dne", "dpe"), "o": lane.WIRING["o"]}
    for broken in (text.replace("xmux_o dpo dno", "xmux_o dpo dpob"), text.replace("l_o lb_o m_o", "l_e lb_o m_o"),
                   text.replace(".subckt unroll_mux", ".subckt unroll_muxx"), text.replace("xmux_o ", "* xmux_o ")):
        with pytest.raises(lane.CheckFailed):
            lane.mux_wiring(broken)


def test_slicers_swapped_at_a_mux_cost_two_first_taps():
    # with the eye open both slicers give the same bits, so only the wiring shows which one the mux took
    table, sent = synthetic_lane(odd_amplitude=0.1, mux_passes_other=True)
    wiring = lane.mux_wiring(slice_netlist().replace("xmux_e dpe dne", "xmux_e dne dpe").replace(
        "xmux_o dpo dno", "xmux_o dno dpo"))
    figures, _, _, _, problems = lane.evaluate(table, sent, VDD, REFERRAL, LEVELS, wiring)
    assert figures["vmargin_mv"] == pytest.approx(100.0 - 2 * H1 * 1e3, abs=1e-6)
    assert figures["vmargin_by_code_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["bit_errors"] == 0 and problems == []


def test_decision_limit_in_millivolts():
    # the even inputs sit at 70 mV: 4 mV from the error slicer's ladder is not judged, 6 mV is
    figures, _, problems = evaluated(ladders={"err": 0.074}, decide_at={"err": 0.066})
    assert figures["slicer_disagreements"] == 0 and problems == []
    assert figures["largest_disagreement_mv"] == pytest.approx(4.0, abs=1e-6)
    figures, _, problems = evaluated(ladders={"err": 0.064}, decide_at={"err": 0.072})
    assert figures["slicer_disagreements"] > 0 and problems
    assert figures["largest_disagreement_mv"] == pytest.approx(6.0, abs=1e-6)


def test_decision_judged_over_the_aperture():
    # the input of one error decision drops below the error threshold some ps after its edge, and the slicer
    # decides on the later level, which the check may only call wrong when the drop falls outside the aperture
    for delay, disagreements in ((7e-12, 0), (14e-12, 1)):
        table, sent = synthetic_lane()
        _, sides, _, _, _ = lane.evaluate(table, sent, VDD, **JUDGING)
        edges, values, index = sides["e"]
        edge = edges[np.flatnonzero(values > 0.12)[0]]
        t = table["time"]
        table["sum_e"] = np.where((t >= edge + delay) & (t < edge + 25e-12), 0.07, table["sum_e"])
        held = (t >= edge + OUTPUT_DELAY) & (t < edge + 2 * UI + OUTPUT_DELAY)
        table["out_err"] = np.where(held, 0.0, table["out_err"])
        figures, _, _, _, problems = lane.evaluate(table, sent, VDD, **JUDGING)
        assert figures["slicer_disagreements"] == disagreements
        assert figures["largest_disagreement_mv"] == pytest.approx(30.0 * disagreements, abs=1e-6)
        assert bool(problems) == bool(disagreements)


def test_applied_threshold_takes_the_gain_and_offset():
    table, sent = synthetic_lane(odd_amplitude=0.1, ladders={name: value * 0.8 for name, value in LADDERS.items()},
                                 decide_at={name: value + 0.002 for name, value in LADDERS.items()})
    referral = {name: (1.25, 0.002) for name in lane.SLICERS}
    figures, _, _, decided, problems = lane.evaluate(table, sent, VDD, referral, LEVELS)
    assert problems == []
    assert figures["vmargin_mv"] == pytest.approx(98.0, abs=1e-6)
    assert np.allclose(decided["e"]["threshold"]["dpe"], 0.032)
    assert np.allclose(decided["o"]["threshold"]["dno"], -0.028)
    assert np.allclose(decided["e"]["threshold"]["err"], 0.102)

    # without the gain the thresholds sit 6 mV nearer zero
    flat = {name: (1.0, 0.002) for name in lane.SLICERS}
    figures, _, _, _, _ = lane.evaluate(table, sent, VDD, flat, LEVELS)
    assert figures["vmargin_mv"] == pytest.approx(92.0, abs=1e-6)


def test_input_referral_from_the_case():
    step = 2 * slicer_block.nominal_lsb(VDD)
    case = {"threshold_step_mv": step * 1e3, "slicer_offset_mv": {"pe": 1.0, "ne": -2.0, "po": 3.0, "no": -4.0,
                                                                  "er": 5.0}}
    referral = lane.input_referral(case, VDD)
    assert referral["dpe"] == (pytest.approx(2.0), pytest.approx(1e-3))
    assert referral["dno"] == (pytest.approx(2.0), pytest.approx(-4e-3))
    assert referral["err"][1] == pytest.approx(5e-3)
    for broken in ({"threshold_step_mv": step * 1e3}, dict(case, threshold_step_mv=-1.0),
                   dict(case, slicer_offset_mv={"pe": 1.0}), dict(case, threshold_step_mv="x"),
                   dict(case, slicer_offset_mv=dict(case["slicer_offset_mv"], er=float("nan")))):
        with pytest.raises(lane.CheckFailed):
            lane.input_referral(broken, VDD)


def test_applied_margin_picks_the_worst_in_both_orders():
    assert lane.applied_margin([0.05, -0.02], [1, 0], [0.01, 0.01]) == pytest.approx(0.03)
    assert lane.applied_margin([-0.02, 0.05], [0, 1], [0.01, 0.01]) == pytest.approx(0.03)
    assert lane.applied_margin([0.05, 0.02], [1, 0], [0.01, -0.01]) == pytest.approx(-0.03)
    for values, bits, thresholds in (([], [], []), ([0.1], [1], [0.0, 0.0]), ([np.nan], [1], [0.0]),
                                     ([0.1], [2], [0.0]), ([0.1], [1], [np.nan])):
        with pytest.raises(ValueError):
            lane.applied_margin(values, bits, thresholds)


def test_missing_or_garbled_decision_nodes_fail():
    table, sent = synthetic_lane()
    for column in ("sel_e", "l_o", "out_err", "th_dno"):
        broken = dict(table)
        del broken[column]
        with pytest.raises(KeyError):
            lane.evaluate(broken, sent, VDD, **JUDGING)

    # a select or output left between the rails is never read as a level
    for column, kind in (("sel_o", "select"), ("out_dpe", "slicer"), ("l_e", "mux")):
        halfway = dict(table)
        halfway[column] = np.full(table["time"].size, VDD / 2)
        figures, _, _, _, problems = lane.evaluate(halfway, sent, VDD, **JUDGING)
        assert figures[f"{kind}_disagreements"] > 0 and problems
    short = dict(table)
    short["out_dno"] = table["out_dno"][:-10]
    with pytest.raises(ValueError):
        lane.evaluate(short, sent, VDD, **JUDGING)


def threshold_table(table, codes, scale=1.0, shift=0.0):
    table = dict(table)
    for name, prefix, _ in sources.SLICERS:
        table[f"th_{name}"] = np.full(table["time"].size, codes.th[prefix] * STEP * scale + shift)
    return table


def codes_at(h1_code, error_code):
    codes = sources.Codes()
    codes.th.update(thpe=h1_code, thne=-h1_code, thpo=h1_code, thno=-h1_code, ther=error_code)
    return codes


def test_thresholds_at_their_codes_pass():
    table, sent = synthetic_lane()
    _, sides, _, _, _ = lane.evaluate(table, sent, VDD, **JUDGING)
    codes = codes_at(25, 90)
    figures, wrong = lane.thresholds(threshold_table(table, codes, scale=1.04), sides, codes, STEP)
    assert wrong == []
    assert figures["threshold_err_mv"] == pytest.approx(90 * STEP * 1.04e3)
    assert figures["threshold_err_code_mv"] == pytest.approx(90 * STEP * 1e3)
    assert figures["threshold_dne_mv"] == pytest.approx(-25 * STEP * 1.04e3)


def test_unsettled_or_reversed_thresholds_fail():
    table, sent = synthetic_lane()
    _, sides, _, _, _ = lane.evaluate(table, sent, VDD, **JUDGING)
    codes = codes_at(25, 90)
    _, wrong = lane.thresholds(threshold_table(table, codes, scale=0.5), sides, codes, STEP)
    assert len(wrong) == 5
    _, wrong = lane.thresholds(threshold_table(table, codes, scale=-1.0), sides, codes, STEP)
    assert len(wrong) == 5

    # 2.5 LSB is too far for the data slicers, and within 5% of the error slicer's 108 mV
    _, wrong = lane.thresholds(threshold_table(table, codes, shift=2.5 * STEP), sides, codes, STEP)
    assert len(wrong) == 4 and "xerr" not in " ".join(wrong)


def test_threshold_sampled_at_first_compared_bit():
    table, sent = synthetic_lane()
    _, sides, _, _, _ = lane.evaluate(table, sent, VDD, **JUDGING)
    codes = codes_at(25, 90)
    first = min(sides["e"][0][0], sides["o"][0][0])
    for settled, failures in ((first - 2 * UI, 0), (first + UI, 5)):
        ladders = threshold_table(table, codes)
        for name, _, _ in sources.SLICERS:
            ladders[f"th_{name}"] = np.where(table["time"] >= settled, ladders[f"th_{name}"], 0.0)
        _, wrong = lane.thresholds(ladders, sides, codes, STEP)
        assert len(wrong) == failures


def test_pulse_of_a_gaussian_response_is_the_smoothed_driver_bit():
    # Roll the response off well inside the sweep, so its end does not ring the pulse
    frequency = np.arange(1, front.AC_POINTS + 1) * front.AC_STEP
    corner = 10e9
    t, pulse = front.pulse_from_response(np.exp(-0.5 * (frequency / corner) ** 2).astype(complex))

    # Build the same bit in time: the driver's trapezoid convolved with the Gaussian's impulse response
    step = t[1] - t[0]
    edge, swing = sources.DRIVER_EDGE, sources.DRIVER_SWING / 2
    bit = np.clip(np.minimum(t / edge, (UI + edge - t) / edge), 0.0, 1.0) * swing
    sigma = 1 / (2 * np.pi * corner)
    tau = np.arange(-6 * sigma, 6 * sigma + step, step)
    kernel = np.exp(-0.5 * (tau / sigma) ** 2)
    expected = np.convolve(bit, kernel / kernel.sum(), mode="same")
    inside = t < 4 * UI
    assert np.max(np.abs(pulse[inside] - expected[inside])) < 0.01 * swing


def test_pulse_follows_the_response_gain_and_delay():
    frequency = np.arange(1, front.AC_POINTS + 1) * front.AC_STEP
    delayed = 0.5 * np.exp(-2j * np.pi * frequency * 200e-12)
    t, pulse = front.pulse_from_response(delayed)
    _, through = front.pulse_from_response(np.ones(front.AC_POINTS, dtype=complex))
    assert pulse.max() == pytest.approx(through.max() / 2, rel=0.02)
    start = t[pulse > pulse.max() / 2][0] - t[through > through.max() / 2][0]
    assert start == pytest.approx(200e-12, abs=1.5e-12)


def test_codes_on_the_pins():
    assert sources.bus(-1, 9) == [1] * 9
    assert sources.bus(5, 5) == [0, 0, 1, 0, 1]
    assert sources.sign_magnitude(-0.0101, 1e-3) == (32 | 10, pytest.approx(-0.010))
    assert sources.sign_magnitude(0.5, 1e-3) == (31, pytest.approx(0.031))
    assert sources.threshold_code(0.0351, 1.17e-3) == 30
    assert sources.threshold_code(-1.0, 1.17e-3) == -256


def test_slice_ports_follow_rx_slice():
    text = (ngspice.ROOT / "spice" / "rx_slice.sp").read_text()
    header = text[text.index(".subckt rx_slice"):text.index("params:")]
    ports = header.replace("+", " ").split()[2:]
    assert sources.SLICE_PORTS.replace("vsup 0", "vdd vss").split() == ports


POINT_LOG = """Doing analysis at TEMP = 25
point_offset 1.5e-03
point_bias iref 3.1e-01
point_nodes
xdpe.dac_p = 5.400000e-01
xdpe.dac_n = 5.750000e-01
xdpe.nin_p#dbody = 1.0e-01
xdne.x1.dac_p = 5.750000e-01
xdne.x1.dac_n = 5.400000e-01
xerr.dac_p = 5.000000e-01
xerr.dac_n = 6.000000e-01
xdpo.dac_p = 5.400000e-01
xdpo.dac_n = 5.750000e-01
xdno.dac_p = 5.750000e-01
xdno.dac_n = 5.400000e-01
xbias.pgate = 3.0e-01
xctle.src_p = 1.2e-01
xsum_e.tail = 1.0e-01
xsum_o.tail = 1.0e-01
ctle_p = 5.0e-01
ctle_n = 5.0e-01
sum_e_p = 6.3e-01
sum_e_n = 6.3e-01
sum_o_p = 6.3e-01
sum_o_n = 6.3e-01
vbn_ctle = 3.3e-01
vbn_sum = 3.3e-01
vbn_tap = 3.3e-01
drv_p = 0.0e+00
xchannel.xleg_p.s1 = 0.0e+00
vpin_ctle4#branch = 0.0e+00
point_end
point_offset -0.5e-03
"""


def test_front_nodes_and_ladder_pairs_from_the_log():
    nodes = front.front_nodes(POINT_LOG)
    assert nodes["xbias.pgate"] == pytest.approx(0.3) and nodes["sum_e_p"] == pytest.approx(0.63)
    for bench_node in ("drv_p", "xchannel.xleg_p.s1", "vpin_ctle4#branch", "xdpe.nin_p#dbody"):
        assert bench_node not in nodes
    assert front.ladder_pair(nodes, "dne") == ("xdne.x1.dac_p", "xdne.x1.dac_n")
    gate_p, gate_n = front.ladder_pair(nodes, "err")
    assert nodes[gate_n] - nodes[gate_p] == pytest.approx(0.1)
    assert [value for _, value in ngspice.echoed(POINT_LOG, "point_offset", 2)] == [1.5e-3, -0.5e-3]


def test_missing_slicer_or_echo_fails():
    with pytest.raises(RuntimeError):
        front.front_nodes(POINT_LOG.replace("xdno.", "xdnx."))
    with pytest.raises(RuntimeError):
        front.front_nodes(POINT_LOG.replace("vbn_tap =", "vbn_tapx ="))
    with pytest.raises(RuntimeError):
        front.ladder_pair(front.front_nodes(POINT_LOG.replace("xerr.dac_n", "xerr.x2.dac_n = 0.6\nxerr.dac_n")), "err")
    with pytest.raises(RuntimeError):
        ngspice.echoed(POINT_LOG, "point_offset", 3)
    with pytest.raises(RuntimeError):
        ngspice.echoed("point_bias iref high\n", "point_bias")


def test_header_cards_are_replaced_once():
    header = "* tt\n.temp 25\n.param vdd=0.7\n.param rfac=1.0\n"
    moved = corner.replace_card(corner.replace_card(header, r"\.temp\b.*", ".temp 105"),
                                r"\.param\s+vdd\s*=.*", ".param vdd=0.665")
    assert ".temp 105" in moved and ".param vdd=0.665" in moved and ".param rfac=1.0" in moved
    with pytest.raises(ValueError):
        corner.replace_card("* tt\n", r"\.temp\b.*", ".temp 0")


def test_lane_deck_starts_the_front_end_at_its_operating_point():
    nodes = front.front_nodes(POINT_LOG)
    codes = codes_at(25, 90)
    deck, stop = lane.lane_deck(codes, prbs.prbs7(40), 1.0, {"iref": 0.31, "vbn_ctle": 0.33}, nodes, 2e-12, 0.7)
    lines = deck.splitlines()
    assert ".ic v(vsup)=0.7" in lines and ".ic v(vcm)=0.46" in lines
    assert ".ic v(thpe4)=0.7" in lines and ".ic v(thpe5)=0.7" not in lines
    assert ".ic v(iref)=0.310000" in lines
    assert ".ic v(xdut.vbn_ctle)=0.330000" in lines
    assert ".ic v(xdut.xbias.pgate)=0.300000" in lines
    assert not any("drv_p" in line for line in lines if line.startswith(".ic"))
    for node, value in nodes.items():
        assert f".ic v(xdut.{node})={value:.6f}" in lines
    assert "let th_dne = v(xdut.xdne.x1.dac_n) - v(xdut.xdne.x1.dac_p)" in lines
    assert f".tran 0.5p {stop:.4e} 0 2.000e-12 uic" in lines
    assert stop == pytest.approx(lane.LANE_START + 44 * UI)

    # the driver holds 0 V until the first bit, from B sources that set no breakpoints
    first = lines.index("Bdrv_p drv_p 0 V = pwl(time,")
    assert lines[first + 1].split(",")[:4] == ["+ 0.000000e+00", "0.0000", f"{lane.LANE_START:.6e}", "0.0000"]
    assert not any(line.startswith(("Vdrv", "Vsrc_ck")) for line in lines)
    clock = lines.index("Bsrc_ck_i src_ck_i 0 V = pwl(time,")
    assert lines[clock + 1].startswith(f"+ 0.000000e+00,0.0000,{sources.CLOCK_START:.6e},0.0000,")


def test_behavioural_clock_matches_the_pulse_source():
    text = sources.quadrature_clocks(1e-9, 0.7).split("Rsrc_ck_i")[0]
    values = [float(word) for line in text.splitlines() if line.startswith("+")
              for word in line[1:].replace(")", "").split(",") if word.strip()]
    times, volts = values[0::2], values[1::2]
    rise = next(index for index, volt in enumerate(volts) if volt == 0.7)
    assert times[rise] - times[rise - 1] == pytest.approx(sources.CLOCK_EDGE)
    assert times[rise + 1] - times[rise - 1] == pytest.approx(sources.CLOCK_PERIOD / 2)
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


CASES = ngspice.ROOT / "tests" / "cases"


def stored_codes():
    import json
    return json.loads((CASES / "lane_codes.json").read_text())


def write_codes(tmp_path, **changes):
    import json
    found = stored_codes()
    found.update(changes)
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(found))
    return path


def test_stored_codes_reach_the_pins():
    codes = lane.read_codes(CASES / "lane_codes.json", {"ctle_code": 22})
    assert (codes.ctle, codes.t2, codes.t3, codes.pi) == (22, 48, 56, 28)
    assert codes.th == {"thpe": 33, "thne": -32, "ther": 205, "thpo": 34, "thno": -40}
    names, levels = codes.pin_levels()
    pins = dict(zip(names, levels))
    assert [pins[f"ctle{b}"] for b in range(4, -1, -1)] == [1, 0, 1, 1, 0]
    assert [pins[f"t2_{b}"] for b in range(5, -1, -1)] == [1, 1, 0, 0, 0, 0]
    assert [pins[f"thne{b}"] for b in range(8, -1, -1)] == [1, 1, 1, 1, 0, 0, 0, 0, 0]
    assert (pins["si"], pins["sq"]) == (1, 0)
    assert [pins[f"w{b}"] for b in range(15, -1, -1)] == [0] * 13 + [1, 1, 1]
    assert pins["cal"] == 0 and pins["fe1"] == pins["fo0"] == 0


def test_thresholds_of_each_side_follow_their_codes():
    codes = lane.read_codes(CASES / "lane_codes.json", {"ctle_code": 22})
    levels = lane.slicer_thresholds(codes, 1.25e-3)
    assert levels["e"] == (pytest.approx(33 * 1.25e-3), pytest.approx(-32 * 1.25e-3))
    assert levels["o"] == (pytest.approx(34 * 1.25e-3), pytest.approx(-40 * 1.25e-3))


@pytest.mark.parametrize("changes", [
    {"t2": 64}, {"th_pe": -1}, {"th_ne": "480"}, {"pi_code": 64}, {"w": 1.5}, {"ctle": True},
    {"cal": 1}, {"force_e": 2}, {"ctle": 21}, {"w": 15}, {"si": 0}, {"pi_code": 29},
])
def test_garbled_codes_fail(tmp_path, changes):
    with pytest.raises(lane.CheckFailed):
        lane.read_codes(write_codes(tmp_path, **changes), {"ctle_code": 22})


def test_missing_or_unreadable_codes_fail(tmp_path):
    with pytest.raises(lane.CheckFailed):
        lane.read_codes(tmp_path / "absent.json", {"ctle_code": 22})
    found = stored_codes()
    del found["th_er"]
    path = tmp_path / "short.json"
    path.write_text(__import__("json").dumps(found))
    with pytest.raises(lane.CheckFailed):
        lane.read_codes(path, {"ctle_code": 22})
    cut = tmp_path / "cut.json"
    cut.write_text((CASES / "lane_codes.json").read_text()[:200])
    with pytest.raises(lane.CheckFailed):
        lane.read_codes(cut, {"ctle_code": 22})
    listed = tmp_path / "list.json"
    listed.write_text("[22, 48]")
    with pytest.raises(lane.CheckFailed):
        lane.read_codes(listed, {"ctle_code": 22})


# A pulse whose cursors at PHASE are q0 = 100 mV, q1 = 30 mV and q2 = 10 mV, the rest zero
PHASE = 1.2e-9
CURSORS = {0: 0.100, 1: 0.030, 2: 0.010}


def margin_case(offset_mv=2.0):
    ks = np.arange(-12, 50)
    knots = PHASE + ks * UI
    values = np.array([CURSORS.get(int(k), 0.0) for k in ks]) * 1e3
    step = 0.5
    grid = knots[0] + np.arange(int(round((knots[-1] - knots[0]) / (step * 1e-12)))) * step * 1e-12
    return {"pulse": {"start_ps": grid[0] * 1e12, "step_ps": step, "mv": list(np.interp(grid, knots, values))},
            "tap2_step_mv": 1.0, "tap3_step_mv": 0.7, "threshold_step_mv": 1.0, "path_offset_mv": offset_mv,
            "clock_skew_ps": 50.0, "pi_delay_ps": [10.0 + 1.95 * code for code in range(64)],
            "odd_edge_error_ps": -0.5, "ctle_code": 0}


def margin_sides(sent, phases):
    sides = {}
    for side, phase in phases.items():
        index = np.arange(40 + (side == "o"), 280, 2)
        edges = lane.LANE_START + index * UI + phase
        sides[side] = (edges, np.zeros(index.size), index)
    return sides


def margin_codes(t2):
    codes = sources.Codes()
    codes.t2 = t2
    codes.th.update(thpe=30, thne=-30, thpo=30, thno=-30)
    return codes


def selected(sent, sides, h1=0.030, swapped=False):
    """Thresholds (V) of the slicer that the previous bit selects, or the other one when swapped."""
    return {side: np.where((sent[index - 1] == 1) != swapped, h1, -h1) for side, (_, _, index) in sides.items()}


def test_model_margin_at_given_phases_known_answers():
    sent = prbs.prbs7(320)
    sides = margin_sides(sent, {"e": PHASE, "o": PHASE})
    case = margin_case()
    applied = selected(sent, sides)

    # taps at the postcursors leave q0 less the offset
    margins = lane.model_margins(case, margin_codes(10), sent, sides, applied)
    assert margins["e"] == pytest.approx(0.098, abs=1e-6)
    assert margins["o"] == pytest.approx(0.098, abs=1e-6)

    # tap 2 off, then of the wrong sign
    assert lane.model_margins(case, margin_codes(0), sent, sides, applied)["e"] == pytest.approx(0.088, abs=1e-6)
    assert lane.model_margins(case, margin_codes(32 | 10), sent, sides, applied)["e"] == pytest.approx(0.078, abs=1e-6)

    # the offset's sign is taken against the worse bit
    assert lane.model_margins(margin_case(-3.0), margin_codes(10), sent, sides, applied)["o"] == \
        pytest.approx(0.097, abs=1e-6)


def test_model_margin_takes_the_applied_thresholds():
    sent = prbs.prbs7(320)
    sides = margin_sides(sent, {"e": PHASE, "o": PHASE})
    case = margin_case()

    # the other slicer of each pair costs two first taps, whatever the codes say
    margins = lane.model_margins(case, margin_codes(10), sent, sides, selected(sent, sides, swapped=True))
    assert margins["e"] == pytest.approx(0.098 - 0.060, abs=1e-6)
    assert margins["o"] == pytest.approx(0.098 - 0.060, abs=1e-6)

    # thresholds 5 mV down on the odd side only, where the offset already costs the zeros 2 mV
    applied = selected(sent, sides)
    applied["o"] = applied["o"] - 0.005
    margins = lane.model_margins(case, margin_codes(10), sent, sides, applied)
    assert margins["e"] == pytest.approx(0.098, abs=1e-6)
    assert margins["o"] == pytest.approx(0.093, abs=1e-6)
    with pytest.raises(ValueError):
        lane.model_margins(case, margin_codes(10), sent, sides, {"e": applied["e"], "o": applied["o"][:-1]})


def test_model_margin_takes_each_sides_own_phase_in_both_orders():
    sent = prbs.prbs7(320)
    case = margin_case()
    late = PHASE + 20e-12
    sides = margin_sides(sent, {"e": PHASE, "o": late})
    first = lane.model_margins(case, margin_codes(10), sent, sides, selected(sent, sides))
    sides = margin_sides(sent, {"e": late, "o": PHASE})
    second = lane.model_margins(case, margin_codes(10), sent, sides, selected(sent, sides))
    assert first["e"] == pytest.approx(0.098, abs=1e-6) and first["o"] < 0.09
    assert second["o"] == pytest.approx(0.098, abs=1e-6) and second["e"] == pytest.approx(first["o"], abs=1e-3)


def test_model_margin_outside_the_pulse_fails():
    sent = prbs.prbs7(320)
    case = margin_case()
    with pytest.raises(ValueError):
        sides = margin_sides(sent, {"e": PHASE + 20 * UI, "o": PHASE})
        lane.model_margins(case, margin_codes(10), sent, sides, selected(sent, sides))


def test_model_phases_from_the_pi_table():
    case = margin_case()
    phases = lane.model_phases(case, 40)
    assert phases["e"] == pytest.approx(((50.0 + 10.0 + 1.95 * 40) * 1e-12) % UI)
    assert phases["o"] == pytest.approx(((50.0 + 10.0 + 1.95 * 40 - 0.5) * 1e-12) % UI)
    assert lane.wrapped(0.9 * UI) == pytest.approx(-0.1 * UI)
    assert lane.wrapped(-0.4 * UI) == pytest.approx(-0.4 * UI)


def test_levels_at_matches_the_stream_model():
    t = np.arange(0, 4e-9, 0.5e-12)
    pulse = 0.2 * np.exp(-((t - 1.7e-9) / 40e-12) ** 2)
    bits = prbs.prbs7(300)
    k, q = link.cursors(t, pulse, 0.0, 1.7e-9, 2, 12)
    taps = {2: float(q[k == 2][0]), 3: 0.004}
    levels, first = link.lane_levels(bits, k, q, taps, 0.001)
    index = np.arange(first, first + levels.size)
    found = link.levels_at(t, pulse, bits, index, np.full(index.size, 1.7e-9), taps, 0.001, 2, 12)
    assert np.allclose(found, levels, atol=1e-12)

    # the driver sits at 0 before the first bit, so bit 0 sees only its precursors
    symbols = 2 * bits - 1
    expected = sum(float(q[k == -j][0]) * symbols[j] for j in range(3))
    assert link.levels_at(t, pulse, bits, [0], [1.7e-9], {}, 0.0, 2, 12)[0] == pytest.approx(expected)
    with pytest.raises(ValueError):
        link.levels_at(t, pulse, bits, [300], [1.7e-9], {}, 0.0, 2, 12)
    with pytest.raises(ValueError):
        link.levels_at(t, pulse, bits, [40, 42], [1.7e-9], {}, 0.0, 2, 12)


def driven_wave(bits, pulse_of, launch=0.2e-9, step=0.5e-12):
    symbols = 2 * np.asarray(bits) - 1.0
    t = np.arange(0, launch + (len(bits) + 40) * UI, step)
    wave = np.zeros(t.size)
    for n, symbol in enumerate(symbols):
        wave += symbol * pulse_of(t - launch - n * UI)
    return t, wave


def test_fitted_pulse_recovers_a_known_pulse():
    def shape(t):
        return np.where(t > 0, 0.15 * (t / 100e-12) * np.exp(1 - t / 100e-12), 0.0)

    bits = prbs.prbs7(200)
    t, wave = driven_wave(bits, shape)
    grid, fitted, offsets, residual = link.fit_pulse(t, wave + 0.004, 0.2e-9, bits, range(-2, 30), UI / 16)
    assert residual < 1e-6
    assert np.allclose(offsets, 0.004, atol=1e-6)
    assert np.allclose(fitted, shape(grid), atol=1e-5)
    assert grid.min() == pytest.approx(-2 * UI) and grid.max() == pytest.approx(29 * UI + 15 * UI / 16)


def test_fitted_pulse_keeps_a_compression_in_its_residual():
    def shape(t):
        return np.where(t > 0, 0.15 * (t / 100e-12) * np.exp(1 - t / 100e-12), 0.0)

    bits = prbs.prbs7(200)
    t, wave = driven_wave(bits, shape)
    squeezed = 0.3 * np.tanh(wave / 0.3)
    grid, fitted, _, residual = link.fit_pulse(t, squeezed, 0.2e-9, bits, range(-2, 30), UI / 16)
    assert residual > 1e-3
    assert fitted.max() < 0.98 * shape(grid).max()


def test_fitted_pulse_refuses_bad_input():
    bits = prbs.prbs7(200)
    t = np.arange(0, 16e-9, 1e-12)
    wave = np.zeros(t.size)
    with pytest.raises(ValueError):
        link.fit_pulse(t, np.full(t.size, np.nan), 0.2e-9, bits, range(0, 20), UI / 8)
    with pytest.raises(ValueError):
        link.fit_pulse(t, wave, 0.2e-9, 2 * bits, range(0, 20), UI / 8)
    with pytest.raises(ValueError):
        link.fit_pulse(t, wave, 0.2e-9, bits[:40], range(0, 30), UI / 8)
    with pytest.raises(ValueError):
        link.fit_pulse(t[:10], wave[:10], 0.2e-9, bits, range(0, 20), UI / 8)


def accuracy_run(shift=0.0, flip=None, **options):
    """A synthetic lane run, its even input shifted or one demux bit flipped."""
    def edit(stream):
        stream = stream.copy()
        stream[flip] ^= 1
        return stream
    table, sent = synthetic_lane(edit_stream=edit if flip is not None else None, **options)
    table["sum_e"] = table["sum_e"] + shift
    return table, sent


def test_identical_runs_agree(tmp_path):
    signed, sent = accuracy_run()
    reference, _ = accuracy_run()
    rows, passed = lane.compare_runs(signed, reference, sent, VDD, JUDGING)
    assert passed
    names = [row[0] for row in rows]
    for name in ("vmargin_even_mv", "vmargin_odd_mv", "input_even_mv", "input_odd_mv", "threshold_dne_mv",
                 "select_even", "select_odd", "demux_bits", "compared_bits", "bit_errors", "lag_bits"):
        assert name in names
    assert all(row[3] == 0 for row in rows)
    lane.write_summary(tmp_path / "accuracy.json", "tt", rows, passed)
    assert json.loads((tmp_path / "accuracy.json").read_text())["passed"] is True


def test_small_shift_agrees_and_3_mv_misses():
    signed, sent = accuracy_run()
    _, passed = lane.compare_runs(signed, accuracy_run(shift=1.5e-3)[0], sent, VDD, JUDGING)
    assert passed
    rows, passed = lane.compare_runs(signed, accuracy_run(shift=3e-3)[0], sent, VDD, JUDGING)
    assert not passed
    missed = {row[0]: row[3] for row in rows if not row[-1]}
    assert set(missed) == {"vmargin_even_mv", "input_even_mv"}
    assert missed["input_even_mv"] == pytest.approx(3.0, abs=1e-6)


def test_one_flipped_decision_misses():
    signed, sent = accuracy_run()
    rows, passed = lane.compare_runs(signed, accuracy_run(flip=30 + 52)[0], sent, VDD, JUDGING)
    assert not passed
    missed = {row[0]: row[3] for row in rows if not row[-1]}
    assert missed["demux_bits"] == 1 and missed["compared_bits"] == 1 and missed["bit_errors"] == 1
    assert "input_even_mv" not in missed


def test_other_select_misses():
    signed, sent = accuracy_run(odd_amplitude=0.1)
    rows, passed = lane.compare_runs(signed, accuracy_run(odd_amplitude=0.1, select_inverted=True)[0], sent, VDD,
                                     JUDGING)
    assert not passed
    missed = {row[0]: row[3] for row in rows if not row[-1]}
    assert {"vmargin_even_mv", "vmargin_odd_mv", "select_even", "select_odd"} <= set(missed)
    assert "compared_bits" not in missed and "bit_errors" not in missed
    assert missed["vmargin_even_mv"] == pytest.approx(2 * H1 * 1e3, abs=1e-6)
    assert missed["select_even"] == next(row[1] for row in rows if row[0] == "select_even")


def test_missing_run_fails(tmp_path):
    with pytest.raises(lane.CheckFailed):
        lane.read_lane(tmp_path)
    (tmp_path / "lane.dat").write_text("time sum_e\n0 0\n1e-12 0\n2e-12 0\n")
    with pytest.raises(lane.CheckFailed):
        lane.read_lane(tmp_path)


def test_solver_options_reach_the_deck():
    nodes = front.front_nodes(POINT_LOG)
    deck, _ = lane.lane_deck(codes_at(25, 90), prbs.prbs7(40), 1.0, {"iref": 0.31}, nodes, 1e-12, 0.7,
                             lane.REFERENCE_SOLVER)
    assert ".options method=gear maxord=2 klu reltol=0.001" in deck.splitlines()
    deck, _ = lane.lane_deck(codes_at(25, 90), prbs.prbs7(40), 1.0, {"iref": 0.31}, nodes, 2.5e-12, 0.7)
    assert ".options method=trap klu reltol=0.005 vntol=0.0001 abstol=1e-09" in deck.splitlines()
    deck, _ = lane.lane_deck(codes_at(25, 90), prbs.prbs7(40), 1.0, {"iref": 0.31}, nodes, 2.5e-12, 0.7,
                             dict(lane.SOLVER, method="gear"))
    assert ".options method=gear maxord=2 klu reltol=0.005 vntol=0.0001 abstol=1e-09" in deck.splitlines()
    args = lane.parse(["lane"])
    assert (args.method, args.max_step, args.reltol, args.vntol, args.abstol) == ("trap", 2.5, 5e-3, 1e-4, 1e-9)


def test_reference_never_shares_the_lane_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    corner = lane.Corner("tt", "lane_accuracy")
    reference = lane.reference_corner(corner, "lane_accuracy")
    assert reference.folder == tmp_path / "reference"
    assert (reference.folder / ".spiceinit").is_file()
