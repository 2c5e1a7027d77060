"""Logic bench cases around the slice model."""
import json
import math
import os
import pathlib
import random
import sys
from collections import deque

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.logic.offsets import centre_misses, delta_target, worst_side  # noqa: E402
from model.slice_model import Codes, SliceModel, load_case, twos  # noqa: E402

STATES = ("IDLE", "TRIM", "ADAPT", "LOCK", "TRACK", "FAIL")
IDLE, TRIM, ADAPT, LOCK, TRACK, FAIL = range(6)
SLICERS = ("pe", "ne", "po", "no", "er")

# Bits of the freeze and override registers
LOOPS = {"trim": 0, "dlev": 1, "delta": 2, "b1": 3, "b2": 4, "b3": 5, "cdr": 6}

# Flat vectors of tb_top.sv, most significant field first
CODE_FIELDS = (("cal", 1), ("ctle", 5), ("t2", 6), ("t3", 6), ("th_pe", 9), ("th_ne", 9), ("th_po", 9),
               ("th_no", 9), ("th_er", 9), ("force_e", 2), ("force_o", 2), ("si", 1), ("sq", 1), ("w", 16))
PROBE_FIELDS = (("state", 3), ("fail_step", 3), ("fail_slicer", 3), ("lock", 1), ("los", 1),
                ("pattern_missing", 1), ("dlev_low", 1), ("epoch", 3), ("dlev", 8), ("delta", 8), ("b1", 8),
                ("b2", 6), ("b3", 6), ("pi_code", 6), ("cdr_code", 6), ("trim_pe", 8), ("trim_ne", 8),
                ("trim_po", 8), ("trim_no", 8), ("trim_er", 8))
SIGNED_PROBES = {"delta": 8, "b1": 8, "b2": 6, "b3": 6, "trim_pe": 8, "trim_ne": 8, "trim_po": 8,
                 "trim_no": 8, "trim_er": 8}

# Register map: address, writable bits, value after reset
REGISTERS = {
    "ctrl": (0x00, 0x0001, 0x0001),
    "ctle": (0x01, 0x001F, 16),
    "idle_timeout": (0x02, 0xFFFF, 16),
    "trim_timeout": (0x03, 0xFFFF, 2048),
    "adapt_timeout": (0x04, 0xFFFF, 8192),
    "lock_timeout": (0x05, 0xFFFF, 4096),
    "los_timeout": (0x06, 0xFFFF, 1024),
    "fail_timeout": (0x07, 0xFFFF, 0),
    "epoch": (0x08, 0x00FF, 32),
    "scan": (0x09, 0x00FF, 128),
    "settle": (0x0A, 0xFFFF, 0x3680),
    "wait": (0x0B, 0x7FFF, 0x4224),
    "step": (0x0C, 0xFFFF, 0x2121),
    "gear": (0x0D, 0x0FFF, 0x0431),
    "cdr": (0x0E, 0x00FF, 0x00EF),
    "kappa": (0x0F, 0x007F, 0),
    "phase_offset": (0x10, 0x003F, 0),
    "dlev": (0x11, 0xFFFF, 0x1840),
    "los": (0x12, 0xFFFF, 0x2000),
    "trim_limit": (0x13, 0x007F, 63),
    "freeze": (0x14, 0x007F, 0),
    "override": (0x15, 0x007F, 0),
    "override_pe": (0x16, 0x00FF, 0),
    "override_ne": (0x17, 0x00FF, 0),
    "override_po": (0x18, 0x00FF, 0),
    "override_no": (0x19, 0x00FF, 0),
    "override_er": (0x1A, 0x00FF, 0),
    "override_dlev": (0x1B, 0x00FF, 0),
    "override_delta": (0x1C, 0x00FF, 0),
    "override_b1": (0x1D, 0x00FF, 0),
    "override_b2": (0x1E, 0x003F, 0),
    "override_b3": (0x1F, 0x003F, 0),
    "override_pi": (0x20, 0x003F, 0),
}
READ_ONLY = {
    "status": 0x30, "code_pe": 0x31, "code_ne": 0x32, "code_po": 0x33, "code_no": 0x34, "code_er": 0x35,
    "code_dlev": 0x36, "code_delta": 0x37, "code_b1": 0x38, "code_b2": 0x39, "code_b3": 0x3A, "code_pi": 0x3B,
    "th_pe": 0x3C, "th_ne": 0x3D, "th_po": 0x3E, "th_no": 0x3F, "th_er": 0x40, "taps": 0x41,
    "dlev_lock": 0x42, "integral": 0x43, "info": 0x44,
}
KAPPA_LSB = 1 / 32
TRAIN_LIMIT = 30000
SETTLE_WORDS = 3000
OTHER_KAPPA_STEP = 0.125
WINDOW_WORDS = 2000
DELTA_TOLERANCE = 1.0


class CaseFailure(Exception):
    pass


def unpack(value, fields):
    result = {}
    for name, width in reversed(fields):
        result[name] = value & ((1 << width) - 1)
        value >>= width
    return result


def say(text):
    print(text, flush=True)


def circular(code, reference):
    """Signed distance of a PI code from a reference, -32 .. 31."""
    return (code - reference + 32) % 64 - 32


