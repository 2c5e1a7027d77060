#!/usr/bin/env python3
"""Lane and model benches."""
import argparse
import os
import resource
import pathlib
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import run_deck  # noqa: E402
from model import link, measure, prbs  # noqa: E402

UI = link.UI
BIT_RATE = 1 / UI
CLOCK_PERIOD = 2 * UI

BLOCKS = ["rx_term", "rx_bias", "ctle", "dfe_summer", "slicer", "unroll_mux", "pi", "clkbuf", "demux",
          "rx_slice"]
BEHAVIOURAL = ["ctle", "rx_bias", "dfe_summer", "slicer", "unroll_mux", "pi", "clkbuf", "demux"]

# bench settings
VCM = 0.46
DRIVER_SWING = 0.8
DRIVER_EDGE = 15e-12
DRIVER_PAD = "200f"
CLOCK_EDGE = 20e-12
IREF = "20u"
PULSE_LAUNCH = 0.0
LANE_START = 1.2e-9
LANE_BITS = 320
SKIPPED_BITS = 8
MIN_COMPARED = 254
CLOCK_START = 50e-12
PRE, POST = 2, 12


def cpu_seconds():
    """CPU time of this script and every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def log(message):
    print(message, file=sys.stderr, flush=True)


def bus(code, width):
    """Pin levels of a two's complement or plain binary code, MSB first."""
    value = code & ((1 << width) - 1)
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def sign_magnitude(weight, lsb):
    """Code t[5:0] for a tap weight: sign bit and a 5-bit magnitude, clipped."""
    magnitude = int(min(31, round(abs(weight) / lsb)))
    return (32 if weight < 0 and magnitude else 0) | magnitude, magnitude * lsb * (-1 if weight < 0 else 1)


def threshold_code(volts, lsb):
    return int(max(-256, min(255, round(volts / lsb))))


def pi_controls(code):
    from model import picode
    return picode.pi_controls(code)


class Corner:
    """Run folder, header and cells of one corner."""

    def __init__(self, corner, behavioural=False, label="lane"):
        self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        self.folder = pathlib.Path(signoff_dir) if signoff_dir else \
            ROOT / "build" / (label + ("_behavioural" if behavioural else "")) / self.corner
        self.folder.mkdir(parents=True, exist_ok=True)
        run_deck.spiceinit(self.folder)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.header = self.folder / "header.spice"
            self.header.write_text(run_deck.corner_header(self.corner))
            self.netlist = self.folder / "cells.spice"
            parts = []
            for block in BLOCKS:
                view = ROOT / "spice" / "behavioural" / f"{block}.sp"
                if not (behavioural and block in BEHAVIOURAL):
                    view = ROOT / "spice" / f"{block}.sp"
                parts.append(view.read_text())
            self.netlist.write_text("\n".join(parts))
            self.vdd = run_deck.CORNERS[self.corner]["vdd"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FileNotFoundError(path)

    def run(self, name, body):
        """Write and run one deck; return its log, failing on any ngspice error."""
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"* {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'channel' / 'channel.sp'}",
            body,
            ".end",
            "",
        ]))
        started = clock.time()
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        text = proc.stdout + proc.stderr
        (self.folder / f"{name}.log").write_text(text)
        bad = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
               or "timestep too small" in line.lower()]
        if proc.returncode != 0 or bad:
            raise RuntimeError(f"{name}: ngspice failed: {bad[:3] or proc.returncode}")
        log(f"  {name}: {clock.time() - started:.1f} s")
        return text


def driver_lines(levels, start):
    """Differential driver, 50 ohm a leg behind its pad, into the channel."""
    points_p, points_n = ["0 0"], ["0 0"]
    previous = 0.0
    for index, level in enumerate(levels):
        edge = start + index * UI
        if level != previous:
            points_p += [f"{edge:.6e} {previous / 2:.4f}", f"{edge + DRIVER_EDGE:.6e} {level / 2:.4f}"]
            points_n += [f"{edge:.6e} {-previous / 2:.4f}", f"{edge + DRIVER_EDGE:.6e} {-level / 2:.4f}"]
            previous = level
    return "\n".join([
        "Vdrv_p drv_p 0 PWL(" + " ".join(points_p) + ")",
        "Vdrv_n drv_n 0 PWL(" + " ".join(points_n) + ")",
        "Rdrv_p drv_p tx_p 50",
        "Rdrv_n drv_n tx_n 50",
        f"Ctx_p tx_p 0 {DRIVER_PAD}",
        f"Ctx_n tx_n 0 {DRIVER_PAD}",
        "xchannel tx_p tx_n pad_p pad_n 0 channel",
    ])


