"""Block runs for the lane and the model."""
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import ngspice  # noqa: E402
from model import measure, picode  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI

# Set the bench sources
VCM = 0.46
IREF = "20u"
DRIVER_SWING = 0.8
DRIVER_EDGE = 15e-12
DRIVER_PAD = "200f"
CLOCK_EDGE = 20e-12
CLOCK_START = 50e-12

# Set the small-signal grid of the front end
AC_POINTS = 512
AC_STEP = 125e6

BIAS_NETS = ["iref", "vbn_ctle", "vbn_sum", "vbn_tap"]

# Front-end instances and nets that the front deck shares with rx_slice
FRONT_INSTANCES = ["xterm", "xbias", "xctle", "xsum_e", "xsum_o"]
FRONT_NETS = ["ctle_p", "ctle_n", "sum_e_p", "sum_e_n", "sum_o_p", "sum_o_n", "vbn_ctle", "vbn_sum", "vbn_tap"]
CTLE_BITS = 5

# Slicer instance, code prefix and clock phase, as rx_slice names them
SLICERS = [("dpe", "thpe", "e"), ("dne", "thne", "e"), ("err", "ther", "e"),
           ("dpo", "thpo", "o"), ("dno", "thno", "o")]

SLICE_PORTS = " ".join(
    ["pad_p pad_n vcm iref ck_i ck_q ck_ib ck_qb"]
    + [f"ctle{b}" for b in range(CTLE_BITS - 1, -1, -1)] + ["cal"]
    + [f"t2_{b}" for b in range(5, -1, -1)] + [f"t3_{b}" for b in range(5, -1, -1)]
    + [f"{prefix}{b}" for prefix in ["thpe", "thne", "thpo", "thno", "ther"] for b in range(8, -1, -1)]
    + ["fe1 fe0 fo1 fo0 si sq"] + [f"w{b}" for b in range(15, -1, -1)]
    + ["q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g vsup 0"])


def log(message):
    ngspice.log(message)


def child_cpu_seconds():
    """CPU time of every ngspice run waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Corner:
    """Run folder, header and cells of one corner."""

    def __init__(self, name, label, vdd=None, temp=None, netlist=None, wlf=1.0):
        self.name = os.environ.get("SIGNOFF_CORNER", name)
        self.wlf = wlf
        if self.name not in ngspice.CORNERS:
            raise ValueError(f"unknown corner {self.name}")
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        self.folder = pathlib.Path(signoff_dir) if signoff_dir else ROOT / "build" / label / self.name
        shifted = vdd is not None or temp is not None
        if shifted:
            self.folder = self.folder / f"{vdd if vdd is not None else 'vdd'}v_{temp if temp is not None else 'temp'}c"
        self.folder.mkdir(parents=True, exist_ok=True)
        ngspice.spiceinit(self.folder)

        # Take the header from signoff, with the supply and temperature moved for the tracking tables
        given = os.environ.get("SIGNOFF_HEADER")
        if given and not shifted:
            self.header = pathlib.Path(given)
        else:
            self.header = self.folder / "header.spice"
            text = pathlib.Path(given).read_text() if given else ngspice.corner_header(self.name, vdd=vdd, temp=temp)
            if given:
                text = replace_card(text, r"\.temp\b.*", f".temp {temp}") if temp is not None else text
                text = replace_card(text, r"\.param\s+vdd\s*=.*", f".param vdd={vdd}") if vdd is not None else text
            self.header.write_text(text)
        if vdd is not None:
            self.vdd = float(vdd)
        elif os.environ.get("SIGNOFF_VDD"):
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.vdd = ngspice.CORNERS[self.name]["vdd"]
        self.temp = temp if temp is not None else float(os.environ.get("SIGNOFF_TEMP", ngspice.CORNERS[self.name]["temp"]))

        # Take the cells from signoff's netlist, a given file, or every block in spice/
        if os.environ.get("SIGNOFF_NETLIST"):
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        elif netlist:
            self.netlist = pathlib.Path(netlist).resolve()
        else:
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp"))))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FileNotFoundError(path)

    def run(self, name, body, outputs=()):
        """Write and run one deck in the run folder; return its log."""
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        text = "\n".join([
            f"* {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'channel' / 'channel.sp'}",
            body,
            ".end",
            "",
        ])
        return ngspice.run((f"{name}.sp", text), self.folder, outputs)


def replace_card(text, pattern, card):
    """Replace the one header line that matches pattern."""
    new, count = re.subn(rf"(?im)^{pattern}$", card, text)
    if count != 1:
        raise ValueError(f"the header holds {count} lines like {card.split()[0]}")
    return new


def bus(code, width):
    """Pin levels of a two's complement or plain binary code, MSB first."""
    value = code & ((1 << width) - 1)
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def pins(names, levels):
    """Code pins from DC sources at 0 or vdd."""
    return "\n".join(f"Vpin_{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in zip(names, levels))


def supplies():
    return "\n".join([
        "Vdd vsup 0 {vdd}",
        f"Vcm vcm 0 {VCM}",
        f"Iref vsup iref {IREF}",
    ])


def behavioural_pwl(name, node, points):
    """A B source that follows (time, volts) points and, unlike a PWL source, sets no breakpoints."""
    pairs = [f"{time:.6e},{volts:.4f}" for time, volts in points]
    lines = [f"B{name} {node} 0 V = pwl(time,"]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + ",".join(pairs[first:first + 8]) + ("," if first + 8 < len(pairs) else ")"))
    return "\n".join(lines)


