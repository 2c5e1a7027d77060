"""Front-end runs of the slice."""
import re

import numpy as np

from bench import ngspice
from bench.blocks.sources import (CTLE_BITS, DRIVER_EDGE, DRIVER_SWING, SLICERS, UI, Codes, bus, driver_lines,
                                  pins, supplies)
from model import link, prbs

# Set the small-signal grid of the front end
# The sweep stops at 32 GHz, where the response is below 1% of its DC value. Against a sweep to 64 GHz
# every pulse moved by at most 0.011 mV and every CTLE eye by at most 0.02 mV at tt, ss and ff.
AC_POINTS = 256
AC_STEP = 125e6

# Pad the pulse's spectrum to a time step near 1 ps
PULSE_POINTS = 8192

BIAS_NETS = ["iref", "vbn_ctle", "vbn_sum", "vbn_tap"]

# Front-end instances and nets that the front deck shares with rx_slice
FRONT_INSTANCES = ["xterm", "xbias", "xctle", "xsum_e", "xsum_o"]
FRONT_NETS = ["ctle_p", "ctle_n", "sum_e_p", "sum_e_n", "sum_o_p", "sum_o_n", "vbn_ctle", "vbn_sum", "vbn_tap"]

# Nets of the front end that carry a wire load of the slice's table
FRONT_WIRES = ["pad_p", "pad_n", "ctle_p", "ctle_n", "sum_e_p", "sum_e_n", "sum_o_p", "sum_o_n"]

# Cursors of the CTLE choice, as the lane takes them
CHOICE_PRE, CHOICE_POST = 2, 12

# Search the CTLE over a coarse set, then around the peak of a parabola through the best three
CTLE_COARSE = (0, 8, 16, 24, 31)

# Pulse kept around its peak, in UI, enough for the eye's cursors and the PI's reach
KEEP_BEFORE, KEEP_AFTER = 8, 46

# Fit the large-signal pulse to PRBS7 bits of the front-end run on this phase grid
FIT_BITS = 200
FIT_START = 0.2e-9
FIT_STEP = UI / 64

# Keep the fit's transient on gear at a 2 ps step limit and the default tolerances. The trapezoidal rule at
# 4 ps with the lane's tolerances took about half the CPU, but at ff it lowered the fitted peak by 0.28 mV
# and the main cursor by 0.33 mV, more than the 0.1 mV that the fit may move.
FIT_MAX_STEP = 2e-12
FIT_OPTIONS = ".options method=gear maxord=2 klu"

# Sweep the noise densely enough for the trapezoid rule on a log grid
NOISE_START = 1e6
NOISE_STOP = 2e12
NOISE_PER_DECADE = 20
POLE_REACH = 20
MIDBAND = 1e9


def log(message):
    ngspice.log(message)


# Front deck and small-signal runs

def front_deck(codes, wlf=1.0, levels=None, start=0.0):
    """Driver to slicer inputs with the clocks low, for operating points, small-signal runs and PRBS runs.

    The tap latches are sources (Vd2 and so on) that the control block can alter.
    With levels the driver sends them from start on, as the lane's driver does.
    """
    tap_names, _ = codes.tap_pins()
    tap_ports = " ".join(tap_names)
    ctle_names, ctle_levels = codes.ctle_pins()
    instances = []
    for name, prefix, side in SLICERS:
        instances.append(f"x{name} sum_{side}_p sum_{side}_n 0 " + " ".join(f"{prefix}{b}" for b in range(8, -1, -1))
                         + f" q_{name} qb_{name} vsup 0 slicer wlf={wlf}")
    return "\n".join([
        supplies(),
        driver_lines(levels, start),
        "xterm pad_p pad_n vcm vsup 0 rx_term",
        "xbias iref vbn_ctle vbn_sum vbn_tap vsup 0 rx_bias",
        f"xctle pad_p pad_n ctle_p ctle_n {' '.join(ctle_names)} cal vbn_ctle vsup 0 ctle",
        f"xsum_e ctle_p ctle_n sum_e_p sum_e_n d2 d2b d3 d3b {tap_ports} vbn_sum vbn_tap vsup 0 dfe_summer wlf={wlf}",
        f"xsum_o ctle_p ctle_n sum_o_p sum_o_n d2 d2b d3 d3b {tap_ports} vbn_sum vbn_tap vsup 0 dfe_summer wlf={wlf}",
        *instances,

        # Load the nets with their wires, as rx_slice does
        *[f"Cw_{net} {net} 0 {{wire_{net}*cfac*{wlf}}}" for net in FRONT_WIRES],
        "Vd2 d2 0 {vdd}", "Vd2b d2b 0 0", "Vd3 d3 0 {vdd}", "Vd3b d3b 0 0",
        pins(ctle_names + ["cal"], ctle_levels + [0]),
        pins(*codes.tap_pins()),
        pins(*codes.threshold_pins()),
    ])


