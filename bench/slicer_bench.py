#!/usr/bin/env python3
"""Slicer offset, trim and threshold DAC bench."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import run_deck  # noqa: E402

PERIOD = 125e-12
START = 100e-12
# Inputs sit at the ladders' own common mode, which the summer output tracks over corners
CM_RATIO = 0.7857
SIGMA_VT = 0.010
SEEDS = range(1, 21)
LADDER_STEP = 2 * 0.4286 / 512
WARMUP = 2
CODE_MIN, CODE_MAX = -256, 255

# Adjacent code pairs at zero, at every carry of the magnitude and at both ends
CARRIES = [1, 3, 7, 15, 31, 63, 127]
STEP_PAIRS = ([(-1, 0), (0, 1), (CODE_MAX - 1, CODE_MAX), (CODE_MIN, CODE_MIN + 1)]
              + [(c, c + 1) for c in CARRIES] + [(-c - 1, -c) for c in CARRIES])


def log(message):
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


def code_bits(code):
    """Return th8..th0 of a two's complement code as 0 or 1, MSB first."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"code {code} outside the 9-bit range")
    word = code & 0x1FF
    return [(word >> bit) & 1 for bit in range(8, -1, -1)]


def decisions_from_wave(times, q, vdd, cycles):
    """Sample q once per clock cycle during precharge and return 0/1 decisions."""
    times = np.asarray(times)
    q = np.asarray(q)
    if times.size < 2 or times.size != q.size:
        raise ValueError("waveform is empty or garbled")
    samples = START + np.arange(cycles) * PERIOD + 0.9 * PERIOD
    if samples[-1] > times[-1]:
        raise ValueError("waveform ends before the last decision")
    levels = np.interp(samples, times, q)
    if np.any((levels > 0.25 * vdd) & (levels < 0.75 * vdd)):
        raise ValueError("q is between the rails at a sampling instant")
    return (levels > 0.5 * vdd).astype(int)


