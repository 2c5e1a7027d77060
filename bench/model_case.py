#!/usr/bin/env python3
"""Slice model case from block runs."""
import argparse
import json
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, model_runs, ngspice  # noqa: E402
from model import budget as budgets  # noqa: E402
from model import link, measure, picode, prbs  # noqa: E402
from model.slice_model import CASE_FIELDS, SliceModel  # noqa: E402

UI = link.UI
UI_PS = UI * 1e12
PERIOD = blocks.CLOCK_PERIOD
KAPPA_LSB = 1 / 32

# Cursors of the code choice (as the lane takes them) and of the statistical eye
CHOICE_PRE, CHOICE_POST = 2, 12
PRE, POST = 4, 40

# Pulse kept around its peak, in UI, enough for the eye's cursors and the PI's reach
KEEP_BEFORE, KEEP_AFTER = 8, 46

# Search the CTLE over a coarse set, then around the peak of a parabola through the best three
CTLE_COARSE = (0, 8, 16, 24, 31)

# Sweep every fourth PI code, two periods each after three periods of start-up
PI_CODES = tuple(range(0, picode.CODES, 4))
PI_SETTLE_PERIODS = 3
PI_HOLD_PERIODS = 2
PI_MAX_STEP = 1e-12
PI_SETTLED = 100e-12
CODE_EDGE = 15e-12
CONTROLS = ["si", "sq"] + [f"w{bit}" for bit in range(picode.SLICES - 1, -1, -1)]

# Fit the large-signal pulse to PRBS7 bits of the front-end run on this phase grid
FIT_BITS = 200
FIT_START = 0.2e-9
FIT_STEP = UI / 64

# Take these terms as stated
SLICER_OFFSET_MV = {"pe": 9.0, "ne": -13.0, "po": 6.0, "no": -4.0, "er": 11.0}
LADDER_TAU_PS = 400.0
PRBS_ORDER = 31
PRBS_SEED = 0x1234
NOISE_SEED = 7

STATED_SOURCES = {
    "ui_ps": "16 Gb/s",
    "slicer_offset_mv": "stated offsets of 4 to 13 mV of either sign within the specification's 10 mV sigma per "
                        "device, the same set as the logic bench's cases; the slicer bench's seeds are not shared",
    "ladder_tau_ps": "the ladders settle within 2 ns, taken as five time constants (ennis-tap architecture, "
                     "Changes after the first lane)",
    "prbs": "PRBS31, because sign-sign LMS on PRBS15 settles b1 and b3 off the postcursors",
    "prbs_seed": "fixed",
    "noise_seed": "fixed",
}


@dataclass
class CornerCase:
    """A case and the block results that it was built from."""
    case: dict
    sources: dict
    time: np.ndarray
    pulse: np.ndarray
    ctle_eyes: dict
    tap_steps: tuple
    slicer_step: float
    front_noise: float
    noise_source: str
    pi_codes: list
    pi_delays: np.ndarray
    odd_errors: np.ndarray
    lock_code: int
    codes: blocks.Codes
    eye_phase: float


def log(message):
    ngspice.log(message)


def exact_taps(k, q):
    return {1: float(q[k == 1][0]), 2: float(q[k == 2][0]), 3: float(q[k == 3][0])}


def parabola_peak(codes, eyes):
    """Code at the top of the parabola through three (code, eye) points, kept between the outer two.

    Where the three points do not bend down, the best of them is returned.
    """
    codes = np.asarray(codes, dtype=float)
    eyes = np.asarray(eyes, dtype=float)
    if codes.size != 3 or eyes.size != 3 or len(set(codes)) != 3 or not np.all(np.isfinite(eyes)):
        raise ValueError("the parabola needs three distinct codes and finite eyes")
    curve, slope, _ = np.polyfit(codes, eyes, 2)
    if curve >= 0:
        return float(codes[np.argmax(eyes)])
    return float(np.clip(-slope / (2 * curve), codes.min(), codes.max()))