def front_responses(corner, ctle_codes, wlf=1.0):
    """Small-signal response from the driver to the even slicer input for each CTLE code.

    One run holds every code, because the code pins are altered between sweeps.
    The operating point, at the first code with the taps and thresholds at zero,
    gives the path's differential offset and the bias lines.
    """
    ctle_codes = list(ctle_codes)
    codes = Codes()
    codes.ctle = ctle_codes[0]
    lines = [front_deck(codes, wlf), ".options klu", ".control", "op",
             "let offset = v(sum_e_p) - v(sum_e_n)", "echo front_offset $&offset"]
    for net in BIAS_NETS:
        lines += [f"let bias = v({net})", f"echo front_bias {net} $&bias"]
    names, _ = codes.ctle_pins()
    for code in ctle_codes:
        for name, level in zip(names, bus(code, CTLE_BITS)):
            lines.append(f"alter vpin_{name} dc = {corner.vdd if level else 0}")
        lines += [f"ac lin {AC_POINTS} {AC_STEP:.6e} {AC_POINTS * AC_STEP:.6e}",
                  f"wrdata front_c{code}.dat v(sum_e_p,sum_e_n)"]
    lines.append(".endc")
    outputs = [f"front_c{code}.dat" for code in ctle_codes]
    text = corner.run("front", "\n".join(lines), outputs)
    offset = ngspice.echoed(text, "front_offset", 1)[0][1]
    bias = {words[0]: value for words, value in ngspice.echoed(text, "front_bias", len(BIAS_NETS))}
    responses = {}
    for code in ctle_codes:
        table = ngspice.read(corner.folder / f"front_c{code}.dat")
        column = [value for name, value in table.items() if name != "frequency"]
        if len(column) != 1 or table["frequency"].size != AC_POINTS or not np.iscomplexobj(column[0]):
            raise ngspice.SpiceError(f"front: response of code {code} is not one complex column on the grid")
        responses[code] = column[0]
    return responses, offset, bias


def front_transient(corner, codes, sent, start, wlf=1.0, max_step=FIT_MAX_STEP, options=FIT_OPTIONS):
    """Slicer input of the front end while the driver sends bits from start on.

    The taps' latch sources stay at d = +1 and the slicers in precharge, so with
    the tap codes at zero the output is the front end's own large-signal response.
    Returns time (s) and the even slicer input (V).
    """
    levels = [DRIVER_SWING / 2 if bit else -DRIVER_SWING / 2 for bit in sent]
    stop = start + (len(sent) + 2) * UI
    body = "\n".join([
        front_deck(codes, wlf, levels, start),
        options,
        f".tran 0.5p {stop:.4e} 0 {max_step:.3e}",
        ".control",
        "save v(sum_e_p) v(sum_e_n)",
        "run",
        "let sum_e = v(sum_e_p) - v(sum_e_n)",
        "wrdata front_prbs.dat sum_e",
        ".endc",
    ])
    corner.run("front_prbs", body, ["front_prbs.dat"])
    table = ngspice.read(corner.folder / "front_prbs.dat", ["sum_e"])
    if table["time"][-1] < stop * 0.999:
        raise ngspice.SpiceError(f"front_prbs: the run stopped at {table['time'][-1] * 1e9:.3f} ns")
    return table["time"], table["sum_e"]


