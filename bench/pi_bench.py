#!/usr/bin/env python3
"""Phase interpolator bench."""
import argparse
import os
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.ngspice import CORNERS, SpiceError, corner_header, log, measures, read, run_all, wire_label  # noqa: E402
from model.picode import CODES, MOVING, PERIOD_PS, SLICES, pi_controls  # noqa: E402

PINS = ["si", "sq"] + [f"w{j}" for j in range(SLICES - 1, -1, -1)]
COMPLEMENTS = {"si": "sib", "sq": "sqb", **{f"w{j}": f"wb{j}" for j in range(MOVING)}}
QUARTER_PS = PERIOD_PS / 4
CLOCK_EDGE_PS = 20.0
CODE_EDGE_PS = 15.0
HOLD_PS = 3 * PERIOD_PS
STEP_HOLD_PS = 2 * PERIOD_PS
JUMP_HOLD_PS = 5 * PERIOD_PS
SETTLE_PS = 3 * PERIOD_PS
SWEEP_OFFSET_PS = 40.0
SETTLED_PS = 100.0
BOUNDARIES = [16, 32, 48, 0]
MISMATCH_SIGMA_V = 0.010
MISMATCH_CODES = [0, 21, 42]
SEEDS = 20
STATE_TOLERANCE = 0.1

# Pin skew of the code bank, in ps
SKEW_PS = {"si": 3.0, "sq": -2.0}
SKEW_PS.update({f"w{j}": float((7 * j) % 5 - 2) for j in range(SLICES)})


# Measure the waveforms

def waveforms(path, names):
    """Read a wrdata table and return time in ps and each named node voltage."""
    table = read(path, [f"v({name})" for name in names])
    return table["time"] * 1e12, {name: table[f"v({name.lower()})"] for name in names}


