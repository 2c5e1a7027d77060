#!/usr/bin/env python3
"""Slice model cases for the logic bench."""
import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from channel import build_channel  # noqa: E402
from model import link, picode  # noqa: E402
from model.slice_model import CASE_FIELDS, SliceModel  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI_PS = 62.5
KAPPA_LSB = 1 / 32

# Model the bench driver and pads
DRIVER_VOLTS = 0.4
DRIVER_EDGE_PS = 15.0
PAD_POLE_HZ = 1 / (2 * math.pi * 25.0 * 200e-15)

# Set the CTLE and summer at tt
CTLE_DC_GAIN_DB = -5.0
CTLE_POLES_HZ = (10e9, 30e9)
CTLE_ZEROS_HZ = np.geomspace(1.95e9, 4.3e9, 32)[::-1]
CTLE_CODE = 16
SUMMER_GAIN_DB = 6.6
SUMMER_POLE_HZ = 1 / (2 * math.pi * 170.0 * 20e-15)

# Set the slicers, taps and clock
THRESHOLD_STEP_MV = 1.172
TAP2_STEP_MV = 44.0 / 31
TAP3_STEP_MV = 27.5 / 31
SLICER_OFFSET_MV = {"pe": 9.0, "ne": -13.0, "po": 6.0, "no": -4.0, "er": 11.0}
PATH_OFFSET_MV = 3.5
LADDER_TAU_PS = 400.0
INPUT_NOISE_MV = 1.25
SLICER_NOISE_MV = 0.9
JITTER_PS = 0.3
ODD_EDGE_ERROR_PS = 0.5
EYE_CENTRE_CODE = 26.3

# Set the loss-of-signal case, with its cursors at lock for k = -2 .. 6
CUT_CURSORS_MV = (2.0, 12.5, 110.0, 40.0, 15.0, 8.0, 4.0, 2.0, 1.0)
CUT_KAPPA = 0.25
CUT_ROLL_OFF = 0.5

SOURCES = {
    "ui_ps": "16 Gb/s",
    "threshold_step_mv": "slicer bench at tt, threshold_step_mv (README results table)",
    "tap2_step_mv": "summer tap 2 full scale of 44 mV (40 mV with 10% spare, architecture, Blocks) over 31 codes",
    "tap3_step_mv": "summer tap 3 full scale of 27.5 mV (25 mV with 10% spare, architecture, Blocks) over 31 codes",
    "slicer_offset_mv": "chosen values of 4 to 13 mV of either sign, within the spread of 10 mV sigma per device",
    "path_offset_mv": "chosen CTLE offset, which trim cannot see and the path-offset loop removes",
    "ladder_tau_ps": "ladders settle within 2 ns (architecture, Changes after the first lane), five time constants",
    "input_noise_mv": "summer output noise with its 20 fF pole (design review, the note after finding 12)",
    "slicer_noise_mv": "slicer input-referred noise, chosen so that the total stays within 11 mV at 7 sigma "
                       "(architecture, Budgets)",
    "jitter_ps": "clock random jitter from the off-slice PLL (architecture, Budgets)",
    "odd_edge_error_ps": "target of the twin interpolator and cross-coupled clock buffer (architecture, Blocks)",
    "pi_delay_ps": "phase of the I and Q weights of model/picode.py (phase_weights) mixed as two quadrature "
                   "sinusoids, which bows about 1.4 ps from a straight line within each quadrant",
    "prbs": "PRBS31: with PRBS15, whose bits obey d(n) d(n-14) d(n-15) = -1, sign-sign LMS settled b1 and b3 "
            "1.5 codes off the postcursors on this pulse",
    "prbs_seed": "fixed",
    "noise_seed": "fixed",
}


def pi_delays():
    """Delay of each code: the phase of its I and Q weights mixed as sinusoids."""
    delays = []
    for code in range(picode.CODES):
        i_weight, q_weight = picode.phase_weights(code)
        angle = math.atan2(q_weight, i_weight) % (2 * math.pi)
        delays.append(picode.PERIOD_PS * angle / (2 * math.pi))
    return delays


