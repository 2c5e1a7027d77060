#!/usr/bin/env python3
"""Slicer threshold and even/odd path bench."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import ngspice  # noqa: E402
from bench.blocks import slicer  # noqa: E402
from bench.blocks.corner import Corner  # noqa: E402
from bench.blocks.slicer import CODE_MAX, CODE_MIN, H1_CODE  # noqa: E402

SEEDS = range(1, 21)
CELLS = ["slicer", "dfe_summer", "rx_bias"]

# Adjacent code pairs at zero, at every carry of the magnitude and at both ends
CARRIES = [1, 3, 7, 15, 31, 63, 127]
STEP_PAIRS = ([(-1, 0), (0, 1), (CODE_MAX - 1, CODE_MAX), (CODE_MIN, CODE_MIN + 1)]
              + [(c, c + 1) for c in CARRIES] + [(-c - 1, -c) for c in CARRIES])

# Codes at which the pair's mapping from ladder to input threshold is measured
MAP_CODES = [CODE_MIN, -128, -H1_CODE, 0, H1_CODE, 128, CODE_MAX]


def log(message):
    ngspice.log(message)


def worst_abs(values):
    """Return the value of largest magnitude, as its absolute value."""
    values = [float(v) for v in values]
    if not values or any(np.isnan(values)):
        raise ValueError("no values to judge")
    return max(abs(v) for v in values)


def largest_step(thresholds):
    """Return the largest step between adjacent codes from {(low, high): (t_low, t_high)}."""
    if not thresholds:
        raise ValueError("no code pairs")
    steps = []
    for (low, high), (t_low, t_high) in thresholds.items():
        if high != low + 1:
            raise ValueError(f"codes {low} and {high} are not adjacent")
        steps.append(t_high - t_low)
    if min(steps) <= 0:
        raise ValueError("threshold falls with code")
    return max(steps)


def pick_trim(offset, step):
    """Return the code whose nominal threshold cancels a measured offset."""
    return int(np.clip(round(-offset / step), CODE_MIN, CODE_MAX))


def ladder_steps(ladder, points):
    """Return the input threshold of every code from the ladder and a measured map.

    ladder holds v(dac_n) - v(dac_p) by code, and points the measured input
    thresholds at a few codes. Between those codes the input threshold follows
    the ladder linearly, so every adjacent step keeps the ladder's own shape.
    """
    codes = sorted(points)
    if len(codes) < 2 or any(code not in ladder for code in codes):
        raise ValueError("the map needs two measured codes or more, each with a ladder level")
    x = np.array([ladder[code] for code in codes])
    y = np.array([points[code] for code in codes])
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0) or not np.all(np.isfinite(y)):
        raise ValueError("ladder or measured thresholds do not rise with code")
    known = sorted(ladder)
    if known[0] < codes[0] or known[-1] > codes[-1]:
        raise ValueError("the measured codes must span every ladder code")
    return {code: float(np.interp(ladder[code], x, y)) for code in known}


def even_odd_figures(paths):
    """Return step_mismatch_mv and path_gain_ratio from per-seed path results.

    Each seed has an even and an odd path, each a mismatched summer and a
    mismatched slicer of its own, on the same codes. For a path, h1 is half
    the difference between its slicer's thresholds at its trim code plus and
    minus H1_CODE, with the input at its summer's output level; b2 and b3 are
    half the change of its summer's output when d2 or d3 goes from high to low
    with both taps at +31, all in volts at the slicer input; gain is its
    summer's DC gain from the shared input to its output with both taps at
    +31. step_mismatch_mv is the largest even-odd difference of h1, b2 or b3
    over the seeds, in mV, and path_gain_ratio the largest ratio of the larger
    gain to the smaller.
    """
    if not paths:
        raise ValueError("no seeds")
    mismatch, ratio = 0.0, 0.0
    for index, pair in enumerate(paths):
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    args = parser.parse_args()
    corner = Corner(args.corner, "slicer_bench", cells=CELLS)
    name, folder, cells = corner.name, corner.folder, corner.netlist
    runner = slicer.Runner(corner.vdd, corner.header, [cells], folder)
    step = slicer.nominal_lsb(corner.vdd)

    # Take the summer's output level on the real bias
    log(f"{name}: summer output level on rx_bias")
    levels = slicer.summer_levels(runner)
    log(f"{name}: ladder {levels['ladder_level']:.4f} V, summer {levels['level_off']:.4f} V with taps off, "
        f"{levels['level_full']:.4f} and {levels['level_negative']:.4f} V at full scale")
    level_off = levels["level_off"]
    level_full = levels["level_full"]

    # Write the mismatched copies of each seed
    even_slicers, odd_slicers, summers = slicer.mismatched_copies(folder, cells.read_text(), SEEDS)
    includes = [cells] + even_slicers + odd_slicers

    # Measure the untrimmed offsets at code 0, of the set and, at tt, of the odd path's slicers
    names = [f"slicer_s{seed}" for seed in SEEDS] + ([f"slicer_o{seed}" for seed in SEEDS] if name == "tt" else [])
    log(f"{name}: offsets of {len(names)} slicers at code 0")
    jobs = [(copy, 0, level_off) for copy in names]
    found = runner.measure("offset", jobs, [0.0] * len(jobs), 0.09, 11, includes)
    offsets = dict(zip(names, found))
    log(f"{name}: offsets in mV " + " ".join(f"{offsets[copy] * 1e3:.1f}" for copy in names))

    # Trim the set and measure what is left
    codes = [pick_trim(offsets[f"slicer_s{seed}"], step) for seed in SEEDS]
    log(f"{name}: residuals at trim codes {codes}")
    jobs = [(f"slicer_s{seed}", code, level_off) for seed, code in zip(SEEDS, codes)]
    residuals = runner.refine("trimmed", jobs, [0.0] * len(jobs), 0.004, 17, includes)
    log(f"{name}: residuals in mV " + " ".join(f"{v * 1e3:.2f}" for v in residuals))

    # Map the ladder onto the input threshold at both levels
    codes = sorted({code for pair in STEP_PAIRS for code in pair} | set(MAP_CODES))
    log(f"{name}: ladder levels at {len(codes)} codes")
    ladder = slicer.ladder_levels(runner, level_off, codes)
    steps, ranges = [], []
    for label, level in (("taps off", level_off), ("taps full", level_full)):
        jobs = [("slicer", code, level) for code in MAP_CODES]
        measured = runner.measure(f"map_{label.replace(' ', '_')}", jobs, [ladder[code] for code in MAP_CODES],
                                  0.012, 9)
        points = dict(zip(MAP_CODES, measured))
        thresholds = ladder_steps(ladder, points)
        pairs = {pair: (thresholds[pair[0]], thresholds[pair[1]]) for pair in STEP_PAIRS}
        steps.append(largest_step(pairs))
        ranges.append(min(-points[CODE_MIN], points[CODE_MAX]))
        log(f"{name}: {label} at {level:.4f} V: " + " ".join(f"{code}:{points[code] * 1e3:.2f}" for code in MAP_CODES)
            + f" mV, largest step {steps[-1] * 1e3:.3f} mV")

    figures = {
        "offset_trimmed_mv": worst_abs(residuals) * 1e3,
        "mismatch_seeds": len(residuals),
        "threshold_range_mv": min(ranges) * 1e3,
        "threshold_step_mv": max(steps) * 1e3,
    }

    # Compare the even and odd paths at the typical corner only
    # Mismatch is a typical-corner figure, and this part costs about 1000 CPU s.
    if name == "tt":
        figures.update(even_odd_paths(runner, name, folder, summers, offsets, step, includes))
    else:
        log(f"{name}: even and odd paths are compared at tt only")
    log(f"{name}: {runner.runs} ngspice runs")
    for figure, value in figures.items():
        print(f"{figure} = {value:.4g}")


def even_odd_paths(runner, corner, folder, summers, offsets, step, includes):
    """step_mismatch_mv and path_gain_ratio of the even and odd summer-and-slicer paths over the seeds."""

    # Run the even and odd summers of every seed on the shared input
    log(f"{corner}: even and odd summers of {len(SEEDS)} seeds")
    decks = [slicer.path_deck(runner, seed, even, odd) for seed, (even, odd) in zip(SEEDS, summers)]
    paths = []
    for name, _ in decks:
        for stale in folder.glob(f"**/{name}.txt"):
            stale.unlink()
    where = runner.run([(f"{name}.sp", deck) for name, deck in decks])
    names = [f"{path}_{label}" for path in ("e", "o") for label in ("high", "d2_low", "d3_low", "plus", "minus", "level")]
    for seed, (name, _) in zip(SEEDS, decks):
        result = where[f"{name}.sp"] / f"{name}.txt"
        if not result.is_file():
            raise ngspice.SpiceError(f"{name} wrote no results")
        found = ngspice.measures(result.read_text(), names)
        paths.append({"even": slicer.path_values(found, "e"), "odd": slicer.path_values(found, "o")})

    # Find each path's first-tap threshold at its own level
    # The codes are each slicer's trim code plus and minus H1_CODE, as the logic
    # sets them, so the threshold pair works where it does in the lane.
    log(f"{corner}: first-tap thresholds of the even and odd slicers")
    jobs, guess = [], []
    for seed, pair in zip(SEEDS, paths):
        for tag, key in (("s", "even"), ("o", "odd")):
            name = f"slicer_{tag}{seed}"
            trim = pick_trim(offsets[name], step)
            for code in (trim + H1_CODE, trim - H1_CODE):
                jobs.append((name, int(np.clip(code, CODE_MIN, CODE_MAX)), pair[key]["level"]))
                guess.append(offsets[name] + jobs[-1][1] * step)
    found = runner.refine("h1", jobs, guess, 0.0035, 15, includes)
    for index, pair in enumerate(paths):
        for offset, key in ((0, "even"), (2, "odd")):
            high, low = found[4 * index + offset], found[4 * index + offset + 1]
            pair[key]["h1"] = (high - low) / 2
        log(f"{corner}: seed {index + 1}: h1 {pair['even']['h1'] * 1e3:.2f} {pair['odd']['h1'] * 1e3:.2f} mV, "
            f"b2 {pair['even']['b2'] * 1e3:.2f} {pair['odd']['b2'] * 1e3:.2f} mV, "
            f"b3 {pair['even']['b3'] * 1e3:.2f} {pair['odd']['b3'] * 1e3:.2f} mV, "
            f"gain {pair['even']['gain']:.3f} {pair['odd']['gain']:.3f}")
    mismatch, ratio = even_odd_figures(paths)
    return {"step_mismatch_mv": mismatch, "path_gain_ratio": ratio}


if __name__ == "__main__":
    with ngspice.cost():
        try:
            main()
        except (RuntimeError, ValueError, OSError, ngspice.SpiceError) as error:
            log(f"slicer bench failed: {error}")
            sys.exit(1)
