#!/usr/bin/env python3
"""Transistor lane bench."""
import argparse
import json
import pathlib
import sys

import matplotlib
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import logic_bench, ngspice  # noqa: E402
from bench.blocks import case as model_case  # noqa: E402
from bench.blocks import front, slicer, sources  # noqa: E402
from bench.blocks.corner import Corner  # noqa: E402
from model import link, measure, picode, prbs  # noqa: E402
from model.slice_model import sign_magnitude, twos  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

UI = sources.UI
BIT_RATE = 1 / UI
CLOCK_PERIOD = sources.CLOCK_PERIOD
PRBS7_PERIOD = 127

# Set the stimulus
LANE_START = sources.LANE_START
LANE_BITS = 320
WL2_BITS = 200

# Set the alignment window
START_UP_BITS = 16
LAG_WINDOW = 96
LATENCIES = range(0, 64)
SAMPLE_START = LANE_START + 16 * UI
WORD_START = 0.6e-9

# Limit the step to 2.5 ps and loosen the tolerances to reltol 5e-3, vntol 0.1 mV and abstol 1 nA.
# With the driver and clocks as B sources, which set no breakpoints, a 320-bit
# run at tt took 2.78 CPU s a bit against 4.33 with PWL sources, a 2 ps limit
# and the default tolerances. At 2.75 ps the lane stopped on "timestep too small".
# Integrate with the trapezoidal rule, because gear at 2.5 ps put the sampling
# edges about 0.6 ps late against a 1 ps run and read the slicer inputs up to
# 3.5 mV off, where trap stayed within 1.75 mV at tt, ss and ff.
MAX_STEP = 2.5e-12
SOLVER = {"method": "trap", "reltol": 5e-3, "vntol": 1e-4, "abstol": 1e-9}

# Check the lane against a run at a 1 ps step limit and reltol 1e-3, vntol and abstol at ngspice's defaults
REFERENCE_STEP = 1e-12
REFERENCE_SOLVER = {"method": "gear", "reltol": 1e-3}
AGREEMENT = 2e-3

# Cursors of the model's margin, as the case's statistical eye takes them
PRE, POST = model_case.PRE, model_case.POST

SLICERS = [name for name, _, _ in sources.SLICERS]

# Output net of each slicer, and each side's mux with the slicers on its D+ and D- inputs, as rx_slice wires them
OUTPUTS = {"dpe": "dpe", "dne": "dne", "err": "err_e", "dpo": "dpo", "dno": "dno"}
WIRING = {"e": ("xmux_e", "dpe", "dne"), "o": ("xmux_o", "dpo", "dno")}

# Select that the mux decodes from the other side's latch l, high for its D+ input
SELECT_NODE = "sel_t"

# Judge a slicer's decision only where its input stays more than 5 mV from its threshold from the clock's
# crossing until 10 ps later. The slicer integrates after the crossing, and the error slicer's decisions fit
# its input 2 to 8 ps after it, where the input moves by up to 4 mV a ps. The 5 mV holds the input's 2 mV
# agreement with a 1 ps run and the threshold's 1 LSB.
DECISION_LIMIT = 5e-3
APERTURE = 10e-12

# Pins of the logic's codes file, each with its width
CODE_WIDTHS = {"ctle": 5, "cal": 1, "t2": 6, "t3": 6, "th_pe": 9, "th_ne": 9, "th_po": 9, "th_no": 9, "th_er": 9,
               "force_e": 2, "force_o": 2, "si": 1, "sq": 1, "w": 16, "pi_code": 6}

# Waveforms that the lane writes
LANE_COLUMNS = ["sum_e", "sum_o", "clk_e", "clk_o", "pad", "ivdd", "clk2g"] + [f"q{b}" for b in range(8)] \
    + [f"th_{name}" for name in SLICERS] + ["l_e", "l_o", "sel_e", "sel_o"] + [f"out_{name}" for name in SLICERS]

# A lag one PRBS7 period late must never fit
assert LAG_WINDOW < PRBS7_PERIOD


class CheckFailed(RuntimeError):
    pass


def log(message):
    ngspice.log(message)


def read_codes(path, case):
    """The pins that the logic left in TRACK, from its codes file, as the lane's codes.

    The file must hold every pin as an integer in range, cal and both forces
    off, the case's CTLE code, and PI controls that are the legal state of its
    PI code.
    """
    path = pathlib.Path(path)
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as problem:
        raise CheckFailed(f"no readable codes in {path}: {problem}") from None
    if not isinstance(found, dict):
        raise CheckFailed(f"{path} holds no table of codes")
    for name, width in CODE_WIDTHS.items():
        value = found.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 2 ** width:
            raise CheckFailed(f"{path}: {name} is {value!r}, not a {width}-bit code")
    for name in ("cal", "force_e", "force_o"):
        if found[name]:
            raise CheckFailed(f"{path}: the logic left {name} at {found[name]}")
    if found["ctle"] != case["ctle_code"]:
        raise CheckFailed(f"{path}: CTLE code {found['ctle']}, but the case was built at {case['ctle_code']}")
    si, sq, weights = picode.pi_controls(found["pi_code"])
    word = int("".join(map(str, weights)), 2)
    if (found["si"], found["sq"], found["w"]) != (si, sq, word):
        raise CheckFailed(f"{path}: PI controls si={found['si']} sq={found['sq']} w={found['w']:04x} are not "
                          f"those of code {found['pi_code']}")
    codes = sources.Codes()
    codes.ctle = found["ctle"]
    codes.t2 = found["t2"]
    codes.t3 = found["t3"]
    for _, prefix, _ in sources.SLICERS:
        codes.th[prefix] = twos(found[f"th_{prefix[2:]}"])
    codes.pi = found["pi_code"]
    return codes