def choose_ctle(corner, coarse=CTLE_COARSE, wlf=1.0):
    """CTLE code whose pulse opens the peak-distortion eye most.

    The coarse codes run first, then the code at the peak of the parabola
    through the best of them and its two neighbours, with one code either side.
    Returns the code, its pulse and every eye found.
    """
    eyes, pulses = {}, {}

    def run(codes):
        codes = sorted({code for code in codes if 0 <= code < 2 ** blocks.CTLE_BITS} - set(eyes))
        if not codes:
            return
        responses, _, _ = blocks.front_responses(corner, codes, wlf)
        for code in codes:
            t, pulse = blocks.pulse_from_response(responses[code])
            phase, eye = link.best_phase(t, pulse, 0.0, exact_taps, CHOICE_PRE, CHOICE_POST)
            log(f"  ctle {code}: eye {eye * 1e3:.1f} mV at {phase * 1e12:.1f} ps")
            eyes[code], pulses[code] = eye, (t, pulse)

    run(coarse)
    ordered = sorted(eyes)
    best = ordered.index(max(eyes, key=eyes.get))
    middle = min(max(best, 1), len(ordered) - 2)
    three = ordered[middle - 1:middle + 2]
    peak = int(round(parabola_peak(three, [eyes[code] for code in three])))
    run([peak - 1, peak, peak + 1])
    best = max(eyes, key=eyes.get)
    return best, pulses[best][0], pulses[best][1], eyes


def code_levels(code):
    si, sq, weights = picode.pi_controls(code)
    return [si, sq] + list(weights)


def pi_sweep_deck(codes, vdd, wlf=1.0):
    """Interpolator and clock buffer stepped through codes, as blocks.pi_delay runs one code.

    Returns the deck body, the window start of every code and the stop time.
    """
    from bench.pi_bench import clock_path
    start = blocks.CLOCK_START + PI_SETTLE_PERIODS * PERIOD
    starts = [start + index * PI_HOLD_PERIODS * PERIOD for index in range(len(codes))]
    stop = starts[-1] + PI_HOLD_PERIODS * PERIOD
    levels = [code_levels(code) for code in codes]
    sources = []
    for index, name in enumerate(CONTROLS):
        points = [f"0 {levels[0][index] * vdd:.4f}"]
        for when, before, after in zip(starts[1:], levels[:-1], levels[1:]):
            if before[index] != after[index]:
                points += [f"{when:.5e} {before[index] * vdd:.4f}", f"{when + CODE_EDGE:.5e} {after[index] * vdd:.4f}"]
        sources.append(f"Vpin_{name} {name} 0 PWL({' '.join(points)})")
    body = "\n".join([
        "Vdd vsup 0 {vdd}",
        "Vload vdd_load 0 {vdd}",
        "Rload_n load_n 0 1k",
        "Rload_p load_p vdd_load 1k",
        blocks.quadrature_clocks(),
        *sources,
        *clock_path("", " ".join(CONTROLS), "vsup", "vsup", wlf),
        f".tran 0.5p {stop:.5e} 0 {PI_MAX_STEP:.3e} uic",
        ".control",
        "run",
        "wrdata pi_sweep.dat v(clk_e) v(clk_o)",
        ".endc",
    ])
    return body, starts, stop


