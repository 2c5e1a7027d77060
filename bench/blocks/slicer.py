"""Slicer staircases and decks."""
import concurrent.futures
import pathlib
import re

import numpy as np

from bench import ngspice

PERIOD = 125e-12
START = 100e-12
WARMUP = 4
CODE_MIN, CODE_MAX = -256, 255
SIGMA_VT = 0.010
DECK_SIZE = 1

# Ladder level at code 0 and threshold step, as fractions of the supply
LADDER_RATIO = 807 / 1121
STEP_RATIO = 2 / 1121

# Summer input level, the CTLE output, as a fraction of the supply
INPUT_CM_RATIO = 0.68
# Largest distance between the summer output and the ladder level
LEVEL_LIMIT = 0.010
# First-tap code of the even/odd run, about 60 mV
H1_CODE = 48
# Differential input of the path gain, applied with either sign
GAIN_STEP = 0.01
# Tap and input states of the path sweep, and the sweep's points from one state to the next
PATH_STATES = ("high", "d2_low", "d3_low", "plus", "minus")
PATH_POINTS = 10

# Slicer staircases: cycles in each, half span (V) of the coarse one and of the fine one that follows it
STAIR_CYCLES = 11
COARSE_SPAN = 0.02
FINE_SPAN = 2 * COARSE_SPAN / (STAIR_CYCLES - 1)

# Successive approximation: the update window after each decision, as fractions of a period after
# the clock edge, and the hold capacitor of the level
SAR_WINDOW = (0.7, 0.8)
SAR_EDGE = 2e-12
SAR_HOLD = 1e-12

# Mismatch streams of the odd slicers and of both summers. The even path's
# slicer of a seed is the offset set's own copy of that seed.
STREAMS = {("slicer", "o"): 1, ("dfe_summer", "e"): 2, ("dfe_summer", "o"): 3}


def log(message):
    ngspice.log(message)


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


def bracket(levels, decisions, overlap=0.0):
    """Return the highest level that gave a zero and the lowest that gave a one.

    Either is infinite when no decision of that kind was made. A zero above a
    one by more than overlap (V) means the slicer chattered or the levels were
    misread, which raises.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if levels.size != decisions.size or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("levels and decisions are garbled")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise ValueError("decisions are not binary")
    low = float(levels[decisions == 0].max()) if np.any(decisions == 0) else float("-inf")
    high = float(levels[decisions == 1].min()) if np.any(decisions == 1) else float("inf")
    if low - high > overlap or (low == high and not overlap):
        raise ValueError(f"a zero at {low * 1e3:.3f} mV lies above a one at {high * 1e3:.3f} mV")
    return low, high


def nominal_lsb(vdd):
    """Return the threshold step the ladders give at this supply."""
    return STEP_RATIO * vdd


def subckt(text, name):
    """Return one subckt alone from a netlist that may hold other blocks."""
    match = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends\b[^\n]*", text, re.I | re.M | re.S)
    if match is None:
        raise ValueError(f"no {name} subckt in the netlist")
    return match.group(0) + "\n"


def mismatched_netlist(text, seed, sigma=SIGMA_VT, name="slicer", suffix=None, stream=None):
    """Rename a subckt and give each device its own delvtrand.

    The copy is named name_s<seed> unless a suffix is given. A stream draws the
    seed's numbers from a sequence of its own, so several copies of one seed
    differ from each other.
    """
    rng = np.random.default_rng(seed if stream is None else [seed, stream])
    new_name = f"{name}_{suffix or f's{seed}'}"
    lines = []
    for line in text.splitlines():
        body, sep, comment = line.partition(" ;")
        if re.match(rf"^\s*\.subckt\s+{name}\b", body, re.I):
            body = re.sub(rf"\b{name}\b", new_name, body, count=1)
        elif re.match(r"^\s*\.ends", body, re.I):
            body = f".ends {new_name}"
        elif re.match(r"^\s*N", body):
            body = f"{body} delvtrand={rng.normal(0.0, sigma):.6e}"
        lines.append(body)
    return "\n".join(lines) + "\n"


def offset_copies(folder, text, seeds):
    """Write each seed's mismatched slicer of the offset set, which is also its even path's slicer."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    slicer_text = subckt(text, "slicer")
    paths = []
    for seed in seeds:
        path = folder / f"slicer_s{seed}.sp"
        path.write_text(mismatched_netlist(slicer_text, seed))
        paths.append(path)
    return paths