def instances(text, name):
    """Instance lines of one subckt as (instance, nodes, subckt), with its own ports."""
    try:
        body = slicer.subckt(text, name)
    except ValueError as problem:
        raise CheckFailed(str(problem)) from None
    lines = []
    for line in body.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports = [word for word in lines[0].split()[2:] if "=" not in word and word.lower() != "params:"]
    found = []
    for line in lines[1:]:
        words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
        if words[0].lower().startswith("x") and len(words) > 2:
            found.append((words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()))
    return ports, found


def mux_wiring(text):
    """Each side's mux and the slicers on its D+ and D- inputs, read from rx_slice in a netlist.

    A side is named by the latch l that its mux drives (l_e or l_o).
    """
    _, placed = instances(text, "rx_slice")
    mux_ports, _ = instances(text, "unroll_mux")
    slicer_ports, _ = instances(text, "slicer")
    drivers = {nodes[slicer_ports.index("q")]: instance[1:] for instance, nodes, cell in placed if cell == "slicer"}
    wiring = {}
    for instance, nodes, cell in placed:
        if cell != "unroll_mux":
            continue
        side = {"l_e": "e", "l_o": "o"}.get(nodes[mux_ports.index("l")])
        plus, minus = (drivers.get(nodes[mux_ports.index(pin)]) for pin in ("dp", "dn"))
        if side is None or side in wiring or plus not in SLICERS or minus not in SLICERS:
            raise CheckFailed(f"{instance} in rx_slice drives {nodes[mux_ports.index('l')]} from "
                              f"{nodes[mux_ports.index('dp')]} and {nodes[mux_ports.index('dn')]}, not from two "
                              "slicers onto a latch l of its own")
        wiring[side] = (instance, plus, minus)
    if sorted(wiring) != ["e", "o"]:
        raise CheckFailed(f"rx_slice has muxes for sides {sorted(wiring)}, not e and o")
    return wiring


def slicer_thresholds(codes, step):
    """Thresholds (V) of the D+ and D- slicers on each side, at their codes."""
    return {"e": (codes.th["thpe"] * step, codes.th["thne"] * step),
            "o": (codes.th["thpo"] * step, codes.th["thno"] * step)}


def case_pulse(case):
    """Time (s after launch) and values (V) of a case's pulse."""
    pulse = case["pulse"]
    values = np.asarray(pulse["mv"], dtype=float) * 1e-3
    return (pulse["start_ps"] + pulse["step_ps"] * np.arange(values.size)) * 1e-12, values


def model_margins(case, codes, sent, sides, applied):
    """The model's noise-free margin (V) on each side over the lane's samples.

    Each sample takes the cursors at its own measured phase, the case's path
    offset and the taps of codes t2 and t3, and is judged against the threshold
    that the lane applied to that decision (applied, V, one a sample).
    """
    time, pulse = case_pulse(case)
    taps = {2: sign_magnitude(codes.t2) * case["tap2_step_mv"] * 1e-3,
            3: sign_magnitude(codes.t3) * case["tap3_step_mv"] * 1e-3}
    margins = {}
    for side, (edges, _, index) in sides.items():
        phases = edges - LANE_START - index * UI
        levels = link.levels_at(time, pulse, sent, index, phases, taps, case["path_offset_mv"] * 1e-3, PRE, POST)
        margins[side] = applied_margin(levels, sent[index], applied[side])
    return margins


