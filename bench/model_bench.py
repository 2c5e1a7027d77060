#!/usr/bin/env python3
"""Model bench with the logic closed around it."""
import argparse
import importlib.util
import json
import os
import pathlib
import subprocess
import sys

import matplotlib
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import cocotb  # noqa: E402
import logic_cases  # noqa: E402

from bench import logic_bench, ngspice  # noqa: E402
from bench.blocks import case as model_case  # noqa: E402
from bench.blocks import seeds as seed_runs  # noqa: E402
from bench.blocks import slicer  # noqa: E402
from bench.blocks.corner import Corner  # noqa: E402
from bench.blocks.front import FIT_BITS  # noqa: E402
from bench.blocks.sources import LANE_START  # noqa: E402
from model import budget as budgets  # noqa: E402
from model import link, picode, stateye, tracking  # noqa: E402
from model.slice_model import SliceModel, sign_magnitude, twos  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOGIC = ROOT / "bench" / "logic"
UI = link.UI
UI_PS = UI * 1e12
WORD_BITS = 16
WORD = WORD_BITS * UI
PRE, POST = model_case.PRE, model_case.POST

# Size each closed-loop stage in words, one word a nanosecond
SETTLE_WORDS = 3000
STEADY_WORDS = 2000
START_WORDS = 4000
KEPT_START_WORDS = 2000
RAMP_WORDS = 10500
SEGMENT_WORDS = 250

# The lag is the CDR's phase, averaged over LAG_WINDOW words to take out the
# dither, less the ideal phase and less the mean difference that the loop
# settled at before the ramp started
LAG_WINDOW = 257

# Hold the corner's own point to the case
# Off a ramp point the tables are blended bilinearly. The small-signal tables of commit 9762920 blended to
# 0.29 mV of the pulse's peak and 0.0005 of kappa at tt, and these limits leave room for the fits' own
# scatter. On a ramp point the case's run is the point's, so the pulses must be the same.
MATCH_PEAK_MV = 1.0
MATCH_KAPPA = 0.005
SAME_RUN_MV = 1e-6

# Frozen CDR: points along the ramp
FROZEN_TIMES = (0.0, 0.25e-6, 0.5e-6, 0.75e-6, 1e-6, 2e-6, 4e-6, 6e-6, 8e-6, 10e-6)

# Bound the sinusoidal jitter search
JITTER_FREQUENCY = 80e6
JITTER_LOW, JITTER_HIGH, JITTER_RESOLUTION = 0.0, 1.0, 0.02
JITTER_SETTLE_WORDS = 300
JITTER_WORDS = 1000
JITTER_RECOVER_WORDS = 500

# Force error bursts over a stretch of PRBS31
BURST_BITS = 3000
BURST_EDGE = 100

FREEZE_CDR = 1 << 6
SIMULATION_TIMEOUT_S = 1200
MARGIN_LIMIT_UI = 0.15

# Keep these columns for every word of a closed-loop stage
KEPT = ("word", "code", "phase_min", "phase_max", "phase_mean", "t2", "t3", "th_pe", "th_ne", "step")


class BenchFailure(RuntimeError):
    pass


def log(message):
    ngspice.log(message)


# Drive the model in the simulator

class DrivenModel(SliceModel):
    """Slice model whose hooks are set before each word and whose sampling phases can be kept."""

    def __init__(self, case):
        super().__init__(case)
        self.drive = None
        self.kept = None

    def word(self, codes):
        if self.drive is not None:
            self.drive(self)
        data, errors = super().word(codes)
        if self.kept is not None:
            phase = np.atleast_1d(self.last_phase)
            self.kept.append((self.word_index - 1, self.code, float(phase.min()), float(phase.max()),
                              float(phase.mean()), codes.t2, codes.t3, codes.th["pe"], codes.th["ne"], self.step))
        return data, errors


def load_tables(path):
    data = np.load(path)
    points = [tracking.Point(float(v), float(c), float(d), p, float(s), float(m))
              for v, c, d, p, s, m in zip(data["vdd"], data["temp"], data["delay"], data["pulse"], data["step"],
                                          data["measured"])]
    return tracking.RampTables(data["time"], points)


def ramp_drive(tables, nominal_delay, first_word):
    """Hooks along the ramp from first_word on."""
    def drive(model):
        time = max(model.word_index - first_word, 0) * WORD
        vdd, temp = tracking.ramp(time)
        model.phase_offset_ps = (tables.delay_at(vdd, temp) - nominal_delay) * 1e12
        _, pulse, step = tables.at(time)
        model.pulse_mv = pulse * 1e3
        model.step = step * 1e3
    return drive


def jitter_drive(amplitude_uipp, frequency):
    """Sinusoidal phase on every bit, amplitude_uipp peak to peak."""
    # The offset is an array of one value a bit. The model adds it to each bit's
    # instant, so the phase moves within the word as the 12.5-word period asks.
    def drive(model):
        bits = (model.word_index * WORD_BITS + np.arange(WORD_BITS)) * UI
        model.phase_offset_ps = -0.5 * amplitude_uipp * UI_PS * np.sin(2 * np.pi * frequency * bits)
    return drive