def mismatched_copies(folder, text, seeds):
    """Write each seed's mismatched slicer for the offset set, odd slicer and even and odd summers.

    Returns the paths of the even slicers, of the odd slicers and the (even, odd)
    summer pair of every seed.
    """
    folder = pathlib.Path(folder)
    even_slicers = offset_copies(folder, text, seeds)
    slicer_text, summer_text = subckt(text, "slicer"), subckt(text, "dfe_summer")
    odd_slicers, summers = [], []
    for seed in seeds:
        path = folder / f"slicer_o{seed}.sp"
        path.write_text(mismatched_netlist(slicer_text, seed, suffix=f"o{seed}", stream=STREAMS[("slicer", "o")]))
        odd_slicers.append(path)
        pair = []
        for tag in ("e", "o"):
            path = folder / f"dfe_summer_{tag}{seed}.sp"
            path.write_text(mismatched_netlist(summer_text, seed, name="dfe_summer", suffix=f"{tag}{seed}",
                                               stream=STREAMS[("dfe_summer", tag)]))
            pair.append(path)
        summers.append(pair)
    return even_slicers, odd_slicers, summers


def instance_body(index, pins, subckt_name):
    """Input network, clock inverters, slicer and output loads of one deck instance."""
    return [
        f"Rp{index} sp{index} inp{index} {{200*rfac}}",
        f"Rn{index} sn{index} inn{index} {{200*rfac}}",
        f"Cp{index} inp{index} 0 {{20f*cfac}}",
        f"Cn{index} inn{index} 0 {{20f*cfac}}",
        f"Nckp{index} ckb{index} ck0 vdd vdd pmos_slvt l=20n nfin=4",
        f"Nckn{index} ckb{index} ck0 0 0 nmos_slvt l=20n nfin=4",
        f"Nclkp{index} clk{index} ckb{index} vdd vdd pmos_slvt l=20n nfin=8",
        f"Nclkn{index} clk{index} ckb{index} 0 0 nmos_slvt l=20n nfin=8",
        f"X{index} inp{index} inn{index} clk{index} {pins} q{index} qb{index} vdd 0 {subckt_name}",
        f"Cq{index} q{index} 0 {{(1.5f + wire_dpe)*cfac}}",
        f"Cqb{index} qb{index} 0 {{wire_dpeb*cfac}}",
    ]


def deck_tail(name, stop, probes):
    """Solver options, transient and output of a slicer deck."""
    return [
        "",
        ".option method=gear maxstep=2p",

        # Solve the starting point by source stepping, because gmin stepping left
        # the bit 8 driver of one slicer alone in a deck at ss on a false state
        # (its output low with its input at 0 V), which held the threshold at -290 mV
        ".options noopiter gminsteps=0",
        f".tran 2p {stop:.4e}",
        ".control",
        "run",
        f"wrdata {name}.txt {probes}",
        ".endc",
        ".end",
    ]


def run_with_fallback(deck, folder):
    """Run one (name, text) deck, and rerun a staircase with a 1 ps step if it stops on its time step.

    At ff a staircase with the 2 ps step stopped on "timestep too small" at
    the first clock edge, though the slicer itself was sound.
    """
    try:
        return ngspice.run(deck, folder)
    except ngspice.SpiceError as error:
        name, text = deck
        fine = text.replace("maxstep=2p", "maxstep=1p").replace("\n.tran 2p ", "\n.tran 1p ")
        if "timestep too small" not in str(error).lower() or fine == text:
            raise
        log(f"{name}: stopped on its time step, rerun with a 1 ps step")
        return ngspice.run((name, fine), folder)


