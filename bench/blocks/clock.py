"""Interpolator and clock buffer runs."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import ngspice
from bench.blocks.sources import CLOCK_EDGE, CLOCK_PERIOD, CLOCK_START, quadrature_clocks
from model import measure, picode
from model.picode import CODES, MOVING, PERIOD_PS, SLICES, pi_controls

PERIOD = CLOCK_PERIOD
WIRES = ngspice.ROOT / "spice" / "wire_loads.sp"

PINS = ["si", "sq"] + [f"w{j}" for j in range(SLICES - 1, -1, -1)]
COMPLEMENTS = {"si": "sib", "sq": "sqb", **{f"w{j}": f"wb{j}" for j in range(MOVING)}}

# Walk, step and jump the PI bench's codes, in ps
QUARTER_PS = PERIOD_PS / 4
CLOCK_EDGE_PS = 20.0
CODE_EDGE_PS = 15.0
HOLD_PS = 3 * PERIOD_PS
STEP_HOLD_PS = 2 * PERIOD_PS
SETTLE_PS = 3 * PERIOD_PS
SWEEP_OFFSET_PS = 40.0
BOUNDARIES = [16, 32, 48, 0]
MISMATCH_SIGMA_V = 0.010
STATE_TOLERANCE = 0.1

# Odd edge of a mismatched copy held at one code from the start: the last two
# clk_e edges before the stop, each with its clk_o edge, must agree. From zero
# the error shrinks about tenfold a period, and at ss it is 0.03 ps from its
# final value at the fourth period and 0.003 ps at the fifth.
ODD_EDGE_AFTER_PS = 3 * PERIOD_PS
ODD_EDGE_STOP_PS = 5 * PERIOD_PS + PERIOD_PS / 2 + 20.0
ODD_EDGE_TOLERANCE_PS = 0.05

# Keep the step limit at 1 ps, because 2 ps moved every code's delay by 0.14 to 0.27 ps at tt
STEP_LIMIT_PS = 1.0

# Pin skew of the code bank, in ps
SKEW_PS = {"si": 3.0, "sq": -2.0}
SKEW_PS.update({f"w{j}": float((7 * j) % 5 - 2) for j in range(SLICES)})

# Sweep every fourth PI code for the model's case, two periods each after three periods of start-up
PI_CODES = tuple(range(0, picode.CODES, 4))
PI_SETTLE_PERIODS = 3
PI_HOLD_PERIODS = 2
PI_MAX_STEP = STEP_LIMIT_PS * 1e-12
PI_SETTLED = 100e-12
CODE_EDGE = 15e-12


def pin_states(code):
    si, sq, weights = pi_controls(code)
    return [si, sq] + list(weights)


# Clock path of the slice

def clock_loads(tag, wlf=1.0):
    """Return the wire and clock-pin load of clk_e and clk_o as the slice wires them.

    The buffer drives clk_e_drv and clk_o_drv (tag before _drv), and each net reaches its pins
    through the pi section of the slice's wire-load table. Each gate is a
    transistor of the pin's own size with its channel tied to its source: the
    slicer's tail and precharge devices with the slicer's own clock wire, the
    muxes' clock inverters (3 fins on their own clock, 2 on the other) and the
    demux's 4-fin inverter. wlf scales the wires' capacitance. The caller
    includes WIRES, as clock_path does.
    """
    lines = []
    for phase, slicers in [("e", 3), ("o", 2)]:
        net = f"clk_{phase}{tag}"
        driver = f"{net}_drv"
        lines += [f"Cw_{phase}_drv{tag} {driver} 0 {{wire_clk_{phase}*cfac*{wlf:g}/2}}",
                  f"Rw_{phase}{tag} {driver} {net} {{wire_r_clk_{phase}*rfac}}",
                  f"Cw_{phase}{tag} {net} 0 {{(wire_clk_{phase}/2 + {slicers}*wire_slicer_clk)*cfac*{wlf:g}}}"]
        for index in range(slicers):
            lines.append(f"Ntail_{phase}{index}{tag} 0 {net} 0 0 nmos_slvt l=20n nfin=12")
            lines.append(f"Npre_{phase}{index}{tag} vdd_load {net} vdd_load vdd_load pmos_slvt l=20n nfin=8")
        lines.append(f"Nmux_n_{phase}{tag} 0 {net} 0 0 nmos_slvt l=20n nfin=5")
        lines.append(f"Nmux_p_{phase}{tag} vdd_load {net} vdd_load vdd_load pmos_slvt l=20n nfin=5")
        lines.append(f"Ndemux_n_{phase}{tag} 0 {net} 0 0 nmos_slvt l=20n nfin=4")
        lines.append(f"Ndemux_p_{phase}{tag} vdd_load {net} vdd_load vdd_load pmos_slvt l=20n nfin=4")
    return lines


def clock_path(tag, controls, pi_supply, buffer_supply, wlf=1.0):
    """Return the interpolator and clock buffer with the slice's wires, from ck_i to the clock pins.

    Each quadrature input reaches the interpolator through its own pi section,
    so copies with other tags share the sources but not the wires.
    """
    lines = [f".include {WIRES}"]
    for phase in ("i", "q", "ib", "qb"):
        net, far = f"ck_{phase}", f"ck_{phase}_pi{tag}"
        lines += [f"Cw_ck_{phase}_src{tag} {net} 0 {{wire_ck_{phase}*cfac*{wlf:g}/2}}",
                  f"Rw_ck_{phase}{tag} {net} {far} {{wire_r_ck_{phase}*rfac}}",
                  f"Cw_ck_{phase}_pi{tag} {far} 0 {{wire_ck_{phase}*cfac*{wlf:g}/2}}"]
    lines += [
        f"Xpi{tag} ck_i_pi{tag} ck_q_pi{tag} ck_ib_pi{tag} ck_qb_pi{tag} {controls} ck_e{tag} ck_o{tag} {pi_supply} 0 pi",
        f"Cw_ck_e{tag} ck_e{tag} 0 {{wire_ck_e*cfac*{wlf:g}}}",
        f"Cw_ck_o{tag} ck_o{tag} 0 {{wire_ck_o*cfac*{wlf:g}}}",
        f"Xclkbuf{tag} ck_e{tag} ck_o{tag} clk_e{tag}_drv clk_o{tag}_drv {buffer_supply} 0 clkbuf",
    ]
    return lines + clock_loads(tag, wlf)


# PI bench decks

def code_sources(tag, codes, change_ps, vdd):
    """Return PWL sources that step the code pins through a code list.

    Every change must move exactly one control, as a code step does.
    """
    states = [dict(zip(PINS, pin_states(code))) for code in codes]
    for state, previous, code in zip(states[1:], states[:-1], codes[1:]):
        moved = [pin for pin in PINS if state[pin] != previous[pin]]
        if len(moved) != 1:
            raise RuntimeError(f"the step to code {code} moves {moved}")
    lines = []
    for pin in PINS:
        points = [(0.0, states[0][pin])]
        for state, previous, when in zip(states[1:], states[:-1], change_ps):
            if state[pin] != previous[pin]:
                start = when + SKEW_PS[pin]
                points += [(start, previous[pin]), (start + CODE_EDGE_PS, state[pin])]
        text = " ".join(f"{t:.2f}p {level * vdd:.4f}" for t, level in points)
        lines.append(f"V{pin}{tag} {pin}{tag} 0 PWL({text})")
    return lines


def clock_sources(vdd):
    """Return the quadrature clocks, each behind 100 ohm, I rising first."""
    width = PERIOD_PS / 2 - CLOCK_EDGE_PS
    lines = []
    for name, delay, first, second in [("i", 0.0, 0, vdd), ("q", QUARTER_PS, 0, vdd),
                                       ("ib", 0.0, vdd, 0), ("qb", QUARTER_PS, vdd, 0)]:
        lines.append(f"Vck_{name} src_{name} 0 PULSE({first} {second} {delay}p {CLOCK_EDGE_PS}p "
                     f"{CLOCK_EDGE_PS}p {width}p {PERIOD_PS}p)")
        lines.append(f"Rck_{name} src_{name} ck_{name} 100")
    return lines


def instance(tag, wlf=1.0):
    return clock_path(tag, " ".join(f"{pin}{tag}" for pin in PINS), "vdd_pi", "vdd_clkbuf", wlf)


def deck(title, includes, vdd, body, stop_ps, vectors, data_name, average=None):
    """Return a transient deck that starts from zero under uic and writes the named nodes.

    No operating point is solved, because none was found for the boundary steps at
    ss_cold. The clocks and code pins bring every node to its state within the
    settling time, and the bench checks that state in the run.
    """
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + [
        f"Vdd_pi vdd_pi 0 {vdd}",
        f"Vdd_clkbuf vdd_clkbuf 0 {vdd}",
        f"Vdd_load vdd_load 0 {vdd}",
    ] + clock_sources(vdd) + body + [
        ".control",
        f"tran 0.5p {stop_ps:.1f}p 0 {STEP_LIMIT_PS:g}p uic",
        f"wrdata {data_name} " + " ".join(f"v({v})" for v in vectors),
    ]
    if average:
        start, stop = average
        lines += [f"meas tran pi_current avg i(vdd_pi) from={start:.1f}p to={stop:.1f}p",
                  f"meas tran clkbuf_current avg i(vdd_clkbuf) from={start:.1f}p to={stop:.1f}p"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def walk(codes, hold_ps=HOLD_PS):
    """Return the change times, the window start of every code and the stop time of a walk."""
    edges = [SETTLE_PS + SWEEP_OFFSET_PS + k * hold_ps for k in range(len(codes) + 1)]
    return edges[1:-1], edges[:-1], edges[-1]


def state_vectors(tag=""):
    return [f"xpi{tag}.{complement}" for complement in COMPLEMENTS.values()]


def sweep_deck(includes, vdd, wlf=1.0):
    """Walk the code up through all 64 codes and back to 0, three periods a code."""
    codes = list(range(CODES)) + [0]
    change, starts, stop = walk(codes)
    body = code_sources("", codes, change, vdd) + instance("", wlf)
    text = deck("PI code sweep", includes, vdd, body, stop,
                ["ck_i", "clk_e", "clk_o"] + state_vectors(), "sweep.txt",
                average=(SETTLE_PS, stop))
    return text, starts, stop


def step_decks(includes, vdd, wlf=1.0):
    """Step down and back up across each select boundary, at spread times within the period."""
    decks = []
    for index, boundary in enumerate(BOUNDARIES):
        tag = f"_b{index}"
        codes = [boundary, (boundary - 1) % CODES, boundary]
        change = [SETTLE_PS + step * STEP_HOLD_PS + ((2 * index + step) * PERIOD_PS / 8) for step in range(2)]
        body = code_sources(tag, codes, change, vdd) + instance(tag, wlf)
        vectors = [f"clk_e{tag}", f"clk_o{tag}"] + state_vectors(tag)
        text = deck(f"PI steps at code {boundary}", includes, vdd, body, SETTLE_PS + 2 * STEP_HOLD_PS + PERIOD_PS,
                    vectors, f"steps{tag}.txt")
        decks.append((f"steps{tag}.sp", text, tag, boundary))
    return decks, SETTLE_PS + 2 * STEP_HOLD_PS + PERIOD_PS


def odd_edge_deck(includes, vdd, code, data_name, wlf=1.0):
    """Hold one code from the start and write the clocks and the control complements."""
    body = code_sources("", [code], [], vdd) + instance("", wlf)
    return deck(f"PI odd edge at code {code}", includes, vdd, body, ODD_EDGE_STOP_PS,
                ["clk_e", "clk_o"] + state_vectors(), data_name)


def settled_odd_edge(time_ps, clk_e, clk_o, vdd):
    """Odd edge error (ps) at the last clk_e edge that has its clk_o edge in the run.

    The error is the clk_o edge after clk_e less half a period. It must agree
    with the error at the clk_e edge before within ODD_EDGE_TOLERANCE_PS.
    """
    even = measure.crossings(np.asarray(time_ps), np.asarray(clk_e), vdd / 2)
    odd = measure.crossings(np.asarray(time_ps), np.asarray(clk_o), vdd / 2)
    errors = []
    for edge in even[even > ODD_EDGE_AFTER_PS]:
        following = odd[(odd > edge) & (odd < edge + PERIOD_PS)]
        if following.size:
            errors.append(following[0] - edge - PERIOD_PS / 2)
    if len(errors) < 2:
        raise RuntimeError(f"fewer than two clk_e edges with their clk_o edge after {ODD_EDGE_AFTER_PS:.0f} ps")
    if abs(errors[-1] - errors[-2]) > ODD_EDGE_TOLERANCE_PS:
        raise RuntimeError(f"the odd edge moved {errors[-1] - errors[-2]:+.3f} ps between the last two periods")
    return float(errors[-1])


def check_controls(time_ps, columns, code, at_ps, vdd, tag=""):
    """Fail unless every control complement inside the PI holds the code's level at a time."""
    levels = dict(zip(PINS, pin_states(code)))
    index = int(np.searchsorted(time_ps, at_ps))
    if index >= len(time_ps):
        raise RuntimeError(f"the run ends before {at_ps:.0f} ps")
    for pin, complement in COMPLEMENTS.items():
        value = columns[f"xpi{tag}.{complement}"][index]
        expected = (1 - levels[pin]) * vdd
        if abs(value - expected) > STATE_TOLERANCE * vdd:
            raise RuntimeError(f"{complement}{tag} is {value:.3f} V at {at_ps:.0f} ps, "
                               f"not {expected:.3f} V for code {code}")