def path_offset(corner, codes, wlf=1.0):
    """Differential offset of the path at the chosen codes, the mean over both states of the tap latches.

    The taps' latch sources are flipped and the two offsets averaged, because
    in the lane d takes both signs. The slicers sit in precharge with the clock low.
    """
    lines = [front_deck(codes, wlf), ".options klu", ".control", "op",
             "let offset = v(sum_e_p) - v(sum_e_n)", "echo point_offset $&offset",
             "alter vd2 dc = 0", f"alter vd2b dc = {corner.vdd}",
             "alter vd3 dc = 0", f"alter vd3b dc = {corner.vdd}",
             "op", "let offset = v(sum_e_p) - v(sum_e_n)", "echo point_offset $&offset",
             ".endc"]
    text = corner.run("offset", "\n".join(lines))
    return float(np.mean([value for _, value in ngspice.echoed(text, "point_offset", 2)]))


def operating_point(corner, codes, wlf=1.0):
    """Bias lines and every front-end node at the chosen codes, with the tap latches at d = +1.

    The slicers sit in precharge with the clock low, and the front end
    converges where the whole slice does not. The nodes come back under their
    rx_slice names (xctle.src_p, sum_e_p), and the offset at the slicer input
    is that of d = +1 alone.
    """
    lines = [front_deck(codes, wlf), ".options klu", ".control", "op",
             "let offset = v(sum_e_p) - v(sum_e_n)", "echo point_offset $&offset"]
    for net in BIAS_NETS:
        lines += [f"let bias = v({net})", f"echo point_bias {net} $&bias"]
    lines += ["echo point_nodes", "print all", "echo point_end", ".endc"]
    text = corner.run("point", "\n".join(lines))
    offset = ngspice.echoed(text, "point_offset", 1)[0][1]
    bias = {words[0]: value for words, value in ngspice.echoed(text, "point_bias", len(BIAS_NETS))}
    return offset, bias, front_nodes(text)


def front_nodes(text):
    """Node voltages of the front end from a 'print all' between point markers."""
    block = text.partition("\npoint_nodes")[2].partition("\npoint_end")[0]
    slicers = [f"x{name}." for name, _, _ in SLICERS]
    prefixes = tuple(f"{instance}." for instance in FRONT_INSTANCES) + tuple(slicers)
    nodes = {}
    for line in block.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match and (match[1].startswith(prefixes) or match[1] in FRONT_NETS) and "#" not in match[1]:
            nodes[match[1]] = float(match[2])
    for prefix in slicers:
        if not any(node.startswith(prefix) for node in nodes):
            raise ngspice.SpiceError(f"point: no node of slicer {prefix[:-1]} was printed")
    missing = [net for net in FRONT_NETS if net not in nodes]
    if missing:
        raise ngspice.SpiceError(f"point: nets {missing} were not printed")
    return nodes


def ladder_pair(nodes, slicer):
    """Names of the threshold pair's gates (dac_p, dac_n) inside one slicer, at any depth."""
    found = []
    for gate in ("dac_p", "dac_n"):
        names = [node for node in nodes if node.startswith(f"x{slicer}.") and node.split(".")[-1] == gate]
        if len(names) != 1:
            raise ngspice.SpiceError(f"slicer x{slicer} has {len(names)} nodes named {gate}")
        found.append(names[0])
    return tuple(found)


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

    pulse = np.fft.irfft(spectrum * gain, n=PULSE_POINTS) * PULSE_POINTS * AC_STEP
    t = np.arange(PULSE_POINTS) / (PULSE_POINTS * AC_STEP)
    return t, pulse


def keep(time, pulse, before=KEEP_BEFORE, after=KEEP_AFTER):
    """Part of a pulse around its peak: first time (s), step (s) and values (V)."""
    peak = time[np.argmax(pulse)]
    inside = (time >= peak - before * UI) & (time <= peak + after * UI)
    if time[0] > peak - before * UI or time[-1] < peak + after * UI:
        raise ValueError("the pulse grid does not reach around its peak")
    return float(time[inside][0]), float(time[1] - time[0]), pulse[inside]