def applied_margin(values, bits, thresholds):
    """Smallest signed distance of each sample from the threshold applied to it; a wrong decision is negative."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    thresholds = np.asarray(thresholds, dtype=float)
    if not values.size == bits.size == thresholds.size or values.size == 0:
        raise ValueError("samples, bits and thresholds must have one equal, non-zero length")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(thresholds))):
        raise ValueError("a sample or threshold is not finite")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits must be 0 or 1")
    return float(np.min(np.where(bits == 1, 1.0, -1.0) * (values - thresholds)))


def input_referral(case, vdd):
    """Gain and offset (V) that take each slicer's ladder difference to its threshold at the slicer input.

    The gain is the step that the slicer staircase measured at the corner over
    the ladder's designed step, and the offset is the staircase's own.
    """
    try:
        gain = float(case["threshold_step_mv"]) * 1e-3 / slicer.nominal_lsb(vdd)
        offsets = {name: float(case["slicer_offset_mv"][prefix[2:]]) * 1e-3 for name, prefix, _ in sources.SLICERS}
    except (KeyError, TypeError, ValueError) as problem:
        raise CheckFailed(f"the case holds no threshold step or slicer offsets: {problem!r}") from None
    if not (np.isfinite(gain) and gain > 0 and np.all(np.isfinite(list(offsets.values())))):
        raise CheckFailed(f"threshold gain {gain} or slicer offsets {offsets} are not usable")
    return {name: (gain, offsets[name]) for name in SLICERS}


def model_phases(case, code):
    """Sampling phase (s) of each side after its bit's launch, modulo one UI, from the case's PI table."""
    even = (case["clock_skew_ps"] + case["pi_delay_ps"][code]) * 1e-12
    return {"e": even % UI, "o": (even + case["odd_edge_error_ps"] * 1e-12) % UI}


def wrapped(value, period=UI):
    return (value + period / 2) % period - period / 2


def solver_options(solver):
    """The .options card of the lane: the integration method, KLU, then each tolerance given."""
    method = solver["method"]
    card = f".options method={method}" + (" maxord=2" if method == "gear" else "") + " klu"
    return " ".join([card] + [f"{name}={value:g}" for name, value in solver.items() if name != "method"])


def lane_deck(codes, sent, wlf, bias, nodes, max_step, vdd, solver=None, wiring=WIRING):
    """The whole slice behind the channel, with the front end started at its operating point."""
    levels = [sources.DRIVER_SWING / 2 if bit else -sources.DRIVER_SWING / 2 for bit in sent]
    stop = LANE_START + (len(sent) + 4) * UI

    # Start the sources' nodes too, because under uic a capacitor takes its first
    # voltage from the .ic values and 0 V at every node that has none
    start = [f"v(vsup)={vdd}", f"v(vcm)={sources.VCM}", f"v(pad_p)={sources.VCM}", f"v(pad_n)={sources.VCM}"]
    start += [f"v({name})={vdd}" for name, level in zip(*codes.pin_levels()) if level]
    start += [f"v(iref)={bias['iref']:.6f}"]
    start += [f"v(xdut.{node})={value:.6f}" for node, value in sorted(nodes.items())]
    thresholds = []
    for name in SLICERS:
        gate_p, gate_n = front.ladder_pair(nodes, name)
        thresholds.append(f"let th_{name} = v(xdut.{gate_n}) - v(xdut.{gate_p})")
    saved = ["xdut.sum_e_p", "xdut.sum_e_n", "xdut.sum_o_p", "xdut.sum_o_n", "xdut.clk_e", "xdut.clk_o",
             "pad_p", "pad_n", "clk2g"] + [f"q{b}" for b in range(8)]
    saved += [f"xdut.{node}" for name in SLICERS for node in front.ladder_pair(nodes, name)]
    saved += ["xdut.l_e", "xdut.l_o"] + [f"xdut.{mux}.{SELECT_NODE}" for mux, _, _ in wiring.values()]
    saved += [f"xdut.{net}" for net in OUTPUTS.values()]
    return "\n".join([
        sources.supplies(),
        sources.driver_lines(levels, LANE_START, stop),
        sources.quadrature_clocks(stop, vdd),
        codes.lines(),
        f"xdut {sources.SLICE_PORTS} rx_slice wlf={wlf}",

        # The latches and dividers keep the whole slice from finding an operating
        # point, so it starts under uic. The driver at 0 V leaves the coupling
        # capacitors uncharged.
        *[f".ic {entry}" for entry in start],
        solver_options(SOLVER if solver is None else solver),
        f".tran 0.5p {stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        "save " + " ".join(f"v({name})" for name in saved) + " vdd#branch",
        "run",
        "let sum_e = v(xdut.sum_e_p) - v(xdut.sum_e_n)",
        "let sum_o = v(xdut.sum_o_p) - v(xdut.sum_o_n)",
        "let pad = v(pad_p) - v(pad_n)",
        "let ivdd = -i(vdd)",
        "let clk_e = v(xdut.clk_e)",
        "let clk_o = v(xdut.clk_o)",
        *thresholds,
        "let l_e = v(xdut.l_e)",
        "let l_o = v(xdut.l_o)",
        *[f"let sel_{side} = v(xdut.{mux}.{SELECT_NODE})" for side, (mux, _, _) in wiring.items()],
        *[f"let out_{name} = v(xdut.{net})" for name, net in OUTPUTS.items()],
        "wrdata lane.dat " + " ".join(LANE_COLUMNS),
        ".endc",
    ]), stop


def side_samples(table, side, sent, vdd):
    """Sampling edges of one clock phase after start-up, the slicer input there and each sample's bit."""
    t = table["time"]
    edges = measure.crossings(t, table[f"clk_{side}"], vdd / 2)
    edges = edges[(edges > SAMPLE_START) & (edges < t[-1] - UI)]
    values = measure.sample(t, table[f"sum_{side}"], edges)
    index, _ = measure.bit_indices(edges, values, LANE_START, sent, UI, LATENCIES)
    return edges, values, index