def driver_lines(levels=None, start=0.0, stop=None):
    """Differential driver, 50 ohm a leg behind its pad, into the channel.

    With no levels the driver is a small-signal source of 1 V differential.
    With a stop time the levels come from B sources, whose edges set no
    breakpoints: at two breakpoints a bit, a PRBS run spent a third of its
    time points on the driver's corners.
    """
    if levels is None:
        sources = ["Vdrv_p drv_p 0 dc 0 ac 0.5", "Vdrv_n drv_n 0 dc 0 ac -0.5"]
    else:
        points = [(0.0, 0.0)]
        previous = 0.0
        for index, level in enumerate(levels):
            edge = start + index * UI
            if level != previous:
                points += [(edge, previous / 2), (edge + DRIVER_EDGE, level / 2)]
                previous = level
        if stop is None:
            sources = [f"Vdrv_{leg} drv_{leg} 0 PWL(" + " ".join(f"{t:.6e} {sign * v:.4f}" for t, v in points) + ")"
                       for leg, sign in (("p", 1), ("n", -1))]
        else:
            points.append((stop + UI, previous / 2))
            sources = [behavioural_pwl(f"drv_{leg}", f"drv_{leg}", [(t, sign * v) for t, v in points])
                       for leg, sign in (("p", 1), ("n", -1))]
    return "\n".join(sources + [
        "Rdrv_p drv_p tx_p 50",
        "Rdrv_n drv_n tx_n 50",
        f"Ctx_p tx_p 0 {DRIVER_PAD}",
        f"Ctx_n tx_n 0 {DRIVER_PAD}",
        "xchannel tx_p tx_n pad_p pad_n 0 channel",
    ])


def quadrature_clocks(stop=None, vdd=None):
    """Bench clocks at 8 GHz, CMOS levels, 20 ps edges, 100 ohm source.

    With a stop time and the supply they are B sources, which set no breakpoints.
    """
    lines = []
    for index, name in enumerate(["ck_i", "ck_q", "ck_ib", "ck_qb"]):
        delay = CLOCK_START + index * CLOCK_PERIOD / 4
        width = CLOCK_PERIOD / 2 - CLOCK_EDGE
        if stop is None:
            lines.append(f"Vsrc_{name} src_{name} 0 PULSE(0 {{vdd}} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                         f"{width:.4e} {CLOCK_PERIOD:.4e})")
        else:
            points, rise = [(0.0, 0.0)], delay
            while rise < stop + CLOCK_PERIOD:
                points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (rise + CLOCK_EDGE + width, vdd),
                           (rise + 2 * CLOCK_EDGE + width, 0.0)]
                rise += CLOCK_PERIOD
            lines.append(behavioural_pwl(f"src_{name}", f"src_{name}", points))
        lines.append(f"Rsrc_{name} src_{name} {name} 100")
    return "\n".join(lines)