def tap_steps(corner):
    """Tap-2 and tap-3 steps of the summer, from its operating points at full code."""
    ctle = " ".join(["0"] * CTLE_BITS)
    full = "0 vsup vsup vsup vsup vsup"
    body = "\n".join([
        supplies(),
        "xterm in_p in_n vcm vsup 0 rx_term",
        "xbias iref vbn_ctle vbn_sum vbn_tap vsup 0 rx_bias",
        f"xctle in_p in_n ctle_p ctle_n {ctle} 0 vbn_ctle vsup 0 ctle",
        "Vd2 d2 0 {vdd}", "Vd2b d2b 0 0", "Vd3 d3 0 {vdd}", "Vd3b d3b 0 0",
        f"xsum ctle_p ctle_n out_p out_n d2 d2b d3 d3b {full} {full} vbn_sum vbn_tap vsup 0 dfe_summer",
        "Cout_p out_p 0 10f", "Cout_n out_n 0 10f",
        ".options klu",
        ".control",
        "op",
        "let tap = v(out_p) - v(out_n)",
        "echo tap high $&tap",
        "alter vd2 dc = 0",
        f"alter vd2b dc = {corner.vdd}",
        "op",
        "let tap = v(out_p) - v(out_n)",
        "echo tap low2 $&tap",
        f"alter vd2 dc = {corner.vdd}",
        "alter vd2b dc = 0",
        "alter vd3 dc = 0",
        f"alter vd3b dc = {corner.vdd}",
        "op",
        "let tap = v(out_p) - v(out_n)",
        "echo tap low3 $&tap",
        ".endc",
    ])
    found = {words[0]: value for words, value in ngspice.echoed(corner.run("taps", body), "tap", 3)}
    if sorted(found) != ["high", "low2", "low3"]:
        raise ngspice.SpiceError(f"taps: result lines missing ({sorted(found)})")

    # d = +1 moves the output by -b, so toggling d moves it by 2b
    full2 = (found["low2"] - found["high"]) / 2
    full3 = (found["low3"] - found["high"]) / 2
    if full2 <= 0 or full3 <= 0:
        raise ngspice.SpiceError(f"taps: full scale not positive ({full2}, {full3})")
    return full2 / 31, full3 / 31


# Choose the CTLE code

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


def ctle_eyes(corner, codes, wlf=1.0):
    """Peak-distortion eye (V) and pulse of each CTLE code, from one small-signal run."""
    codes = sorted(set(codes))
    responses, _, _ = front_responses(corner, codes, wlf)
    eyes, pulses = {}, {}
    for code in codes:
        t, pulse = pulse_from_response(responses[code])
        phase, eye = link.best_phase(t, pulse, 0.0, exact_taps, CHOICE_PRE, CHOICE_POST)
        log(f"  ctle {code}: eye {eye * 1e3:.1f} mV at {phase * 1e12:.1f} ps")
        eyes[code], pulses[code] = eye, (t, pulse)
    return eyes, pulses


def choose_ctle(corner, coarse=CTLE_COARSE, wlf=1.0):
    """CTLE code whose pulse opens the peak-distortion eye most.

    The coarse codes run first, then the code at the peak of the parabola
    through the best of them and its two neighbours, with one code either side.
    Returns the code, its pulse and every eye found.
    """
    eyes, pulses = ctle_eyes(corner, [code for code in coarse if 0 <= code < 2 ** CTLE_BITS], wlf)
    ordered = sorted(eyes)
    best = ordered.index(max(eyes, key=eyes.get))
    middle = min(max(best, 1), len(ordered) - 2)
    three = ordered[middle - 1:middle + 2]
    peak = int(round(parabola_peak(three, [eyes[code] for code in three])))
    around = [code for code in (peak - 1, peak, peak + 1) if 0 <= code < 2 ** CTLE_BITS and code not in eyes]
    if around:
        found, shapes = ctle_eyes(corner, around, wlf)
        eyes.update(found)
        pulses.update(shapes)
    best = max(eyes, key=eyes.get)
    return best, pulses[best][0], pulses[best][1], eyes


# Fit the large-signal pulse