def with_mismatch(netlist_text, seed, sigma=MISMATCH_SIGMA_V):
    """Give every transistor its own threshold offset from a seeded generator."""
    rng = np.random.default_rng(seed)
    lines = []
    for line in netlist_text.splitlines():
        if line[:1].upper() == "N":
            device, _, comment = line.partition(" ;")
            offset = rng.normal(0.0, sigma)
            line = f"{device} delvtrand={offset:.6f}" + (f" ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_lanes(jobs, folder, parallel):
    """Run (name, text) decks in parallel lanes, each lane one ngspice at a time in its own folder.

    Each launch rewrites the folder's .spiceinit, so two runs that share a folder can
    start while the other's .spiceinit is half written. Returns logs and folders by name.
    """
    lanes = [jobs[index::parallel] for index in range(parallel)]
    folders = [folder / f"lane{index}" for index in range(parallel)]
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        results = list(pool.map(lambda lane: ngspice.run_all(lane[0], lane[1], 1), zip(lanes, folders)))
    logs, where = {}, {}
    for lane, lane_folder, result in zip(lanes, folders, results):
        logs.update(result)
        where.update({name: lane_folder for name, _ in lane})
    return logs, where


# Delay table of the model's case

def pi_sweep_deck(codes, vdd, wlf=1.0):
    """Interpolator and clock buffer stepped through codes, loaded as the slice loads them.

    Returns the deck body, the window start of every code and the stop time.
    """
    start = CLOCK_START + PI_SETTLE_PERIODS * PERIOD
    starts = [start + index * PI_HOLD_PERIODS * PERIOD for index in range(len(codes))]
    stop = starts[-1] + PI_HOLD_PERIODS * PERIOD
    levels = [pin_states(code) for code in codes]
    sources = []
    for index, name in enumerate(PINS):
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
        quadrature_clocks(),
        *sources,
        *clock_path("", " ".join(PINS), "vsup", "vsup", wlf),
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
    reference = CLOCK_START + CLOCK_EDGE / 2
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