def demux_stream(table, vdd):
    """Demux words in the designed bit order, q0 the earliest bit of each word.

    The words are read at the rising edge of clk2g, because the outputs change on its falling edge.
    """
    t = table["time"]
    rises = measure.crossings(t, table["clk2g"], vdd / 2)
    rises = rises[rises > WORD_START]
    if rises.size < 2:
        raise CheckFailed("the demux gave no words")
    words = np.array([measure.sample(t, table[f"q{b}"], rises) > vdd / 2 for b in range(8)]).T.astype(int)
    return words.reshape(-1)


def logic_levels(values, vdd):
    """Logic levels of node voltages, and where a node sits between a quarter and three quarters of the supply."""
    values = np.asarray(values, dtype=float)
    return (values > vdd / 2).astype(int), (values > 0.25 * vdd) & (values < 0.75 * vdd)


def side_decisions(table, side, edges, vdd, referral, wiring=WIRING):
    """The thresholds, outputs, select and decision of one side's slicers at its sampling edges.

    Thresholds are referred to the slicer input (V). lowest and highest bound
    the input over the slicer's aperture. The select is 1 where the mux takes
    the D+ slicer, and applied is the threshold of the slicer selected.
    """
    t = table["time"]
    window = np.array([measure.sample(t, table[f"sum_{side}"], edges + delay)
                       for delay in np.linspace(0.0, APERTURE, 21)])
    found = {"threshold": {}, "output": {}, "unresolved": {}, "lowest": window.min(axis=0),
             "highest": window.max(axis=0)}
    for name, _, phase in sources.SLICERS:
        if phase != side:
            continue
        gain, offset = referral[name]
        found["threshold"][name] = gain * measure.sample(t, table[f"th_{name}"], edges) + offset

        # Read each output 1.5 UI after its edge, because the keepers hold it until the next edge
        found["output"][name], found["unresolved"][name] = logic_levels(
            measure.sample(t, table[f"out_{name}"], edges + 1.5 * UI), vdd)

    # Read the select half a UI after the edge, because at ss the other side's latch l settles only a few ps
    # before the edge and the mux decodes it two gates later
    found["select"], loose_select = logic_levels(measure.sample(t, table[f"sel_{side}"], edges + UI / 2), vdd)
    found["decision"], loose_decision = logic_levels(measure.sample(t, table[f"l_{side}"], edges + 1.5 * UI), vdd)
    found["unresolved"]["select"], found["unresolved"]["decision"] = loose_select, loose_decision
    _, plus, minus = wiring[side]
    found["applied"] = np.where(found["select"] == 1, found["threshold"][plus], found["threshold"][minus])
    return found


def check_decisions(sides, decided, delivered, wiring=WIRING, limit=DECISION_LIMIT):
    """Each slicer against its input and threshold, each mux against its select, each select against the bit before.

    delivered holds the demux's decisions, indexed by the bit sent. Returns
    figures and a line for each kind of disagreement found.
    """
    counts = {"slicer": 0, "mux": 0, "select": 0}
    judged, largest, problems = 0, 0.0, []
    for side in ("e", "o"):
        index = sides[side][2]
        found = decided[side]

        # Check each slicer where its input stays clear of its threshold over the aperture
        for name, threshold in found["threshold"].items():
            above, below = found["lowest"] - threshold, threshold - found["highest"]
            clearance = np.maximum(np.maximum(above, below), 0.0)
            wrong = found["unresolved"][name] | (found["output"][name] != (above > 0))
            wrong &= clearance > 0
            clear = clearance > limit
            judged += int(np.count_nonzero(clear))
            counts["slicer"] += int(np.count_nonzero(wrong & clear))
            if np.any(wrong):
                largest = max(largest, float(np.max(clearance[wrong])))
            for bit in index[wrong & clear][:3]:
                problems.append(f"x{name} at bit {bit} decided against its input")

        # Check that the mux passed the slicer its select names
        _, plus, minus = wiring[side]
        chosen = np.where(found["select"] == 1, found["output"][plus], found["output"][minus])
        settled = ~np.where(found["select"] == 1, found["unresolved"][plus], found["unresolved"][minus])
        passed = found["unresolved"]["decision"] | (found["decision"] != chosen)
        counts["mux"] += int(np.count_nonzero(passed & settled & ~found["unresolved"]["select"]))

        # Check that the select holds the decision on the bit before
        previous = delivered[index - 1]
        counts["select"] += int(np.count_nonzero(found["unresolved"]["select"] | (found["select"] != previous)))

    figures = {"decisions_judged": judged, "slicer_disagreements": counts["slicer"],
               "mux_disagreements": counts["mux"], "select_disagreements": counts["select"],
               "largest_disagreement_mv": largest * 1e3}
    if counts["slicer"]:
        problems.insert(0, f"{counts['slicer']} slicer decisions disagree with an input more than "
                           f"{limit * 1e3:g} mV from their threshold")
    if counts["mux"]:
        problems.append(f"{counts['mux']} decisions differ from the output of the slicer that the select names")
    if counts["select"]:
        problems.append(f"{counts['select']} selects differ from the demux's decision on the bit before")
    return figures, problems