def supplies():
    return "\n".join([
        "Vdd vsup 0 {vdd}",
        f"Vcm vcm 0 {VCM}",
        f"Iref vsup iref {IREF}",
    ])


def quadrature_clocks():
    """Bench clocks at 8 GHz, CMOS levels, 20 ps edges, 100 ohm source."""
    lines = []
    for index, name in enumerate(["ck_i", "ck_q", "ck_ib", "ck_qb"]):
        delay = CLOCK_START + index * CLOCK_PERIOD / 4
        width = CLOCK_PERIOD / 2 - CLOCK_EDGE
        lines.append(f"Vsrc_{name} src_{name} 0 PULSE(0 {{vdd}} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                     f"{width:.4e} {CLOCK_PERIOD:.4e})")
        lines.append(f"Rsrc_{name} src_{name} {name} 100")
    return "\n".join(lines)


def pins(names, levels):
    """Code pins from DC sources at 0 or vdd."""
    return "\n".join(f"Vpin_{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in zip(names, levels))


class Codes:
    """The analog code pins of the slice."""

    def __init__(self):
        self.ctle = 0
        self.t2 = 0
        self.t3 = 0
        self.th = {"thpe": 0, "thne": 0, "thpo": 0, "thno": 0, "ther": 0}
        self.pi = 0

    def lines(self):
        names, levels = [], []
        names += [f"ctle{b}" for b in range(3, -1, -1)]
        levels += bus(self.ctle, 4)
        names += ["cal"]
        levels += [0]
        names += [f"t2_{b}" for b in range(5, -1, -1)] + [f"t3_{b}" for b in range(5, -1, -1)]
        levels += bus(self.t2, 6) + bus(self.t3, 6)
        for prefix in ["thpe", "thne", "thpo", "thno", "ther"]:
            names += [f"{prefix}{b}" for b in range(8, -1, -1)]
            levels += bus(self.th[prefix], 9)
        names += ["fe1", "fe0", "fo1", "fo0"]
        levels += [0, 0, 0, 0]
        si, sq, weights = pi_controls(self.pi)
        names += ["si", "sq"] + [f"w{b}" for b in range(15, -1, -1)]
        levels += [si, sq] + list(weights)
        return pins(names, levels)


SLICE_PORTS = ("pad_p pad_n vcm iref ck_i ck_q ck_ib ck_qb ctle3 ctle2 ctle1 ctle0 cal "
               + " ".join(f"t2_{b}" for b in range(5, -1, -1)) + " "
               + " ".join(f"t3_{b}" for b in range(5, -1, -1)) + " "
               + " ".join(f"{p}{b}" for p in ["thpe", "thne", "thpo", "thno", "ther"] for b in range(8, -1, -1))
               + " fe1 fe0 fo1 fo0 si sq " + " ".join(f"w{b}" for b in range(15, -1, -1))
               + " q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g vsup 0")


def front_deck(codes, wlf=1.0):
    """Pads to slicer inputs with the clocks held, for small-signal runs."""
    taps = pins([f"t2_{b}" for b in range(5, -1, -1)] + [f"t3_{b}" for b in range(5, -1, -1)], [0] * 12)
    ctle = pins([f"ctle{b}" for b in range(3, -1, -1)], bus(codes.ctle, 4))
    thresholds = pins([f"th{b}" for b in range(8, -1, -1)], [0] * 9)
    tap_pins = " ".join(f"t2_{b}" for b in range(5, -1, -1)) + " " + " ".join(f"t3_{b}" for b in range(5, -1, -1))

    # the front end of rx_slice with its stated wire loads and the real slicer inputs
    return "\n".join([
        supplies(),
        "Vdrv_p drv_p 0 dc 0 ac 0.5",
        "Vdrv_n drv_n 0 dc 0 ac -0.5",
        "Rdrv_p drv_p tx_p 50",
        "Rdrv_n drv_n tx_n 50",
        f"Ctx_p tx_p 0 {DRIVER_PAD}",
        f"Ctx_n tx_n 0 {DRIVER_PAD}",
        "xchannel tx_p tx_n pad_p pad_n 0 channel",
        "xterm pad_p pad_n vcm vsup 0 rx_term",
        "xbias iref vbn_ctle vbn_sum vbn_tap vbn_dac vsup 0 rx_bias",
        "xctle pad_p pad_n ctle_p ctle_n ctle3 ctle2 ctle1 ctle0 0 vbn_ctle vsup 0 ctle",
        f"xsum_e ctle_p ctle_n sum_e_p sum_e_n 0 vsup 0 vsup {tap_pins} vbn_sum vbn_tap vsup 0 dfe_summer",
        f"xsum_o ctle_p ctle_n sum_o_p sum_o_n 0 vsup 0 vsup {tap_pins} vbn_sum vbn_tap vsup 0 dfe_summer",
        *[f"x{name} sum_{side}_p sum_{side}_n 0 " + " ".join(f"th{b}" for b in range(8, -1, -1))
          + f" q_{name} qb_{name} vbn_dac vsup 0 slicer"
          for name, side in [("dpe", "e"), ("dne", "e"), ("err", "e"), ("dpo", "o"), ("dno", "o")]],
        f"Cpad_p pad_p 0 {{5f*cfac*{wlf}}}", f"Cpad_n pad_n 0 {{5f*cfac*{wlf}}}",
        f"Cctle_p ctle_p 0 {{4f*cfac*{wlf}}}", f"Cctle_n ctle_n 0 {{4f*cfac*{wlf}}}",
        f"Csum_e_p sum_e_p 0 {{3f*cfac*{wlf}}}", f"Csum_e_n sum_e_n 0 {{3f*cfac*{wlf}}}",
        f"Csum_o_p sum_o_p 0 {{3f*cfac*{wlf}}}", f"Csum_o_n sum_o_n 0 {{3f*cfac*{wlf}}}",
        taps, ctle, thresholds,
    ])


BIAS_NETS = ["vbn_ctle", "vbn_sum", "vbn_tap", "vbn_dac"]
AC_POINTS = 512
AC_STEP = 125e6


def front_responses(corner, candidates, wlf=1.0):
    """Small-signal response from the driver to the even slicer input for each CTLE code.

    One run holds every code: the code pins are altered between sweeps. The
    operating point gives the path's differential offset.
    """
    lines = [front_deck(Codes(), wlf), ".control", "op",
             "let offset = v(sum_e_p) - v(sum_e_n)", "echo front_offset $&offset"]
    for net in BIAS_NETS:
        lines += [f"let bias = v({net})", f"echo front_bias {net} $&bias"]
    for code in candidates:
        for name, level in zip([f"ctle{b}" for b in range(3, -1, -1)], bus(code, 4)):
            lines.append(f"alter vpin_{name} dc = {corner.vdd if level else 0}")
        lines += [f"ac lin {AC_POINTS} {AC_STEP:.6e} {AC_POINTS * AC_STEP:.6e}",
                  f"wrdata front_c{code}.dat v(sum_e_p,sum_e_n)"]
    lines.append(".endc")
    text = corner.run("front", "\n".join(lines))
    offsets = [float(l.split()[1]) for l in text.splitlines() if l.startswith("front_offset ")]
    if len(offsets) != 1:
        raise RuntimeError("front: no operating-point offset")
    bias = {l.split()[1]: float(l.split()[2]) for l in text.splitlines() if l.startswith("front_bias ")}
    if sorted(bias) != sorted(BIAS_NETS):
        raise RuntimeError("front: bias voltages missing")
    responses = {}
    for code in candidates:
        data = np.loadtxt(corner.folder / f"front_c{code}.dat", ndmin=2)
        if data.shape != (AC_POINTS, 3) or not np.all(np.isfinite(data)):
            raise RuntimeError(f"front: response of code {code} unreadable ({data.shape})")
        responses[code] = data[:, 1] + 1j * data[:, 2]
    return responses, offsets[0], bias


def pulse_from_response(response):
    """Pulse at the slicer input for one driver bit of the lane's swing, from 0 V.

    The driver's trapezoid (one UI, linear edges) is multiplied by the response.
    The coupling capacitors' corner lies far below the grid's first point, so the
    DC bin takes the first point's magnitude.
    """
    frequency = np.arange(AC_POINTS + 1) * AC_STEP
    gain = np.concatenate([[abs(response[0])], response])
    omega = 2 * np.pi * frequency
    edge = np.sinc(frequency * DRIVER_EDGE)
    width = np.sinc(frequency * UI)
    shift = np.exp(-1j * omega * (UI + DRIVER_EDGE) / 2)
    spectrum = (DRIVER_SWING / 2) * UI * width * edge * shift
    # pad the spectrum to reach a time step near 1 ps
    points = 16 * AC_POINTS
    pulse = np.fft.irfft(spectrum * gain, n=points) * points * AC_STEP
    t = np.arange(points) / (points * AC_STEP)
    return t, pulse


def dfe_weights(k, q):
    """Taps 1 to 3 set to the postcursors."""
    return {1: float(q[k == 1][0]), 2: float(q[k == 2][0]), 3: float(q[k == 3][0])}


def tap_lsb(corner):
    """Tap-2 and tap-3 steps of the summer, from its operating points at full code."""
    body = "\n".join([
        supplies(),
        "xterm in_p in_n vcm vsup 0 rx_term",
        "xbias iref vbn_ctle vbn_sum vbn_tap vbn_dac vsup 0 rx_bias",
        "xctle in_p in_n ctle_p ctle_n 0 0 0 0 0 vbn_ctle vsup 0 ctle",
        "Vd2 d2 0 {vdd}", "Vd2b d2b 0 0", "Vd3 d3 0 {vdd}", "Vd3b d3b 0 0",
        "xsum ctle_p ctle_n out_p out_n d2 d2b d3 d3b 0 vsup vsup vsup vsup vsup 0 vsup vsup vsup vsup vsup "
        "vbn_sum vbn_tap vsup 0 dfe_summer",
        "Cout_p out_p 0 10f", "Cout_n out_n 0 10f",
        ".control",
        "op",
        "let tap = v(out_p) - v(out_n)",
        "echo tap_high $&tap",
        "alter vd2 dc = 0",
        f"alter vd2b dc = {corner.vdd}",
        "op",
        "let tap = v(out_p) - v(out_n)",
        "echo tap_low2 $&tap",
        f"alter vd2 dc = {corner.vdd}",
        "alter vd2b dc = 0",
        "alter vd3 dc = 0",
        f"alter vd3b dc = {corner.vdd}",
        "op",
        "let tap = v(out_p) - v(out_n)",
        "echo tap_low3 $&tap",
        ".endc",
    ])
    text = corner.run("taps", body)
    found = {}
    for line in text.splitlines():
        if line.startswith("tap_"):
            name, value = line.split()
            found[name] = float(value)
    if sorted(found) != ["tap_high", "tap_low2", "tap_low3"]:
        raise RuntimeError(f"taps: result lines missing ({sorted(found)})")
    high, low2, low3 = found["tap_high"], found["tap_low2"], found["tap_low3"]
    # d = +1 moves the output by -b, so toggling d moves it by 2b
    full2, full3 = (low2 - high) / 2, (low3 - high) / 2
    if full2 <= 0 or full3 <= 0:
        raise RuntimeError(f"taps: full scale not positive ({full2}, {full3})")
    return full2 / 31, full3 / 31


def slicer_lsb(corner):
    """Threshold step of the slicers' DAC, from the slicer bench's own measurement."""
    from bench.slicer_bench import measure_lsb
    started = clock.time()
    step = measure_lsb(corner.header, corner.netlist, corner.folder / "slicer_lsb", corner.vdd)
    log(f"  slicer step {step * 1e3:.3f} mV: {clock.time() - started:.1f} s")
    return step


def choose_ctle(corner, codes, candidates, wlf=1.0):
    """CTLE code whose pulse opens the peak-distortion eye most, and that pulse."""
    responses, offset, bias = front_responses(corner, candidates, wlf)
    best = None
    for code in candidates:
        t, pulse = pulse_from_response(responses[code])
        phase, eye = link.best_phase(t, pulse, 0.0, dfe_weights, PRE, POST)
        log(f"  ctle {code}: eye {eye * 1e3:.1f} mV at {phase * 1e12:.1f} ps")
        if best is None or eye > best[0]:
            best = (eye, code, t, pulse)
    codes.ctle = best[1]
    return best[2], best[3], offset, bias


def pi_delay(corner, pi_code):
    """Delay from the bench's ck_i rising edge to clk_e rising, at one code.

    The PI and clock buffer run alone, with the clock-net load estimate of the
    pi bench, because the whole slice takes minutes to find its operating point.
    """
    from bench.pi_bench import clock_loads
    si, sq, weights = pi_controls(pi_code)
    body = "\n".join([
        "Vdd vsup 0 {vdd}",
        "Vload vdd_load 0 {vdd}",
        "Rload_n load_n 0 1k",
        "Rload_p load_p vdd_load 1k",
        quadrature_clocks(),
        pins(["si", "sq"] + [f"w{b}" for b in range(15, -1, -1)], [si, sq] + list(weights)),
        "xpi ck_i ck_q ck_ib ck_qb si sq " + " ".join(f"w{b}" for b in range(15, -1, -1)) + " ck vsup 0 pi",
        "xbuf ck clk_e clk_o vsup 0 clkbuf",
        "Cwire_ck ck 0 {0.15f*cfac}",
        *clock_loads(""),
        f".tran 0.5p {CLOCK_START + 5 * CLOCK_PERIOD:.4e} 0 0.5p",
        ".control",
        "run",
        "wrdata clock.dat v(clk_e) v(clk_o) v(ck_i)",
        ".endc",
    ])
    corner.run(f"clock_{pi_code}", body)
    table = measure.read_table(corner.folder / "clock.dat", ["clk_e", "clk_o", "ck_i"])
    rises = measure.crossings(table["time"], table["clk_e"], corner.vdd / 2)
    rises = rises[rises > CLOCK_START + 2 * CLOCK_PERIOD]
    if rises.size == 0:
        raise RuntimeError(f"clock: no clk_e edge at code {pi_code}")
    reference = CLOCK_START + CLOCK_EDGE / 2
    return float((rises[0] - reference) % CLOCK_PERIOD)


def choose_pi(corner, target):
    """PI code whose clk_e edge lands on target (mod one UI), from a few measured codes.

    A linear guess from code 0 comes first, then neighbours are tried until neither
    side is closer, because the steps are uneven near the quadrant boundaries.
    """
    error = lambda code: abs((tried[code] - target + UI / 2) % UI - UI / 2)
    step = CLOCK_PERIOD / 64
    tried = {0: pi_delay(corner, 0)}
    guess = int(round(((target - tried[0]) % CLOCK_PERIOD) / step)) % 64
    if guess not in tried:
        tried[guess] = pi_delay(corner, guess)
    code = min(tried, key=error)
    while True:
        for neighbour in ((code - 1) % 64, (code + 1) % 64):
            if neighbour not in tried:
                tried[neighbour] = pi_delay(corner, neighbour)
        best = min(tried, key=error)
        if best == code:
            return code, tried[code]
        code = best


def lane_deck(codes, sent, wlf, bias):
    levels = [DRIVER_SWING / 2 if bit else -DRIVER_SWING / 2 for bit in sent]
    stop = LANE_START + (len(sent) + 4) * UI
    return "\n".join([
        supplies(),
        driver_lines(levels, LANE_START),
        quadrature_clocks(),
        codes.lines(),
        f"xdut {SLICE_PORTS} rx_slice wlf={wlf}",

        # start from the pads at the common mode and the bias lines at their operating
        # point, because the latches and dividers keep the whole slice's operating point
        # from converging; the driver at 0 V leaves the coupling capacitors uncharged
        f".ic v(pad_p)={VCM} v(pad_n)={VCM} " + " ".join(f"v(xdut.{net})={value:.5f}" for net, value in bias.items()),
        ".options method=gear maxord=2",
        f".tran 0.5p {stop:.4e} 0 1p uic",
        ".control",
        "run",
        "wrdata lane.dat v(xdut.sum_e_p,xdut.sum_e_n) v(xdut.sum_o_p,xdut.sum_o_n) v(xdut.clk_e) v(xdut.clk_o) "
        "v(pad_p,pad_n) i(vdd) v(clk2g) " + " ".join(f"v(q{b})" for b in range(8)),
        ".endc",
    ]), stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--corner", default="tt", choices=sorted(run_deck.CORNERS))
    parser.add_argument("--wlf", type=float, default=1.0)
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--plot", help="write the eye at the slicer input to this PNG")
    parser.add_argument("--bits", type=int, default=LANE_BITS, help="PRBS7 bits sent (a short run compares fewer)")
    args = parser.parse_args()
    label = args.bench + ("_wl2" if args.wlf != 1 else "") + ("" if args.bits == LANE_BITS else f"_{args.bits}")
    corner = Corner(args.corner, args.behavioural, label)
    log(f"{args.bench} at {corner.corner} in {corner.folder}")
    codes = Codes()

    # block runs at this corner
    log("pulse response per CTLE code")
    t, pulse, baseline, bias = choose_ctle(corner, codes, range(0, 16, 2), args.wlf)
    log("summer tap steps")
    lsb2, lsb3 = tap_lsb(corner)
    log("slicer threshold step")
    lsb_th = slicer_lsb(corner) if not args.behavioural else 1.25e-3

    # model: cursors at the best phase, quantised taps
    phase, eye = link.best_phase(t, pulse, PULSE_LAUNCH, dfe_weights, PRE, POST)
    k, q = link.cursors(t, pulse, PULSE_LAUNCH, phase, PRE, POST)
    codes.t2, b2 = sign_magnitude(q[k == 2][0], lsb2)
    codes.t3, b3 = sign_magnitude(q[k == 3][0], lsb3)
    h1 = threshold_code(q[k == 1][0], lsb_th)
    q0 = q[k == 0][0]
    codes.th.update(thpe=h1, thne=-h1, thpo=h1, thno=-h1, ther=threshold_code(q0, lsb_th))
    taps = {2: b2, 3: b3}
    quantised = {1: h1 * lsb_th, 2: b2, 3: b3}
    eye_q, spread = link.peak_distortion(k, q, quantised)
    log(f"q0 {q0 * 1e3:.1f} mV, cursors {np.round(q * 1e3, 1)} mV, D {spread:.2f}")
    log(f"codes: ctle {codes.ctle}, t2 {codes.t2}, t3 {codes.t3}, h1 {h1}, offset {baseline * 1e3:.1f} mV")
    sent = prbs.prbs7(args.bits)
    model_levels, first = link.lane_levels(sent, k, q, taps, baseline)
    previous = sent[first - 1:first - 1 + model_levels.size]
    model_margin = measure.vertical_margin(model_levels, sent[first:first + model_levels.size], previous,
                                           h1 * lsb_th, -h1 * lsb_th)
    burst = link.error_burst(sent, k, q, taps, baseline, h1 * lsb_th, -h1 * lsb_th, forced=60)
    figures = {
        "q0_mv": q0 * 1e3,
        "pda_eye_mv": eye_q * 1e3,
        "isi_spread": spread,
        "model_vmargin_mv": model_margin * 1e3,
        "burst_length_bits": burst,
        "ctle_code": codes.ctle,
    }
    if args.bench == "model":
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        log(f"cpu {cpu_seconds():.0f} s")
        return

    # sampling phase through the PI
    log("PI code for the sampling phase")
    target = (LANE_START + phase - CLOCK_START - CLOCK_EDGE / 2) % UI
    codes.pi, delay = choose_pi(corner, target)
    log(f"pi code {codes.pi}: clk_e {delay * 1e12:.1f} ps after ck_i, target {target * 1e12:.1f} ps mod UI")

    # whole lane
    log(f"lane: {args.bits} bits of PRBS7")
    deck, stop = lane_deck(codes, sent, args.wlf, bias)
    corner.run("lane", deck)
    names = ["sum_e", "sum_o", "clk_e", "clk_o", "pad", "ivdd", "clk2g"] + [f"q{b}" for b in range(8)]
    table = measure.read_table(corner.folder / "lane.dat", names)
    result, phases, used = evaluate(table, sent, corner.vdd, h1 * lsb_th, stop)

    # model margin over the same bits, codes and sampling phases
    margins = []
    for side in ("e", "o"):
        k_side, q_side = link.cursors(t, pulse, PULSE_LAUNCH, phases[side], PRE, POST)
        levels, first = link.lane_levels(sent, k_side, q_side, taps, baseline)
        bits = used[side]
        bits = bits[(bits >= first) & (bits - first < levels.size)]
        margins.append(measure.vertical_margin(levels[bits - first], sent[bits], sent[bits - 1],
                                               h1 * lsb_th, -h1 * lsb_th))
    model_margin_lane = min(margins)
    lane_margin = result["vmargin_mv"] * 1e-3
    result["model_vmargin_mv"] = model_margin_lane * 1e3
    result["model_error_pct"] = abs(model_margin_lane - lane_margin) / abs(lane_margin) * 100
    result["ctle_code"] = codes.ctle
    result["pi_code"] = codes.pi
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    if args.plot:
        plot_eye(table, corner.vdd, args.plot, corner.corner)
    log(f"cpu {cpu_seconds():.0f} s, ngspice runs included")


def evaluate(table, sent, vdd, h1, stop):
    """Bits, margin, energy and the model's margin at the lane's own sampling phase."""
    t = table["time"]
    window = (LANE_START + 40 * UI, stop - 2 * UI)

    # samples at the slicers' clock edges
    samples = []
    for side in ("e", "o"):
        edges = measure.crossings(t, table[f"clk_{side}"], vdd / 2)
        edges = edges[(edges > window[0]) & (edges < window[1])]
        values = measure.sample(t, table[f"sum_{side}"], edges)
        samples += [(edge, value, side) for edge, value in zip(edges, values)]
    samples.sort()
    times = np.array([s[0] for s in samples])
    values = np.array([s[1] for s in samples])

    # bit index of each sample: the latency that best matches the bits sent
    symbols = 2 * sent - 1
    guess = np.round((times - LANE_START) / UI).astype(int)
    best = None
    for latency in range(0, 60):
        index = guess - latency
        keep = (index >= SKIPPED_BITS) & (index < len(sent))
        score = float(np.sum(values[keep] * symbols[index[keep]])) / max(1, np.count_nonzero(keep))
        if best is None or score > best[0]:
            best = (score, latency)
    index = guess - best[1]
    keep = (index >= SKIPPED_BITS) & (index < len(sent))
    vmargin = measure.vertical_margin(values[keep], sent[index[keep]], sent[index[keep] - 1], h1, -h1)
    sides = np.array([s[2] for s in samples])
    phases = {side: float(np.median((times[keep & (sides == side)] - LANE_START)
                                    - index[keep & (sides == side)] * UI)) for side in ("e", "o")}
    used = {side: index[keep & (sides == side)] for side in ("e", "o")}

    # demux words, valid at the rising edge of clk2g (the outputs change on its falling edge)
    rises = measure.crossings(t, table["clk2g"], vdd / 2)
    rises = rises[rises > LANE_START]
    words = np.array([measure.sample(t, table[f"q{b}"], rises) > vdd / 2 for b in range(8)]).T.astype(int)
    even, odd = words[:, 0::2].reshape(-1), words[:, 1::2].reshape(-1)
    best_bits = None
    for shift in (0, 1):
        count = min(even.size, odd.size - shift)
        stream = np.empty(2 * count, dtype=int)
        stream[0::2], stream[1::2] = even[:count], odd[shift:shift + count]
        errors, compared, lag = measure.align_bits(sent[SKIPPED_BITS:], stream,
                                                   min(MIN_COMPARED // 2, (len(sent) - 60) // 2))
        if best_bits is None or errors * best_bits[1] < best_bits[0] * compared:
            best_bits = (errors, compared, lag)

    energy = measure.energy_per_bit(t, -table["ivdd"], vdd, BIT_RATE, window[0], window[1])
    pads = measure.time_mean(t, table["pad"], window[0], window[1])
    return {
        "bit_errors": best_bits[0],
        "bits_compared": best_bits[1],
        "vmargin_mv": vmargin * 1e3,
        "energy_pj_per_bit": energy * 1e12,
        "pad_mean_mv": pads * 1e3,
        "sample_phase_ps": phases["e"] * 1e12,
    }, phases, used


def plot_eye(table, vdd, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = table["time"]
    edges = measure.crossings(t, table["clk_e"], vdd / 2)
    edges = edges[(edges > LANE_START + 40 * UI) & (edges < t[-1] - CLOCK_PERIOD)]
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=90)
    span = np.linspace(-UI, UI, 200)
    for edge in edges:
        ax.plot(span * 1e12, np.interp(edge + span, t, table["sum_e"]) * 1e3, color="tab:blue", lw=0.5)
    ax.axvline(0, color="k", lw=0.8)
    ax.set_xlabel("time from the clk_e sampling edge (ps)")
    ax.set_ylabel("even slicer input, differential (mV)")
    ax.set_title(f"Lane eye at the slicer input, {corner}, schematic")
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a bench that cannot finish must fail the run
        log(f"lane: {type(error).__name__}: {error}")
        sys.exit(1)