def sign_magnitude(weight, lsb):
    """Code t[5:0] for a tap weight, sign bit and a 5-bit magnitude, clipped; and the weight it gives."""
    magnitude = int(min(31, round(abs(weight) / lsb)))
    return (32 if weight < 0 and magnitude else 0) | magnitude, magnitude * lsb * (-1 if weight < 0 else 1)


def threshold_code(volts, lsb):
    return int(max(-256, min(255, round(volts / lsb))))


class Codes:
    """The analog code pins of the slice."""

    def __init__(self):
        self.ctle = 0
        self.t2 = 0
        self.t3 = 0
        self.th = {prefix: 0 for _, prefix, _ in SLICERS}
        self.pi = 0

    def ctle_pins(self, code=None):
        return [f"ctle{b}" for b in range(CTLE_BITS - 1, -1, -1)], bus(self.ctle if code is None else code, CTLE_BITS)

    def tap_pins(self):
        names = [f"t2_{b}" for b in range(5, -1, -1)] + [f"t3_{b}" for b in range(5, -1, -1)]
        return names, bus(self.t2, 6) + bus(self.t3, 6)

    def threshold_pins(self):
        names, levels = [], []
        for _, prefix, _ in SLICERS:
            names += [f"{prefix}{b}" for b in range(8, -1, -1)]
            levels += bus(self.th[prefix], 9)
        return names, levels

    def pin_levels(self):
        """Every code pin of rx_slice and its level (0 or 1); the muxes are not forced."""
        names, levels = self.ctle_pins()
        names, levels = names + ["cal"], levels + [0]
        for group in (self.tap_pins(), self.threshold_pins()):
            names, levels = names + group[0], levels + group[1]
        si, sq, weights = picode.pi_controls(self.pi)
        names += ["fe1", "fe0", "fo1", "fo0", "si", "sq"] + [f"w{b}" for b in range(15, -1, -1)]
        levels += [0, 0, 0, 0, si, sq] + list(weights)
        return names, levels

    def lines(self):
        return pins(*self.pin_levels())


# Nets of the front end that carry a wire load of the slice's table
FRONT_WIRES = ["pad_p", "pad_n", "ctle_p", "ctle_n", "sum_e_p", "sum_e_n", "sum_o_p", "sum_o_n"]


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