def fit_cursors(time, pulse):
    """Cursors of the large-signal fit, placed around the small-signal pulse's peak."""
    peak = int(round(time[np.argmax(pulse)] / UI))
    return range(peak - KEEP_BEFORE - 2, peak + KEEP_AFTER + 2)


def prbs_pulse(corner, ctle, cursors, wlf=1.0):
    """Pulse fitted to the front end's response to PRBS7 at the driver's full swing.

    Every fit on the same cursors lands on the same time grid.
    Returns the fitted pulse's time (s) and values (V), and the fit's rms residual (V).
    """
    codes = Codes()
    codes.ctle = ctle
    sent = prbs.prbs7(FIT_BITS)
    before = ngspice.child_cpu_seconds()
    wave_time, wave = front_transient(corner, codes, sent, FIT_START, wlf)
    log(f"  {FIT_BITS}-bit fit at {corner.vdd:g} V, {corner.temp:g} C: "
        f"{ngspice.child_cpu_seconds() - before:.1f} CPU s")
    grid, fitted, _, residual = link.fit_pulse(wave_time, wave, FIT_START, sent, cursors, FIT_STEP)
    order = np.argsort(grid)
    return grid[order], fitted[order], residual


# Integrate the front-end noise

def summer_pole(frequency, density):
    """First frequency above MIDBAND where the output noise density falls 3 dB below its level there."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    if not frequency[0] <= MIDBAND < frequency[-1]:
        raise ValueError("the noise sweep does not hold the midband point")
    level = np.interp(MIDBAND, frequency, density)
    below = np.nonzero((frequency > MIDBAND) & (density < level / np.sqrt(2)))[0]
    if below.size == 0:
        raise ValueError("the noise density never falls 3 dB within the sweep")
    i = below[0]
    f0, f1, d0, d1 = frequency[i - 1], frequency[i], density[i - 1], density[i]
    return float(f0 + (level / np.sqrt(2) - d0) * (f1 - f0) / (d1 - d0))


def integrated_noise(frequency, density):
    """rms of a noise density (V/sqrt(Hz)) over the sweep, by the trapezoid rule."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("the noise spectrum is short, unsorted or not finite")
    if np.any(density < 0):
        raise ValueError("the noise spectrum holds negative densities")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def front_noise(corner, ctle_code, wlf=1.0):
    """Noise at the even slicer input from the driver, channel, termination, CTLE and summer.

    Returns sigma (V rms), the summer's pole (Hz) and ngspice's own total. The
    sweep must reach POLE_REACH times the pole, so the part left out is small.
    """
    codes = Codes()
    codes.ctle = ctle_code
    decades = int(round(np.log10(NOISE_STOP / NOISE_START)))

    # Keep the sparse solver, because KLU breaks .noise
    body = "\n".join([
        front_deck(codes, wlf),
        ".control",
        f"noise v(sum_e_p,sum_e_n) vdrv_p dec {NOISE_PER_DECADE} {NOISE_START:.3e} {NOISE_STOP:.3e}",
        "setplot noise1",
        "wrdata noise.dat onoise_spectrum",
        "setplot noise2",
        "echo noise_total $&onoise_total",
        ".endc",
    ])
    text = corner.run("noise", body, ["noise.dat"])
    total = ngspice.echoed(text, "noise_total", 1)[0][1]
    table = ngspice.read(corner.folder / "noise.dat", ["onoise_spectrum"])
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if frequency.size < decades * NOISE_PER_DECADE:
        raise ngspice.SpiceError(f"noise: {frequency.size} points, the sweep was cut short")
    sigma = integrated_noise(frequency, density)
    pole = summer_pole(frequency, density)
    if frequency[-1] < POLE_REACH * pole:
        raise ngspice.SpiceError(f"noise: the sweep stops at {frequency[-1]:.3g} Hz, below {POLE_REACH} "
                                 f"times the summer's pole at {pole:.3g} Hz")
    if abs(sigma - total) > 0.02 * total:
        raise ngspice.SpiceError(f"noise: integrated {sigma:.4g} V against ngspice's {total:.4g} V")
    return sigma, pole, total