class Link:
    """The model and rx_top closed around each other, one word a clk1g edge."""

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.word = 0
        self.manual = deque()
        self.trace = []
        self.latest = None
        self.codes = None
        self.controls = None
        self.pins_code = 0
        self.control_faults = []
        self.model_faults = []
        self.steps = []
        self.resetting = False

    def read(self):
        codes = unpack(self.dut.codes.value.to_unsigned(), CODE_FIELDS)
        probes = unpack(self.dut.probes.value.to_unsigned(), PROBE_FIELDS)
        for name, width in SIGNED_PROBES.items():
            probes[name] = twos(probes[name], width)
        return codes, probes

    async def run(self):
        while True:
            await RisingEdge(self.dut.clk1g)
            try:
                codes, probes = self.read()
            except ValueError:
                self.model_faults.append((self.word, "unknown value at the slice pins"))
                self.dut.word_in.value = 0
                self.word += 1
                continue

            # Every clock edge moves at most one PI control, reset aside
            controls = (codes["si"], codes["sq"], codes["w"])
            if self.resetting:
                self.model.code = None
            elif self.controls is not None:
                moved = (bin(controls[2] ^ self.controls[2]).count("1") + (controls[0] ^ self.controls[0])
                         + (controls[1] ^ self.controls[1]))
                if moved > 1:
                    self.control_faults.append((self.word, self.controls, controls))
            self.controls = controls

            pins = Codes(ctle=codes["ctle"], cal=codes["cal"], t2=codes["t2"], t3=codes["t3"],
                         th={name: codes[f"th_{name}"] for name in SLICERS},
                         force_e=codes["force_e"], force_o=codes["force_o"],
                         si=codes["si"], sq=codes["sq"], w=codes["w"])
            try:
                data, errors = self.model.word(pins)
                pins_code = self.model.code
            except ValueError as problem:
                self.model_faults.append((self.word, str(problem)))
                data, errors, pins_code = 0, 0, self.pins_code
            if pins_code != self.pins_code:
                self.steps.append(self.word)
            self.pins_code = pins_code

            # Words that the bench writes itself take the model's place
            if self.manual:
                data, errors = self.manual.popleft()
            self.dut.word_in.value = (errors << 16) | data

            probes["pins_code"] = pins_code
            probes["phase"] = self.model.last_phase
            probes["word"] = self.word
            self.latest = probes
            self.codes = codes
            self.trace.append((self.word, probes["state"], probes["los"], probes["dlev"], probes["delta"],
                               probes["b1"], probes["b2"], probes["b3"], pins_code, probes["cdr_code"],
                               self.model.last_phase, probes["fail_step"], probes["fail_slicer"]))
            self.word += 1