def channel_pulse(zero_hz, points=32768, step_ps=1.0):
    """Pulse at the slicer input (mV) for one symbol, on a grid from the symbol's launch."""
    freq = np.fft.rfftfreq(points, step_ps * 1e-12)
    s = 2j * np.pi * freq
    s21 = np.ones_like(freq, dtype=complex)
    s21[1:] = build_channel.analytic_s21(freq[1:], coupling=False)
    s21[0] = abs(s21[1])

    # Shape the driver symbol with its edges, and the pads at both ends
    symbol = DRIVER_VOLTS * UI_PS * 1e-12 * np.sinc(freq * UI_PS * 1e-12) * np.sinc(freq * DRIVER_EDGE_PS * 1e-12)
    symbol = symbol * np.exp(-s * (UI_PS + DRIVER_EDGE_PS) * 0.5e-12)
    pads = 1 / (1 + s / (2 * np.pi * PAD_POLE_HZ)) ** 2

    # Add the CTLE zero and poles, and the summer gain and pole
    ctle = 10 ** (CTLE_DC_GAIN_DB / 20) * (1 + s / (2 * np.pi * zero_hz))
    for pole in CTLE_POLES_HZ:
        ctle = ctle / (1 + s / (2 * np.pi * pole))
    summer = 10 ** (SUMMER_GAIN_DB / 20) / (1 + s / (2 * np.pi * SUMMER_POLE_HZ))

    spectrum = symbol * s21 / 2 * pads * ctle * summer
    pulse = np.fft.irfft(spectrum, n=points) / (step_ps * 1e-12) * 1e3
    return np.arange(points) * step_ps, pulse


def eye_at_best(time_ps, pulse_mv):
    """Peak-distortion eye and phase (ps) with taps 1 to 3 at the postcursors."""
    def taps(k, q):
        return {int(i): float(v) for i, v in zip(k, q) if 1 <= i <= 3}
    phase, eye = link.best_phase(time_ps * 1e-12, pulse_mv, 0.0, taps, pre=2, post=16)
    return eye, phase * 1e12


def crop(time_ps, pulse_mv, centre_ps, before_ui=4, after_ui=22):
    keep = (time_ps >= centre_ps - before_ui * UI_PS) & (time_ps <= centre_ps + after_ui * UI_PS)
    return float(time_ps[keep][0]), [round(float(v), 3) for v in pulse_mv[keep]]


def skew_for(delays, phase_ps, code):
    """Clock skew that puts a fractional code's even edge on a phase."""
    low = int(math.floor(code))
    delay = delays[low] + (code - low) * (delays[(low + 1) % picode.CODES] - delays[low])
    return phase_ps - delay


def common():
    return {
        "ui_ps": UI_PS,
        "odd_edge_error_ps": ODD_EDGE_ERROR_PS,
        "threshold_step_mv": THRESHOLD_STEP_MV,
        "tap2_step_mv": round(TAP2_STEP_MV, 4),
        "tap3_step_mv": round(TAP3_STEP_MV, 4),
        "slicer_offset_mv": SLICER_OFFSET_MV,
        "path_offset_mv": PATH_OFFSET_MV,
        "ladder_tau_ps": LADDER_TAU_PS,
        "input_noise_mv": INPUT_NOISE_MV,
        "slicer_noise_mv": SLICER_NOISE_MV,
        "jitter_ps": JITTER_PS,
        "prbs": 31,
        "prbs_seed": 0x1234,
        "noise_seed": 7,
    }


def channel_case():
    """The tt case: channel, pads, CTLE at a mid-range code, summer."""
    code = CTLE_CODE
    zero = CTLE_ZEROS_HZ[code]
    time_ps, pulse_mv = channel_pulse(zero)
    eye, phase = eye_at_best(time_ps, pulse_mv)
    sys.stderr.write(f"channel case: CTLE code {code} (zero {zero / 1e9:.2f} GHz), "
                     f"peak-distortion eye {eye:.1f} mV at {phase:.1f} ps\n")

    start, values = crop(time_ps, pulse_mv, phase)
    k = np.array([-1, 0, 1])
    q = np.interp(phase + k * UI_PS, time_ps, pulse_mv)
    kappa = round((q[2] - q[0]) / q[1] / KAPPA_LSB) * KAPPA_LSB
    delays = pi_delays()
    case = common()
    case.update({
        "pulse": {"start_ps": start, "step_ps": 1.0, "mv": values},
        "pi_delay_ps": [round(d, 4) for d in delays],
        "clock_skew_ps": round(skew_for(delays, phase, EYE_CENTRE_CODE), 3),
        "ctle_code": code,
        "kappa": kappa,
    })
    sources = dict(SOURCES)
    sources.update({
        "pulse": f"{DRIVER_VOLTS * 2:g} Vppd open-circuit driver with {DRIVER_EDGE_PS:g} ps edges, the analytic "
                 f"S21 of channel/build_channel.py without its coupling capacitor (10 us corner), 200 fF pads "
                 f"against 25 ohm at both ends, a CTLE of {CTLE_DC_GAIN_DB:g} dB at DC with its zero at "
                 f"{zero / 1e9:.3f} GHz and poles at 10 and 30 GHz, and the summer's {SUMMER_GAIN_DB:g} dB with "
                 f"its pole at 170 ohm by 20 fF",
        "clock_skew_ps": f"puts the peak-distortion eye centre at PI code {EYE_CENTRE_CODE}",
        "ctle_code": "mid-range code of 32 zeros from 4.3 down to 1.95 GHz (4 to 10 dB of peaking at 8 GHz), "
                     "which leaves taps 1 to 3 sizable postcursors; the lane chooses its own code",
        "kappa": "(q1 - q-1) / q0 at the peak-distortion eye centre, in steps of 1/32",
    })
    return case, sources