def crossing(levels, decisions):
    """Return the input level where a rising staircase first gives ones.

    The decisions must be all zeros and then all ones, because anything else
    means the staircase did not bracket the threshold or the slicer chattered.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if levels.size != decisions.size or levels.size < 2:
        raise ValueError("levels and decisions differ in length")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("staircase is not rising")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise ValueError("decisions are not binary")
    changes = np.flatnonzero(np.diff(decisions))
    if changes.size != 1 or decisions[0] != 0:
        raise ValueError(f"no single 0 to 1 crossing in {''.join(map(str, decisions))}")
    first_one = changes[0] + 1
    return 0.5 * (levels[first_one - 1] + levels[first_one])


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


def nominal_lsb(vdd):
    """Return the threshold step the ladders give at this supply."""
    return LADDER_STEP * vdd


def pick_trim(offset, step):
    """Return the code whose nominal threshold cancels a measured offset."""
    return int(np.clip(round(-offset / step), CODE_MIN, CODE_MAX))


def slicer_subckt(text):
    """Return the slicer subckt alone from a netlist that may hold other blocks."""
    match = re.search(r"^\s*\.subckt\s+slicer\b.*?^\s*\.ends\b[^\n]*", text, re.I | re.M | re.S)
    if match is None:
        raise ValueError("no slicer subckt in the netlist")
    return match.group(0) + "\n"


def mismatched_netlist(text, seed, sigma=SIGMA_VT):
    """Rename the slicer subckt and give each device its own delvtrand."""
    rng = np.random.default_rng(seed)
    lines = []
    for line in text.splitlines():
        body, sep, comment = line.partition(" ;")
        if re.match(r"^\s*\.subckt\s+slicer\b", body, re.I):
            body = re.sub(r"\bslicer\b", f"slicer_s{seed}", body, count=1)
        elif re.match(r"^\s*\.ends", body, re.I):
            body = f".ends slicer_s{seed}"
        elif re.match(r"^\s*N", body):
            body = f"{body} delvtrand={rng.normal(0.0, sigma):.6e}"
        lines.append(body)
    return "\n".join(lines) + "\n"


class Runner:
    """Builds staircase decks of many slicer instances and runs them."""

    def __init__(self, vdd, header, netlist, folder):
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.vcm = CM_RATIO * vdd
        self.runs = 0
        self.cpu = 0.0

    def deck(self, name, instances, cycles, includes):
        """Write a deck; instances are (subckt, code, levels) with levels in volts."""
        lines = [f"* slicer staircase {name}", f".include {self.header}"]
        lines += [f".include {path}" for path in includes]
        lines += [
            "",
            "* Supplies",
            "Vdd vdd 0 {vdd}",
            "Vhigh high 0 {vdd}",
            "Ibias vdd vbd 44u",
            "Nbias vbd vbd 0 0 nmos_slvt l=20n nfin=16",
            "Cbias vbd 0 {1p*cfac}",
            "",
            "* Clock source",
            f"Vck ck0 0 pulse(0 {{vdd}} {START - 7.5e-12:.4e} 15p 15p 47.5p {PERIOD:.4e})",
        ]
        for index, (subckt, code, levels) in enumerate(instances):
            pins = " ".join("high" if bit else "0" for bit in code_bits(code))
            pwl_p, pwl_n = [], []
            for cycle, level in enumerate(levels):
                edge = START + (cycle - 0.4) * PERIOD
                previous = levels[cycle - 1] if cycle else level
                for stamp, value in ((edge, previous), (edge + 5e-12, level)):
                    pwl_p.append(f"{max(stamp, 0.0):.4e} {self.vcm + value / 2:.6f}")
                    pwl_n.append(f"{max(stamp, 0.0):.4e} {self.vcm - value / 2:.6f}")
            lines += [
                "",
                f"* Instance {index}",
                f"Vp{index} sp{index} 0 pwl({' '.join(pwl_p)})",
                f"Vn{index} sn{index} 0 pwl({' '.join(pwl_n)})",
                f"Rp{index} sp{index} inp{index} {{200*rfac}}",
                f"Rn{index} sn{index} inn{index} {{200*rfac}}",
                f"Cp{index} inp{index} 0 {{20f*cfac}}",
                f"Cn{index} inn{index} 0 {{20f*cfac}}",
                f"Nckp{index} ckb{index} ck0 vdd vdd pmos_slvt l=20n nfin=4",
                f"Nckn{index} ckb{index} ck0 0 0 nmos_slvt l=20n nfin=4",
                f"Nclkp{index} clk{index} ckb{index} vdd vdd pmos_slvt l=20n nfin=8",
                f"Nclkn{index} clk{index} ckb{index} 0 0 nmos_slvt l=20n nfin=8",
                f"X{index} inp{index} inn{index} clk{index} {pins} q{index} qb{index} vbd vdd 0 {subckt}",
                f"Cq{index} q{index} 0 {{2.5f*cfac}}",
                f"Cqb{index} qb{index} 0 {{2.5f*cfac}}",
            ]
        stop = START + cycles * PERIOD
        probes = " ".join(f"v(q{index})" for index in range(len(instances)))
        lines += [
            "",
            ".option method=gear maxstep=1p",
            f".tran 1p {stop:.4e}",
            ".control",
            "run",
            f"wrdata {name}.txt {probes}",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def staircase(self, name, instances, includes=(), strict=True):
        """Run one deck and return each instance's threshold in volts.

        With strict off, an instance whose staircase missed its threshold gives NaN.
        """
        # Lead in with a few zero decisions so the first counted cycle has a settled history
        padded = [(subckt, code, np.concatenate([np.full(WARMUP, levels[0] - 0.05), levels]))
                  for subckt, code, levels in instances]
        cycles = len(padded[0][2])
        text = self.deck(name, padded, cycles, includes or [self.netlist])
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        started = time.process_time()
        clock = os.times()
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                              capture_output=True, text=True)
        after = os.times()
        self.cpu += (after.children_user - clock.children_user
                     + after.children_system - clock.children_system)
        self.cpu += time.process_time() - started
        self.runs += 1
        output = proc.stdout + proc.stderr
        (self.folder / f"{name}.log").write_text(output)
        bad = [line for line in output.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower()]
        data = self.folder / f"{name}.txt"
        if proc.returncode != 0 or bad or not data.exists():
            raise RuntimeError(f"{name} failed: {bad[:3] or proc.returncode}")
        table = np.loadtxt(data, ndmin=2)
        data.unlink()
        thresholds = []
        for index, (_, _, levels) in enumerate(instances):
            times, wave = table[:, 2 * index], table[:, 2 * index + 1]
            bits = decisions_from_wave(times, wave, self.vdd, cycles)[WARMUP:]
            try:
                thresholds.append(crossing(levels, bits))
            except ValueError:
                if strict or len(set(bits)) > 1:
                    raise
                thresholds.append(float("nan"))
        return thresholds

    def measure(self, name, jobs, guess, span, cycles, includes=()):
        """Find thresholds with a coarse staircase then a fine one around it."""
        coarse = [(subckt, code, np.linspace(g - span, g + span, cycles))
                  for (subckt, code), g in zip(jobs, guess)]
        first = self.staircase(f"{name}_coarse", coarse, includes)
        width = 2 * span / (cycles - 1)
        return self.refine(f"{name}_fine", jobs, first, width, cycles, includes)

    def refine(self, name, jobs, guess, span, cycles, includes=()):
        """Find thresholds with one staircase of the given half span around each guess.

        Any threshold outside its staircase is found again with a coarse search
        ten times as wide.
        """
        stairs = [(subckt, code, np.linspace(g - span, g + span, cycles))
                  for (subckt, code), g in zip(jobs, guess)]
        found = self.staircase(name, stairs, includes, strict=False)
        missed = [index for index, value in enumerate(found) if np.isnan(value)]
        if missed:
            log(f"{name}: {len(missed)} thresholds outside the staircase, searching wider")
            again = self.measure(f"{name}_wide", [jobs[i] for i in missed],
                                 [guess[i] for i in missed], 10 * span, cycles, includes)
            for index, value in zip(missed, again):
                found[index] = value
        return found


def measure_lsb(header_path, netlist_path, folder, vdd):
    """Return the threshold step in volts from the thresholds at codes +48 and -48."""
    runner = Runner(vdd, header_path, netlist_path, folder)
    run_deck.spiceinit(runner.folder)
    guess = 48 * nominal_lsb(vdd)
    high, low = runner.measure("lsb", [("slicer", 48), ("slicer", -48)], [guess, -guess], 0.02, 11)
    step = (high - low) / 96
    if not step > 0:
        raise RuntimeError(f"threshold step {step} V is not positive")
    return step


def corner_inputs(args):
    """Return corner, supply, header, netlist and run folder from signoff or the command line."""
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if corner not in run_deck.CORNERS:
        raise ValueError(f"unknown corner {corner}")
    vdd = float(os.environ.get("SIGNOFF_VDD", run_deck.CORNERS[corner]["vdd"]))
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "slicer_bench" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if header is None:
        header = folder / "header.spice"
        header.write_text(run_deck.corner_header(corner))
    netlist = os.environ.get("SIGNOFF_NETLIST", ROOT / "spice" / "slicer.sp")
    run_deck.spiceinit(folder)
    return corner, vdd, pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), folder


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(run_deck.CORNERS))
    args = parser.parse_args()
    corner, vdd, header, netlist, folder = corner_inputs(args)
    runner = Runner(vdd, header, netlist, folder)
    step = nominal_lsb(vdd)

    # Write one mismatched copy of the slicer per seed
    text = slicer_subckt(netlist.read_text())
    copies = []
    for seed in SEEDS:
        path = folder / f"slicer_s{seed}.sp"
        path.write_text(mismatched_netlist(text, seed))
        copies.append(path)

    # Measure the untrimmed offset at code 0
    log(f"{corner}: offsets of {len(copies)} seeds at code 0")
    jobs = [(f"slicer_s{seed}", 0) for seed in SEEDS]
    offsets = runner.measure("offset", jobs, [0.0] * len(jobs), 0.1, 11, copies)
    log(f"{corner}: offsets in mV " + " ".join(f"{v * 1e3:.1f}" for v in offsets))

    # Trim each seed and measure what is left
    codes = [pick_trim(offset, step) for offset in offsets]
    log(f"{corner}: residuals at trim codes {codes}")
    jobs = [(f"slicer_s{seed}", code) for seed, code in zip(SEEDS, codes)]
    residuals = runner.refine("trimmed", jobs, [0.0] * len(jobs), 0.005, 21, copies)
    log(f"{corner}: residuals in mV " + " ".join(f"{v * 1e3:.2f}" for v in residuals))

    # Measure the nominal threshold at both ends and at every carry pair
    codes = sorted({code for pair in STEP_PAIRS for code in pair})
    log(f"{corner}: nominal thresholds at {len(codes)} codes")
    jobs = [("slicer", code) for code in codes]
    values = runner.refine("nominal", jobs, [code * step for code in codes], 0.002, 17)
    nominal = dict(zip(codes, values))
    pairs = {pair: (nominal[pair[0]], nominal[pair[1]]) for pair in STEP_PAIRS}
    for (low, high), (t_low, t_high) in sorted(pairs.items()):
        log(f"{corner}: codes {low:4d} {high:4d}  {t_low * 1e3:8.2f} {t_high * 1e3:8.2f} mV")

    figures = {
        "offset_trimmed_mv": worst_abs(residuals) * 1e3,
        "mismatch_seeds": len(residuals),
        "threshold_range_mv": min(-nominal[CODE_MIN], nominal[CODE_MAX]) * 1e3,
        "threshold_step_mv": largest_step(pairs) * 1e3,
    }
    log(f"{corner}: {runner.runs} ngspice runs, {runner.cpu:.0f} s CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        log(f"slicer bench failed: {error}")
        sys.exit(1)
