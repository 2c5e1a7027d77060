#!/usr/bin/env python3
"""Phase interpolator bench."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import ngspice  # noqa: E402
from bench.blocks import clock  # noqa: E402
from bench.blocks.clock import SETTLE_PS, check_controls  # noqa: E402
from bench.blocks.corner import Corner  # noqa: E402
from model.picode import CODES, PERIOD_PS  # noqa: E402

CELLS = ["pi", "clkbuf"]
SETTLED_PS = 100.0


def log(message):
    ngspice.log(message)


# Measure the waveforms


def waveforms(path, names):
    """Read a wrdata table and return time in ps and each named node voltage."""
    table = ngspice.read(path, [f"v({name})" for name in names])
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


# Run the decks


def code_runs(folder, includes, vdd, parallel, wlf=1.0):
    """Run the code sweep and the boundary steps and return their figures."""
    sweep_text, starts, sweep_stop = clock.sweep_deck(includes, vdd, wlf)
    steps, step_stop = clock.step_decks(includes, vdd, wlf)
    log("running the code sweep and the boundary steps")
    logs, where = clock.run_lanes([("sweep.sp", sweep_text)] + [(name, text) for name, text, _, _ in steps],
                            folder, parallel)

    # Measure the sweep
    time_ps, columns = waveforms(where["sweep.sp"] / "sweep.txt", ["ck_i", "clk_e", "clk_o"] + clock.state_vectors())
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
    currents = ngspice.measures(logs["sweep.sp"], ["pi_current", "clkbuf_current"])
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
                                            [f"clk_e{tag}", f"clk_o{tag}"] + clock.state_vectors(tag))
        check_controls(step_time, step_columns, boundary, SETTLE_PS, vdd, tag)
        for phase in ["clk_e", "clk_o"]:
            edges = crossings(step_time, step_columns[f"{phase}{tag}"], vdd / 2)
            deviation = period_deviation(edges, SETTLE_PS, step_stop)
            faults += edge_faults(edges, SETTLE_PS, step_stop)
            log(f"{phase} across code {boundary} down and up: largest period deviation {deviation:.2f} ps")
            largest = max(largest, deviation)
    log(f"missing or extra clock edges: {faults}")

    return {
        "inl_ps": f"{abs(clock.signed_worst(errors)):.3f}",
        "reversals": f"{reversals(delays)}",
        "edge_error_ps": f"{abs(clock.signed_worst(edge_errors)):.3f}",
        "largest_step_ps": f"{largest:.3f}",
        "pi_current_ma": f"{pi_current:.4f}",
        "clkbuf_current_ma": f"{clkbuf_current:.4f}",
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--parallel", type=int, help="simulator runs at once (default: the cores granted)")
    parser.add_argument("--wlf", type=float, default=1.0, help="wire-load factor of the slice's table")
    args = parser.parse_args()

    corner = Corner(args.corner, ngspice.wire_label("pi_bench", args.wlf), wlf=args.wlf, cells=CELLS)
    folder, header, netlists, vdd = corner.folder, corner.header, [corner.netlist], corner.vdd
    parallel = args.parallel or ngspice.parallel_runs()
    log(f"pi bench at {corner.name}, vdd {vdd} V, in {folder}")

    figures = code_runs(folder, [header] + netlists, vdd, parallel, args.wlf)

    # Report the figures
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    with ngspice.cost():
        try:
            main()
        except (ngspice.SpiceError, RuntimeError, ValueError, OSError) as error:
            log(f"pi bench failed: {error}")
            sys.exit(1)
