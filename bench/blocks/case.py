"""Model case and ramp tables."""
import json
import pathlib
from dataclasses import dataclass

import numpy as np

from bench import ngspice
from bench.blocks import clock, front, slicer
from bench.blocks.clock import PI_CODES, PI_HOLD_PERIODS
from bench.blocks.corner import Corner
from bench.blocks.front import FIT_BITS, FIT_STEP, KEEP_AFTER, KEEP_BEFORE, NOISE_STOP
from bench.blocks.sources import (CLOCK_EDGE, CLOCK_START, DRIVER_EDGE, DRIVER_SWING, LANE_START, Codes,
                                  sign_magnitude, threshold_code)
from model import budget as budgets
from model import link, picode, tracking
from model.slice_model import CASE_FIELDS, SliceModel

UI = link.UI
UI_PS = UI * 1e12
PERIOD = clock.PERIOD
KAPPA_LSB = 1 / 32

# Cursors of the statistical eye, which takes the tail to 40 UI because its peak still counts at 1e-12
PRE, POST = 4, 40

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
    codes: Codes
    eye_phase: float
    fit_cursors: range = None


@dataclass
class PointRuns:
    """Front-end pulse and threshold step already run at one supply and temperature."""
    vdd: float
    temp: float
    time: np.ndarray
    pulse: np.ndarray
    step: float


def log(message):
    ngspice.log(message)


def clock_skew(launch):
    """Delay (s) from the launch grid to ck_i's rising edge, modulo a clock period.

    The lane launches bit 0 at launch and the bench's ck_i crosses mid-supply at
    CLOCK_START + CLOCK_EDGE / 2, where the PI delays are measured from.
    """
    return (CLOCK_START + CLOCK_EDGE / 2 - launch) % PERIOD


def quantised(kappa):
    return round(kappa / KAPPA_LSB) * KAPPA_LSB


def quantised_kappa(k, q):
    return quantised(budgets.kappa(k, q))


def model_eye(t, pulse, steps, budget, start_phase):
    """Eye centred on its bathtub, with the taps quantised where it samples."""
    lsb2, lsb3, step = steps
    return budgets.centred_eye(t, pulse, 0.0, start_phase,
                               lambda k, q: link.quantised_taps(k, q, lsb2, lsb3, step), budget, PRE, POST)