def echoed(text, tag, count=None):
    """Values echoed as 'tag name value' or 'tag value' lines; raise when the count is wrong."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                found.append((words[1:-1], float(words[-1])))
            except (ValueError, IndexError):
                raise ngspice.SpiceError(f"unreadable line {line!r}") from None
    if count is not None and len(found) != count:
        raise ngspice.SpiceError(f"{len(found)} '{tag}' lines, {count} expected")
    return found


def front_responses(corner, ctle_codes, wlf=1.0):
    """Small-signal response from the driver to the even slicer input for each CTLE code.

    One run holds every code, because the code pins are altered between sweeps.
    The operating point, at the first code with the taps and thresholds at zero,
    gives the path's differential offset and the bias lines.
    """
    ctle_codes = list(ctle_codes)
    codes = Codes()
    codes.ctle = ctle_codes[0]
    lines = [front_deck(codes, wlf), ".control", "op",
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
    offset = echoed(text, "front_offset", 1)[0][1]
    bias = {words[0]: value for words, value in echoed(text, "front_bias", len(BIAS_NETS))}
    responses = {}
    for code in ctle_codes:
        table = ngspice.read(corner.folder / f"front_c{code}.dat")
        column = [value for name, value in table.items() if name != "frequency"]
        if len(column) != 1 or table["frequency"].size != AC_POINTS or not np.iscomplexobj(column[0]):
            raise ngspice.SpiceError(f"front: response of code {code} is not one complex column on the grid")
        responses[code] = column[0]
    return responses, offset, bias


def front_transient(corner, codes, sent, start, wlf=1.0, max_step=2e-12):
    """Slicer input of the front end while the driver sends bits from start on.

    The taps' latch sources stay at d = +1 and the slicers in precharge, so with
    the tap codes at zero the output is the front end's own large-signal response.
    Returns time (s) and the even slicer input (V).
    """
    levels = [DRIVER_SWING / 2 if bit else -DRIVER_SWING / 2 for bit in sent]
    stop = start + (len(sent) + 2) * UI
    body = "\n".join([
        front_deck(codes, wlf, levels, start),
        ".options method=gear maxord=2 klu",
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


def operating_point(corner, codes, wlf=1.0):
    """Path offset, bias lines and every front-end node at the chosen codes.

    The taps' latch sources are flipped and the two offsets averaged, because
    in the lane d takes both signs. The slicers sit in precharge with the clock
    low, and the front end converges where the whole slice does not. The nodes
    come back under their rx_slice names (xctle.src_p, sum_e_p), at d = +1.
    """
    lines = [front_deck(codes, wlf), ".control", "op",
             "let offset = v(sum_e_p) - v(sum_e_n)", "echo point_offset $&offset"]
    for net in BIAS_NETS:
        lines += [f"let bias = v({net})", f"echo point_bias {net} $&bias"]
    lines += ["echo point_nodes", "print all", "echo point_end",
              "alter vd2 dc = 0", f"alter vd2b dc = {corner.vdd}",
              "alter vd3 dc = 0", f"alter vd3b dc = {corner.vdd}",
              "op", "let offset = v(sum_e_p) - v(sum_e_n)", "echo point_offset $&offset",
              ".endc"]
    text = corner.run("point", "\n".join(lines))
    offsets = [value for _, value in echoed(text, "point_offset", 2)]
    bias = {words[0]: value for words, value in echoed(text, "point_bias", len(BIAS_NETS))}
    return float(np.mean(offsets)), bias, front_nodes(text)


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

    # Pad the spectrum to reach a time step near 1 ps
    points = 16 * AC_POINTS
    pulse = np.fft.irfft(spectrum * gain, n=points) * points * AC_STEP
    t = np.arange(points) / (points * AC_STEP)
    return t, pulse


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
    found = {words[0]: value for words, value in echoed(corner.run("taps", body), "tap", 3)}
    if sorted(found) != ["high", "low2", "low3"]:
        raise ngspice.SpiceError(f"taps: result lines missing ({sorted(found)})")

    # d = +1 moves the output by -b, so toggling d moves it by 2b
    full2 = (found["low2"] - found["high"]) / 2
    full3 = (found["low3"] - found["high"]) / 2
    if full2 <= 0 or full3 <= 0:
        raise ngspice.SpiceError(f"taps: full scale not positive ({full2}, {full3})")
    return full2 / 31, full3 / 31


def pi_delay(corner, code):
    """Delay from the bench's ck_i rising edge to clk_e rising at one PI code, within a clock period.

    The interpolator and clock buffer run alone, loaded as in the pi bench,
    because the whole slice finds no operating point.
    """
    from bench.pi_bench import clock_path
    si, sq, weights = picode.pi_controls(code)
    controls = ["si", "sq"] + [f"w{b}" for b in range(15, -1, -1)]
    data = f"clock_{code}.dat"
    body = "\n".join([
        "Vdd vsup 0 {vdd}",
        "Vload vdd_load 0 {vdd}",
        "Rload_n load_n 0 1k",
        "Rload_p load_p vdd_load 1k",
        quadrature_clocks(),
        pins(controls, [si, sq] + list(weights)),
        *clock_path("", " ".join(controls), "vsup", "vsup", corner.wlf),
        f".tran 0.5p {CLOCK_START + 5 * CLOCK_PERIOD:.4e} 0 0.5p",
        ".control",
        "run",
        f"wrdata {data} v(clk_e) v(clk_o)",
        ".endc",
    ])
    corner.run(f"clock_{code}", body, [data])
    table = ngspice.read(corner.folder / data, ["v(clk_e)"])
    rises = measure.crossings(table["time"], table["v(clk_e)"], corner.vdd / 2)
    rises = rises[rises > CLOCK_START + 2 * CLOCK_PERIOD]
    if rises.size == 0:
        raise ngspice.SpiceError(f"clock: no clk_e edge at PI code {code}")
    reference = CLOCK_START + CLOCK_EDGE / 2
    return float((rises[0] - reference) % CLOCK_PERIOD)
