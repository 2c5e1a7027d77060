#!/usr/bin/env python3
"""Slicer threshold and offset bench."""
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

# Map staircases around each code's ladder level: half span (V) and cycles
MAP_SPAN = 0.00375
MAP_CYCLES = 11

# Largest difference of the summer's two output levels that one map serves
LEVEL_MATCH = 0.3e-3

# Offsets by successive approximation at code 0, then the residual at each
# trim code near where the measured step puts it: reach (V), decisions and the
# widest bracket that the bench accepts
OFFSET_REACH = 0.096
OFFSET_TESTS = 11
OFFSET_RESOLUTION = 0.15e-3
TRIM_REACH = 0.0016
TRIM_TESTS = 6
TRIM_RESOLUTION = 0.1e-3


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
    """Return the code whose threshold, at the given step a code, cancels a measured offset."""
    if not step > 0 or not np.isfinite(offset):
        raise ValueError(f"no trim code for an offset of {offset} V at a step of {step} V")
    return int(np.clip(round(-offset / step), CODE_MIN, CODE_MAX))


def bracketed(name, widths, limit):
    """Fail when a threshold was bracketed more widely than limit (V)."""
    if max(widths) > limit:
        raise RuntimeError(f"{name}: a threshold was bracketed only to {max(widths) * 1e3:.3f} mV, "
                           f"not {limit * 1e3:.2f} mV")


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

    # Map the ladder onto the input threshold at both summer levels, or once where they agree
    codes = sorted({code for pair in STEP_PAIRS for code in pair} | set(MAP_CODES))
    log(f"{name}: ladder levels at {len(codes)} codes")
    ladder = slicer.ladder_levels(runner, level_off, codes)
    maps = [("taps off", level_off)]
    if abs(level_full - level_off) > LEVEL_MATCH:
        maps.append(("taps full", level_full))
    else:
        log(f"{name}: taps full map skipped, the summer levels differ by {abs(level_full - level_off) * 1e3:.2f} mV, "
            f"within {LEVEL_MATCH * 1e3:.1f} mV")
    steps, ranges, maps_found = [], [], []
    for label, level in maps:
        jobs = [("slicer", code, level) for code in MAP_CODES]
        measured = runner.refine(f"map_{label.replace(' ', '_')}", jobs, [ladder[code] for code in MAP_CODES],
                                 MAP_SPAN, MAP_CYCLES, shifts=1)
        points = dict(zip(MAP_CODES, measured))
        maps_found.append(points)
        thresholds = ladder_steps(ladder, points)
        pairs = {pair: (thresholds[pair[0]], thresholds[pair[1]]) for pair in STEP_PAIRS}
        steps.append(largest_step(pairs))
        ranges.append(min(-points[CODE_MIN], points[CODE_MAX]))
        log(f"{name}: {label} at {level:.4f} V: " + " ".join(f"{code}:{points[code] * 1e3:.2f}" for code in MAP_CODES)
            + f" mV, largest step {steps[-1] * 1e3:.3f} mV")
    off = maps_found[0]
    trim_step = (off[H1_CODE] - off[-H1_CODE]) / (2 * H1_CODE)
    log(f"{name}: trim step {trim_step * 1e3:.4f} mV from codes +{H1_CODE} and -{H1_CODE}, "
        f"nominal {step * 1e3:.4f} mV")

    # Write the mismatched copies of each seed
    copies = slicer.offset_copies(folder, cells.read_text(), SEEDS)
    includes = [cells] + copies
    names = [path.stem for path in copies]

    # Find the untrimmed offsets at code 0
    log(f"{name}: offsets of {len(names)} slicers at code 0")
    found, widths = runner.approach("offset", [(copy, 0, level_off) for copy in names], [0.0] * len(names),
                                    OFFSET_REACH, OFFSET_TESTS, includes)
    bracketed("offset", widths, OFFSET_RESOLUTION)
    offsets = dict(zip(names, found))
    log(f"{name}: offsets in mV " + " ".join(f"{offsets[copy] * 1e3:.2f}" for copy in names)
        + f", bracketed to {max(widths) * 1e3:.3f} mV or less")

    # Trim the set with the measured step and read what is left
    codes = [pick_trim(offsets[copy], trim_step) for copy in names]
    log(f"{name}: residuals at trim codes {codes}")
    expected = [offsets[copy] + code * trim_step for copy, code in zip(names, codes)]
    residuals, widths = runner.approach("trimmed", [(copy, code, level_off) for copy, code in zip(names, codes)],
                                        expected, TRIM_REACH, TRIM_TESTS, includes)
    bracketed("trimmed", widths, TRIM_RESOLUTION)
    log(f"{name}: residuals in mV " + " ".join(f"{value * 1e3:.2f}" for value in residuals)
        + f", bracketed to {max(widths) * 1e3:.3f} mV or less")

    figures = {
        "offset_trimmed_mv": worst_abs(residuals) * 1e3,
        "mismatch_seeds": len(residuals),
        "threshold_range_mv": min(ranges) * 1e3,
        "threshold_step_mv": max(steps) * 1e3,
    }
    log(f"{name}: {runner.runs} ngspice runs")
    for figure, value in figures.items():
        print(f"{figure} = {value:.4g}")


if __name__ == "__main__":
    with ngspice.cost():
        try:
            main()
        except (RuntimeError, ValueError, OSError, ngspice.SpiceError) as error:
            log(f"slicer bench failed: {error}")
            sys.exit(1)