def centred_kappa(t, pulse, steps, budget):
    """kappa, unquantised, at the centre of the statistical eye with the taps quantised there."""
    start, _ = link.best_phase(t, pulse, 0.0, front.exact_taps, PRE, POST)
    _, _, (k, q) = model_eye(t, pulse, steps, budget, start)
    return budgets.kappa(k, q)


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
        launch = LANE_START

    # Choose the CTLE code on the pulse at the slicer input
    log("pulse response per CTLE code")
    ctle, t, pulse, eyes = front.choose_ctle(corner, wlf=wlf)
    small_signal = (t, pulse)
    cursors = None

    # Fit the pulse at the driver's swing
    if large_signal:
        log(f"front end with {FIT_BITS} bits of PRBS7 at CTLE code {ctle}")
        cursors = front.fit_cursors(t, pulse)
        t, pulse, residual = front.prbs_pulse(corner, ctle, cursors, wlf)
        log(f"  peak {pulse.max() * 1e3:.1f} mV against {small_signal[1].max() * 1e3:.1f} mV small-signal, "
            f"fit residual {residual * 1e3:.2f} mV rms")

    # Measure tap and threshold steps
    log("summer tap steps and slicer threshold step")
    lsb2, lsb3 = front.tap_steps(corner)
    step, slicer_offset = slicer.slicer_levels(corner)
    log(f"  ctle {ctle}, tap 2 {lsb2 * 1e3:.3f} mV, tap 3 {lsb3 * 1e3:.3f} mV, threshold {step * 1e3:.4f} mV, "
        f"slicer offset {slicer_offset * 1e3:+.3f} mV")
    offsets = ({name: round(slicer_offset * 1e3, 4) for name in SLICER_OFFSET_MV} if own_offsets
               else dict(SLICER_OFFSET_MV))

    # Integrate the noise at the slicer input
    log("front-end noise")
    sigma, pole, _ = front.front_noise(corner, ctle, wlf)
    noise_source = (f".noise at {corner.name}, CTLE code {ctle}, integrated to {NOISE_STOP / 1e9:.0f} GHz "
                    f"({NOISE_STOP / pole:.0f} times the summer's pole at {pole / 1e9:.1f} GHz)")
    log(f"  {sigma * 1e3:.3f} mV rms, summer pole {pole / 1e9:.1f} GHz")
    budget = budgets.Budget(front_noise=budgets.Term(sigma * 1e3, "mV rms", noise_source))

    # Centre the statistical eye and set the codes there
    log("statistical eye and codes")
    start, _ = link.best_phase(t, pulse, 0.0, front.exact_taps, PRE, POST)
    eye, taps, (k, q) = model_eye(t, pulse, (lsb2, lsb3, step), budget, start)
    codes = Codes()
    codes.ctle = ctle
    codes.t2, _ = sign_magnitude(float(q[k == 2][0]), lsb2)
    codes.t3, _ = sign_magnitude(float(q[k == 3][0]), lsb3)
    h1 = threshold_code(float(q[k == 1][0]), step)
    codes.th.update(thpe=h1, thne=-h1, thpo=h1, thno=-h1, ther=threshold_code(float(q[k == 0][0]), step))
    kappa = quantised_kappa(k, q)
    log(f"  eye centre {eye.phase * 1e12:.1f} ps, t2 {codes.t2}, t3 {codes.t3}, h1 {h1}, kappa {kappa:.4f}")

    # Take the path offset at those codes
    log("operating point at the chosen codes")
    offset = front.path_offset(corner, codes, wlf)
    log(f"  path offset {offset * 1e3:.3f} mV")

    # Measure the PI's delay table and odd edge
    log(f"PI delays at codes {PI_CODES[0]} to {PI_CODES[-1]} in steps of {PI_CODES[1] - PI_CODES[0]}")
    measured, odd = clock.pi_delays(corner)
    table = clock.delay_table(PI_CODES, measured)
    odd_error = clock.signed_worst(odd)
    steps = np.diff(table[list(PI_CODES)])
    log(f"  clk_e {table[0] * 1e12:.2f} ps after ck_i at code 0, steps of {PI_CODES[1]} codes "
        f"{steps.min() * 1e12:.2f} to {steps.max() * 1e12:.2f} ps, "
        f"odd edge {odd.min() * 1e12:+.2f} to {odd.max() * 1e12:+.2f} ps")

    # Write the case
    first, spacing, kept = front.keep(t, pulse)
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
                 f"times the driver's {DRIVER_SWING:g} Vppd symbol with {DRIVER_EDGE * 1e12:g} ps "
                 f"edges (bench/blocks/front.py front_responses and pulse_from_response), kept from "
                 f"{KEEP_BEFORE} UI before its peak to {KEEP_AFTER} UI after",
        "clock_skew_ps": f"ck_i's mid-supply crossing at {(CLOCK_START + CLOCK_EDGE / 2) * 1e12:g} ps "
                         f"against the lane's first bit at {launch * 1e12:g} ps, modulo a clock period",
        "pi_delay_ps": f"clk_e after ck_i from one transient of pi and clkbuf at {corner.name} through codes "
                       f"{PI_CODES[0]} to {PI_CODES[-1]} in steps of {PI_CODES[1] - PI_CODES[0]}, "
                       f"{PI_HOLD_PERIODS} periods a code, linear between them",
        "odd_edge_error_ps": f"worst over the same transient's codes of the clk_o edge after clk_e less half a "
                             f"period, at {corner.name} with no mismatch",
        "threshold_step_mv": f"slicer thresholds at codes +48 and -48 at {corner.name} (bench/blocks/slicer.py "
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
                            f"{FIT_BITS} bits of PRBS7 at {DRIVER_SWING:g} Vppd (bench/blocks/front.py "
                            f"prbs_pulse), kept from {KEEP_BEFORE} UI before its peak to {KEEP_AFTER} UI after; "
                            f"rms residual {residual * 1e3:.2f} mV")
    if own_offsets:
        sources["slicer_offset_mv"] = (f"the slicer's own offset at {corner.name}, the mean of its thresholds at "
                                       f"codes +{slicer.H1_CODE} and -{slicer.H1_CODE}, the same for every "
                                       f"slicer, because the lane's schematic carries no mismatch")
    model = SliceModel(case)
    lock_code = int(round(model.code_position(model.lock_phase(kappa)))) % picode.CODES
    log(f"  model lock at PI code {lock_code} for kappa {kappa:.4f}")
    log(f"case at {corner.name}: pulse peak {max(case['pulse']['mv']):.2f} mV, kappa {kappa:.4f} "
        f"({'large' if large_signal else 'small'}-signal pulse)")
    return CornerCase(case, sources, t, pulse, eyes, (lsb2, lsb3), step, sigma, noise_source,
                      list(PI_CODES), measured, odd, lock_code, codes, eye.phase, cursors)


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