def window_delays(time, clk_e, clk_o, vdd, starts, stop):
    """clk_e delay after ck_i and odd edge error in each code window (s).

    The last clk_e edge of a window is taken, and it must come PI_SETTLED or more
    after the code change. Its odd edge is the next clk_o edge, or the one before
    it where the next falls after the following code change.
    """
    reference = blocks.CLOCK_START + blocks.CLOCK_EDGE / 2
    even = measure.crossings(time, clk_e, vdd / 2)
    odd = measure.crossings(time, clk_o, vdd / 2)
    delays, errors = [], []
    for begin, end in zip(starts, list(starts[1:]) + [stop]):
        edges = even[(even > begin) & (even <= end)]
        if edges.size == 0 or edges[-1] - begin < PI_SETTLED:
            raise ngspice.SpiceError(f"pi sweep: no settled clk_e edge between {begin * 1e12:.0f} and "
                                     f"{end * 1e12:.0f} ps")
        last = edges[-1]
        following = odd[(odd > last) & (odd <= min(last + PERIOD, end))]
        preceding = odd[(odd < last) & (odd > max(last - PERIOD, begin))]
        if following.size:
            errors.append(following[0] - last - PERIOD / 2)
        elif preceding.size:
            errors.append(preceding[-1] - last + PERIOD / 2)
        else:
            raise ngspice.SpiceError(f"pi sweep: no clk_o edge within a period of {last * 1e12:.0f} ps")
        delays.append((last - reference) % PERIOD)
    return np.array(delays), np.array(errors)


def signed_worst(values):
    """Value of largest size, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def pi_delays(corner, codes=PI_CODES):
    """clk_e delay (s) and odd edge error (s) at each code, from one transient."""
    body, starts, stop = pi_sweep_deck(list(codes), corner.vdd, corner.wlf)
    corner.run("pi_sweep", body, ["pi_sweep.dat"])
    table = ngspice.read(corner.folder / "pi_sweep.dat", ["v(clk_e)", "v(clk_o)"])
    return window_delays(table["time"], table["v(clk_e)"], table["v(clk_o)"], corner.vdd, starts, stop)


def pi_delay(corner, code):
    """clk_e delay (s) at one code, from the same deck as the table, for the ramp points."""
    delays, _ = pi_delays(corner, [code])
    return float(delays[0])


def delay_table(codes, delays, count=picode.CODES, period=PERIOD):
    """Delays (s) of every code, linear between the measured codes, which must wind once round the period."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 4 or codes.size != delays.size or np.any(np.diff(codes) <= 0) or codes[0] != 0:
        raise ValueError("the measured codes must rise from 0, with one delay each")
    if codes[-1] >= count or not np.all(np.isfinite(delays)):
        raise ValueError("measured codes or delays out of range")
    steps = (np.diff(delays) + period / 2) % period - period / 2
    unwrapped = delays[0] + np.concatenate([[0.0], np.cumsum(steps)])
    closing = delays[0] + period - unwrapped[-1]
    expected = (count - codes[-1]) * period / count
    if not 0 < closing < 2 * expected + period / 8:
        raise ValueError(f"the measured codes do not wind once round the period (closing step "
                         f"{closing * 1e12:.1f} ps)")
    points = np.append(codes, count)
    values = np.append(unwrapped, delays[0] + period)
    return np.interp(np.arange(count), points, values)


def clock_skew(launch):
    """Delay (s) from the launch grid to ck_i's rising edge, modulo a clock period.

    The lane launches bit 0 at launch and the bench's ck_i crosses mid-supply at
    CLOCK_START + CLOCK_EDGE / 2, where the PI delays are measured from.
    """
    return (blocks.CLOCK_START + blocks.CLOCK_EDGE / 2 - launch) % PERIOD


def keep(time, pulse, before=KEEP_BEFORE, after=KEEP_AFTER):
    """Part of a pulse around its peak: first time (s), step (s) and values (V)."""
    peak = time[np.argmax(pulse)]
    inside = (time >= peak - before * UI) & (time <= peak + after * UI)
    if time[0] > peak - before * UI or time[-1] < peak + after * UI:
        raise ValueError("the pulse grid does not reach around its peak")
    return float(time[inside][0]), float(time[1] - time[0]), pulse[inside]


def quantised_kappa(k, q):
    return round(budgets.kappa(k, q) / KAPPA_LSB) * KAPPA_LSB