def raised_cosine(t_ui, roll_off):
    """Raised-cosine kernel, one at zero and zero at every other whole UI."""
    t = np.asarray(t_ui, dtype=float)
    denominator = 1 - (2 * roll_off * t) ** 2
    safe = np.where(np.abs(denominator) < 1e-9, 1.0, denominator)
    value = np.sinc(t) * np.cos(np.pi * roll_off * t) / safe
    limit = np.pi / 4 * np.sinc(1 / (2 * roll_off))
    return np.where(np.abs(denominator) < 1e-9, limit, value)


def cut_case():
    """Stated cursors at lock, joined by a raised-cosine kernel."""
    centre = 500.0
    time_ps = np.arange(centre - 8 * UI_PS, centre + 16 * UI_PS, 1.0)
    pulse_mv = np.zeros_like(time_ps)
    for index, value in enumerate(CUT_CURSORS_MV):
        k = index - 2
        pulse_mv += value * raised_cosine((time_ps - centre - k * UI_PS) / UI_PS, CUT_ROLL_OFF)
    delays = pi_delays()
    case = common()
    case.update({
        "pulse": {"start_ps": float(time_ps[0]), "step_ps": 1.0,
                  "mv": [round(float(v), 3) for v in pulse_mv]},
        "pi_delay_ps": [round(d, 4) for d in delays],
        "clock_skew_ps": round(skew_for(delays, centre, EYE_CENTRE_CODE), 3),
        "ctle_code": 16,
        "kappa": CUT_KAPPA,
    })
    sources = dict(SOURCES)
    sources.update({
        "pulse": "cursors q-2 .. q6 of 2, 12.5, 110, 40, 15, 8, 4, 2 and 1 mV at 500 ps, joined by a raised-cosine "
                 "kernel of roll-off 0.5; q0, q1, q2 and q3 are the lock values of design-review finding 13",
        "clock_skew_ps": f"puts the stated cursors at PI code {EYE_CENTRE_CODE}",
        "ctle_code": "no CTLE is modelled; mid-range code",
        "kappa": "(q1 - q-1) / q0 of the stated cursors",
    })
    return case, sources


def write_case(path, case, sources):
    """One key a line; the first line says how the file was made."""
    missing = [name for name in CASE_FIELDS if name not in case or name not in sources]
    if missing:
        raise ValueError(f"{path.name}: no value or source for {', '.join(missing)}")
    lines = [f'{{"generated": "by bench/logic/make_cases.py; edit the script, not this file",']
    items = [(name, case[name]) for name in CASE_FIELDS] + [("sources", sources)]
    for index, (name, value) in enumerate(items):
        comma = "," if index < len(items) - 1 else ""
        lines.append(f" {json.dumps(name)}: {json.dumps(value, separators=(',', ':'))}{comma}")
    lines.append("}")
    path.write_text("\n".join(lines) + "\n")
    sys.stderr.write(f"wrote {path.relative_to(ROOT)}\n")


def main():
    CASES.mkdir(parents=True, exist_ok=True)
    for name, build in (("slice_tt.json", channel_case), ("lock_cut.json", cut_case)):
        case, sources = build()
        write_case(CASES / name, case, sources)

        # Report where the model puts the lock
        model = SliceModel(case)
        phase = model.lock_phase(case["kappa"])
        q = model.cursors(phase, [-1, 0, 1, 2, 3])
        sys.stderr.write(f"  kappa {case['kappa']:.4f}: lock at code {model.code_position(phase):.2f}, "
                         f"q-1..q3 = {', '.join(f'{v:.1f}' for v in q)} mV\n")


if __name__ == "__main__":
    main()