def delay_near(delay, reference, period=PERIOD):
    """delay moved by whole clock periods to lie within half a period of reference."""
    return reference + (delay - reference + period / 2) % period - period / 2


def ramp_tables(name, label, ctle_code, pi_code, netlist=None, wlf=1.0, given_step=None, step_ratio=None,
                cursors=None, own=None):
    """Clock delay, front-end pulse and slicer step at the ramp's four corners, within the corner's process.

    With cursors each pulse is fitted to a PRBS run of the front end on those
    cursors, as the large-signal case's is, and otherwise it is the small-signal
    pulse. own (PointRuns) stands in for the pulse and step runs at its point.
    A given_step (V) stands in for the slicer runs at every point. A step_ratio,
    the corner's step over the ladders' nominal one, starts each slicer run near
    its answer.
    """
    points, time = [], None
    for vdd in tracking.SUPPLY:
        for temp in tracking.TEMPERATURE:
            log(f"ramp point {vdd} V, {temp:g} C")
            corner = Corner(name, label, vdd=vdd, temp=temp, netlist=netlist, wlf=wlf)
            mine = own is not None and round(own.vdd, 4) == round(vdd, 4) and round(own.temp, 2) == round(temp, 2)

            # Take the pulse
            if mine:
                log("  pulse and threshold step from the corner's own runs")
                found, pulse = own.time, own.pulse
            elif cursors is not None:
                found, pulse, residual = front.prbs_pulse(corner, ctle_code, cursors, wlf)
                log(f"  fit residual {residual * 1e3:.2f} mV rms")
            else:
                responses, _, _ = front.front_responses(corner, [ctle_code], wlf)
                found, pulse = front.pulse_from_response(responses[ctle_code])
            if time is not None and (found.shape != time.shape or not np.allclose(found, time, rtol=0, atol=1e-16)):
                raise ValueError(f"the pulse at {vdd} V, {temp:g} C lies on another time grid")
            time = found

            # Take the threshold step and the clock delay
            if mine:
                step = own.step
            elif given_step is not None:
                step = given_step
            elif step_ratio is not None:
                step = slicer.slicer_step(corner, step_ratio * slicer.nominal_lsb(vdd))
            else:
                step = slicer.slicer_step(corner)
            delay = clock.pi_delay(corner, pi_code)
            log(f"  clk_e {delay * 1e12:.2f} ps after ck_i at code {pi_code}, peak {pulse.max() * 1e3:.1f} mV, "
                f"threshold step {step * 1e3:.3f} mV")
            points.append(tracking.Point(vdd, temp, delay, pulse, step, measured=delay))
    start = points[0].delay
    for point in points:
        point.delay = delay_near(point.delay, start)
    return tracking.RampTables(time, points)