def evaluate(table, sent, vdd, referral, levels_by_code, wiring=WIRING):
    """Bits, margins, phases, energy, pad level and decision check of a lane run.

    referral gives each slicer's gain and offset from its ladder nodes to its
    input-referred threshold, and levels_by_code the D+ and D- thresholds (V)
    that each side's codes give at the nominal step, for comparison. Returns
    the figures, each side's (edges, values, bit indices) and side_decisions
    over the compared bits, the first compared bit and the decision check's
    problems. wiring names each side's mux and the slicers on its inputs.
    """
    t = table["time"]

    # Compare the demux words with the bits sent at one lag
    stream = demux_stream(table, vdd)
    errors, compared, lag = measure.align_bits(sent, stream, START_UP_BITS, LAG_WINDOW, PRBS7_PERIOD)
    first, last = START_UP_BITS, START_UP_BITS + compared - 1

    # Sample each side's slicer input and keep exactly the compared bits
    sides = {}
    for side in ("e", "o"):
        edges, values, index = side_samples(table, side, sent, vdd)
        keep = (index >= first) & (index <= last)
        sides[side] = (edges[keep], values[keep], index[keep])
    even_parity = sides["e"][2][0] % 2
    if (sides["o"][2][0] % 2) == even_parity:
        raise CheckFailed("the even and odd clocks sample bits of the same parity")
    if (-lag) % 2 != even_parity:
        raise CheckFailed(f"at lag {lag} the demux's even positions hold the odd slicers' bits")
    sampled = sides["e"][2].size + sides["o"][2].size
    if sampled != compared or np.any(np.diff(np.sort(np.concatenate([sides["e"][2], sides["o"][2]]))) != 1):
        raise CheckFailed(f"the slicer inputs were sampled at {sampled} of the {compared} compared bits")

    # Take each decision's margin against the threshold of the slicer selected, and against the codes
    figures = {"bit_errors": errors, "bits_compared": compared, "lag_bits": lag}
    decided, margins, by_code = {}, {}, {}
    for side, name in (("e", "even"), ("o", "odd")):
        edges, values, index = sides[side]
        decided[side] = side_decisions(table, side, edges, vdd, referral, wiring)
        margins[side] = applied_margin(values, sent[index], decided[side]["applied"])
        by_code[side] = measure.vertical_margin(values, sent[index], sent[index - 1], *levels_by_code[side])
        figures[f"vmargin_{name}_mv"] = margins[side] * 1e3
        figures[f"vmargin_by_code_{name}_mv"] = by_code[side] * 1e3
        figures[f"sample_phase_{name}_ps"] = float(np.median(edges - LANE_START - index * UI)) * 1e12
    figures["vmargin_mv"] = min(margins.values()) * 1e3
    figures["vmargin_by_code_mv"] = min(by_code.values()) * 1e3
    figures["sample_phase_ps"] = figures["sample_phase_even_ps"]

    # Check every slicer, mux and select
    delivered = np.full(sent.size, -1)
    delivered[first - 1:last + 1] = stream[first - 1 + lag:last + 1 + lag]
    checked, problems = check_decisions(sides, decided, delivered, wiring)
    figures.update(checked)

    # Measure the energy and pad level over the compared bits
    window = (min(sides["e"][0][0], sides["o"][0][0]) - UI, max(sides["e"][0][-1], sides["o"][0][-1]))
    energy = measure.energy_per_bit(t, table["ivdd"], vdd, BIT_RATE, *window)
    figures["energy_pj_per_bit"] = energy * 1e12
    figures["pad_mean_mv"] = measure.time_mean(t, table["pad"], *window) * 1e3
    return figures, sides, first, decided, problems


def thresholds(table, sides, codes, step):
    """Each slicer's threshold from its ladder nodes at its side's first compared bit, and its check."""
    figures, wrong = {}, []
    for name, prefix, side in sources.SLICERS:
        at = sides[side][0][0]
        measured = float(measure.sample(table["time"], table[f"th_{name}"], [at])[0])
        code = codes.th[prefix]
        figures[f"threshold_{name}_mv"] = measured * 1e3
        figures[f"threshold_{name}_code_mv"] = code * step * 1e3
        if not measure.threshold_in_range(measured, code, step):
            wrong.append(f"x{name} {measured * 1e3:.2f} mV at code {code} ({code * step * 1e3:.2f} mV)")
    return figures, wrong


def plot_eye(table, vdd, path, title):
    t = table["time"]
    edges = measure.crossings(t, table["clk_e"], vdd / 2)
    edges = edges[(edges > SAMPLE_START + 40 * UI) & (edges < t[-1] - CLOCK_PERIOD)]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    span = np.linspace(-UI, UI, 200)
    for edge in edges:
        axes.plot(span * 1e12, np.interp(edge + span, t, table["sum_e"]) * 1e3, color="tab:blue", lw=0.5)
    axes.axvline(0, color="k", lw=0.8)
    axes.set_xlabel("time from the clk_e sampling edge (ps)")
    axes.set_ylabel("even slicer input, differential (mV)")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    log(f"wrote {path}")


def read_lane(folder):
    """The waveforms that a lane run left in its folder."""
    try:
        return ngspice.read(pathlib.Path(folder) / "lane.dat", LANE_COLUMNS)
    except ngspice.SpiceError as problem:
        raise CheckFailed(f"no lane waveforms in {folder}: {problem}") from None


