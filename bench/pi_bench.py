#!/usr/bin/env python3
"""Phase interpolator bench."""
import argparse
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.run_deck import CORNERS, corner_header, spiceinit  # noqa: E402
from model.picode import CODES, PERIOD_PS, SLICES, pi_controls  # noqa: E402

PINS = ["si", "sq"] + [f"w{j}" for j in range(SLICES - 1, -1, -1)]
QUARTER_PS = PERIOD_PS / 4
CLOCK_EDGE_PS = 20.0
CODE_EDGE_PS = 15.0
HOLD_PS = 2 * PERIOD_PS
SETTLE_PS = 3 * PERIOD_PS
SWEEP_OFFSET_PS = 40.0
SETTLED_PS = 100.0
BOUNDARIES = [16, 32, 48, 0]
MISMATCH_SIGMA_V = 0.010
MISMATCH_CODES = [0, 21, 42]

# Pin skew of the code bank, in ps
SKEW_PS = {"si": 3.0, "sq": -2.0}
SKEW_PS.update({f"w{j}": float((7 * j) % 5 - 2) for j in range(SLICES)})


def log(message):
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


# Measurement

def read_table(path, names):
    """Read a wrdata file with vector names and return time and each named column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RuntimeError(f"{path.name} is empty")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RuntimeError(f"{path.name} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name} is garbled")
    columns = {}
    for name in names:
        key = f"v({name.lower()})"
        if key not in header:
            raise RuntimeError(f"{path.name} has no column {key}")
        columns[name] = data[:, header.index(key)]
    return data[:, 0] * 1e12, columns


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
    periods = np.diff(edges)
    head = edges[0] - start_ps
    tail = stop_ps - edges[-1]
    deviation = np.abs(periods - period)
    gaps = max(head, tail)
    if gaps > period:
        deviation = np.append(deviation, gaps)
    return float(deviation.max())


def window_edges(edges_ps, start_ps, stop_ps):
    edges = np.asarray(edges_ps, dtype=float)
    return edges[(edges > start_ps) & (edges <= stop_ps)]


# Deck

def pin_states(code):
    si, sq, weights = pi_controls(code)
    return [si, sq] + list(weights)


def code_sources(tag, codes, change_ps, vdd):
    """Return PWL sources that step the code pins through a code list."""
    lines = []
    states = [dict(zip(PINS, pin_states(code))) for code in codes]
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


def clock_loads(tag):
    """Return the estimated load of each clock phase."""
    lines = []
    for phase, slicers in [("e", 3), ("o", 2)]:
        net = f"clk_{phase}{tag}"
        lines.append(f"Cwire_{phase}{tag} {net} 0 {{8f*cfac}}")
        lines.append(f"Clatch_{phase}{tag} {net} 0 {{10f*cfac}}")
        for index in range(slicers):
            lines.append(f"Ntail_{phase}{index}{tag} load_n 0 {net} 0 nmos_slvt l=20n nfin=6")
            lines.append(f"Npre_{phase}{index}{tag} load_p vdd_load {net} vdd_load pmos_slvt l=20n nfin=8")
    return lines


def instance(tag):
    pins = " ".join(f"{pin}{tag}" for pin in PINS)
    return [
        f"Xpi{tag} ck_i ck_q ck_ib ck_qb {pins} ck{tag} vdd_pi 0 pi",
        f"Cw_ck{tag} ck{tag} 0 {{0.15f*cfac}}",
        f"Xclkbuf{tag} ck{tag} clk_e{tag} clk_o{tag} vdd_clkbuf 0 clkbuf",
    ] + clock_loads(tag)


def deck(title, includes, vdd, body, stop_ps, vectors, data_name, average=None):
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + [
        f"Vdd_pi vdd_pi 0 {vdd}",
        f"Vdd_clkbuf vdd_clkbuf 0 {vdd}",
        f"Vdd_load vdd_load 0 {vdd}",
        "Rload_n load_n 0 1k",
        "Rload_p load_p vdd_load 1k",
    ] + clock_sources(vdd) + body + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran 0.5p {stop_ps:.1f}p 0 1p",
        f"wrdata {data_name} " + " ".join(f"v({v})" for v in vectors),
    ]
    if average:
        start, stop = average
        lines += [f"meas tran pi_current avg i(vdd_pi) from={start:.1f}p to={stop:.1f}p",
                  f"meas tran clkbuf_current avg i(vdd_clkbuf) from={start:.1f}p to={stop:.1f}p"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def walk(codes):
    """Return the change times, the window start of every code and the stop time of a walk."""
    starts = [SETTLE_PS + SWEEP_OFFSET_PS + k * HOLD_PS for k in range(len(codes))]
    return starts[1:], starts, starts[-1] + HOLD_PS


def sweep_deck(includes, vdd):
    """Walk the code up through all 64 codes and back to 0, two periods a code."""
    codes = list(range(CODES)) + [0]
    change, starts, stop = walk(codes)
    body = code_sources("", codes, change, vdd) + instance("")
    text = deck("PI code sweep", includes, vdd, body, stop + PERIOD_PS,
                ["ck_i", "clk_e", "clk_o"], "sweep.txt",
                average=(SETTLE_PS, SETTLE_PS + 2 * PERIOD_PS))
    return text, starts, stop


def step_deck(includes, vdd):
    """Step down and back up across every select boundary at spread code times."""
    body = []
    plans = []
    for index, boundary in enumerate(BOUNDARIES):
        codes = [boundary, (boundary - 1) % CODES, boundary]
        change = [SETTLE_PS + step * HOLD_PS + ((2 * index + step) * PERIOD_PS / 8)
                  for step in range(2)]
        body += code_sources(f"_b{index}", codes, change, vdd) + instance(f"_b{index}")
        plans.append((codes, change))
    stop = SETTLE_PS + 2 * HOLD_PS + PERIOD_PS
    vectors = [f"clk_{p}_b{i}" for i in range(len(BOUNDARIES)) for p in "eo"]
    return deck("PI boundary steps", includes, vdd, body, stop, vectors, "steps.txt"), stop


def mismatch_deck(includes, vdd, data_name):
    """Visit a few codes, two periods each, on a netlist with mismatch."""
    change, starts, stop = walk(MISMATCH_CODES)
    body = code_sources("", MISMATCH_CODES, change, vdd) + instance("")
    text = deck("PI mismatch", includes, vdd, body, stop + PERIOD_PS,
                ["ck_i", "clk_e", "clk_o"], data_name)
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


# Runs

def start(folder, name, text):
    (folder / name).write_text(text)
    logfile = open(folder / (pathlib.Path(name).stem + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", name], cwd=folder,
                               stdout=logfile, stderr=subprocess.STDOUT)
    return process, logfile


def finish(folder, name, job):
    process, logfile = job
    process.wait()
    logfile.close()
    text = (folder / (pathlib.Path(name).stem + ".log")).read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()
           or "no such file" in line.lower() or "timestep too small" in line.lower()]
    if process.returncode != 0 or bad:
        sys.stderr.write(text[-2000:])
        raise RuntimeError(f"{name} failed: {bad[:3]}")
    return text


def run_all(folder, jobs, parallel):
    """Run (name, text) decks, at most `parallel` at once, and return their logs."""
    logs = {}
    pending = list(jobs)
    running = []
    while pending or running:
        while pending and len(running) < parallel:
            name, text = pending.pop(0)
            log(f"running {name}")
            running.append((name, start(folder, name, text)))
        name, job = running.pop(0)
        logs[name] = finish(folder, name, job)
        log(f"finished {name}")
    return logs


def measured(logtext, name):
    for line in logtext.splitlines():
        if line.strip().lower().startswith(name) and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise RuntimeError(f"{name} was not measured")


def code_phases(time_ps, columns, starts_ps, stop_ps, vdd):
    """Return, per code window, the clk_e phase after ck_i and the odd edge error.

    The last clk_e edge of each window is used, because an edge within about
    90 ps of a code change still carries part of the previous code.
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
        following = odd[odd > last]
        if len(following) == 0 or following[0] - last > PERIOD_PS:
            raise RuntimeError(f"clk_o has no edge after {last:.0f} ps")
        edge_errors.append(following[0] - last - PERIOD_PS / 2)
    return np.array(phases), np.array(edge_errors)


