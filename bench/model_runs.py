#!/usr/bin/env python3
"""Small-signal budget and bathtub of the link model."""
import argparse
import pathlib
import sys
import textwrap

import matplotlib
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import ngspice  # noqa: E402
from bench.blocks import case as model_case  # noqa: E402
from bench.blocks import clock, front, slicer  # noqa: E402
from bench.blocks.corner import Corner  # noqa: E402
from bench.blocks.sources import CLOCK_EDGE, CLOCK_PERIOD, CLOCK_START  # noqa: E402
from model import budget as budgets  # noqa: E402
from model import link, picode, stateye, tracking  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

UI = link.UI
CTLE_CODES = range(0, 32, 2)
PRE, POST = model_case.PRE, model_case.POST

RAMP_TIMES = [0.0, 0.25e-6, 0.5e-6, 0.75e-6, 1e-6, 2e-6, 4e-6, 6e-6, 8e-6, 10e-6]


def log(message):
    ngspice.log(message)


def pi_code_for(delay_at_zero, phase):
    """PI code whose ideal delay puts clk_e nearest a sampling phase (mod one UI)."""
    target = (phase - CLOCK_START - CLOCK_EDGE / 2) % UI
    step = CLOCK_PERIOD / picode.CODES
    return int(round(((target - delay_at_zero) % CLOCK_PERIOD) / step)) % picode.CODES


def given_terms(args, q0):
    """Budget terms given on the command line from other benches, each with its source."""
    terms = {}
    if args.odd_edge_ps is not None:
        terms["odd_edge"] = budgets.Term(args.odd_edge_ps, "ps", "pi bench edge_error_seeds_ps (given)")
    if args.offset_mv is not None:
        terms["offset"] = budgets.Term(args.offset_mv, "mV", "slicer bench offset_trimmed_mv (given)")
    if (args.step_mismatch_mv is None) != (args.path_gain_ratio is None):
        raise ValueError("the mismatch term needs both step_mismatch_mv and path_gain_ratio")
    if args.step_mismatch_mv is not None:
        if args.path_gain_ratio < 1:
            raise ValueError("path_gain_ratio is the larger gain over the smaller, at least 1")
        value = args.step_mismatch_mv + (args.path_gain_ratio - 1) * q0 * 1e3
        terms["mismatch"] = budgets.Term(value, "mV", f"slicer bench step_mismatch_mv {args.step_mismatch_mv:g} "
                                         f"plus (path_gain_ratio {args.path_gain_ratio:g} - 1) q0 (given)")
    if args.dither_codes is not None:
        terms["cdr_dither"] = budgets.Term(args.dither_codes * picode.STEP_PS, "ps",
                                           f"logic bench, {args.dither_codes:g} codes from the mean (given)")
    if args.slicer_noise_mv is not None:
        terms["slicer_noise"] = budgets.Term(args.slicer_noise_mv, "mV rms", "stated on the command line")
    return terms


def ramp_figures(tables, budget, tap_steps, start_phase):
    """Shift, frozen-CDR margin and an ideal tracking phase along the ramp."""
    lsb2, lsb3 = tap_steps
    _, pulse0, slicer0 = tables.at(0.0)
    eye0, taps0, _ = model_case.model_eye(tables.time, pulse0, (lsb2, lsb3, slicer0), budget, start_phase)
    h1_code = round(taps0[1] / slicer0)
    phase0 = eye0.phase
    rows = []
    for time in RAMP_TIMES:
        shift, pulse, slicer = tables.at(time)

        # Freeze the CDR and the codes, so the edge drifts with the clock path and h1 with the slicer step
        frozen_taps = {1: h1_code * slicer, 2: taps0[2], 3: taps0[3]}
        frozen = budgets.timing_margin(tables.time, pulse, 0.0, phase0 + shift * 1e-12, frozen_taps, budget,
                                       PRE, POST)

        # Track ideally, at the eye's own centre, and find the PI phase that puts the edge there
        eye, _, _ = model_case.model_eye(tables.time, pulse, (lsb2, lsb3, slicer), budget, phase0 + shift * 1e-12)
        tracked = min(budgets.side_margins(eye, budget))
        code_phase = (eye.phase - phase0) * 1e12 - shift
        rows.append((time * 1e6, *tracking.ramp(time), shift, frozen, tracked, code_phase / picode.STEP_PS))
        log(f"  {time * 1e6:5.2f} us: shift {shift:+6.2f} ps, frozen {frozen:+.3f} UI, "
            f"tracked {tracked:+.3f} UI, code {code_phase / picode.STEP_PS:+.2f}")
    return rows