@cocotb.test()
async def model_loop(dut):
    plan = json.loads(pathlib.Path(os.environ["MODEL_PLAN"]).read_text())
    results = pathlib.Path(plan["results"])
    bench = logic_cases.Bench(dut, plan["case"])
    model = DrivenModel(bench.main_case)
    bench.link.model = model
    nominal = {"pulse_mv": model.pulse_mv.copy(), "step": model.step}
    kappa = bench.main_case["kappa"]
    output = {"complete": False}

    def faults():
        return len(bench.link.control_faults) + len(bench.link.model_faults)

    def states_since(first):
        return sorted({record[1] for record in bench.link.trace[first:]})

    async def keep(words):
        model.kept = []
        first, faults_before = len(bench.link.trace), faults()
        await bench.words(words)
        kept, model.kept = model.kept, None
        return {"kept": kept, "states": states_since(first), "faults": faults() - faults_before}

    def write():
        results.write_text(json.dumps(output))

    # Train from reset
    output["reset_unknown_outputs"] = await bench.reset_test()
    cocotb.start_soon(bench.link.run())
    await bench.words(4)
    try:
        _, taken = await bench.train(kappa, f"kappa {kappa}")
    except logic_cases.CaseFailure as problem:
        output.update(tracking=False, note=str(problem), complete=True)
        write()
        return
    output.update(tracking=True, words_to_track=taken)

    # Hold the nominal corner and keep the steady state
    await bench.words(SETTLE_WORDS)
    output["steady"] = await keep(STEADY_WORDS)
    codes = dict(bench.link.codes)
    codes.update(pi_code=bench.link.pins_code, kappa=kappa, words_to_track=taken,
                 probes={name: bench.link.latest[name] for name in ("dlev", "delta", "b1", "b2", "b3")})
    output["codes"] = codes
    logic_cases.say(f"  steady state at PI code {bench.link.pins_code}")
    if plan.get("train_only"):
        output["complete"] = True
        write()
        return

    # Run the ramp with the CDR closed
    # The ramp starts at 0.665 V and 0 C, away from the corner, so the loops
    # settle there for START_WORDS before the supply moves.
    tables = load_tables(plan["tables"])
    nominal_delay = tables.delay_at(*plan["nominal"])
    model.drive = ramp_drive(tables, nominal_delay, model.word_index + START_WORDS)
    await bench.words(START_WORDS - KEPT_START_WORDS)
    output["start"] = await keep(KEPT_START_WORDS)
    output["ramp"] = await keep(RAMP_WORDS)
    logic_cases.say(f"  ramp done at PI code {bench.link.pins_code}")

    # Run it again with the CDR frozen
    model.drive = ramp_drive(tables, nominal_delay, 1 << 40)
    await bench.words(START_WORDS)
    await bench.set_bits("freeze", FREEZE_CDR, True)
    await bench.words(2)
    model.drive = ramp_drive(tables, nominal_delay, model.word_index)
    output["frozen"] = await keep(RAMP_WORDS)
    await bench.set_bits("freeze", FREEZE_CDR, False)
    logic_cases.say(f"  frozen ramp done at PI code {bench.link.pins_code}")

    # Return to the nominal corner
    model.drive = None
    model.phase_offset_ps = 0.0
    model.pulse_mv = nominal["pulse_mv"]
    model.step = nominal["step"]
    await bench.words(SETTLE_WORDS)
    reference = await keep(STEADY_WORDS)
    output["jitter_reference"] = reference

    # Search the sinusoidal jitter amplitude at which the estimate fails
    edges, deduction, anchor = jitter_eye(plan, model, reference["kept"], kappa)
    search = tracking.Bisection(JITTER_LOW, JITTER_HIGH, JITTER_RESOLUTION)
    trials = []
    while (amplitude := search.next()) is not None:
        model.drive = jitter_drive(amplitude, JITTER_FREQUENCY)
        await bench.words(JITTER_SETTLE_WORDS)
        run = await keep(JITTER_WORDS)
        model.drive = None
        model.phase_offset_ps = 0.0
        await bench.words(JITTER_RECOVER_WORDS)
        kept = np.array(run["kept"], dtype=float)
        low = main_phase(kept[:, KEPT.index("phase_min")] * 1e-12, anchor)
        high = main_phase(kept[:, KEPT.index("phase_max")] * 1e-12, anchor)
        margin = tracking.edge_margins(edges, np.concatenate([low, high]), deduction)
        failed = bool(min(margin) < 0 or run["faults"] > 0 or run["states"] != [logic_cases.TRACK])
        search.report(amplitude, failed)
        trials.append({"amplitude_uipp": amplitude, "left_ui": float(margin[0]), "right_ui": float(margin[1]),
                       "faults": run["faults"], "states": run["states"], "failed": failed})
        logic_cases.say(f"  jitter {amplitude:.3f} UIpp at {JITTER_FREQUENCY / 1e6:g} MHz: margins "
                        f"{margin[0]:+.3f} / {margin[1]:+.3f} UI, {'fails' if failed else 'passes'}")
    output["jitter"] = {"trials": trials, "tolerance_uipp": search.result}
    output["control_faults"] = len(bench.link.control_faults)
    output["model_faults"] = [str(fault) for fault in bench.link.model_faults[:5]]
    output["words"] = bench.link.word
    output["complete"] = True
    write()