def setup(corner):
    """Return the run folder, includes, supply and netlist files of this run."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        netlists = [pathlib.Path(os.environ["SIGNOFF_NETLIST"])]
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS[corner]["vdd"]))
        header = pathlib.Path(header)
    else:
        folder = ROOT / "build" / "pi_bench" / corner
        netlists = [ROOT / "spice" / "pi.sp", ROOT / "spice" / "clkbuf.sp"]
        vdd = CORNERS[corner]["vdd"]
        header = None
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    if header is None:
        header = folder / "header.spice"
        header.write_text(corner_header(corner))
    for path in [header] + netlists:
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    return folder, corner, header.resolve(), [p.resolve() for p in netlists], vdd


def seed_runs(folder, header, netlists, vdd, seeds, parallel):
    """Return the worst odd edge error over the mismatch seeds."""
    source = "".join(path.read_text() for path in netlists)
    jobs = []
    for seed in range(1, seeds + 1):
        netlist = folder / f"netlist_seed{seed}.sp"
        netlist.write_text(with_mismatch(source, seed))
        text, starts, stop = mismatch_deck([header, netlist], vdd, f"mismatch_seed{seed}.txt")
        jobs.append((f"mismatch_seed{seed}.sp", text))
    run_all(folder, jobs, parallel)

    worst_error = 0.0
    for seed in range(1, seeds + 1):
        time_ps, columns = read_table(folder / f"mismatch_seed{seed}.txt", ["ck_i", "clk_e", "clk_o"])
        _, errors = code_phases(time_ps, columns, starts, stop, vdd)
        log(f"seed {seed}: odd edge error {' '.join(f'{e:+.2f}' for e in errors)} ps "
            f"at codes {MISMATCH_CODES}")
        worst_error = max(worst_error, abs(worst(errors)))
    return worst_error


def code_runs(folder, includes, vdd, parallel):
    """Run the code sweep and the boundary steps and return the four figures."""
    sweep_text, starts, sweep_stop = sweep_deck(includes, vdd)
    step_text, step_stop = step_deck(includes, vdd)
    logs = run_all(folder, [("sweep.sp", sweep_text), ("steps.sp", step_text)], parallel)

    # Measure the sweep
    time_ps, columns = read_table(folder / "sweep.txt", ["ck_i", "clk_e", "clk_o"])
    phases, edge_errors = code_phases(time_ps, columns, starts, sweep_stop, vdd)
    delays = unwrap_delays(phases[:CODES])
    if abs(((phases[CODES] - phases[0]) + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2) > 0.5:
        raise RuntimeError("code 0 does not return to its phase after the walk")
    errors = inl(delays)
    steps = code_steps(delays)
    log(f"step sizes: {steps.min():.2f} to {steps.max():.2f} ps")
    log(f"INL against the least-squares line of slope {PERIOD_PS / CODES:.4f} ps per code")
    log("code  clk_e delay ps  INL ps  odd edge error ps")
    for code in range(0, CODES, 8):
        log(f"{code:4d}  {delays[code]:14.2f}  {errors[code]:+6.2f}  {edge_errors[code]:+8.2f}")
    table = ["code,clk_e_delay_ps,inl_ps,edge_error_ps"] + [
        f"{code},{delays[code]:.3f},{errors[code]:.3f},{edge_errors[code]:.3f}" for code in range(CODES)]
    (folder / "pi_codes.csv").write_text("\n".join(table) + "\n")
    pi_current = -measured(logs["sweep.sp"], "pi_current") * 1e3
    clkbuf_current = -measured(logs["sweep.sp"], "clkbuf_current") * 1e3
    log(f"supply current at code 0: pi {pi_current:.3f} mA, clkbuf {clkbuf_current:.3f} mA")

    # Measure every clock period through the walk and the boundary steps
    largest = 0.0
    for phase in ["clk_e", "clk_o"]:
        edges = crossings(time_ps, columns[phase], vdd / 2)
        largest = max(largest, period_deviation(edges, SETTLE_PS, sweep_stop))
    names = [f"clk_{p}_b{i}" for i in range(len(BOUNDARIES)) for p in "eo"]
    step_time, step_columns = read_table(folder / "steps.txt", names)
    for name in names:
        edges = crossings(step_time, step_columns[name], vdd / 2)
        deviation = period_deviation(edges, SETTLE_PS, step_stop)
        log(f"{name}: largest period deviation {deviation:.2f} ps")
        largest = max(largest, deviation)

    return {
        "inl_ps": f"{abs(worst(errors)):.3f}",
        "reversals": f"{reversals(delays)}",
        "edge_error_ps": f"{abs(worst(edge_errors)):.3f}",
        "largest_step_ps": f"{largest:.3f}",
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, default=0,
                        help="run this many mismatch seeds instead of the code runs")
    parser.add_argument("--parallel", type=int, default=2)
    args = parser.parse_args()

    folder, corner, header, netlists, vdd = setup(args.corner)
    log(f"pi bench at {corner}, vdd {vdd} V, in {folder}")
    began = time.time()

    if args.seeds:
        worst_error = seed_runs(folder, header, netlists, vdd, args.seeds, args.parallel)
        figures = {"edge_error_seeds_ps": f"{worst_error:.3f}", "mismatch_seeds": f"{args.seeds}"}
    else:
        figures = code_runs(folder, [header] + netlists, vdd, args.parallel)

    usage = os.times()
    log(f"cpu {usage.children_user + usage.children_system + usage.user:.0f} s, "
        f"wall {time.time() - began:.0f} s")

    # Report the figures
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        log(f"pi bench failed: {error}")
        sys.exit(1)