def prbs_pulse(corner, ctle, time, pulse, wlf=1.0):
    """Pulse fitted to the front end's response to PRBS7 at the driver's full swing.

    The small-signal pulse (time, pulse) only places the fitted cursors.
    Returns the fitted pulse's time (s) and values (V), and the fit's rms residual (V).
    """
    codes = blocks.Codes()
    codes.ctle = ctle
    sent = prbs.prbs7(FIT_BITS)
    wave_time, wave = blocks.front_transient(corner, codes, sent, FIT_START, wlf)
    peak = int(round(time[np.argmax(pulse)] / UI))
    ks = range(peak - KEEP_BEFORE - 2, peak + KEEP_AFTER + 2)
    grid, fitted, _, residual = link.fit_pulse(wave_time, wave, FIT_START, sent, ks, FIT_STEP)
    order = np.argsort(grid)
    return grid[order], fitted[order], residual


def build(corner, launch=None, wlf=1.0, large_signal=False, own_offsets=False):
    """Run the blocks at a corner and make the model's case from them.

    With large_signal the case's pulse is fitted to a PRBS run of the front end
    (prbs_pulse) in place of the small-signal one. With own_offsets the slicers
    carry the offset that the threshold-step run measures, in place of the
    stated mismatch set.
    """
    if wlf != corner.wlf:
        raise ValueError(f"the case is built at wire-load factor {wlf}, but the corner's clock runs at {corner.wlf}")
    if launch is None:
        from bench.lane import LANE_START
        launch = LANE_START

    # Choose the CTLE code on the pulse at the slicer input
    log("pulse response per CTLE code")
    ctle, t, pulse, eyes = choose_ctle(corner, wlf=wlf)
    small_signal = (t, pulse)

    # Fit the pulse at the driver's swing
    if large_signal:
        log(f"front end with {FIT_BITS} bits of PRBS7 at CTLE code {ctle}")
        t, pulse, residual = prbs_pulse(corner, ctle, t, pulse, wlf)
        log(f"  peak {pulse.max() * 1e3:.1f} mV against {small_signal[1].max() * 1e3:.1f} mV small-signal, "
            f"fit residual {residual * 1e3:.2f} mV rms")

    # Measure tap and threshold steps
    log("summer tap steps and slicer threshold step")
    lsb2, lsb3 = blocks.tap_steps(corner)
    step, slicer_offset = model_runs.slicer_levels(corner)
    log(f"  ctle {ctle}, tap 2 {lsb2 * 1e3:.3f} mV, tap 3 {lsb3 * 1e3:.3f} mV, threshold {step * 1e3:.4f} mV, "
        f"slicer offset {slicer_offset * 1e3:+.3f} mV")
    offsets = ({name: round(slicer_offset * 1e3, 4) for name in SLICER_OFFSET_MV} if own_offsets
               else dict(SLICER_OFFSET_MV))

    # Integrate the noise at the slicer input
    log("front-end noise")
    sigma, pole, _ = model_runs.front_noise(corner, ctle, wlf)
    noise_source = (f".noise at {corner.name}, CTLE code {ctle}, integrated to {model_runs.NOISE_STOP / 1e9:.0f} GHz "
                    f"({model_runs.NOISE_STOP / pole:.0f} times the summer's pole at {pole / 1e9:.1f} GHz)")
    log(f"  {sigma * 1e3:.3f} mV rms, summer pole {pole / 1e9:.1f} GHz")
    budget = budgets.Budget(front_noise=budgets.Term(sigma * 1e3, "mV rms", noise_source))

    # Centre the statistical eye and set the codes there
    log("statistical eye and codes")
    start, _ = link.best_phase(t, pulse, 0.0, exact_taps, PRE, POST)
    eye, taps, (k, q) = model_runs.model_eye(t, pulse, (lsb2, lsb3, step), budget, start)
    codes = blocks.Codes()
    codes.ctle = ctle
    codes.t2, _ = blocks.sign_magnitude(float(q[k == 2][0]), lsb2)
    codes.t3, _ = blocks.sign_magnitude(float(q[k == 3][0]), lsb3)
    h1 = blocks.threshold_code(float(q[k == 1][0]), step)
    codes.th.update(thpe=h1, thne=-h1, thpo=h1, thno=-h1, ther=blocks.threshold_code(float(q[k == 0][0]), step))
    kappa = quantised_kappa(k, q)
    log(f"  eye centre {eye.phase * 1e12:.1f} ps, t2 {codes.t2}, t3 {codes.t3}, h1 {h1}, kappa {kappa:.4f}")

    # Take the path offset at those codes
    log("operating point at the chosen codes")
    offset, _, _ = blocks.operating_point(corner, codes, wlf)
    log(f"  path offset {offset * 1e3:.3f} mV")

    # Measure the PI's delay table and odd edge
    log(f"PI delays at codes {PI_CODES[0]} to {PI_CODES[-1]} in steps of {PI_CODES[1] - PI_CODES[0]}")
    measured, odd = pi_delays(corner)
    table = delay_table(PI_CODES, measured)
    odd_error = signed_worst(odd)
    steps = np.diff(table[list(PI_CODES)])
    log(f"  clk_e {table[0] * 1e12:.2f} ps after ck_i at code 0, steps of {PI_CODES[1]} codes "
        f"{steps.min() * 1e12:.2f} to {steps.max() * 1e12:.2f} ps, "
        f"odd edge {odd.min() * 1e12:+.2f} to {odd.max() * 1e12:+.2f} ps")

    # Write the case
    first, spacing, kept = keep(t, pulse)
    case = {
        "ui_ps": UI_PS,
        "pulse": {"start_ps": round(first * 1e12, 4), "step_ps": spacing * 1e12,
                  "mv": [round(float(v) * 1e3, 4) for v in kept]},
        "clock_skew_ps": round(clock_skew(launch) * 1e12, 4),
        "pi_delay_ps": [round(float(d) * 1e12, 4) for d in table],
        "odd_edge_error_ps": round(odd_error * 1e12, 4),
        "threshold_step_mv": round(step * 1e3, 5),
        "tap2_step_mv": round(lsb2 * 1e3, 5),
        "tap3_step_mv": round(lsb3 * 1e3, 5),
        "slicer_offset_mv": offsets,
        "path_offset_mv": round(offset * 1e3, 5),
        "ladder_tau_ps": LADDER_TAU_PS,
        "input_noise_mv": round(sigma * 1e3, 5),
        "slicer_noise_mv": budget.slicer_noise.value,
        "jitter_ps": budget.random_jitter.value,
        "prbs": PRBS_ORDER,
        "prbs_seed": PRBS_SEED,
        "noise_seed": NOISE_SEED,
        "ctle_code": ctle,
        "kappa": kappa,
    }
    sources = dict(STATED_SOURCES)
    sources.update({
        "pulse": f"AC response from the driver to the even slicer input at {corner.name}, CTLE code {ctle}, "
                 f"times the driver's {blocks.DRIVER_SWING:g} Vppd symbol with {blocks.DRIVER_EDGE * 1e12:g} ps "
                 f"edges (bench/blocks.py front_responses and pulse_from_response), kept from {KEEP_BEFORE} UI "
                 f"before its peak to {KEEP_AFTER} UI after",
        "clock_skew_ps": f"ck_i's mid-supply crossing at {(blocks.CLOCK_START + blocks.CLOCK_EDGE / 2) * 1e12:g} ps "
                         f"against the lane's first bit at {launch * 1e12:g} ps, modulo a clock period",
        "pi_delay_ps": f"clk_e after ck_i from one transient of pi and clkbuf at {corner.name} through codes "
                       f"{PI_CODES[0]} to {PI_CODES[-1]} in steps of {PI_CODES[1] - PI_CODES[0]}, "
                       f"{PI_HOLD_PERIODS} periods a code, linear between them",
        "odd_edge_error_ps": f"worst over the same transient's codes of the clk_o edge after clk_e less half a "
                             f"period, at {corner.name} with no mismatch",
        "threshold_step_mv": f"slicer thresholds at codes +48 and -48 at {corner.name} (bench/slicer_bench.py "
                             f"staircase)",
        "tap2_step_mv": f"summer tap 2 at full scale over 31 codes at {corner.name}, operating points",
        "tap3_step_mv": f"summer tap 3 at full scale over 31 codes at {corner.name}, operating points",
        "path_offset_mv": f"operating point at {corner.name} with the codes set at the eye centre, "
                          f"mean of both tap latch states",
        "input_noise_mv": noise_source,
        "slicer_noise_mv": budget.slicer_noise.source,
        "jitter_ps": budget.random_jitter.source,
        "ctle_code": f"best peak-distortion eye (taps 1 to 3 at the postcursors) over codes "
                     f"{', '.join(map(str, sorted(eyes)))}, a coarse set and the codes around the peak of a "
                     f"parabola through its best three",
        "kappa": "(q1 - q-1) / q0 at the centre of the statistical eye at 1e-12, in steps of 1/32",
    })
    if large_signal:
        sources["pulse"] = (f"least-squares fit, at every {FIT_STEP * 1e12:.3f} ps of the UI, to the even slicer input "
                            f"of the front end at {corner.name}, CTLE code {ctle}, taps off, while the driver sends "
                            f"{FIT_BITS} bits of PRBS7 at {blocks.DRIVER_SWING:g} Vppd (bench/model_case.py "
                            f"prbs_pulse), kept from {KEEP_BEFORE} UI before its peak to {KEEP_AFTER} UI after; "
                            f"rms residual {residual * 1e3:.2f} mV")
    if own_offsets:
        sources["slicer_offset_mv"] = (f"the slicer's own offset at {corner.name}, the mean of its thresholds at "
                                       f"codes +{model_runs.slicer_bench.H1_CODE} and "
                                       f"-{model_runs.slicer_bench.H1_CODE}, the same for every slicer, because the "
                                       f"lane's schematic carries no mismatch")
    model = SliceModel(case)
    lock_code = int(round(model.code_position(model.lock_phase(kappa)))) % picode.CODES
    log(f"  model lock at PI code {lock_code} for kappa {kappa:.4f}")
    return CornerCase(case, sources, t, pulse, eyes, (lsb2, lsb3), step, sigma, noise_source,
                      list(PI_CODES), measured, odd, lock_code, codes, eye.phase)


