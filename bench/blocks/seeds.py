"""Mismatch seeds of the clock and data paths."""
import numpy as np

from bench import ngspice
from bench.blocks import clock, slicer

SEEDS = range(1, 21)

# Hold every seed's interpolator at code 0, where the pi bench's runs over 20
# seeds found their worst at tt, ss, ff and ss_cold, and the worst seeds there
# at the other codes as well
ODD_EDGE_CODE = 0
ODD_EDGE_OTHERS = (21, 42)
ODD_EDGE_WORST = 2

# First-tap thresholds by successive approximation: the one at +H1_CODE from an
# unknown offset, then the one at -H1_CODE near where the corner's step puts it
H1_REACH = 0.064
H1_TESTS = 10
H1_NEAR_REACH = 0.008
H1_NEAR_TESTS = 7
H1_RESOLUTION = 0.25e-3
H1_LEAD = 1


def log(message):
    ngspice.log(message)


def odd_edge_runs(corner, folder, netlists, pairs, parallel):
    """Return (seed, code, odd edge error in ps) for (seed, code) pairs, each held from the start."""
    jobs = []
    for seed, code in pairs:
        name = f"odd_edge_s{seed}_c{code}"
        jobs.append((f"{name}.sp", clock.odd_edge_deck([corner.header, netlists[seed]], corner.vdd, code,
                                                        f"{name}.txt", corner.wlf)))
    _, where = clock.run_lanes(jobs, folder, parallel)

    # Check each code's controls and read its settled odd edge
    vectors = clock.state_vectors()
    found = []
    for seed, code in pairs:
        name = f"odd_edge_s{seed}_c{code}"
        table = ngspice.read(where[f"{name}.sp"] / f"{name}.txt",
                             ["v(clk_e)", "v(clk_o)"] + [f"v({vector})" for vector in vectors])
        time_ps = table["time"] * 1e12
        clock.check_controls(time_ps, {vector: table[f"v({vector})"] for vector in vectors}, code,
                             clock.SETTLE_PS, corner.vdd)
        error = clock.settled_odd_edge(time_ps, table["v(clk_e)"], table["v(clk_o)"], corner.vdd)
        log(f"  seed {seed}, code {code}: odd edge {error:+.3f} ps")
        found.append((seed, code, error))
    return found


def odd_edges(corner, parallel):
    """Return (seed, code, odd edge error in ps) of every seed at ODD_EDGE_CODE and of the worst at the others."""
    folder = corner.folder / "seeds" / "pi"
    folder.mkdir(parents=True, exist_ok=True)
    text = corner.netlist.read_text()
    source = slicer.subckt(text, "pi") + slicer.subckt(text, "clkbuf")
    netlists = {}
    for seed in SEEDS:
        netlists[seed] = folder / f"pi_seed{seed}.sp"
        netlists[seed].write_text(clock.with_mismatch(source, seed))

    log(f"{corner.name}: odd edge of {len(SEEDS)} seeds at code {ODD_EDGE_CODE}")
    found = odd_edge_runs(corner, folder, netlists, [(seed, ODD_EDGE_CODE) for seed in SEEDS], parallel)
    worst = worst_seeds(found, ODD_EDGE_WORST)
    log(f"{corner.name}: odd edge of seeds {', '.join(map(str, worst))} at codes "
        f"{', '.join(map(str, ODD_EDGE_OTHERS))}")
    return found + odd_edge_runs(corner, folder, netlists,
                                 [(seed, code) for seed in worst for code in ODD_EDGE_OTHERS], parallel)


def worst_seeds(found, count):
    """Seeds of the count largest odd edges, largest first."""
    ranked = sorted(found, key=lambda entry: abs(entry[2]), reverse=True)
    if len(ranked) < count or not all(np.isfinite(entry[2]) for entry in ranked):
        raise ValueError(f"fewer than {count} finite odd edges to rank")
    return [seed for seed, _, _ in ranked[:count]]