def solver_text(max_step, solver):
    tolerances = ", ".join(f"{name} {value:g}" for name, value in solver.items() if name != "method")
    return f"{solver['method']}, step limit {max_step * 1e12:g} ps, " + (tolerances or "default tolerances")


def run_lane(corner, bits, max_step, solver, command, small_signal=False, reuse=None):
    """Build the case, train the logic and run the whole lane at a corner.

    With reuse, the case.json and codes.json of that folder stand in for the
    case and the training. Returns the figures, the waveforms, the bits sent,
    what evaluate judges them by (each slicer's gain and offset to the input,
    each side's thresholds at their codes and the muxes' wiring), the checks
    that failed and the lane's ngspice CPU seconds.
    """
    wl2 = corner.wlf != 1
    target = PRBS7_PERIOD if wl2 else 2 * PRBS7_PERIOD

    # Build the corner's case and train the logic on it
    case_path, codes_path = corner.folder / "case.json", corner.folder / "codes.json"
    if reuse:
        case_path, codes_path = pathlib.Path(reuse) / "case.json", pathlib.Path(reuse) / "codes.json"
        log(f"reusing {case_path} and {codes_path}")
    else:
        # Fit the large-signal pulse for lane only, because lane_wl2 judges no model figure and the fit costs
        # a 200-bit front-end run
        large_signal = not (small_signal or wl2)
        built = model_case.build(corner, LANE_START, corner.wlf, large_signal=large_signal, own_offsets=True)
        model_case.write_case(case_path, built.case, built.sources, command)
        log(f"wrote {case_path}; cpu {ngspice.cpu_seconds():.0f} s")
        log("logic on the model: reset into TRACK")
        trained = logic_bench.train(case_path, codes_path, folder=corner.folder / "train")
        log(f"  TRACK after {trained['words_to_track']} words; cpu {ngspice.cpu_seconds():.0f} s")
    try:
        case = json.loads(case_path.read_text())
    except (OSError, ValueError) as problem:
        raise CheckFailed(f"no readable case in {case_path}: {problem}") from None
    codes = read_codes(codes_path, case)
    step = case["threshold_step_mv"] * 1e-3
    levels = slicer_thresholds(codes, step)
    judging = {"referral": input_referral(case, corner.vdd), "levels_by_code": levels,
               "wiring": mux_wiring(corner.netlist.read_text())}
    log("  muxes: " + ", ".join(f"{mux} takes x{plus} or x{minus}" for mux, plus, minus in judging["wiring"].values()))
    log(f"  codes: ctle {codes.ctle}, t2 {codes.t2}, t3 {codes.t3}, "
        + ", ".join(f"{prefix} {value}" for prefix, value in codes.th.items()) + f", pi {codes.pi}")

    # Start the lane from the operating point at the logic's codes
    log("operating point at the logic's codes")
    offset, bias, nodes = front.operating_point(corner, codes, corner.wlf)
    log(f"  {len(nodes)} nodes, slicer input {offset * 1e3:.2f} mV at d = +1")

    # Run the whole lane
    log(f"lane: {bits} bits of PRBS7, {solver_text(max_step, solver)}")
    sent = prbs.prbs7(bits)
    deck, stop = lane_deck(codes, sent, corner.wlf, bias, nodes, max_step, corner.vdd, solver, judging["wiring"])
    before = ngspice.child_cpu_seconds()
    corner.run("lane", deck, ["lane.dat"])
    lane_cpu = ngspice.child_cpu_seconds() - before
    table = read_lane(corner.folder)
    if table["time"][-1] < stop * 0.999:
        raise CheckFailed(f"the lane stopped at {table['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    result, sides, _, decided, problems = evaluate(table, sent, corner.vdd, **judging)
    if result["bits_compared"] < target:
        log(f"  only {result['bits_compared']} bits compared, {target} wanted")
    threshold_figures, wrong = thresholds(table, sides, codes, step)
    if wrong:
        wrong = ["thresholds off their codes by more than 1 LSB plus 5%: " + "; ".join(wrong)]
    for name, _, side in sources.SLICERS:
        threshold_figures[f"threshold_{name}_applied_mv"] = float(np.median(decided[side]["threshold"][name])) * 1e3

    # Compare the model over the same bits, sampling phases and applied thresholds
    applied = {side: found["applied"] for side, found in decided.items()}
    margins = model_margins(case, codes, sent, sides, applied)
    expected = model_phases(case, codes.pi)
    for side, name in (("e", "even"), ("o", "odd")):
        result[f"model_vmargin_{name}_mv"] = margins[side] * 1e3
        lane_phase = result[f"sample_phase_{name}_ps"] * 1e-12
        result[f"phase_error_{name}_ps"] = wrapped(expected[side] - lane_phase) * 1e12
    result["phase_error_ps"] = max(result["phase_error_even_ps"], result["phase_error_odd_ps"], key=abs)
    model_margin = min(margins.values())
    lane_margin = result["vmargin_mv"] * 1e-3
    result["model_vmargin_mv"] = model_margin * 1e3
    result["model_error_pct"] = abs(model_margin - lane_margin) / abs(lane_margin) * 100

    # Collect the codes and figures
    result.update({"ctle_code": codes.ctle, "t2_code": codes.t2, "t3_code": codes.t3})
    result.update({f"{prefix}_code": value for prefix, value in codes.th.items()})
    result["pi_code"] = codes.pi
    result.update(threshold_figures)
    result["cpu_s_per_bit"] = lane_cpu / len(sent)
    return result, table, sent, judging, wrong + problems, lane_cpu


def edge_values(table, side, signal):
    """A waveform at one side's sampling edges, by the index of the bit sampled there."""
    edges, _, index = side
    return dict(zip(index.tolist(), measure.sample(table["time"], table[signal], edges)))


def decisions(table, figures, vdd):
    """The demux's decision on each compared bit, by the index of the bit sent."""
    stream = demux_stream(table, vdd)
    first = START_UP_BITS
    index = range(first, first + figures["bits_compared"])
    return {n: int(stream[n + figures["lag_bits"]]) for n in index}


def compare_runs(signed, reference, sent, vdd, judging, limit=AGREEMENT):
    """Margins, slicer inputs and decisions of two lane runs of one case and one set of codes.

    Returns rows of (name, signed figure, reference figure, difference, limit,
    met) and whether every row is met. Margins and levels are in mV; words
    and decisions count the bits that differ, and a bit that only one run
    holds counts as different.
    """
    runs = {"signed": signed, "reference": reference}
    figures, sides, decided = {}, {}, {}
    for name, table in runs.items():
        figures[name], sides[name], _, decided[name], _ = evaluate(table, sent, vdd, **judging)
    rows = []

    # Compare each side's margin
    for side in ("even", "odd"):
        key = f"vmargin_{side}_mv"
        first, second = figures["signed"][key], figures["reference"][key]
        rows.append((key, first, second, abs(first - second), limit * 1e3, abs(first - second) <= limit * 1e3))

    # Compare each slicer input and each slicer's threshold at the sampling edges, bit by bit
    signals = [("input_even_mv", "sum_e", "e"), ("input_odd_mv", "sum_o", "o")]
    signals += [(f"threshold_{name}_mv", f"th_{name}", side) for name, _, side in sources.SLICERS]
    for key, signal, side in signals:
        first = edge_values(signed, sides["signed"][side], signal)
        second = edge_values(reference, sides["reference"][side], signal)
        if sorted(first) != sorted(second):
            rows.append((key, len(first), len(second), float("inf"), limit * 1e3, False))
            continue
        bit = max(first, key=lambda index: abs(first[index] - second[index]))
        difference = abs(first[bit] - second[bit])
        rows.append((key, first[bit] * 1e3, second[bit] * 1e3, difference * 1e3, limit * 1e3, difference <= limit))

    # Compare each side's select, bit by bit
    for side, name in (("e", "even"), ("o", "odd")):
        first = dict(zip(sides["signed"][side][2].tolist(), decided["signed"][side]["select"].tolist()))
        second = dict(zip(sides["reference"][side][2].tolist(), decided["reference"][side]["select"].tolist()))
        differing = sum(first.get(n) != second.get(n) for n in set(first) | set(second))
        rows.append((f"select_{name}", len(first), len(second), differing, 0, differing == 0))

    # Compare every demux word, then the decision on every compared bit
    words = {name: demux_stream(table, vdd) for name, table in runs.items()}
    common = min(words["signed"].size, words["reference"].size)
    flipped = int(np.count_nonzero(words["signed"][:common] != words["reference"][:common]))
    flipped += max(words["signed"].size, words["reference"].size) - common
    rows.append(("demux_bits", words["signed"].size, words["reference"].size, flipped, 0, flipped == 0))
    bits = {name: decisions(table, figures[name], vdd) for name, table in runs.items()}
    every = set(bits["signed"]) | set(bits["reference"])
    differing = sum(bits["signed"].get(n) != bits["reference"].get(n) for n in every)
    rows.append(("compared_bits", figures["signed"]["bits_compared"], figures["reference"]["bits_compared"],
                 differing, 0, differing == 0))
    for key in ("bit_errors", "lag_bits"):
        first, second = figures["signed"][key], figures["reference"][key]
        rows.append((key, first, second, abs(first - second), 0, first == second))
    return rows, all(bool(row[-1]) for row in rows)


def write_summary(path, corner, rows, passed):
    summary = {"corner": corner, "passed": bool(passed),
               "rows": [{"name": name, "signed": float(first), "reference": float(second),
                         "difference": float(difference), "limit": float(limit), "met": bool(met)}
                        for name, first, second, difference, limit, met in rows]}
    pathlib.Path(path).write_text(json.dumps(summary, indent=1) + "\n")


def print_rows(rows):
    for name, first, second, difference, limit, met in rows:
        print(f"{name}: {first:.4g} against {second:.4g}, difference {difference:.3g}, limit {limit:g}, "
              + ("met" if met else "MISSED"))


def reference_corner(corner, label, netlist=None):
    """The corner of the reference run, in a folder of its own."""
    reference = Corner(corner.name, label + "_reference", netlist=netlist, wlf=corner.wlf)

    # Move the reference into a subfolder where signoff gives both runs one folder, because its waveforms
    # would replace the lane's and the comparison would pass on one run
    if reference.folder.resolve() == corner.folder.resolve():
        reference.folder = corner.folder / "reference"
        ngspice.spiceinit(reference.folder)
    return reference


def parse(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["lane", "accuracy"],
                        help="lane runs the bench; accuracy runs it and then the same case and codes at "
                             f"{REFERENCE_STEP * 1e12:g} ps and reltol {REFERENCE_SOLVER['reltol']:g}, and "
                             "compares them")
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--wlf", type=float, default=1.0, help="wire-load factor of the stated long-net loads")
    parser.add_argument("--netlist", help="cells netlist in place of spice/*.sp ($SIGNOFF_NETLIST wins)")
    parser.add_argument("--plot", help="write the eye at the even slicer input to this PNG")
    parser.add_argument("--bits", type=int, help="PRBS7 bits sent")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="transient step limit (ps)")
    parser.add_argument("--method", default=SOLVER["method"], choices=["gear", "trap"],
                        help="transient integration method")
    parser.add_argument("--reltol", type=float, default=SOLVER["reltol"], help="transient reltol")
    parser.add_argument("--vntol", type=float, default=SOLVER["vntol"], help="transient vntol (V)")
    parser.add_argument("--abstol", type=float, default=SOLVER["abstol"], help="transient abstol (A)")
    parser.add_argument("--small-signal", action="store_true", help="build the case on the small-signal pulse")
    parser.add_argument("--reuse", help="run folder whose case.json and codes.json stand in for the case and "
                                        "the training, while debugging")
    return parser.parse_args(argv)