class Bench:
    def __init__(self, dut, case_path):
        self.dut = dut
        self.case_path = case_path
        self.main_case = load_case(case_path)
        if "LOGIC_SEED" in os.environ:
            self.main_case["noise_seed"] = int(os.environ["LOGIC_SEED"])
            self.main_case["prbs_seed"] = int(os.environ["LOGIC_SEED"]) * 7919
        self.link = Link(dut, SliceModel(self.main_case))
        self.figures = {}

    # Write and read registers
    async def write(self, name, value):
        address = REGISTERS[name][0] if name in REGISTERS else name
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value & 0xFFFF
        self.dut.reg_we.value = 1
        await RisingEdge(self.dut.clk1g)
        self.dut.reg_we.value = 0

    async def read(self, name):
        if isinstance(name, int):
            address = name
        else:
            address = REGISTERS[name][0] if name in REGISTERS else READ_ONLY[name]
        self.dut.reg_addr.value = address
        await RisingEdge(self.dut.clk1g)
        await RisingEdge(self.dut.clk1g)
        return self.dut.reg_rdata.value.to_unsigned()

    async def set_bits(self, name, bits, on):
        value = await self.read(name)
        value = (value | bits) if on else (value & ~bits)
        await self.write(name, value)

    async def words(self, count):
        await ClockCycles(self.dut.clk1g, count)

    async def until(self, condition, limit):
        """Words until condition(latest probes) holds, or None after limit words."""
        for count in range(limit):
            await RisingEdge(self.dut.clk1g)
            if self.link.latest is not None and condition(self.link.latest):
                return count
        return None

    def state(self):
        return self.link.latest["state"]

    async def reset(self):
        self.link.resetting = True
        self.dut.rst_n.value = 0
        await self.words(3)
        self.dut.rst_n.value = 1
        await self.words(3)
        self.link.resetting = False

    async def ensure_track(self):
        """Train on the main case with its kappa unless it is tracking already."""
        if self.state() != TRACK or self.link.model.case is not self.main_case:
            self.use_model(SliceModel(self.main_case))
            await self.train(self.main_case["kappa"], f"kappa {self.main_case['kappa']}")
            await self.words(SETTLE_WORDS)

    def use_model(self, model):
        self.link.model = model
        self.link.pins_code = model.pi_code(Codes(si=self.link.controls[0], sq=self.link.controls[1],
                                                  w=self.link.controls[2])) if self.link.controls else 0

    # Train the loops
    async def train(self, kappa, label, limit=TRAIN_LIMIT):
        """Restart from IDLE and wait for TRACK, returning the states passed."""
        await self.write("kappa", round(kappa / KAPPA_LSB) & 0x7F)
        await self.write("ctle", self.link.model.case["ctle_code"])
        await self.write("ctrl", 0x3)
        await self.words(2)
        first = len(self.link.trace)
        taken = await self.until(lambda p: p["state"] in (TRACK, FAIL), limit)
        states = []
        for record in self.link.trace[first:]:
            if not states or states[-1] != record[1]:
                states.append(record[1])
        path = " ".join(STATES[s] for s in states)
        if taken is None or self.state() != TRACK:
            raise CaseFailure(f"{label}: no TRACK within {limit} words ({path})")
        say(f"  {label}: TRACK after {taken} words ({path})")
        return states, taken

    def window(self, count):
        return self.link.trace[-count:]

    def lock_point(self, kappa):
        model = self.link.model
        return model.code_position(model.lock_phase(kappa))

    def main_phase(self, phase):
        """The same sampling phase, moved by whole UIs onto the pulse's main cursor."""
        model = self.link.model
        return max((phase - m * model.ui for m in range(-2, 3)), key=lambda p: model.cursors(p, [0])[0])

    def lock_miss(self, code, kappa):
        """PI codes from the lock point, which repeats every UI (32 codes)."""
        return (code - self.lock_point(kappa) + 16) % 32 - 16

    def expected_taps(self, phase):
        """Postcursors at a phase in the codes of dLev, b1, b2 and b3."""
        model = self.link.model
        q0, q1, q2, q3 = model.cursors(self.main_phase(phase), [0, 1, 2, 3])
        return {"dlev": q0 / model.step, "b1": q1 / model.step, "b2": q2 / model.tap_steps[0],
                "b3": q3 / model.tap_steps[1]}

    def mean_codes(self, records):
        names = ("dlev", "delta", "b1", "b2", "b3")
        means = {name: sum(r[3 + i] for r in records) / len(records) for i, name in enumerate(names)}
        reference = records[-1][8]
        means["pi"] = (reference + sum(circular(r[8], reference) for r in records) / len(records)) % 64
        means["phase"] = self.link.model.position_phase(means["pi"])
        return means

    def offset_figures(self, delta):
        """Mean δ against the model's path offset, from the trim codes that the logic holds."""
        case = self.link.model.case
        trims = {name: self.link.latest[f"trim_{name}"] for name in SLICERS}
        target = delta_target(case, trims)
        side, miss = worst_side(centre_misses(case, trims, delta))
        say(f"  delta {delta:+.2f} codes against {target:+.2f} from the model (path offset "
            f"{case['path_offset_mv']:+.2f} mV, error slicer {case['slicer_offset_mv']['er']:+.2f} mV trimmed "
            f"by {trims['er']} codes of {case['threshold_step_mv']} mV); data thresholds centred "
            f"{miss:+.2f} mV from the path offset on the {side} side")
        return {"delta": delta, "target": target, "centre_side": side, "centre_miss_mv": miss}

    def check_taps(self, means, tolerance=2.0):
        expected = self.expected_taps(means["phase"])
        misses = []
        for name in ("b1", "b2", "b3"):
            if abs(means[name] - expected[name]) > tolerance:
                misses.append(f"{name} {means[name]:.1f} against {expected[name]:.1f}")
        return expected, misses

    # Run the cases
    async def reset_test(self):
        """Power-up with reset asserted, release, then count unknown output bits."""
        await self.words(6)
        self.dut.rst_n.value = 1
        await self.words(40)
        unknown = 0
        for name in rx_top_outputs():
            value = getattr(self.dut.u_top, name).value
            unknown += sum(1 for bit in str(value) if bit.lower() in "xz")
        say(f"reset test: {unknown} output bits unknown after reset")
        return unknown

    async def case_training(self):
        kappa = self.main_case["kappa"]
        states, taken = await self.train(kappa, f"kappa {kappa}")
        order = [s for s in states if s != IDLE]
        if order[:4] != [TRIM, ADAPT, LOCK, TRACK]:
            raise CaseFailure("states out of order: " + " ".join(STATES[s] for s in states))
        errors_before = self.link.model.bit_errors
        checked_before = self.link.model.bits_checked
        await self.words(SETTLE_WORDS + WINDOW_WORDS)
        means = self.mean_codes(self.window(WINDOW_WORDS))
        expected, misses = self.check_taps(means)
        lock = self.lock_point(kappa)
        pi_miss = self.lock_miss(means["pi"], kappa)
        errors = self.link.model.bit_errors - errors_before
        checked = self.link.model.bits_checked - checked_before
        say(f"  taps b1 {means['b1']:.1f}, b2 {means['b2']:.1f}, b3 {means['b3']:.1f} codes against "
            f"postcursors {expected['b1']:.1f}, {expected['b2']:.1f}, {expected['b3']:.1f}; "
            f"dLev {means['dlev']:.1f} against q0 {expected['dlev']:.1f}")
        say(f"  PI code {means['pi']:.1f} against the model's lock {lock:.1f} for kappa {kappa}; "
            f"{errors} bit errors in {checked} bits")
        offset = self.offset_figures(means["delta"])
        self.figures["delta_codes"] = round(offset["delta"], 2)
        self.figures["delta_model_codes"] = round(offset["target"], 2)
        if abs(pi_miss) > 2:
            misses.append(f"PI code {abs(pi_miss):.1f} codes from the lock point")
        if abs(offset["delta"] - offset["target"]) > DELTA_TOLERANCE:
            misses.append(f"delta {offset['delta']:.2f} codes against {offset['target']:.2f}")
        if errors:
            misses.append(f"{errors} bit errors")
        if misses:
            raise CaseFailure("; ".join(misses))

    async def case_steady(self):
        await self.ensure_track()
        await self.words(200)
        first = len(self.link.trace)
        steps_before = len(self.link.steps)
        await self.words(4000)
        codes = [r[8] for r in self.link.trace[first:]]
        offsets = [circular(c, codes[0]) for c in codes]
        peak_to_peak = max(offsets) - min(offsets)
        steps = [s for s in self.link.steps[steps_before:] if s >= first]
        spacing = min((b - a for a, b in zip(steps, steps[1:])), default=None)

        latency = await self.measure_latency()
        declared = (await self.read("info")) & 0xF
        self.figures["cdr_latency_words"] = latency
        self.figures["pi_code_p2p"] = peak_to_peak
        say(f"  D = {latency} words measured ({declared} in the RTL); PI code peak to peak {peak_to_peak} "
            f"codes over 4000 words; {len(steps)} steps, closest {spacing} words apart")
        misses = []
        if latency != declared:
            misses.append(f"measured latency {latency} differs from the RTL's {declared}")
        if peak_to_peak > 3:
            misses.append(f"peak to peak {peak_to_peak} codes")
        if spacing is not None and spacing < latency + 1:
            misses.append(f"steps {spacing} words apart")
        if misses:
            raise CaseFailure("; ".join(misses))

    async def measure_latency(self):
        """Words from the clk2g edge that samples a lone timing vote to the PI pins."""
        saved = {name: await self.read(name) for name in ("freeze", "cdr")}
        await self.write("freeze", saved["freeze"] | 0x3E)
        await self.write("cdr", 0x0001)
        stream = NeutralStream(seed=11)
        latencies = {0: [], 1: []}
        direction = 1
        attempts = 0
        while min(len(v) for v in latencies.values()) < 3 and attempts < 200:
            attempts += 1
            half = attempts & 1
            for _ in range(12):
                self.link.manual.append(stream.word())
            await self.until(lambda p: not self.link.manual, 40)
            injected_word = self.link.word
            self.link.manual.append(stream.word(inject=direction, half=half))
            steps_before = len(self.link.steps)
            await self.words(1)
            for _ in range(10):
                self.link.manual.append(stream.word())
            await self.words(10)
            caused = [s for s in self.link.steps[steps_before:] if s > injected_word]
            if caused:
                # The pump sees a pin change one edge after it; halves are sampled
                # half a word and a whole word after the pump wrote them.
                changed_at = caused[0] - 1
                sampled_at = injected_word + (0.5 if half == 0 else 1.0)
                latencies[half].append(changed_at - sampled_at)
                direction = -direction
        await self.until(lambda p: not self.link.manual, 40)
        await self.write("cdr", saved["cdr"])
        await self.write("freeze", saved["freeze"])
        if min(len(v) for v in latencies.values()) < 1:
            raise CaseFailure("no timing vote reached the PI during the latency measurement")
        worst = max(max(v) for v in latencies.values())
        say(f"  vote latency: first half {sorted(set(latencies[0]))}, second half {sorted(set(latencies[1]))} "
            f"words")
        return math.ceil(worst)

    async def case_first_tap(self):
        await self.ensure_track()
        await self.words(1500)
        before = self.window(1000)
        reference = sorted(r[8] for r in before)[len(before) // 2]
        b1_now = self.link.latest["b1"]
        wrong = b1_now + round(20.0 / self.link.model.step)
        target = self.mean_codes(before)["b1"]
        await self.write("override_b1", wrong & 0xFF)
        await self.set_bits("override", 1 << LOOPS["b1"], True)
        await self.words(2)
        await self.set_bits("override", 1 << LOOPS["b1"], False)
        first = len(self.link.trace)
        converged = await self.until(lambda p: abs(p["b1"] - target) <= 2, 6000)
        records = self.link.trace[first:]
        excursion = max(abs(circular(r[8], reference)) for r in records)
        say(f"  b1 set from {b1_now} to {wrong} codes (20 mV); back within 2 codes of {target:.1f} after "
            f"{converged} words; PI code within {excursion} of {reference}")
        if converged is None:
            raise CaseFailure("b1 did not converge")
        if excursion > 1:
            raise CaseFailure(f"PI code moved {excursion} codes while b1 converged")

    async def case_pi_steps(self):
        await self.ensure_track()
        faults_before = len(self.link.control_faults)
        model_faults_before = len(self.link.model_faults)
        start = self.link.pins_code
        await self.write("override_pi", start)
        await self.set_bits("override", 1 << LOOPS["cdr"], True)
        first = len(self.link.trace)
        for direction in (1, -1):
            code = self.link.pins_code
            for _ in range(4):
                code = (code + direction * 20) % 64
                await self.write("override_pi", code)
                await self.until(lambda p, c=code: p["pins_code"] == c, 60)
                await self.words(3)
        await self.write("override_pi", start)
        await self.until(lambda p: p["pins_code"] == start, 60)
        await self.words(3)
        await self.set_bits("override", 1 << LOOPS["cdr"], False)

        # Check that each quadrant boundary is crossed both ways
        codes = [r[8] for r in self.link.trace[first:]]
        crossings = set()
        for a, b in zip(codes, codes[1:]):
            if a != b:
                step = (b - a) % 64
                if step not in (1, 63):
                    raise CaseFailure(f"PI code jumped from {a} to {b}")
                if step == 1 and b % 16 == 0:
                    crossings.add((a, b))
                if step == 63 and a % 16 == 0:
                    crossings.add((a, b))
        expected = {((h - 1) % 64, h) for h in range(0, 64, 16)} | {(h, (h - 1) % 64) for h in range(0, 64, 16)}
        faults = len(self.link.control_faults) - faults_before
        illegal = len(self.link.model_faults) - model_faults_before
        say(f"  {len(codes)} edges, {len(crossings)} of 8 boundary crossings, {faults} edges moving more than "
            f"one control, {illegal} illegal control states")
        if faults or illegal or crossings != expected:
            raise CaseFailure(f"{faults} multi-control edges, {illegal} illegal states, "
                              f"missing crossings {sorted(expected - crossings)}")

    async def case_cut(self):
        cut_case = load_case(ROOT / "tests" / "cases" / "lock_cut.json")
        cut_case["noise_seed"] = self.main_case["noise_seed"]
        cut_case["prbs_seed"] = self.main_case["prbs_seed"]
        model = SliceModel(cut_case)
        self.use_model(model)
        kappa = model.case["kappa"]
        await self.train(kappa, f"kappa {kappa}")
        await self.words(SETTLE_WORDS + WINDOW_WORDS)
        means = self.mean_codes(self.window(WINDOW_WORDS))
        expected, misses = self.check_taps(means)
        say(f"  at lock dLev {means['dlev'] * model.step:.1f} mV, b1 {means['b1'] * model.step:.1f}, "
            f"b2 {means['b2'] * model.tap_steps[0]:.1f}, b3 {means['b3'] * model.tap_steps[1]:.1f} mV "
            f"at PI code {means['pi']:.1f} (lock {self.lock_point(kappa):.1f})")
        if misses:
            raise CaseFailure("lock values off: " + "; ".join(misses))
        window = (await self.read("los")) >> 8

        # Cut the input briefly, then expect loss of signal, frozen loops and recovery in TRACK
        model.cut = True
        cut_word = self.link.word
        declared = await self.until(lambda p: p["los"], 4 * window + 16)
        if declared is None:
            model.cut = False
            raise CaseFailure("no loss of signal after the input was cut")
        held = self.link.latest
        frozen = {name: held[name] for name in ("delta", "b1", "b2", "b3", "cdr_code")}
        dlev_start = held["dlev"]
        first = len(self.link.trace)
        await self.words(500)
        moved = set()
        for record in self.link.trace[first:]:
            values = dict(zip(("delta", "b1", "b2", "b3", "cdr_code"), (record[4], record[5], record[6],
                                                                         record[7], record[9])))
            if not record[2]:
                moved.add("los cleared")
            moved |= {name for name in frozen if values[name] != frozen[name]}
        dlev_end = self.link.latest["dlev"]
        left_track = any(r[1] != TRACK for r in self.link.trace[first:])
        model.cut = False
        restored = self.link.word
        cleared = await self.until(lambda p: not p["los"], 8 * window + 64)
        await self.words(SETTLE_WORDS + WINDOW_WORDS)
        after = self.mean_codes(self.window(WINDOW_WORDS))
        _, late_misses = self.check_taps(after, tolerance=3.0)
        say(f"  cut at word {cut_word}: loss of signal after {declared} words (window {window}); "
            f"dLev {dlev_start * model.step:.0f} to {dlev_end * model.step:.0f} mV while cut; "
            f"changed while frozen: {', '.join(sorted(moved)) or 'nothing'}")
        say(f"  input back at word {restored}: loss of signal cleared after {cleared} words, "
            f"taps {'back' if not late_misses else 'not back: ' + '; '.join(late_misses)}")
        misses = []
        if moved:
            misses.append("moved while frozen: " + ", ".join(sorted(moved)))
        if left_track:
            misses.append("left TRACK during a cut shorter than the time-out")
        if cleared is None:
            misses.append("loss of signal did not clear")
        if late_misses:
            misses.append("taps did not return")

        # A floor above dLev declares loss of signal too
        los_register = await self.read("los")
        floor = min(self.link.latest["dlev"] + 20, 255)
        await self.write("los", (los_register & 0xFF00) | floor)
        raised = await self.until(lambda p: p["los"] and p["dlev_low"], 20)
        await self.write("los", los_register)
        lowered = await self.until(lambda p: not p["los"], 4 * window + 16)
        say(f"  floor raised to {floor} codes: loss of signal after {raised} words, cleared {lowered} words "
            f"after the floor returned")
        if raised is None or lowered is None:
            misses.append("the dLev floor did not declare or clear loss of signal")

        # Cut the input for longer, then expect ADAPT after the time-out and TRACK again
        timeout = await self.read("los_timeout")
        model.cut = True
        left = await self.until(lambda p: p["state"] == ADAPT, timeout + 4 * window + 64)
        model.cut = False
        if left is None:
            misses.append("no return to ADAPT after the loss-of-signal time-out")
        else:
            relock = await self.until(lambda p: p["state"] == TRACK, TRAIN_LIMIT)
            say(f"  long cut: ADAPT after {left} words, TRACK again {relock} words after the input returned")
            if relock is None:
                misses.append("no TRACK after the long cut")
        if misses:
            raise CaseFailure("; ".join(misses))

    async def case_kappa(self):
        """Lock at a kappa other than the case's, which moves the lock point by several codes."""
        model = SliceModel(self.main_case)
        self.use_model(model)
        kappa = model.case["kappa"] - OTHER_KAPPA_STEP
        await self.train(kappa, f"kappa {kappa}")
        await self.words(SETTLE_WORDS + WINDOW_WORDS)
        means = self.mean_codes(self.window(WINDOW_WORDS))
        lock = self.lock_point(kappa)
        usual = self.lock_point(model.case["kappa"])
        miss = self.lock_miss(means["pi"], kappa)
        say(f"  PI code {means['pi']:.1f} against the model's lock {lock:.1f} for kappa {kappa} "
            f"({usual:.1f} for the case's kappa); q1 - q-1 - kappa q0 = "
            f"{model.timing_error(self.main_phase(means['phase']), kappa):.2f} mV at the mean phase")
        if abs(miss) > 2:
            raise CaseFailure(f"PI code {miss:+.1f} codes from the lock point")
        if abs(lock - usual) < 3:
            raise CaseFailure("kappa moves the lock point too little to test")

    async def case_failing_trim(self):
        case = load_case(self.case_path)
        case["slicer_offset_mv"] = dict(case["slicer_offset_mv"], no=-110.0)
        self.use_model(SliceModel(case))
        limit = await self.read("trim_limit")
        timeout = await self.read("trim_timeout")
        await self.write("ctrl", 0x3)
        entered = await self.until(lambda p: p["state"] == TRIM, 200)
        first = len(self.link.trace)
        failed = await self.until(lambda p: p["state"] == FAIL, timeout + 200)
        in_trim = sum(1 for r in self.link.trace[first:] if r[1] == TRIM)
        latest = self.link.latest
        status = await self.read("status")
        slicer = (status >> 6) & 7
        step = (status >> 3) & 7
        say(f"  D-O slicer offset -110 mV against a trim range of {limit} codes "
            f"({limit * self.link.model.step:.0f} mV): FAIL after {in_trim} words in TRIM "
            f"(time-out {timeout}), failing step {STATES[step] if step < 6 else step}, slicer "
            f"{SLICERS[slicer] if slicer < 5 else slicer}")
        if entered is None or failed is None:
            raise CaseFailure("no FAIL")
        if latest["fail_step"] != TRIM or step != TRIM:
            raise CaseFailure(f"failing step {step}")
        if slicer != SLICERS.index("no") or latest["fail_slicer"] != slicer:
            raise CaseFailure(f"failing slicer {slicer}")
        if in_trim > timeout:
            raise CaseFailure("failed after the time-out")

    async def case_status_after_retrain(self):
        """Fail trim, restart on the nominal model and read a clear failure status in TRACK."""

        # Fail on a D-O offset beyond the trim range
        case = load_case(self.case_path)
        case["slicer_offset_mv"] = dict(case["slicer_offset_mv"], no=-110.0)
        self.use_model(SliceModel(case))
        timeout = await self.read("trim_timeout")
        await self.write("ctrl", 0x3)
        failed = await self.until(lambda p: p["state"] == FAIL, timeout + 200)
        status = await self.read("status")
        say(f"  failing trim: {'FAIL' if failed is not None else 'no FAIL'}, status {status:#06x} "
            f"(step {(status >> 3) & 7}, slicer {(status >> 6) & 7})")
        if failed is None or (status >> 3) & 7 != TRIM or (status >> 6) & 7 != SLICERS.index("no"):
            raise CaseFailure(f"the failure to start from is not there (status {status:#06x})")

        # Restart with no wait in IDLE, the shortest way back into TRIM
        idle_timeout = await self.read("idle_timeout")
        await self.write("idle_timeout", 0)
        self.use_model(SliceModel(self.main_case))
        first = len(self.link.trace)
        try:
            await self.train(self.main_case["kappa"], f"kappa {self.main_case['kappa']}")
        finally:
            await self.write("idle_timeout", idle_timeout)
        await self.words(4)
        status = await self.read("status")
        records = self.link.trace[first:]

        # Check that the failure holds through IDLE and is cleared from the first word of TRIM
        trim_start = next((i for i, r in enumerate(records) if r[1] == TRIM), None)
        if trim_start is None:
            raise CaseFailure("no TRIM in the retrain")
        idle_words = [r for r in records[:trim_start] if r[1] == IDLE]
        held = all(r[11] == TRIM and r[12] == SLICERS.index("no") for r in idle_words)
        stale = [r[0] for r in records[trim_start:] if r[11] != 0 or r[12] != 7]
        say(f"  restart: {len(idle_words)} words in IDLE with the failure "
            f"{'held' if held else 'not held'}, {len(stale)} words from TRIM on with a failure set; "
            f"in TRACK the status reads {status:#06x} (state {status & 7}, step {(status >> 3) & 7}, "
            f"slicer {(status >> 6) & 7}, lock {(status >> 9) & 1})")
        misses = []
        if not idle_words or not held:
            misses.append("the failure was not held in IDLE")
        if stale:
            misses.append(f"failure set in {len(stale)} words from TRIM on, first at word {stale[0]}")
        if status & 7 != TRACK or (status >> 9) & 1 != 1:
            misses.append(f"status shows state {status & 7}, lock {(status >> 9) & 1}")
        if (status >> 3) & 7 != 0 or (status >> 6) & 7 != 7:
            misses.append(f"status in TRACK names step {(status >> 3) & 7} and slicer {(status >> 6) & 7}")
        if misses:
            raise CaseFailure("; ".join(misses))

    async def case_registers(self):
        misses = []

        # Freeze and override each loop in TRACK
        await self.ensure_track()
        misses += await self.check_loops()

        # Write and read back every register, with the sequencer held in IDLE
        await self.write("ctrl", 0x0)
        await self.until(lambda p: p["state"] == IDLE, 10)
        for name, (address, mask, default) in REGISTERS.items():
            saved = await self.read(name)
            for pattern in (0x5555, 0xAAAA, 0xFFFF, 0x0000):
                await self.write(name, pattern)
                value = await self.read(name)
                if value != pattern & mask:
                    misses.append(f"{name} read {value:#06x} after {pattern:#06x}")
            await self.write(name, saved)
            if await self.read(name) != saved:
                misses.append(f"{name} not restored")
        for name, address in READ_ONLY.items():
            before = await self.read(name)
            await self.write(address, 0xFFFF)
            if await self.read(name) != before and name not in ("integral",):
                misses.append(f"read-only {name} changed on a write")
        status = await self.read("status")
        info = await self.read("info")
        taps = await self.read("taps")
        codes = self.link.codes
        if status & 7 != IDLE:
            misses.append("status does not show IDLE")
        if (info & 0xF) != 4 or (info >> 8) != 1:
            misses.append(f"info reads {info:#06x}")
        if taps != (codes["t3"] << 8 | codes["t2"]):
            misses.append("taps register differs from the pins")
        for name in SLICERS:
            if await self.read(f"th_{name}") != codes[f"th_{name}"]:
                misses.append(f"th_{name} register differs from its pins")
        say(f"  {len(REGISTERS)} control registers written and read back, {len(READ_ONLY)} status registers read")

        # Check the defaults after a reset
        await self.reset()
        for name, (address, mask, default) in REGISTERS.items():
            value = await self.read(name)
            if value != default:
                misses.append(f"{name} resets to {value:#06x}, not {default:#06x}")
        if misses:
            raise CaseFailure("; ".join(misses[:6]) + (f" and {len(misses) - 6} more" if len(misses) > 6 else ""))

    async def check_loops(self):
        """Each loop held by its freeze bit and forced by its override, then released."""
        model = self.link.model
        misses = []
        report = []
        loops = ("dlev", "delta", "b1", "b2", "b3")
        probe = {"dlev": "dlev", "delta": "delta", "b1": "b1", "b2": "b2", "b3": "b3", "cdr": "cdr_code"}
        widths = {"dlev": 0xFF, "delta": 0xFF, "b1": 0xFF, "b2": 0x3F, "b3": 0x3F}

        async def disturbed(name):
            """Push the model so that the loop would move, and return an undo."""
            if name == "delta":
                model.path_offset += 12.0
                return lambda: setattr(model, "path_offset", model.path_offset - 12.0)
            if name == "cdr":
                model.phase_offset_ps += 14.0
                return lambda: setattr(model, "phase_offset_ps", model.phase_offset_ps - 14.0)
            model.gain = 0.7
            return lambda: setattr(model, "gain", 1.0)

        column = {"dlev": 3, "delta": 4, "b1": 5, "b2": 6, "b3": 7, "cdr": 9}

        def code_of(name):
            return self.link.pins_code if name == "cdr" else self.link.latest[probe[name]]

        def distance(name, value, reference):
            return abs(circular(value, reference)) if name == "cdr" else abs(value - reference)

        # Take the converged codes, which every loop must come back to
        baseline = self.mean_codes(self.window(1000))
        references = {name: round(baseline[name]) for name in loops}
        references["cdr"] = round(baseline["pi"]) % 64

        def settled(p):
            return all(distance(n, code_of(n), references[n]) <= 2 for n in references)

        for name in loops + ("cdr",):
            bit = 1 << LOOPS[name]
            reference = references[name]
            await self.until(settled, 4000)

            # Freeze: the code holds while the model pushes it, and moves once released
            await self.set_bits("freeze", bit, True)
            await self.words(2)
            held = self.link.latest[probe[name]]
            undo = await disturbed(name)
            first = len(self.link.trace)
            await self.words(600)
            frozen_moves = sum(1 for r in self.link.trace[first:] if r[column[name]] != held)
            await self.set_bits("freeze", bit, False)
            released_moves = await self.until(lambda p, n=name: p[probe[n]] != held, 3000)
            undo()
            await self.until(lambda p, n=name: distance(n, code_of(n), reference) <= 2, 4000)

            # Override: the code follows the register, then the loop takes it back
            forced = (reference + 5) % 64 if name == "cdr" else reference + 5
            if name == "cdr":
                await self.write("override_pi", forced)
            else:
                await self.write(f"override_{name}", forced & widths[name])
            await self.set_bits("override", bit, True)
            await self.words(40)
            seen = code_of(name)
            await self.set_bits("override", bit, False)
            returned = await self.until(lambda p, n=name: distance(n, code_of(n), reference) <= 2, 4000)
            report.append(f"{name} {frozen_moves}/{released_moves}/{seen == forced}/{returned}")
            if frozen_moves:
                misses.append(f"{name} moved while frozen")
            if released_moves is None:
                misses.append(f"{name} did not move once released")
            if seen != forced:
                misses.append(f"{name} read {seen} under override {forced}")
            if returned is None:
                misses.append(f"{name} did not return to {reference} after the override")
        say("  loop freeze and override (moves while frozen/words to move once released/forced/words to return): "
            + ", ".join(report))

        # Trim: override codes reach the pins, and TRIM passes at once
        await self.write("override_pe", 5)
        await self.write("override_er", (-7) & 0xFF)
        await self.set_bits("override", 1, True)
        await self.write("ctrl", 0x3)
        passed = await self.until(lambda p: p["state"] == ADAPT, 200)
        pins = self.link.latest
        if passed is None or pins["trim_pe"] != 5 or pins["trim_er"] != -7:
            misses.append("trim override not obeyed")
        await self.set_bits("override", 1, False)
        await self.set_bits("freeze", 1, True)
        codes_before = {name: self.link.latest[f"trim_{name}"] for name in SLICERS}
        await self.write("ctrl", 0x3)
        passed_frozen = await self.until(lambda p: p["state"] == ADAPT, 200)
        codes_after = {name: self.link.latest[f"trim_{name}"] for name in SLICERS}
        await self.set_bits("freeze", 1, False)
        if passed_frozen is None or codes_after != codes_before:
            misses.append("trim freeze not obeyed")
        say(f"  trim override passed TRIM in {passed} words with pe {pins['trim_pe']}, er {pins['trim_er']}; "
            f"frozen trim passed in {passed_frozen} words with codes held")
        relock = await self.until(lambda p: p["state"] == TRACK, TRAIN_LIMIT)
        if relock is None:
            misses.append("no TRACK after the trim checks")
        return misses


class NeutralStream:
    """Data and error words that give the timing detector no net vote, and lone votes on demand.

    Within each half word every class (d, d-1) of the samples that epoch M would use
    comes in pairs with opposite error bits, so no half adds a vote whatever the epoch.
    """

    def __init__(self, seed):
        self.random = random.Random(seed)
        self.last = 0

    def half(self, inject=0):
        if inject:
            odd = [self.last ^ 1, self.last, self.last ^ 1, self.last]
            data = [1, odd[0], 1, odd[1], 0, odd[2], 0, odd[3]]
            errors = []
            for k in range(4):
                before = self.last if k == 0 else data[2 * k - 1]
                errors.append(before if inject > 0 else before ^ 1)
        else:
            while True:
                data = [self.random.getrandbits(1) for _ in range(8)]
                classes = {}
                for k in range(4):
                    before = self.last if k == 0 else data[2 * k - 1]
                    if data[2 * k + 1] != before:
                        classes.setdefault((data[2 * k], before), []).append(k)
                if all(len(ks) % 2 == 0 for ks in classes.values()):
                    break
            errors = [self.random.getrandbits(1) for _ in range(4)]
            for ks in classes.values():
                for first, second in zip(ks[0::2], ks[1::2]):
                    errors[second] = errors[first] ^ 1
        self.last = data[7]
        return sum(b << i for i, b in enumerate(data)), sum(b << i for i, b in enumerate(errors))

    def word(self, inject=0, half=0):
        low = self.half(inject if half == 0 else 0)
        high = self.half(inject if half == 1 else 0)
        return low[0] | (high[0] << 8), low[1] | (high[1] << 4)


def rx_top_outputs():
    """Output ports of rx_top, read from its source."""
    import re
    text = (ROOT / "rtl" / "rx_top.sv").read_text()
    header = text[text.index("module rx_top"):text.index(");")]
    return re.findall(r"output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", header)


CASES = (
    ("1 reset to TRACK", "case_training"),
    ("5 steady state", "case_steady"),
    ("4 first tap against timing", "case_first_tap"),
    ("6 PI steps", "case_pi_steps"),
    ("8 registers, freeze and override", "case_registers"),
    ("7 kappa lock", "case_kappa"),
    ("3 input cut", "case_cut"),
    ("2 failing calibration", "case_failing_trim"),
    ("9 failure status after a retrain", "case_status_after_retrain"),
)


@cocotb.test()
async def logic_bench(dut):
    scenario = os.environ.get("LOGIC_SCENARIO", "bench")
    case_path = os.environ.get("LOGIC_CASE", str(ROOT / "tests" / "cases" / "slice_tt.json"))
    results_path = pathlib.Path(os.environ["LOGIC_RESULTS"])
    bench = Bench(dut, case_path)
    output = {"scenario": scenario, "cases": [], "complete": False}

    unknown = await bench.reset_test()
    output["reset_unknown_outputs"] = unknown
    cocotb.start_soon(bench.link.run())
    await bench.words(4)

    if scenario == "train":
        kappa = float(os.environ.get("LOGIC_KAPPA", bench.link.model.case["kappa"]))
        try:
            _, taken = await bench.train(kappa, f"kappa {kappa}")
            await bench.words(600)
            output["codes"] = dict(bench.link.codes)
            output["codes"]["pi_code"] = bench.link.pins_code
            output["codes"]["kappa"] = kappa
            means = bench.mean_codes(bench.window(600))
            output["offset"] = bench.offset_figures(means["delta"])
            output["words_to_track"] = taken
            output["tracking"] = True
        except CaseFailure as problem:
            say(f"train: {problem}")
            output["tracking"] = False
        output["trace"] = bench.link.trace
    else:
        chosen = os.environ.get("LOGIC_CASES")
        chosen = set(chosen.split(",")) if chosen else None
        for title, method in CASES:
            if chosen and title.split()[0] not in chosen:
                continue
            faults_before = (len(bench.link.control_faults), len(bench.link.model_faults))
            say(f"case {title}")
            try:
                await getattr(bench, method)()
                passed, note = True, ""
            except CaseFailure as problem:
                passed, note = False, str(problem)
            except Exception as problem:  # a crash in one case must not hide the others
                passed, note = False, f"{type(problem).__name__}: {problem}"
            if (len(bench.link.control_faults), len(bench.link.model_faults)) != faults_before:
                passed = False
                note += f" {len(bench.link.control_faults) - faults_before[0]} PI edges moving more than one " \
                        f"control, {len(bench.link.model_faults) - faults_before[1]} model faults " \
                        f"({(bench.link.model_faults or [''])[-1]})"
            say(f"case {title}: {'pass' if passed else 'FAIL ' + note}")
            output["cases"].append({"name": title, "passed": passed, "note": note})
            if not passed:
                # Start the next case from a clean reset
                await bench.reset()
                bench.use_model(SliceModel(bench.main_case))
        output["figures"] = bench.figures
        output["trace"] = bench.link.trace
    output["words"] = bench.link.word
    output["complete"] = True
    results_path.write_text(json.dumps(output))