def paths(corner, parallel, step):
    """Return h1, b2, b3, gain and level of the even and odd path of every seed, in volts.

    b2, b3, gain and level come from path_deck at both taps +31. h1 is half
    the difference of the slicer's thresholds at +H1_CODE and -H1_CODE with
    its input at its own summer's output level. step (V) is the corner's
    threshold step, which places the second search.
    """
    folder = corner.folder / "seeds" / "paths"
    runner = slicer.Runner(corner.vdd, corner.header, [corner.netlist], folder, parallel)
    even_slicers, odd_slicers, summers = slicer.mismatched_copies(folder, corner.netlist.read_text(), SEEDS)

    # Sweep the even and odd summers of every seed
    log(f"{corner.name}: even and odd summers of {len(SEEDS)} seeds")
    decks = [slicer.path_deck(runner, seed, even, odd) for seed, (even, odd) in zip(SEEDS, summers)]
    for name, _ in decks:
        for stale in folder.glob(f"**/{name}.txt"):
            stale.unlink()
    where = runner.run([(f"{name}.sp", deck) for name, deck in decks])
    found = []
    for name, _ in decks:
        states = slicer.path_states(ngspice.read(where[f"{name}.sp"] / f"{name}.txt"))
        found.append({"even": slicer.path_values(states, "e"), "odd": slicer.path_values(states, "o")})

    # Find each slicer's first-tap thresholds at its own summer's level
    log(f"{corner.name}: first-tap thresholds of the even and odd slicers")
    includes = [corner.netlist] + even_slicers + odd_slicers
    jobs = [(f"slicer_{tag}{seed}", slicer.H1_CODE, pair[key]["level"])
            for seed, pair in zip(SEEDS, found) for tag, key in (("s", "even"), ("o", "odd"))]
    span = 2 * slicer.H1_CODE * step
    upper, wide = runner.approach("h1_upper", jobs, [span / 2] * len(jobs), H1_REACH, H1_TESTS, includes, H1_LEAD)
    lower, near = runner.approach("h1_lower", [(name, -code, level) for name, code, level in jobs],
                                  [value - span for value in upper], H1_NEAR_REACH, H1_NEAR_TESTS, includes,
                                  H1_LEAD)
    if max(wide + near) > H1_RESOLUTION:
        raise RuntimeError(f"a first-tap threshold was bracketed only to {max(wide + near) * 1e3:.3f} mV")

    for index, pair in enumerate(found):
        for offset, key in ((0, "even"), (1, "odd")):
            pair[key]["h1"] = (upper[2 * index + offset] - lower[2 * index + offset]) / 2
        log(f"  seed {SEEDS[index]}: h1 {pair['even']['h1'] * 1e3:.2f} {pair['odd']['h1'] * 1e3:.2f} mV, "
            f"b2 {pair['even']['b2'] * 1e3:.2f} {pair['odd']['b2'] * 1e3:.2f} mV, "
            f"b3 {pair['even']['b3'] * 1e3:.2f} {pair['odd']['b3'] * 1e3:.2f} mV, "
            f"gain {pair['even']['gain']:.3f} {pair['odd']['gain']:.3f}")
    return found


def even_odd_figures(pairs):
    """Return step_mismatch_mv and path_gain_ratio from each seed's even and odd path.

    step_mismatch_mv is the largest even-odd difference of h1, b2 or b3 over
    the seeds, in mV, and path_gain_ratio the largest ratio of the larger gain
    to the smaller.
    """
    if not pairs:
        raise ValueError("no seeds")
    mismatch, ratio = 0.0, 0.0
    for index, pair in enumerate(pairs):
        try:
            even, odd = pair["even"], pair["odd"]
            values = [float(path[key]) for path in (even, odd) for key in ("h1", "b2", "b3", "gain")]
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"seed entry {index} is incomplete") from None
        if not np.all(np.isfinite(values)) or even["gain"] <= 0 or odd["gain"] <= 0:
            raise ValueError(f"seed entry {index} holds a non-finite value or a gain that is not positive")
        mismatch = max(mismatch, *(abs(even[key] - odd[key]) for key in ("h1", "b2", "b3")))
        ratio = max(ratio, max(even["gain"], odd["gain"]) / min(even["gain"], odd["gain"]))
    return mismatch * 1e3, ratio


def run(corner, step):
    """Seed figures of the corner for model/budget.py; step (V) is the corner's threshold step."""
    parallel = ngspice.parallel_runs()
    before = ngspice.child_cpu_seconds()
    edges = odd_edges(corner, parallel)
    mismatch, ratio = even_odd_figures(paths(corner, parallel, step))
    worst = clock.signed_worst([error for _, _, error in edges])
    log(f"{corner.name}: seeds give odd edge {worst:+.3f} ps, step mismatch {mismatch:.3f} mV, "
        f"path gain ratio {ratio:.4f}; cpu {ngspice.child_cpu_seconds() - before:.0f} s")
    return {"odd_edge_ps": abs(worst), "step_mismatch_mv": mismatch, "path_gain_ratio": ratio,
            "seeds": len(SEEDS), "codes": [ODD_EDGE_CODE, *ODD_EDGE_OTHERS], "corner": corner.name}