def main():
    args = parse()
    wl2 = args.wlf != 1
    bits = args.bits or (WL2_BITS if wl2 else LANE_BITS)
    solver = {"method": args.method, "reltol": args.reltol, "vntol": args.vntol, "abstol": args.abstol}
    label = "lane" + ("_wl2" if wl2 else "") + ("_accuracy" if args.bench == "accuracy" else "")
    if args.bits or args.max_step != MAX_STEP * 1e12 or solver != SOLVER or args.small_signal or args.reuse:
        label += f"_{bits}b_{args.max_step:g}ps" + ("_small" if args.small_signal else "")
        label += "" if solver == SOLVER else "_" + "_".join(f"{name}{value}" for name, value in solver.items())
        label += "_reuse" if args.reuse else ""
    corner = Corner(args.corner, label, netlist=args.netlist, wlf=args.wlf)
    command = f"python3 bench/lane.py lane --corner {corner.name}" + (f" --wlf {args.wlf:g}" if wl2 else "")
    log(f"{args.bench} at {corner.name} in {corner.folder}")
    result, table, sent, judging, wrong, lane_cpu = run_lane(corner, bits, args.max_step * 1e-12, solver, command,
                                                             args.small_signal, args.reuse)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    if args.plot:
        plot_eye(table, corner.vdd, args.plot, f"{command} (schematic), {result['bits_compared']} bits compared")
    log(f"lane ngspice {lane_cpu:.0f} CPU s, whole bench {ngspice.cpu_seconds():.0f} CPU s")
    if wrong:
        raise CheckFailed("; ".join(wrong))
    if args.bench == "lane":
        return 0

    # Rerun the same case and codes at the reference step and tolerances
    reference = reference_corner(corner, label, args.netlist)
    log(f"reference at {reference.name} in {reference.folder}")
    before = ngspice.cpu_seconds()
    checked, _, _, _, failed, checked_cpu = run_lane(reference, bits, REFERENCE_STEP, REFERENCE_SOLVER,
                                                     command + " (reference)", reuse=args.reuse or corner.folder)
    log(f"reference ngspice {checked_cpu:.0f} CPU s, reference run {ngspice.cpu_seconds() - before:.0f} CPU s")

    # Compare the two runs from their own waveforms
    print(f"lane at {corner.name}: {solver_text(args.max_step * 1e-12, solver)}, against "
          f"{solver_text(REFERENCE_STEP, REFERENCE_SOLVER)}")
    rows, passed = compare_runs(read_lane(corner.folder), read_lane(reference.folder), sent, corner.vdd, judging)
    print_rows(rows)
    print(f"reference_cpu_s_per_bit = {checked['cpu_s_per_bit']:.4g}")
    write_summary(corner.folder / "accuracy.json", corner.name, rows, passed)
    missed = [row[0] for row in rows if not row[-1]]
    if failed:
        print("reference run: " + "; ".join(failed))
        missed.append("reference_checks")
        passed = False
    print(f"accuracy at {corner.name}: " + ("PASS" if passed else "FAIL, missed " + ", ".join(missed)))
    return 0 if passed else 1


if __name__ == "__main__":
    with ngspice.cost():
        try:
            status = main()
        except Exception as error:  # a bench that cannot finish must fail the run
            log(f"lane: {type(error).__name__}: {error}")
            sys.exit(1)
    sys.exit(status)