class Runner:
    """Builds staircase and operating-point decks and runs them through bench/ngspice.py."""

    def __init__(self, vdd, header, includes, folder, parallel=None):
        self.header = pathlib.Path(header)
        self.includes = [pathlib.Path(path) for path in includes]
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.parallel = parallel or ngspice.parallel_runs()
        self.runs = 0

    def run(self, decks):
        """Run (name, text) decks, up to parallel at once, and count them.

        Returns the folder each deck ran in. Parallel runs take a folder each,
        because every launch rewrites the folder's .spiceinit and a second one
        can empty it while the first ngspice reads it.
        """
        slots = [self.folder if self.parallel == 1 else self.folder / f"slot{index}"
                 for index in range(min(self.parallel, len(decks)))]
        shares = [decks[index::len(slots)] for index in range(len(slots))]
        try:
            with concurrent.futures.ThreadPoolExecutor(len(slots)) as pool:
                jobs = [pool.submit(lambda share, slot: [run_with_fallback(deck, slot) for deck in share], share, slot)
                        for share, slot in zip(shares, slots)]
                for job in jobs:
                    job.result()
        finally:
            self.runs += len(decks)
        return {name: slot for share, slot in zip(shares, slots) for name, _ in share}

    def deck_head(self, title, includes):
        """Title, includes, supply and clock source of a slicer deck."""
        lines = [f"* slicer {title}", f".include {self.header}"]
        lines += [f".include {path}" for path in includes]
        return lines + [
            "",
            "* Supply and clock source",
            "Vdd vdd 0 {vdd}",
            "Vhigh high 0 {vdd}",
            f"Vck ck0 0 pulse(0 {{vdd}} {START - 7.5e-12:.4e} 15p 15p 47.5p {PERIOD:.4e})",
        ]

    def deck(self, name, instances, cycles, includes):
        """Write a staircase deck; instances are (subckt, code, levels, level) in volts."""
        lines = self.deck_head(f"staircase {name}", includes)
        for index, (subckt_name, code, levels, level) in enumerate(instances):
            pins = " ".join("high" if bit else "0" for bit in code_bits(code))
            pwl_p, pwl_n = [], []
            for cycle, value in enumerate(levels):
                edge = START + (cycle - 0.4) * PERIOD
                previous = levels[cycle - 1] if cycle else value
                for stamp, step in ((edge, previous), (edge + 5e-12, value)):
                    pwl_p.append(f"{max(stamp, 0.0):.4e} {level + step / 2:.6f}")
                    pwl_n.append(f"{max(stamp, 0.0):.4e} {level - step / 2:.6f}")
            lines += [
                "",
                f"* Instance {index}",
                f"Vp{index} sp{index} 0 pwl({' '.join(pwl_p)})",
                f"Vn{index} sn{index} 0 pwl({' '.join(pwl_n)})",
            ]
            lines += instance_body(index, pins, subckt_name)
        stop = START + cycles * PERIOD
        probes = " ".join(f"v(q{index})" for index in range(len(instances)))
        return "\n".join(lines + deck_tail(name, stop, probes)) + "\n"

    def staircase(self, name, instances, includes=(), strict=True):
        """Run staircases and return each instance's threshold in volts.

        instances are (subckt, code, levels, level), run in decks of DECK_SIZE at
        most. With strict off, an instance whose staircase missed its threshold
        gives +inf when the threshold lies above the staircase and -inf below.
        """
        # Lead in with zero decisions for three ladder time constants, so the first
        # counted cycle sees the ladders settled under their own kickback
        padded = [(subckt_name, code, np.concatenate([np.full(WARMUP, levels[0] - 0.05), levels]), level)
                  for subckt_name, code, levels, level in instances]
        cycles = len(padded[0][2])
        # Give every instance a deck of its own, because each decision adds fine time
        # steps to the whole deck. At tt a staircase cycle alone costs about a quarter
        # less CPU than one shared by five instances.
        parts = -(-len(padded) // DECK_SIZE)
        groups = [list(range(len(padded)))[part::parts] for part in range(parts)]
        decks = []
        for part, members in enumerate(groups):
            deck_name = f"{name}_{part}"
            decks.append((f"{deck_name}.sp", self.deck(deck_name, [padded[i] for i in members], cycles,
                                                        includes or self.includes)))
        where = self.run(decks)
        thresholds = [None] * len(instances)
        for part, members in enumerate(groups):
            path = where[f"{name}_{part}.sp"] / f"{name}_{part}.txt"
            table = ngspice.read(path, [f"v(q{index})" for index in range(len(members))])
            path.unlink()
            for index, member in enumerate(members):
                bits = decisions_from_wave(table["time"], table[f"v(q{index})"], self.vdd, cycles)[WARMUP:]
                try:
                    thresholds[member] = crossing(instances[member][2], bits)
                except ValueError:
                    if strict or len(set(bits)) > 1:
                        raise
                    thresholds[member] = float("-inf") if bits[0] else float("inf")
        return thresholds

    def measure(self, name, jobs, guess, span, cycles, includes=(), rounds=2):
        """Find thresholds with a coarse staircase, then finer ones around each result.

        jobs are (subckt, code, level). Each round spans one step of the round
        before it.
        """
        found = guess
        for round_index in range(rounds - 1):
            stairs = [(subckt_name, code, np.linspace(g - span, g + span, cycles), level)
                      for (subckt_name, code, level), g in zip(jobs, found)]
            found = self.staircase(f"{name}_round{round_index}", stairs, includes)
            span = 2 * span / (cycles - 1)
        return self.refine(f"{name}_fine", jobs, found, span, cycles, includes)

    def refine(self, name, jobs, guess, span, cycles, includes=(), shifts=0):
        """Find thresholds with one staircase of the given half span around each guess.

        A threshold outside its staircase is looked for in the next staircase
        on its side, which continues the same levels, up to shifts times. Any
        still outside is found again with a coarse search ten times as wide.
        """
        centres = list(guess)
        stairs = [(subckt_name, code, np.linspace(g - span, g + span, cycles), level)
                  for (subckt_name, code, level), g in zip(jobs, centres)]
        found = self.staircase(name, stairs, includes, strict=False)
        for shift in range(shifts):
            outside = [index for index, value in enumerate(found) if np.isinf(value)]
            if not outside:
                break
            log(f"{name}: {len(outside)} thresholds outside the staircase, searching the next one on their side")

            # Start the next staircase on the last level of this one, so no level is skipped
            for index in outside:
                centres[index] += np.sign(found[index]) * 2 * span
            stairs = [(jobs[index][0], jobs[index][1], np.linspace(centres[index] - span, centres[index] + span,
                                                                   cycles), jobs[index][2]) for index in outside]
            again = self.staircase(f"{name}_next{shift}", stairs, includes, strict=False)
            for index, value in zip(outside, again):
                found[index] = value
        missed = [index for index, value in enumerate(found) if not np.isfinite(value)]
        if missed:
            log(f"{name}: {len(missed)} thresholds outside the staircase, searching wider")
            again = self.measure(f"{name}_wide", [jobs[i] for i in missed],
                                 [guess[i] for i in missed], 10 * span, cycles, includes)
            for index, value in zip(missed, again):
                found[index] = value
        return found

    def approach_deck(self, name, instances, tests, lead, includes):
        """Write a deck that moves each input by successive approximation.

        instances are (subckt, code, centre, reach, level) in volts. Each input
        holds far below its range for the lead cycles, starts at its centre and
        after every decision moves half as far as before, down after a one and up
        after a zero, so tests decisions span the centre plus and minus reach.
        """
        lines = self.deck_head(f"approach {name}", includes)

        # Shape the moves, one window after each decision, each with half the area of the one before
        points = ["0 0"]
        for test in range(1, tests):
            begin = START + (lead + test - 1 + SAR_WINDOW[0]) * PERIOD
            end = START + (lead + test - 1 + SAR_WINDOW[1]) * PERIOD
            height = 2.0 ** -test / ((end - begin - SAR_EDGE) * 1e12)
            points += [f"{begin:.4e} 0", f"{begin + SAR_EDGE:.4e} {height:.6e}",
                       f"{end - SAR_EDGE:.4e} {height:.6e}", f"{end:.4e} 0"]
        lines.append(f"Vrate rate 0 pwl({' '.join(points)})")

        start = START + (lead - 0.4) * PERIOD
        for index, (subckt_name, code, centre, reach, level) in enumerate(instances):
            pins = " ".join("high" if bit else "0" for bit in code_bits(code))
            below = -(reach + 0.05) if lead else 0.0
            lines += [
                "",
                f"* Instance {index}",
                f"Vlead{index} lead{index} 0 pwl(0 {below:.6f} {max(start, 0.0):.4e} {below:.6f} "
                f"{max(start, 0.0) + 5e-12:.4e} 0)",

                # Tie the level to its centre through 1 Tohm, which gives the operating point
                # a path to it and leaks less than a microvolt over the run
                f"Vctr{index} ctr{index} 0 {centre:.6f}",
                f"Rctr{index} ctr{index} lvl{index} 1e12",
                f"Clvl{index} lvl{index} 0 {SAR_HOLD:.1e}",
                f"Bmove{index} 0 lvl{index} I = {-reach * SAR_HOLD * 1e12:.6e} * v(rate) * "
                f"tanh(40 * (v(q{index}) - {self.vdd / 2:.4f}))",
                f"Bp{index} sp{index} 0 V = {level:.6f} + 0.5 * (v(lvl{index}) + v(lead{index}))",
                f"Bn{index} sn{index} 0 V = {level:.6f} - 0.5 * (v(lvl{index}) + v(lead{index}))",
            ]
            lines += instance_body(index, pins, subckt_name)
        stop = START + (lead + tests) * PERIOD
        probes = " ".join(f"v(q{index}) v(inp{index}) v(inn{index})" for index in range(len(instances)))
        return "\n".join(lines + deck_tail(name, stop, probes)) + "\n"

    def approach(self, name, jobs, centres, reach, tests, includes=(), lead=WARMUP, retries=1):
        """Find thresholds by successive approximation; return them and the width of each bracket (V).

        jobs are (subckt, code, level). Every decision is read from the slicer's
        output and every level from its input nodes at the clock edge, and the
        threshold is the middle of the highest zero and the lowest one. A
        threshold outside its reach is sought again with four times the reach
        and two more decisions, up to retries times, and then raises.

        Near its threshold a slicer can give a one and then a zero a few tens
        of microvolts higher, so a zero above a one is taken as the threshold's
        own spread while it stays within the last bracket, and the width
        returned is then that spread.
        """
        cycles = lead + tests
        decks = []
        for index, ((subckt_name, code, level), centre) in enumerate(zip(jobs, centres)):
            deck_name = f"{name}_{index}"
            decks.append((f"{deck_name}.sp", self.approach_deck(deck_name, [(subckt_name, code, centre, reach, level)],
                                                                 tests, lead, includes or self.includes)))
        where = self.run(decks)
        thresholds, widths = [], []
        edges = START + np.arange(cycles) * PERIOD
        for index in range(len(jobs)):
            path = where[f"{name}_{index}.sp"] / f"{name}_{index}.txt"
            table = ngspice.read(path, ["v(q0)", "v(inp0)", "v(inn0)"])
            path.unlink()
            bits = decisions_from_wave(table["time"], table["v(q0)"], self.vdd, cycles)[lead:]
            levels = np.interp(edges, table["time"], table["v(inp0)"] - table["v(inn0)"])[lead:]
            low, high = bracket(levels, bits, 2 * reach * 2.0 ** -tests)
            thresholds.append((low + high) / 2)
            widths.append(abs(high - low))
        missed = [index for index, value in enumerate(thresholds) if not np.isfinite(value)]
        if missed:
            if not retries:
                raise ValueError(f"{name}: {len(missed)} thresholds outside a reach of {reach * 1e3:.1f} mV")
            log(f"{name}: {len(missed)} thresholds outside the reach, searching four times as far")
            again, spread = self.approach(f"{name}_wide", [jobs[i] for i in missed], [centres[i] for i in missed],
                                          4 * reach, tests + 2, includes, lead, retries - 1)
            for index, value, width in zip(missed, again, spread):
                thresholds[index], widths[index] = value, width
        return thresholds, widths

    def results(self, name, deck, names):
        """Run one deck that echoes 'name = value' lines into name.txt, and return those values."""
        for stale in self.folder.glob(f"**/{name}.txt"):
            stale.unlink()
        path = self.run([(f"{name}.sp", deck)])[f"{name}.sp"] / f"{name}.txt"
        if not path.is_file():
            raise ngspice.SpiceError(f"{name} wrote no results")
        return ngspice.measures(path.read_text(), names)


def slicer_step(corner, expected=None):
    """Threshold step (V) from the thresholds at codes +48 and -48, one ngspice at a time.

    With an expected step (V) the coarse staircase is skipped and the fine one
    starts around it, widening by itself when it misses.
    """
    return slicer_levels(corner, expected)[0]


def slicer_levels(corner, expected=None):
    """Threshold step (V) and the slicer's own offset (V), from the thresholds at codes +48 and -48."""
    runner = Runner(corner.vdd, corner.header, [corner.netlist], corner.folder / "slicer_step", parallel=1)
    level = LADDER_RATIO * corner.vdd
    code = H1_CODE
    guess = code * (nominal_lsb(corner.vdd) if expected is None else expected)
    jobs = [("slicer", code, level), ("slicer", -code, level)]
    if expected is None:
        high, low = runner.measure("lsb", jobs, [guess, -guess], COARSE_SPAN, STAIR_CYCLES)
    else:
        high, low = runner.refine("lsb", jobs, [guess, -guess], FINE_SPAN, STAIR_CYCLES)
    step = (high - low) / (2 * code)
    if not step > 0:
        raise ngspice.SpiceError(f"threshold step {step} V is not positive")
    return step, (high + low) / 2


def summer_levels(runner):
    """Output level of the real summer on the real rx_bias, with taps off and at full scale.

    A slicer at code 0 beside it gives the ladder level that the summer must
    hold, and a level further than LEVEL_LIMIT from it fails the bench.
    """
    name = "levels"
    results = f"{name}.txt"
    deck = "\n".join([
        "* summer output level",
        f".include {runner.header}",
        *[f".include {path}" for path in runner.includes],
        "Vdd vdd 0 {vdd}",
        "Vhigh high 0 {vdd}",
        "Iref vdd iref 20u",
        "Xbias iref vbn_ctle vbn_sum vbn_tap vdd 0 rx_bias",
        f"Vcm cm 0 {{{INPUT_CM_RATIO}*vdd}}",
        "Rin_p cm in_p {150*rfac}",
        "Rin_n cm in_n {150*rfac}",
        "Vsign sign 0 0",
        "Vmag mag 0 0",
        "Vd d 0 {vdd}",
        "Vdb db 0 0",
        "Xsum in_p in_n out_p out_n d db d db sign mag mag mag mag mag sign mag mag mag mag mag vbn_sum vbn_tap vdd 0 dfe_summer",
        "Xladder cm cm 0 0 0 0 0 0 0 0 0 0 q qb vdd 0 slicer",
        ".control",
        "op",
        "let ladder = (v(xladder.dac_n) + v(xladder.dac_p))/2",
        "let level = (v(out_p) + v(out_n))/2",
        f'echo "ladder_level = $&ladder" >> {results}',
        f'echo "level_off = $&level" >> {results}',
        f"alter Vmag dc = {runner.vdd}",
        "op",
        "let level = (v(out_p) + v(out_n))/2",
        f'echo "level_full = $&level" >> {results}',
        f"alter Vsign dc = {runner.vdd}",
        "op",
        "let level = (v(out_p) + v(out_n))/2",
        f'echo "level_negative = $&level" >> {results}',
        ".endc",
        ".end",
        "",
    ])
    found = runner.results(name, deck, ["ladder_level", "level_off", "level_full", "level_negative"])
    for key in ("level_off", "level_full", "level_negative"):
        if abs(found[key] - found["ladder_level"]) > LEVEL_LIMIT:
            raise RuntimeError(f"summer {key} {found[key]:.4f} V is more than {LEVEL_LIMIT * 1e3:.0f} mV "
                               f"from the ladder level {found['ladder_level']:.4f} V")
    return found


def code_name(code):
    """Return a name fragment for a code, m for minus."""
    return f"m{-code}" if code < 0 else str(code)


def ladder_levels(runner, level, codes):
    """v(dac_n) - v(dac_p) of the nominal slicer at each code, one operating point a code."""
    name = "ladder"
    results = f"{name}.txt"
    lines = [
        "* ladder levels",
        f".include {runner.header}",
        *[f".include {path}" for path in runner.includes],
        "Vdd vdd 0 {vdd}",
        f"Vcm cm 0 {level:.6f}",
        *[f"Vt{bit} t{bit} 0 0" for bit in range(8, -1, -1)],
        "X1 cm cm 0 t8 t7 t6 t5 t4 t3 t2 t1 t0 q qb vdd 0 slicer",

        # Go straight to source stepping, because gmin stepping settled code 32
        # on a wrong state at ss (-254 mV) once the wire loads were in
        ".options noopiter gminsteps=0",
        ".control",
    ]
    for code in codes:
        for bit, value in zip(range(8, -1, -1), code_bits(code)):
            lines.append(f"alter Vt{bit} dc = {runner.vdd if value else 0}")
        lines += ["op", "let ladder = v(x1.dac_n) - v(x1.dac_p)",
                  f'echo "ladder_{code_name(code)} = $&ladder" >> {results}']
    lines += [".endc", ".end", ""]
    found = runner.results(name, "\n".join(lines), [f"ladder_{code_name(code)}" for code in codes])
    return {code: found[f"ladder_{code_name(code)}"] for code in codes}


def path_deck(runner, seed, even, odd):
    """DC sweep of the even and odd summers of one seed through the tap and input states.

    One swept source walks the states in PATH_STATES order, each a whole
    number of the sweep, and every point starts from the one before, so only
    the first needs a full operating point.
    """
    results = f"paths_s{seed}.txt"
    half = GAIN_STEP / 2
    lines = [
        f"* even and odd summers, seed {seed}",
        f".include {runner.header}",
        *[f".include {path}" for path in runner.includes],
        f".include {even}",
        f".include {odd}",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 20u",
        "Xbias iref vbn_ctle vbn_sum vbn_tap vdd 0 rx_bias",
        f"Vcm cm 0 {{{INPUT_CM_RATIO}*vdd}}",
        "Vstate state 0 0",

        # Walk d2 low at state 1, d3 low at 2, the input up at 3 and down at 4
        f"Bd2 d2 0 V = {runner.vdd:.4f} * min(abs(v(state) - 1), 1)",
        f"Bd2b d2b 0 V = {runner.vdd:.4f} - v(d2)",
        f"Bd3 d3 0 V = {runner.vdd:.4f} * min(abs(v(state) - 2), 1)",
        f"Bd3b d3b 0 V = {runner.vdd:.4f} - v(d3)",
        f"Bin_p src_p cm V = {half:g} * (min(max(v(state) - 2, 0), 1) - 2 * max(v(state) - 3, 0))",
        "Ein_n src_n cm cm src_p 1",
        "Rin_p src_p in_p {150*rfac}",
        "Rin_n src_n in_n {150*rfac}",
        "Vlow low 0 0",
        "Vhigh high 0 {vdd}",
    ]
    taps = "low high high high high high"

    # Start by source stepping, because the plain Newton iteration fails on
    # this deck's operating point. Tighten reltol to 1e-4, because at 1e-3 one
    # output of seed 14 at tt settled 0.1 mV from the solution found at 1e-6.
    lines.append(".options noopiter gminsteps=0 reltol=1e-4")
    for path in ("e", "o"):
        lines.append(f"X{path} in_p in_n {path}_p {path}_n d2 d2b d3 d3b {taps} {taps} vbn_sum vbn_tap vdd 0 "
                     f"dfe_summer_{path}{seed}")
    lines += [
        ".control",
        f"dc Vstate 0 {len(PATH_STATES) - 1} {1 / PATH_POINTS:g}",
        f"wrdata {results} v(e_p) v(e_n) v(o_p) v(o_n)",
        ".endc",
        ".end",
        "",
    ]
    return f"paths_s{seed}", "\n".join(lines)


def path_states(table):
    """Return each path's output difference at every state and its common mode with the taps high."""
    names = ["v(e_p)", "v(e_n)", "v(o_p)", "v(o_n)"]
    scale = next(iter(table))
    if any(name not in table for name in names):
        raise ngspice.SpiceError("the path sweep lacks an output")
    found = {}
    for state, label in enumerate(PATH_STATES):
        index = int(np.argmin(np.abs(table[scale] - state)))
        if abs(table[scale][index] - state) > 1e-6:
            raise ngspice.SpiceError(f"the path sweep has no point at state {state}")
        for path in ("e", "o"):
            found[f"{path}_{label}"] = float(table[f"v({path}_p)"][index] - table[f"v({path}_n)"][index])
            if label == "high":
                found[f"{path}_level"] = float(table[f"v({path}_p)"][index] + table[f"v({path}_n)"][index]) / 2
    return found


def path_values(found, path):
    """Return b2, b3 and gain of one path from the echoed path values."""
    return {
        "b2": (found[f"{path}_d2_low"] - found[f"{path}_high"]) / 2,
        "b3": (found[f"{path}_d3_low"] - found[f"{path}_high"]) / 2,
        "gain": (found[f"{path}_plus"] - found[f"{path}_minus"]) / (2 * GAIN_STEP),
        "level": found[f"{path}_level"],
    }