def jitter_eye(plan, model, kept, kappa):
    """Eye edges (s) around the settled phase at the nominal corner, the closed-loop deduction and the anchor."""
    case = model.case
    measured = budgets.measured_terms(plan["corner"], lock_cursor(case), plan["seeds"], case["odd_edge_error_ps"])
    budget = closed_budget(plan["front_noise_mv"], measured)
    kept = np.array(kept, dtype=float)
    anchor = model.lock_phase(kappa) * 1e-12
    phases = main_phase(kept[:, KEPT.index("phase_mean")] * 1e-12, anchor)
    taps = median_taps(case, kept)
    time = model.pulse_time * 1e-12
    pulse = model.pulse_mv * 1e-3
    edges = tracking.eye_edges(time, pulse, float(np.mean(phases)), taps, budget, PRE, POST)
    deduction = sum(value for _, value, _ in budget.timing_deductions())
    return edges, deduction, anchor


# Measure the runs

def lock_cursor(case):
    """Main cursor (V) at the case's lock phase."""
    model = SliceModel(case)
    phase = model.lock_phase(case["kappa"]) * 1e-12
    k, q = link.cursors(model.pulse_time * 1e-12, model.pulse_mv * 1e-3, 0.0, phase, PRE, POST)
    return link.main_cursor(k, q)


def closed_budget(front_noise_mv, measured):
    """Closed-loop budget with the odd-edge and mismatch terms that budgets.measured_terms gives."""
    return budgets.Budget(front_noise=budgets.Term(front_noise_mv, "mV rms", "front end"), **measured).closed_loop()


def main_phase(phases, anchor):
    """Sampling phases (s) moved by whole UIs next to an anchor on the pulse's main cursor."""
    return anchor + tracking.wrap(np.asarray(phases, dtype=float) - anchor)


def taps_in_force(case, t2, t3, th_pe, th_ne, step_mv):
    """Taps (V) of the even path from its pins: b1 from the data slicers' thresholds, offsets included."""
    offsets = case["slicer_offset_mv"]
    plus = twos(int(th_pe)) * step_mv + offsets["pe"]
    minus = twos(int(th_ne)) * step_mv + offsets["ne"]
    return {1: 0.5e-3 * (plus - minus),
            2: 1e-3 * sign_magnitude(int(t2)) * case["tap2_step_mv"],
            3: 1e-3 * sign_magnitude(int(t3)) * case["tap3_step_mv"]}


def median_taps(case, kept):
    """Median of each tap in force over kept words."""
    kept = np.asarray(kept, dtype=float)
    if kept.ndim != 2 or kept.shape[0] == 0 or kept.shape[1] != len(KEPT):
        raise BenchFailure("no kept words to take the taps from")
    columns = [KEPT.index(name) for name in ("t2", "t3", "th_pe", "th_ne", "step")]
    taps = [taps_in_force(case, *row[columns[:4]].astype(int), row[columns[4]]) for row in kept]
    return {index: float(np.median([tap[index] for tap in taps])) for index in (1, 2, 3)}


def table_arrays(tables, case):
    """Ramp tables on the case's pulse grid, as arrays for the simulator."""
    pulse = case["pulse"]
    start = int(round((pulse["start_ps"] - tables.time[0] * 1e12) / pulse["step_ps"]))
    count = len(pulse["mv"])
    spacing = (tables.time[1] - tables.time[0]) * 1e12
    if (abs(spacing - pulse["step_ps"]) > 1e-6 or not 0 <= start <= tables.time.size - count
            or abs(tables.time[start] * 1e12 - pulse["start_ps"]) > 1e-3):
        raise BenchFailure("the ramp tables and the case are not on one pulse grid")
    points = list(tables.points.values())
    return {
        "time": tables.time[start:start + count],
        "vdd": np.array([p.vdd for p in points]),
        "temp": np.array([p.temp for p in points]),
        "delay": np.array([p.delay for p in points]),
        "pulse": np.array([p.pulse[start:start + count] for p in points]),
        "step": np.array([p.slicer_step for p in points]),
        "measured": np.array([p.measured for p in points]),
    }


def steady_figures(case, kept, anchor):
    """PI code peak to peak, the phase's mean and its largest excursion from the mean (s).

    The last is the wander: the phase averaged as the lag is, its largest
    distance from the mean, which the lag along the ramp also carries.
    """
    kept = np.asarray(kept, dtype=float)
    codes = kept[:, KEPT.index("code")]
    phases = main_phase(kept[:, KEPT.index("phase_mean")] * 1e-12, anchor)
    mean = float(np.mean(phases))
    wander = tracking.centred_mean(phases, LAG_WINDOW) - mean
    return {"codes": tracking.excursion(codes), "mean": mean, "dither": float(np.max(np.abs(phases - mean))),
            "wander": float(np.max(np.abs(wander)))}