def write_case(path, case, sources, command):
    """One key a line; the first line names the command that wrote the file."""
    missing = [name for name in CASE_FIELDS if name not in case or name not in sources]
    if missing:
        raise ValueError(f"{path}: no value or source for {', '.join(missing)}")
    lines = [f'{{"generated": {json.dumps("by " + command + "; rerun it, do not edit this file")},']
    items = [(name, case[name]) for name in CASE_FIELDS] + [("sources", sources)]
    for index, (name, value) in enumerate(items):
        comma = "," if index < len(items) - 1 else ""
        lines.append(f" {json.dumps(name)}: {json.dumps(value, separators=(',', ':'))}{comma}")
    lines.append("}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--netlist", help="cells netlist in place of spice/*.sp ($SIGNOFF_NETLIST wins)")
    parser.add_argument("--out", help="case file, by default case.json in the run folder")
    args = parser.parse_args()
    corner = blocks.Corner(args.corner, "model_case", netlist=args.netlist)
    log(f"model case at {corner.name} in {corner.folder}")
    built = build(corner)
    out = pathlib.Path(args.out) if args.out else corner.folder / "case.json"
    write_case(out, built.case, built.sources, f"python3 bench/model_case.py --corner {corner.name}")
    log(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a run that cannot finish must fail
        log(f"model_case: {type(error).__name__}: {error}")
        sys.exit(1)