def crossings(time_ps, values, level, rising=True):
    """Return the times at which a waveform crosses a level in one direction."""
    time_ps = np.asarray(time_ps, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.where((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.where((values[:-1] > 0) & (values[1:] <= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time_ps[index] + fraction * (time_ps[index + 1] - time_ps[index])


def unwrap_delays(phases_ps, period=PERIOD_PS):
    """Unwrap one phase per code into delays that rise through exactly one period."""
    phases = np.asarray(phases_ps, dtype=float)
    if phases.ndim != 1 or len(phases) != CODES or not np.all(np.isfinite(phases)):
        raise ValueError(f"expected {CODES} finite phases")
    steps = (np.diff(phases) + period / 2) % period - period / 2
    delays = phases[0] + np.concatenate([[0.0], np.cumsum(steps)])
    closing = delays[0] + period - delays[-1]
    if not -period / 2 < closing < period / 2:
        raise ValueError(f"codes do not wind once round the period (closing step {closing:.1f} ps)")
    return delays


def code_steps(delays, period=PERIOD_PS):
    """Return the 64 code steps, the wrap from 63 to 0 last."""
    delays = np.asarray(delays, dtype=float)
    return np.append(np.diff(delays), delays[0] + period - delays[-1])


def inl(delays, period=PERIOD_PS):
    """Return the INL of every code against the best line of slope period/64."""
    delays = np.asarray(delays, dtype=float)
    if len(delays) != CODES or not np.all(np.isfinite(delays)):
        raise ValueError(f"expected {CODES} finite delays")
    residual = delays - np.arange(CODES) * period / CODES
    return residual - residual.mean()


def reversals(delays, period=PERIOD_PS):
    """Count the code steps, the wrap included, that move the edge earlier."""
    return int(np.sum(code_steps(delays, period) < 0))


def worst(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def period_deviation(edges_ps, start_ps, stop_ps, period=PERIOD_PS):
    """Return the largest deviation of any period from nominal between two times."""
    edges = np.asarray(edges_ps, dtype=float)
    edges = edges[(edges >= start_ps) & (edges <= stop_ps)]
    if len(edges) < 2:
        raise ValueError("fewer than two edges in the window")

    # Count a gap at either end as a missing edge
    deviation = np.abs(np.diff(edges) - period)
    gaps = max(edges[0] - start_ps, stop_ps - edges[-1])
    if gaps > period:
        deviation = np.append(deviation, gaps)
    return float(deviation.max())


def edge_faults(edges_ps, start_ps, stop_ps, period=PERIOD_PS):
    """Count periods a quarter period or more off nominal: a missing or an extra edge."""
    edges = np.asarray(edges_ps, dtype=float)
    edges = edges[(edges >= start_ps) & (edges <= stop_ps)]
    return int(np.sum(np.abs(np.diff(edges) - period) >= period / 4))


def window_edges(edges_ps, start_ps, stop_ps):
    edges = np.asarray(edges_ps, dtype=float)
    return edges[(edges > start_ps) & (edges <= stop_ps)]


def code_phases(time_ps, columns, starts_ps, stop_ps, vdd):
    """Return, per code window, the clk_e phase after ck_i and the odd edge error.

    The last clk_e edge of each window is used, because the mixing node does not
    reach the rail within half a period at ss, so for about two periods after a
    code change its edges still carry part of the previous code.
    """
    half = vdd / 2
    reference = crossings(time_ps, columns["ck_i"], half)
    even = crossings(time_ps, columns["clk_e"], half)
    odd = crossings(time_ps, columns["clk_o"], half)
    if len(reference) < 2:
        raise RuntimeError("ck_i has no edges")
    ends = list(starts_ps[1:]) + [stop_ps]
    phases, edge_errors = [], []
    for begin, end in zip(starts_ps, ends):
        edges = window_edges(even, begin, end)
        if len(edges) == 0 or edges[-1] - begin < SETTLED_PS:
            raise RuntimeError(f"clk_e has no settled edge between {begin:.0f} and {end:.0f} ps")
        last = edges[-1]
        phases.append((last - reference[0]) % PERIOD_PS)

        # Pair it with an odd edge of the same code, before it when the next one is past the window
        following = odd[(odd > last) & (odd <= end)]
        preceding = odd[(odd < last) & (odd > last - PERIOD_PS)]
        if len(following):
            edge_errors.append(following[0] - last - PERIOD_PS / 2)
        elif len(preceding):
            edge_errors.append(preceding[-1] - last + PERIOD_PS / 2)
        else:
            raise RuntimeError(f"clk_o has no edge within a period of {last:.0f} ps")
    return np.array(phases), np.array(edge_errors)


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


# Write the deck

def pin_states(code):
    si, sq, weights = pi_controls(code)
    return [si, sq] + list(weights)


def code_sources(tag, codes, change_ps, vdd, single=True):
    """Return PWL sources that step the code pins through a code list.

    With single set, every change must move exactly one control, as a code step does.
    """
    states = [dict(zip(PINS, pin_states(code))) for code in codes]
    for state, previous, code in zip(states[1:], states[:-1], codes[1:]):
        moved = [pin for pin in PINS if state[pin] != previous[pin]]
        if single and len(moved) != 1:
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


WIRES = ROOT / "spice" / "wire_loads.sp"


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
        f"tran 0.5p {stop_ps:.1f}p 0 1p uic",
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
    starts = [SETTLE_PS + SWEEP_OFFSET_PS + k * hold_ps for k in range(len(codes))]
    return starts[1:], starts, starts[-1] + hold_ps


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


def mismatch_deck(includes, vdd, data_name, wlf=1.0):
    """Visit a few codes on a netlist with mismatch.

    A jump of many codes leaves about 1 ps in the mixing node after three periods at ss,
    so each code is held for five.
    """
    change, starts, stop = walk(MISMATCH_CODES, JUMP_HOLD_PS)
    body = code_sources("", MISMATCH_CODES, change, vdd, single=False) + instance("", wlf)
    text = deck("PI mismatch", includes, vdd, body, stop,
                ["ck_i", "clk_e", "clk_o"] + state_vectors(), data_name)
    return text, starts, stop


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


# Run the decks

def run_lanes(jobs, folder, parallel):
    """Run (name, text) decks in parallel lanes, each lane one ngspice at a time in its own folder.

    Each launch rewrites the folder's .spiceinit, so two runs that share a folder can
    start while the other's .spiceinit is half written. Returns logs and folders by name.
    """
    lanes = [jobs[index::parallel] for index in range(parallel)]
    folders = [folder / f"lane{index}" for index in range(parallel)]
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        results = list(pool.map(lambda lane: run_all(lane[0], lane[1], 1), zip(lanes, folders)))
    logs, where = {}, {}
    for lane, lane_folder, result in zip(lanes, folders, results):
        logs.update(result)
        where.update({name: lane_folder for name, _ in lane})
    return logs, where


def setup(corner, wlf=1.0):
    """Return the run folder, corner, includes and supply of this run."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        netlists = [pathlib.Path(os.environ["SIGNOFF_NETLIST"])]
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS[corner]["vdd"]))
        header = pathlib.Path(header)
    else:
        folder = ROOT / "build" / wire_label("pi_bench", wlf) / corner
        netlists = [ROOT / "spice" / "pi.sp", ROOT / "spice" / "clkbuf.sp"]
        vdd = CORNERS[corner]["vdd"]
        header = None
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = folder / "header.spice"
        header.write_text(corner_header(corner))
    for path in [header] + netlists:
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    return folder, corner, header.resolve(), [p.resolve() for p in netlists], vdd


def seed_runs(folder, header, netlists, vdd, seeds, parallel, wlf=1.0):
    """Return the worst odd edge error over the mismatch seeds."""
    source = "".join(path.read_text() for path in netlists)
    jobs = []
    for seed in range(1, seeds + 1):
        netlist = folder / f"netlist_seed{seed}.sp"
        netlist.write_text(with_mismatch(source, seed))
        text, starts, stop = mismatch_deck([header, netlist], vdd, f"mismatch_seed{seed}.txt", wlf)
        jobs.append((f"mismatch_seed{seed}.sp", text))
    log(f"running {seeds} mismatch seeds at codes {MISMATCH_CODES}")
    _, where = run_lanes(jobs, folder, parallel)

    worst_error = 0.0
    for seed in range(1, seeds + 1):
        time_ps, columns = waveforms(where[f"mismatch_seed{seed}.sp"] / f"mismatch_seed{seed}.txt",
                                     ["ck_i", "clk_e", "clk_o"] + state_vectors())
        check_controls(time_ps, columns, MISMATCH_CODES[0], SETTLE_PS, vdd)
        _, errors = code_phases(time_ps, columns, starts, stop, vdd)
        log(f"seed {seed}: odd edge error {' '.join(f'{e:+.2f}' for e in errors)} ps")
        worst_error = max(worst_error, abs(worst(errors)))
    return worst_error


def code_runs(folder, includes, vdd, parallel, wlf=1.0):
    """Run the code sweep and the boundary steps and return their figures."""
    sweep_text, starts, sweep_stop = sweep_deck(includes, vdd, wlf)
    steps, step_stop = step_decks(includes, vdd, wlf)
    log("running the code sweep and the boundary steps")
    logs, where = run_lanes([("sweep.sp", sweep_text)] + [(name, text) for name, text, _, _ in steps],
                            folder, parallel)

    # Measure the sweep
    time_ps, columns = waveforms(where["sweep.sp"] / "sweep.txt", ["ck_i", "clk_e", "clk_o"] + state_vectors())
    check_controls(time_ps, columns, 0, SETTLE_PS, vdd)
    phases, edge_errors = code_phases(time_ps, columns, starts, sweep_stop, vdd)
    delays = unwrap_delays(phases[:CODES])
    if abs(((phases[CODES] - phases[0]) + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2) > 0.5:
        raise RuntimeError("code 0 does not return to its phase after the walk")
    errors = inl(delays)
    steps_ps = code_steps(delays)
    log(f"step sizes: {steps_ps.min():.2f} to {steps_ps.max():.2f} ps")
    log(f"INL against the least-squares line of slope {PERIOD_PS / CODES:.4f} ps per code")
    log("code  clk_e delay ps  INL ps  odd edge error ps")
    for code in range(0, CODES, 8):
        log(f"{code:4d}  {delays[code]:14.2f}  {errors[code]:+6.2f}  {edge_errors[code]:+8.2f}")
    table = ["code,clk_e_delay_ps,inl_ps,edge_error_ps"] + [
        f"{code},{delays[code]:.3f},{errors[code]:.3f},{edge_errors[code]:.3f}" for code in range(CODES)]
    (folder / "pi_codes.csv").write_text("\n".join(table) + "\n")
    currents = measures(logs["sweep.sp"], ["pi_current", "clkbuf_current"])
    pi_current = -currents["pi_current"] * 1e3
    clkbuf_current = -currents["clkbuf_current"] * 1e3
    log(f"supply current over the sweep: pi {pi_current:.3f} mA, clkbuf {clkbuf_current:.3f} mA")

    # Measure every clock period through the walk and the boundary steps
    largest, faults = 0.0, 0
    for phase in ["clk_e", "clk_o"]:
        edges = crossings(time_ps, columns[phase], vdd / 2)
        largest = max(largest, period_deviation(edges, SETTLE_PS, sweep_stop))
        faults += edge_faults(edges, SETTLE_PS, sweep_stop)
    for name, _, tag, boundary in steps:
        step_time, step_columns = waveforms(where[name] / f"steps{tag}.txt",
                                            [f"clk_e{tag}", f"clk_o{tag}"] + state_vectors(tag))
        check_controls(step_time, step_columns, boundary, SETTLE_PS, vdd, tag)
        for phase in ["clk_e", "clk_o"]:
            edges = crossings(step_time, step_columns[f"{phase}{tag}"], vdd / 2)
            deviation = period_deviation(edges, SETTLE_PS, step_stop)
            faults += edge_faults(edges, SETTLE_PS, step_stop)
            log(f"{phase} across code {boundary} down and up: largest period deviation {deviation:.2f} ps")
            largest = max(largest, deviation)
    log(f"missing or extra clock edges: {faults}")

    return {
        "inl_ps": f"{abs(worst(errors)):.3f}",
        "reversals": f"{reversals(delays)}",
        "edge_error_ps": f"{abs(worst(edge_errors)):.3f}",
        "largest_step_ps": f"{largest:.3f}",
        "pi_current_ma": f"{pi_current:.4f}",
        "clkbuf_current_ma": f"{clkbuf_current:.4f}",
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, help=f"mismatch seeds, 0 to skip them (default {SEEDS} at tt, 0 elsewhere)")
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--wlf", type=float, default=1.0, help="wire-load factor of the slice's table")
    args = parser.parse_args()

    folder, corner, header, netlists, vdd = setup(args.corner, args.wlf)
    log(f"pi bench at {corner}, vdd {vdd} V, in {folder}")
    began = time.time()

    figures = code_runs(folder, [header] + netlists, vdd, args.parallel, args.wlf)

    # Run the mismatch seeds at tt unless asked, because they double the bench's CPU
    if args.seeds is None:
        args.seeds = SEEDS if corner == "tt" else 0
        if not args.seeds:
            log(f"mismatch seeds run at tt by default; --seeds {SEEDS} runs them at {corner}")
    if args.seeds:
        worst_error = seed_runs(folder, header, netlists, vdd, args.seeds, args.parallel, args.wlf)
        figures.update({"edge_error_seeds_ps": f"{worst_error:.3f}", "mismatch_seeds": f"{args.seeds}"})

    usage = os.times()
    log(f"cpu {usage.children_user + usage.children_system + usage.user:.0f} s, "
        f"wall {time.time() - began:.0f} s")

    # Report the figures
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, RuntimeError, ValueError) as error:
        log(f"pi bench failed: {error}")
        sys.exit(1)