def ramp_figures(case, tables, nominal_delay, start, ramp, kappa, budget):
    """Margins, lag and code excursion of the closed loop along the ramp.

    Returns a dict of figures and the series that the plot draws.
    """
    start = np.asarray(start, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    first = ramp[0, KEPT.index("word")]
    times = (ramp[:, KEPT.index("word")] - first) * WORD
    model = SliceModel(case)

    # Find the ideal phase on each segment's pulse
    segments = [np.arange(index, min(index + SEGMENT_WORDS, len(ramp))) for index in range(0, len(ramp), SEGMENT_WORDS)]
    middles, ideals, margins = [], [], []
    for members in segments:
        middle = float(np.median(times[members]))
        _, pulse, _ = tables.at(middle)
        model.pulse_mv = pulse * 1e3
        ideal = model.lock_phase(kappa) * 1e-12
        phases = main_phase(ramp[members][:, [KEPT.index("phase_min"), KEPT.index("phase_max")]].ravel() * 1e-12,
                            ideal)
        taps = median_taps(case, ramp[members])
        margins.append(tracking.visited_margins(model.pulse_time * 1e-12, pulse, phases, taps, budget, PRE, POST))
        middles.append(middle)
        ideals.append(ideal)
    middles, ideals, margins = np.array(middles), np.array(ideals), np.array(margins)

    # Take the lag against the settled difference at the ramp's start
    model.pulse_mv = tables.at(0.0)[1] * 1e3
    ideal_start = model.lock_phase(kappa) * 1e-12
    settled = float(np.mean(tracking.wrap(main_phase(start[:, KEPT.index("phase_mean")] * 1e-12, ideal_start)
                                          - ideal_start)))
    ideal = np.interp(times, middles, ideals)
    cdr = tracking.centred_mean(main_phase(ramp[:, KEPT.index("phase_mean")] * 1e-12, ideal), LAG_WINDOW)
    lag = tracking.largest_lag(cdr, ideal, settled)

    # Express the ideal phase as a PI code for the plot
    offsets = np.array([(tables.delay_at(*tracking.ramp(t)) - nominal_delay) for t in middles])
    ideal_codes = np.array([model.code_position((phase - offset) * 1e12) for phase, offset in zip(ideals, offsets)])
    codes = tracking.unwrap_codes(ramp[:, KEPT.index("code")])
    reference = float(np.interp(middles[0], times, codes))
    ideal_codes = reference + (ideal_codes - reference + picode.CODES / 2) % picode.CODES - picode.CODES / 2
    worse = margins.min(axis=1)
    figures = {
        "timing_margin_ui": float(worse.min()),
        "tracking_lag_ui": abs(lag) / UI,
        "pi_code_excursion": float(codes.max() - codes.min()),
    }
    series = {"times": times, "codes": codes, "middles": middles, "ideal_codes": ideal_codes, "worse": worse,
              "settled_ps": settled * 1e12, "lag_ps": lag * 1e12}
    return figures, series


def frozen_figures(case, tables, frozen, budget):
    """Margins with the CDR frozen along the ramp, the margin lost on the drift side and the phase change.

    The pulse, threshold step and clock path all ramp. At each point the taps
    are the median of those in force over a segment of words around it.
    """
    frozen = np.asarray(frozen, dtype=float)
    codes = frozen[:, KEPT.index("code")]
    if np.any(codes != codes[0]):
        raise BenchFailure(f"the PI code moved from {int(codes[0])} while the CDR was frozen")
    times = (frozen[:, KEPT.index("word")] - frozen[0, KEPT.index("word")]) * WORD
    if times[-1] < tracking.TEMPERATURE_RAMP:
        raise BenchFailure(f"the frozen run stops {times[-1] * 1e6:.2f} us into the ramp, before its end")
    model = SliceModel(case)
    model.pulse_mv = tables.at(0.0)[1] * 1e3
    anchor = model.lock_phase(case["kappa"]) * 1e-12
    phases = main_phase(frozen[:, KEPT.index("phase_mean")] * 1e-12, anchor)
    margins, shifts, points = [], [], []
    for time in FROZEN_TIMES:
        index = int(np.argmin(np.abs(times - time)))
        shift, pulse, _ = tables.at(times[index])
        nearby = frozen[max(index - SEGMENT_WORDS // 2, 0):index + SEGMENT_WORDS // 2 + 1]
        margins.append(tracking.visited_margins(model.pulse_time * 1e-12, pulse, phases[index:index + 1],
                                                median_taps(case, nearby), budget, PRE, POST))
        shifts.append(shift * 1e-12)
        points.append(times[index])
    lost, change = tracking.frozen_drift(margins, shifts)
    return {"lost": lost, "change": change, "worse": np.min(margins, axis=1), "points": np.array(points),
            "run_change": float(tracking.wrap(phases[-1] - phases[0]))}


def frozen_checks(tables, frozen, tracked):
    """Figures, failures and the tracked margin's shortfall of the frozen case.

    The failures compare the drift with the clock path's end points. The
    shortfall, None when the tracked margin (UI) stays above the frozen one,
    is printed as a miss and fails nothing.
    """
    end_change = tracking.measured_change(tables, model_case.PERIOD)
    table_change = tables.at(tracking.TEMPERATURE_RAMP)[0] * 1e-12
    margin = float(np.min(frozen["worse"]))
    figures = {
        "end_delay_change_ps": end_change * 1e12,
        "table_delay_change_ps": table_change * 1e12,
        "frozen_phase_change_ps": frozen["run_change"] * 1e12,
        "drift_floor_ps": tracking.DRIFT_FLOOR * abs(end_change) * 1e12,
        "frozen_margin_ui": margin,
    }
    figures["tracked_over_frozen_ui"] = tracked - margin
    failures = tracking.frozen_failures(end_change, table_change, frozen["run_change"])
    return figures, failures, tracking.tracked_shortfall(tracked, margin)


def burst_length(case, phase, codes):
    """Longest error run after one forced wrong decision, over every start in a stretch of PRBS31."""
    model = SliceModel(case)
    time, pulse = model.pulse_time * 1e-12, model.pulse_mv * 1e-3
    k, q = link.cursors(time, pulse, 0.0, phase, PRE, POST)
    bits = (model.symbols[np.arange(BURST_BITS)] > 0).astype(int)
    taps = taps_in_force(case, codes["t2"], codes["t3"], codes["th_pe"], codes["th_ne"], case["threshold_step_mv"])
    step = case["threshold_step_mv"]
    # The unrolled pair's thresholds carry b1, delta and the trims, so they are taken whole
    offsets = case["slicer_offset_mv"]
    high = 1e-3 * (twos(codes["th_pe"]) * step + offsets["pe"])
    low = 1e-3 * (twos(codes["th_ne"]) * step + offsets["ne"])
    offset = case["path_offset_mv"] * 1e-3
    return max(link.error_burst(bits, k, q, {2: taps[2], 3: taps[3]}, offset, high, low, forced)
               for forced in range(BURST_EDGE, BURST_BITS - BURST_EDGE))


# Run the simulations

def simulate(folder, plan):
    """Run the logic around the model in Icarus in a child process and return its results."""
    if importlib.util.find_spec("cocotb_tools") is None:
        raise BenchFailure("cocotb is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    plan_path = folder / "plan.json"
    results = pathlib.Path(plan["results"])
    results.unlink(missing_ok=True)
    plan_path.write_text(json.dumps(plan))
    environment = dict(os.environ, MODEL_PLAN=str(plan_path),
                       COCOTB_LOG_LEVEL=os.environ.get("COCOTB_LOG_LEVEL", "WARNING"),
                       GPI_LOG_LEVEL=os.environ.get("GPI_LOG_LEVEL", "WARNING"))
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "_simulate", str(folder)]
    try:
        code = ngspice.run_child(command, environment, SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchFailure(f"the logic simulation passed its time-out of {SIMULATION_TIMEOUT_S} s") from None
    if code != 0:
        raise BenchFailure(f"the logic simulation exited with {code}")
    try:
        output = json.loads(results.read_text())
    except (OSError, ValueError) as problem:
        raise BenchFailure(f"no results from the logic simulation ({problem})") from None
    if not output.get("complete"):
        raise BenchFailure("the logic simulation stopped before its last stage")
    return output


def run_simulator(folder):
    """Child process: build rx_top with the logic bench's top level and run model_loop."""
    from cocotb_tools.runner import get_runner
    sys.path.insert(0, str(ROOT / "bench"))
    runner = get_runner("icarus")
    runner.build(sources=[*logic_bench.sources(), LOGIC / "tb_top.sv"], hdl_toplevel="tb_top", build_dir=folder,
                 timescale=("1ps", "1ps"), always=True, build_args=["-Wno-sensitivity-entire-array"])
    runner.test(hdl_toplevel="tb_top", test_module="model_bench", build_dir=folder, test_dir=folder)


def budget_tables(case, corner, phase, kept, budget, note):
    """Voltage and timing budgets at the phase and taps that the logic holds."""
    model = SliceModel(case)
    time, pulse = model.pulse_time * 1e-12, model.pulse_mv * 1e-3
    taps = median_taps(case, kept)
    eye = stateye.statistical_eye(time, pulse, 0.0, phase, taps, budget.sigma, budget.jitter,
                                  threshold=budget.timing_threshold, pre=PRE, post=POST)
    k, q = link.cursors(time, pulse, 0.0, phase, PRE, POST)
    voltage = budgets.voltage_rows(k, q, taps, budget, eye)
    timing = budgets.timing_rows(eye, budget)
    budgets.print_tables(voltage, timing,
                         f"Voltage budget at the slicer input, {corner}, model estimate at 1e-12, at the logic's codes",
                         f"Timing budget, {corner}, UI of {UI_PS:.1f} ps, model estimate at 1e-12, "
                         f"at the logic's mean phase",
                         f"Rates are estimates with {budget.assumptions()}; {note}.")
    print()
    left, right = budgets.side_margins(eye, budget)
    return {"q0_mv": eye.q0 * 1e3, "vmargin_1e12_mv": voltage[-1][1], "eye_width_ui": (eye.left + eye.right) / UI,
            "eye_timing_margin_ui": min(left, right), "centre_offset_ps": (eye.centre - phase) * 1e12}


def plot(series, frozen, path, title):
    figure, axes = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=90, sharex=True)
    axes[0].plot(series["times"] * 1e6, series["codes"], lw=0.6, label="PI code (logic)")
    axes[0].plot(series["middles"] * 1e6, series["ideal_codes"], "k--", lw=1.0, label="ideal phase, as a code")
    axes[0].set_ylabel("PI code, unwrapped")
    axes[0].legend(fontsize=7, loc="best")
    axes[1].step(series["middles"] * 1e6, series["worse"], where="mid", label="CDR closed")
    axes[1].plot(frozen["points"] * 1e6, frozen["worse"], "o:", ms=3, label="CDR frozen")
    axes[1].axhline(MARGIN_LIMIT_UI, color="tab:red", lw=0.8, label="limit")
    axes[1].set_ylabel("timing margin (UI)")
    axes[1].set_xlabel("time from the start of the ramp (us)")
    axes[1].legend(fontsize=7, loc="best")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    log(f"wrote {path}")


def train(corner, case_path):
    """Train the logic on the case from reset into TRACK and return its codes."""
    log("logic on the model: training")
    folder = corner.folder / "train"
    output = simulate(folder, {"case": str(case_path), "train_only": True, "results": str(folder / "results.json")})
    if not output.get("tracking"):
        raise BenchFailure(f"the logic did not reach TRACK: {output.get('note', '')}")
    codes = output["codes"]
    (corner.folder / "codes.json").write_text(json.dumps({**codes, "case": str(case_path)}, indent=1) + "\n")
    log(f"  TRACK after {output['words_to_track']} words, PI code {codes['pi_code']}")
    return codes


def ramp_runs(corner, built, code, netlist):
    """Block results at the ramp's four corners, at the PI code that the logic holds, saved for the simulator.

    Returns the tables' path and the figures of the corner's point against the case.
    """
    case = built.case
    kind = "PRBS fits" if built.fit_cursors is not None else "small-signal pulses"
    log(f"ramp tables at PI code {code}, {kind} at CTLE code {case['ctle_code']}")
    ratio = case["threshold_step_mv"] * 1e-3 / slicer.nominal_lsb(corner.vdd)
    label = ngspice.wire_label("model_bench", corner.wlf)
    own = model_case.PointRuns(corner.vdd, corner.temp, built.time, built.pulse, built.slicer_step)
    tables = model_case.ramp_tables(corner.name, label, case["ctle_code"], code, netlist, wlf=corner.wlf,
                                    step_ratio=ratio, cursors=built.fit_cursors, own=own)
    path = corner.folder / "ramp_tables.npz"
    np.savez(path, **table_arrays(tables, case))
    shifts = np.array([tables.at(t)[0] for t in np.linspace(0, tracking.TEMPERATURE_RAMP, 201)])
    log(f"  clock path shift along the ramp {shifts.min():+.2f} to {shifts.max():+.2f} ps")
    return path, point_figures(corner, built, tables)


def match_failures(found):
    """Reasons that the corner's point does not match the case, none when it does."""
    failures = []
    if found["corner_on_ramp_point"] and not found["corner_point_pulse_error_mv"] <= SAME_RUN_MV:
        failures.append(f"the corner lies on a ramp point, but its pulse differs from the case's by "
                        f"{found['corner_point_pulse_error_mv']:.4f} mV")
    if not abs(found["corner_point_peak_error_mv"]) <= MATCH_PEAK_MV:
        failures.append(f"the corner's point peaks {found['corner_point_peak_error_mv']:+.2f} mV off the case's, "
                        f"beyond {MATCH_PEAK_MV} mV")
    if not abs(found["corner_point_kappa_error"]) <= MATCH_KAPPA:
        failures.append(f"the corner's point gives kappa {found['corner_point_kappa_error']:+.4f} off the case's, "
                        f"beyond {MATCH_KAPPA}")
    return failures


def point_figures(corner, built, tables):
    """Print each ramp point's peak and kappa, and return the corner's own point against the case.

    Where the corner lies on a ramp point the case's own run is that point;
    elsewhere the tables are blended at the corner's supply and temperature.
    """
    lsb2, lsb3 = built.tap_steps
    budget = budgets.Budget(front_noise=budgets.Term(built.front_noise * 1e3, "mV rms", built.noise_source))
    if tables.time.shape != built.time.shape or not np.allclose(tables.time, built.time, rtol=0, atol=1e-16):
        raise BenchFailure("the ramp tables and the case's fit are not on one time grid")
    found_kappa = {}

    def figures(pulse, step):
        key = (pulse.tobytes(), step)
        if key not in found_kappa:
            found_kappa[key] = model_case.centred_kappa(tables.time, pulse, (lsb2, lsb3, step), budget)
        return 1e3 * float(np.max(pulse)), found_kappa[key]

    # Measure every point
    rows = []
    for point in tables.points.values():
        peak, kappa = figures(point.pulse, point.slicer_step)
        rows.append((f"{point.vdd:.3f} V, {point.temp:.0f} C", peak, kappa, model_case.quantised(kappa),
                     f"{(point.delay - tables.start_delay) * 1e12:+.2f}"))

    # Compare the corner's point with the case
    nominal = (corner.vdd, float(corner.temp))
    on_point = (round(nominal[0], 4), round(nominal[1], 2)) in tables.points
    pulse = tables.blend(*nominal, "pulse")
    peak, kappa = figures(pulse, tables.blend(*nominal, "slicer_step"))
    case_peak, case_kappa = figures(built.pulse, built.slicer_step)
    found = {
        "corner_on_ramp_point": on_point,
        "case_peak_mv": case_peak,
        "case_kappa_unquantised": case_kappa,
        "corner_point_peak_mv": peak,
        "corner_point_kappa_unquantised": kappa,
        "corner_point_peak_error_mv": peak - case_peak,
        "corner_point_kappa_error": kappa - case_kappa,
        "corner_point_pulse_error_mv": 1e3 * float(np.max(np.abs(pulse - built.pulse))),
    }
    where = "corner's own point" if on_point else f"blend at {nominal[0]:g} V, {nominal[1]:g} C"
    rows.append((where, peak, kappa, model_case.quantised(kappa), ""))
    rows.append(("case", case_peak, case_kappa, built.case["kappa"], ""))
    kind = f"pulses fitted to {FIT_BITS} bits of PRBS7" if built.fit_cursors is not None else "small-signal pulses"
    print(f"Ramp points at {corner.name}: {kind} at CTLE code {built.case['ctle_code']}, kappa at the centre of "
          f"each pulse's statistical eye")
    print(budgets.table(["Point", "Peak (mV)", "kappa", "kappa, quantised", "Clock shift (ps)"],
                        rows, ["{}", "{:.2f}", "{:.4f}", "{:.4f}", "{}"]))
    print(f"The corner's point against the case: peak {found['corner_point_peak_error_mv']:+.2f} mV, kappa "
          f"{found['corner_point_kappa_error']:+.4f}, largest pulse difference "
          f"{found['corner_point_pulse_error_mv']:.2f} mV (limits {MATCH_PEAK_MV} mV and {MATCH_KAPPA})")
    print()
    return found


def loop_runs(corner, case_path, tables_path, front_noise, trained, plot_path, command, case_figures):
    """The logic closed around the model, then every figure of the bench; returns False if one check fails."""
    case = json.loads(pathlib.Path(case_path).read_text())
    tables = load_tables(tables_path)
    nominal = (corner.vdd, float(corner.temp))

    # Run the mismatch seeds at this corner
    seeds = seed_runs.run(corner, case["threshold_step_mv"] * 1e-3)
    budgets.print_seeds(seeds)

    # Close the logic around the model
    log("logic on the model: training again, ramp, frozen ramp and jitter search")
    plan = {"case": str(case_path), "tables": str(tables_path), "nominal": nominal,
            "front_noise_mv": front_noise * 1e3, "corner": corner.name, "seeds": seeds,
            "results": str(corner.folder / "logic" / "results.json")}
    output = simulate(corner.folder / "logic", plan)
    if not output.get("tracking"):
        raise BenchFailure(f"the logic did not reach TRACK: {output.get('note', '')}")
    codes = output["codes"]
    log(f"  TRACK after {output['words_to_track']} words, PI code {codes['pi_code']}, {output['words']} words "
        f"simulated; cpu {ngspice.cpu_seconds():.0f} s")
    if abs(tracking.wrap(codes["pi_code"] - trained, picode.CODES)) > 2:
        raise BenchFailure(f"the ramp tables hold PI code {trained}, but the logic settled at {codes['pi_code']}")
    for stage in ("steady", "start", "ramp", "frozen", "jitter_reference"):
        run = output[stage]
        if run["faults"] or run["states"] != [logic_cases.TRACK]:
            raise BenchFailure(f"{stage}: {run['faults']} PI or model faults, states {run['states']} "
                               f"({output['model_faults']})")

    # Measure the steady state, the ramp and the frozen ramp
    model = SliceModel(case)
    anchor = model.lock_phase(case["kappa"]) * 1e-12
    steady = steady_figures(case, output["steady"]["kept"], anchor)
    dither_codes, mean_phase, dither = steady["codes"], steady["mean"], steady["dither"]
    dither_source = (f"CDR dither {dither_codes:.0f} code{'' if dither_codes == 1 else 's'} peak to peak over "
                     f"{STEADY_WORDS} words of the logic on "
                     f"the model at {corner.name}, {dither * 1e12:.2f} ps largest from the mean")
    measured = budgets.measured_terms(corner.name, lock_cursor(case), seeds, case["odd_edge_error_ps"])
    closed = closed_budget(front_noise * 1e3, measured)
    ramp, series = ramp_figures(case, tables, tables.delay_at(*nominal), output["start"]["kept"],
                                output["ramp"]["kept"], case["kappa"], closed)
    frozen = frozen_figures(case, tables, output["frozen"]["kept"], closed)

    # Print the budgets at the logic's phase, dither and lag measured
    lag_source = f"largest lag of the closed loop along the ramp at {corner.name}"
    budget = budgets.Budget(front_noise=budgets.Term(front_noise * 1e3, "mV rms", case["sources"]["input_noise_mv"]),
                            cdr_dither=budgets.Term(dither * 1e12, "ps", dither_source),
                            tracking_lag=budgets.Term(ramp["tracking_lag_ui"] * UI_PS, "ps", lag_source),
                            **measured)
    eye = budget_tables(case, corner.name, mean_phase, output["steady"]["kept"], budget, dither_source)
    burst = burst_length(case, mean_phase, codes)

    # Print the figures
    print(f"Tracking through the ramp at {corner.name}: supply {tracking.SUPPLY[0]} to {tracking.SUPPLY[1]} V in "
          f"{tracking.SUPPLY_RAMP * 1e6:g} us, temperature {tracking.TEMPERATURE[0]:g} to {tracking.TEMPERATURE[1]:g} C "
          f"in {tracking.TEMPERATURE_RAMP * 1e6:g} us; margins at an estimated 1e-12 with {closed.assumptions()}")
    drift, failures, shortfall = frozen_checks(tables, frozen, ramp["timing_margin_ui"])
    print(f"Frozen CDR with the pulse, step and clock path ramping: the clock path moves "
          f"{drift['end_delay_change_ps']:+.3f} ps between the runs at the ramp's end points, "
          f"{drift['table_delay_change_ps']:+.3f} ps in the tables and {drift['frozen_phase_change_ps']:+.3f} ps "
          f"in the frozen run (floor {drift['drift_floor_ps']:.3f} ps); the drift side loses {frozen['lost']:.4f} UI, "
          f"and the worst margin is {drift['frozen_margin_ui']:.4f} UI frozen against "
          f"{ramp['timing_margin_ui']:.4f} UI tracked")
    if shortfall:
        print(f"Not met, and judged by no row: {shortfall}")
    print()
    figures = {
        **case_figures,
        "ctle_code": case["ctle_code"],
        "kappa": case["kappa"],
        "noise_sigma_mv": budget.sigma * 1e3,
        "words_to_track": output["words_to_track"],
        "pi_code": codes["pi_code"],
        "cdr_dither_codes": dither_codes,
        **eye,
        "timing_margin_ui": ramp["timing_margin_ui"],
        "tracking_lag_ui": ramp["tracking_lag_ui"],
        "steady_wander_ui": steady["wander"] / UI,
        "pi_code_excursion": ramp["pi_code_excursion"],
        "ramp_delay_change_ui": frozen["change"],
        **drift,
        "frozen_drop_ui": frozen["lost"],
        "jtol_80mhz_uipp": output["jitter"]["tolerance_uipp"],
        "burst_length_bits": burst,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if plot_path:
        plot(series, frozen, plot_path, f"{command}, model estimate at 1e-12")
    failures += match_failures(case_figures)
    for failure in failures:
        log(f"model: {failure}")
    return not failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--netlist", help="cells netlist in place of spice/*.sp ($SIGNOFF_NETLIST wins)")
    parser.add_argument("--plot", help="write the tracking run to this PNG")
    parser.add_argument("--wlf", type=float, default=1.0, help="wire-load factor of the slice's table")
    parser.add_argument("--large-signal", action="store_true",
                        help="build the lane's large-signal case and fit the pulse at every ramp point")
    args = parser.parse_args()
    corner = Corner(args.corner, ngspice.wire_label("model_bench", args.wlf), netlist=args.netlist,
                           wlf=args.wlf)
    log(f"model bench at {corner.name} in {corner.folder}")
    command = (f"python3 bench/model_bench.py --corner {corner.name}" + (f" --wlf {args.wlf:g}" if args.wlf != 1 else "")
               + (" --large-signal" if args.large_signal else ""))

    # Build the case from the corner's block runs and train the logic on it
    # Sign-off takes the small-signal case, because the large-signal one adds five PRBS fits of
    # 270 to 320 CPU s a corner, and the clock-buffer fault reruns this bench at three corners.
    if args.large_signal:
        built = model_case.build(corner, LANE_START, corner.wlf, large_signal=True, own_offsets=True)
    else:
        built = model_case.build(corner, wlf=args.wlf)
    case_path = corner.folder / "case.json"
    model_case.write_case(case_path, built.case, built.sources, command)
    log(f"wrote {case_path}")
    trained = train(corner, case_path)
    if abs(tracking.wrap(trained["pi_code"] - built.lock_code, picode.CODES // 2)) > 3:
        log(f"  note: the model's lock for kappa {built.case['kappa']} is at code {built.lock_code} (mod 32)")

    # Rerun the blocks along the ramp and close the logic around the model
    tables_path, case_figures = ramp_runs(corner, built, trained["pi_code"], args.netlist)
    log(f"cpu {ngspice.cpu_seconds():.0f} s after the block runs")
    passed = loop_runs(corner, case_path, tables_path, built.front_noise, trained["pi_code"], args.plot, command,
                       case_figures)
    log(f"cpu {ngspice.cpu_seconds():.0f} s, ngspice and Icarus included")
    if not passed:
        sys.exit(1)


if __name__ == "__main__":
    if sys.argv[1:2] == ["_simulate"]:
        run_simulator(pathlib.Path(sys.argv[2]))
        sys.exit(0)
    with ngspice.cost():
        try:
            main()
        except Exception as error:  # a run that cannot finish must fail the bench
            log(f"model: {type(error).__name__}: {error}")
            sys.exit(1)