def run_command(argv):
    """The command that made a plot, without the plot's own path."""
    words = []
    for word in argv:
        if words and words[-1] == "--plot":
            words.pop()
        elif not word.startswith("--plot="):
            words.append(word)
    return "python3 " + " ".join(["bench/model_runs.py"] + words)


def plot_bathtub(eye, budget, path, title, command):
    deduction = sum(value for _, value, _ in budget.timing_deductions())
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=90)
    ax.semilogy((eye.phases - eye.phase) / UI, np.clip(eye.rates, 1e-30, None), color="tab:blue")
    ax.axhline(stateye.TARGET_BER, color="k", lw=0.8, ls="--")
    for index, edge in enumerate((-eye.left / UI, eye.right / UI)):
        ax.axvline(edge, color="tab:red", lw=0.8, label=None if index else "eye at 1e-12")
        ax.axvline(edge - np.sign(edge) * deduction, color="tab:red", lw=0.8, ls=":",
                   label=None if index else "less the timing terms")
    ax.set_ylim(1e-30, 1)
    ax.set_xlabel("sampling phase from the chosen point (UI)")
    ax.set_ylabel("bit error rate (estimate)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=6, loc="upper center")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    note = textwrap.fill(f"{budget.assumptions()}. {command}", 110)
    fig.text(0.5, 0.01, note, fontsize=5.5, ha="center", va="bottom")
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--netlist", help="cells netlist in place of spice/*.sp ($SIGNOFF_NETLIST wins)")
    parser.add_argument("--wlf", type=float, default=1.0, help="wire-load factor of the stated long-net loads")
    parser.add_argument("--ctle", type=int, help="CTLE code, in place of the lane's choice")
    parser.add_argument("--odd-edge-ps", type=float, help="edge_error_seeds_ps of the pi bench")
    parser.add_argument("--offset-mv", type=float, help="offset_trimmed_mv of the slicer bench")
    parser.add_argument("--step-mismatch-mv", type=float, help="step_mismatch_mv of the slicer bench")
    parser.add_argument("--path-gain-ratio", type=float, help="path_gain_ratio of the slicer bench")
    parser.add_argument("--dither-codes", type=float, help="PI code excursion from its mean in the logic bench")
    parser.add_argument("--slicer-noise-mv", type=float, help="slicer input-referred noise in place of the stated")
    parser.add_argument("--slicer-step-mv", type=float, help="threshold step in place of the slicer runs")
    parser.add_argument("--no-ramp", action="store_true", help="skip the tables at 0.665 and 0.735 V by 0 and 105 C")
    parser.add_argument("--plot", help="write the bathtub to this PNG")
    args = parser.parse_args()
    label = "model_runs"
    corner = Corner(args.corner, label, netlist=args.netlist, wlf=args.wlf)
    log(f"model runs at {corner.name} in {corner.folder}")

    # Run the front end, taps and thresholds at the corner
    if args.ctle is None:
        log("pulse response per CTLE code")
        eyes, pulses = front.ctle_eyes(corner, CTLE_CODES, args.wlf)
        ctle = max(eyes, key=eyes.get)
        t, pulse = pulses[ctle]
    else:
        ctle = args.ctle
        responses, _, _ = front.front_responses(corner, [ctle], args.wlf)
        t, pulse = front.pulse_from_response(responses[ctle])
    log("summer tap steps and slicer threshold step")
    lsb2, lsb3 = front.tap_steps(corner)
    step = slicer.slicer_step(corner) if args.slicer_step_mv is None else args.slicer_step_mv * 1e-3
    log(f"  ctle {ctle}, tap 2 {lsb2 * 1e3:.3f} mV, tap 3 {lsb3 * 1e3:.3f} mV, threshold {step * 1e3:.3f} mV")

    # Integrate the noise at the slicer input
    log("front-end noise")
    sigma, pole, _ = front.front_noise(corner, ctle, args.wlf)
    log(f"  {sigma * 1e3:.3f} mV rms, summer pole {pole / 1e9:.1f} GHz")
    source = (f".noise at {corner.name}, CTLE code {ctle}, to {front.NOISE_STOP / 1e9:.0f} GHz "
              f"({front.NOISE_STOP / pole:.0f} times the summer's pole at {pole / 1e9:.1f} GHz)")
    start, _ = link.best_phase(t, pulse, 0.0, front.exact_taps, PRE, POST)
    k, q = link.cursors(t, pulse, 0.0, start, PRE, POST)
    budget = budgets.Budget(front_noise=budgets.Term(sigma * 1e3, "mV rms", source),
                            **given_terms(args, link.main_cursor(k, q)))

    # Centre the statistical eye and print the budgets
    log("statistical eye")
    eye, taps, (k, q) = model_case.model_eye(t, pulse, (lsb2, lsb3, step), budget, start)
    left, right = budgets.side_margins(eye, budget)
    voltage = budgets.voltage_rows(k, q, taps, budget, eye)
    timing = budgets.timing_rows(eye, budget)
    budgets.print_tables(voltage, timing, f"Voltage budget at the slicer input, {corner.name}, model estimate at 1e-12",
                         f"Timing budget, {corner.name}, UI of {UI * 1e12:.1f} ps, model estimate at 1e-12",
                         f"Rates are estimates with {budget.assumptions()}.")
    figures = {
        "ctle_code": ctle,
        "noise_sigma_mv": budget.sigma * 1e3,
        "front_noise_mv": sigma * 1e3,
        "q0_mv": eye.q0 * 1e3,
        "eye_height_mv": eye.height * 1e3,
        "vmargin_1e12_mv": voltage[-1][1],
        "eye_width_ui": (eye.left + eye.right) / UI,
        "eye_left_ui": eye.left / UI,
        "eye_right_ui": eye.right / UI,
        "timing_left_ui": left,
        "timing_right_ui": right,
        "eye_timing_margin_ui": min(left, right),
        "kappa": budgets.kappa(k, q),
        "sample_phase_ps": eye.phase * 1e12,
    }
    if args.plot:
        plot_bathtub(eye, budget, args.plot, f"Bathtub at the slicer input, {corner.name}, model estimate",
                     run_command(sys.argv[1:]))

    # Rerun the blocks for the supply and temperature ramp
    if not args.no_ramp:
        log("clock path delay at code 0")
        code = pi_code_for(clock.pi_delay(corner, 0), eye.phase)
        log(f"  PI code {code} for the sampling phase")
        given = None if args.slicer_step_mv is None else args.slicer_step_mv * 1e-3
        tables = model_case.ramp_tables(corner.name, label, ctle, code, args.netlist, args.wlf, given)
        rows = ramp_figures(tables, budget, (lsb2, lsb3), eye.phase)
        print()
        print(f"Supply and temperature ramp, {corner.name}, model estimate at 1e-12")
        print(budgets.table(["Time (us)", "vdd (V)", "Temp (C)", "Shift (ps)", "Frozen CDR (UI)",
                             "Tracked (UI)", "PI code move"], rows,
                            ["{:.2f}", "{:.4f}", "{:.1f}", "{:+.2f}", "{:+.3f}", "{:+.3f}", "{:+.2f}"]))
        shifts = [row[3] for row in rows]
        moves = [row[6] for row in rows]
        figures.update({
            "ramp_shift_ps": shifts[-1],
            "ramp_shift_range_ps": max(shifts) - min(shifts),
            "ramp_code_excursion": max(moves) - min(moves),
            "ramp_delay_change_ui": max(abs(shift) for shift in shifts) * 1e-12 / UI,
            "ramp_frozen_drop_ui": rows[0][4] - min(row[4] for row in rows),
            "ramp_frozen_margin_ui": min(row[4] for row in rows),
            "ramp_tracked_margin_ui": min(row[5] for row in rows),
        })
    print()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    log(f"cpu {ngspice.cpu_seconds():.0f} s, ngspice included")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a run that cannot finish must fail the bench
        log(f"model_runs: {type(error).__name__}: {error}")
        sys.exit(1)
