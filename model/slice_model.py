"""Word-level model of the analog slice."""
import json
import math
import pathlib
from dataclasses import dataclass, field

import numpy as np

from model import picode

WORD_BITS = 16
SLICERS = ("pe", "ne", "po", "no", "er")

# Fields of a case file, each with its meaning. A case also carries "generated"
# (its first line, naming the script that wrote it) and "sources", which maps
# every field below to where its value came from.
CASE_FIELDS = {
    "ui_ps": "unit interval (ps)",
    "pulse": "response at the slicer input to one symbol d = +1 lasting one UI: "
             "start_ps (time of the first point after the symbol's launch), step_ps and mv",
    "clock_skew_ps": "delay from the launch grid to the PI's reference edge, so that an even "
                     "bit n is sampled at n UI + clock_skew_ps + pi_delay_ps[code]",
    "pi_delay_ps": "64 delays of clk_e after the reference edge, one for each PI code",
    "odd_edge_error_ps": "odd edge against half a period after the even edge (ps)",
    "threshold_step_mv": "slicer threshold per code of th[8:0]",
    "tap2_step_mv": "summer tap 2 per code of the magnitude t2[4:0]",
    "tap3_step_mv": "summer tap 3 per code of the magnitude t3[4:0]",
    "slicer_offset_mv": "input-referred offset of each slicer (pe, ne, po, no, er); a slicer "
                        "decides 1 when its input exceeds code x step + offset",
    "path_offset_mv": "offset of the CTLE and summer at the slicer input, gone in cal mode",
    "ladder_tau_ps": "time constant with which a threshold moves toward a new code",
    "input_noise_mv": "rms noise at the slicer input, shared by the slicers of one sample",
    "slicer_noise_mv": "rms input-referred noise of each slicer decision",
    "jitter_ps": "rms random jitter of each sampling edge",
    "prbs": "PRBS order of the data (7, 15, 23 or 31)",
    "prbs_seed": "non-zero start state of the PRBS register",
    "noise_seed": "seed of the noise and jitter generator",
    "ctle_code": "CTLE code at which the pulse was taken",
    "kappa": "timing target of the M epochs, q1 - q-1 = kappa q0",
}

PRBS_TAPS = {7: (7, 6), 15: (15, 14), 23: (23, 18), 31: (31, 28)}


def load_case(path):
    """Read a case file and check that every field is there."""
    path = pathlib.Path(path)
    case = json.loads(path.read_text())
    missing = [name for name in CASE_FIELDS if name not in case]
    if missing:
        raise ValueError(f"{path}: case lacks {', '.join(missing)}")
    if len(case["pi_delay_ps"]) != picode.CODES:
        raise ValueError(f"{path}: pi_delay_ps needs {picode.CODES} values")
    if sorted(case["slicer_offset_mv"]) != sorted(SLICERS):
        raise ValueError(f"{path}: slicer_offset_mv needs {', '.join(SLICERS)}")
    pulse = case["pulse"]
    if len(pulse["mv"]) < 8 or pulse["step_ps"] <= 0:
        raise ValueError(f"{path}: pulse is too short or its step is not positive")
    return case


class Prbs:
    """PRBS symbols of +1 and -1, made as far as they are asked for."""

    def __init__(self, order, seed):
        if order not in PRBS_TAPS:
            raise ValueError(f"PRBS{order} is not supported")
        self.mask = (1 << order) - 1
        if not 0 < seed <= self.mask:
            raise ValueError(f"PRBS{order} seed must be 1 to {self.mask}")
        self.taps = PRBS_TAPS[order]
        self.state = seed
        self.symbols = np.empty(0, dtype=np.int8)

    def extend(self, count):
        first, second = self.taps
        state = self.state
        bits = np.empty(count, dtype=np.int8)
        for n in range(count):
            new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
            bits[n] = new
            state = ((state << 1) | new) & self.mask
        self.state = state
        self.symbols = np.concatenate([self.symbols, 2 * bits - 1])

    def __getitem__(self, index):
        needed = int(np.max(index)) + 1
        if needed > len(self.symbols):
            self.extend(max(needed - len(self.symbols), 1 << 16))
        return self.symbols[index]


def pi_decode_table():
    """Map the PI control state (si, sq, w as an integer) of every code back to the code."""
    table = {}
    for code in range(picode.CODES):
        si, sq, weights = picode.pi_controls(code)
        table[(si, sq, weights_word(weights))] = code
    return table


def weights_word(weights):
    """w15..w0 as listed by picode, packed with w0 in bit 0."""
    word = 0
    for bit in weights:
        word = (word << 1) | bit
    return word


def sign_magnitude(code):
    """Signed value of a 6-bit sign-magnitude tap code."""
    magnitude = code & 0x1F
    return -magnitude if code & 0x20 else magnitude


def twos(code, width=9):
    """Signed value of a two's complement code."""
    code &= (1 << width) - 1
    return code - (1 << width) if code >> (width - 1) else code


@dataclass
class Codes:
    """Pins of the slice that the logic drives, as integers."""
    ctle: int = 0
    cal: int = 0
    t2: int = 0
    t3: int = 0
    th: dict = field(default_factory=lambda: {name: 0 for name in SLICERS})
    force_e: int = 0
    force_o: int = 0
    si: int = 0
    sq: int = 0
    w: int = 0


class SliceModel:
    """The slice from the slicer input to the demux outputs, one 16-bit word at a time."""

    def __init__(self, case):
        self.case = case
        self.ui = float(case["ui_ps"])
        pulse = case["pulse"]
        self.pulse_mv = np.asarray(pulse["mv"], dtype=float)
        self.pulse_time = pulse["start_ps"] + pulse["step_ps"] * np.arange(len(self.pulse_mv))
        self.delay = np.asarray(case["pi_delay_ps"], dtype=float)
        self.skew = float(case["clock_skew_ps"])
        self.odd_error = float(case["odd_edge_error_ps"])
        self.step = float(case["threshold_step_mv"])
        self.tap_steps = (float(case["tap2_step_mv"]), float(case["tap3_step_mv"]))
        self.offsets = np.array([case["slicer_offset_mv"][name] for name in SLICERS], dtype=float)
        self.path_offset = float(case["path_offset_mv"])
        self.tau = float(case["ladder_tau_ps"])
        self.input_noise = float(case["input_noise_mv"])
        self.slicer_noise = float(case["slicer_noise_mv"])
        self.jitter = float(case["jitter_ps"])
        self.symbols = Prbs(int(case["prbs"]), int(case["prbs_seed"]))
        self.random = np.random.default_rng(int(case["noise_seed"]))
        self.decode = pi_decode_table()

        # Find the cursors k that can reach a sample anywhere in the PI's range
        lowest = self.skew + self.delay.min() - 3 * self.ui
        highest = self.skew + self.delay.max() + 3 * self.ui
        k_first = math.floor((self.pulse_time[0] - highest) / self.ui)
        k_last = math.ceil((self.pulse_time[-1] - lowest) / self.ui)
        self.k = np.arange(k_first, k_last + 1)
        self.lead_words = max(0, k_last) // WORD_BITS + 2

        # Set the per-word hooks
        self.phase_offset_ps = 0.0
        self.gain = 1.0
        self.cut = False

        # Reset the state
        self.word_index = 0
        self.wraps = 0
        self.code = None
        self.thresholds = np.zeros(len(SLICERS))
        self.history = [1, 1, 1]
        self.bit_errors = 0
        self.bits_checked = 0
        self.last_phase = None

    @classmethod
    def from_file(cls, path):
        return cls(load_case(path))

    # Map codes to the sampling phase
    def pi_code(self, codes):
        """Code that the PI's control state samples at; an illegal state raises."""
        key = (codes.si & 1, codes.sq & 1, codes.w & 0xFFFF)
        if key not in self.decode:
            raise ValueError(f"PI controls si={key[0]} sq={key[1]} w={key[2]:04x} are no legal state")
        return self.decode[key]

    def even_phase(self, code):
        """Sampling instant of an even bit after its launch at code, hooks left out."""
        return self.skew + self.delay[code]

    def position_phase(self, position):
        """Even sampling phase at a fractional PI code, hooks left out."""
        period = 2 * self.ui
        delays = np.append(self.delay, self.delay[0] + period)
        return self.skew + float(np.interp(position % picode.CODES, np.arange(len(delays)), delays))

    def cursors(self, phase, ks=None):
        """q_k at a sampling phase (ps after the launch of bit k = 0)."""
        ks = self.k if ks is None else np.asarray(ks)
        return np.interp(ks * self.ui + phase, self.pulse_time, self.pulse_mv, left=0.0, right=0.0)

    def timing_error(self, phase, kappa):
        """q1 - q-1 - kappa q0 at a phase, zero at the M-epoch lock."""
        before, main, after = self.cursors(phase, [-1, 0, 1])
        return after - before - kappa * main

    def lock_phase(self, kappa):
        """Phase where the M-epoch detector balances, next to the pulse peak, on a falling slope."""
        peak = self.pulse_time[np.argmax(self.pulse_mv)]
        phases = np.arange(peak - self.ui, peak + self.ui, 0.05)
        error = np.array([self.timing_error(p, kappa) for p in phases])
        falling = np.nonzero((error[:-1] > 0) & (error[1:] <= 0))[0]
        if len(falling) == 0:
            raise ValueError(f"no lock point for kappa {kappa}")
        index = falling[np.argmin(np.abs(phases[falling] - peak))]
        share = error[index] / (error[index] - error[index + 1])
        return phases[index] + share * (phases[index + 1] - phases[index])

    def code_position(self, phase):
        """Fractional PI code whose even edge lands on a phase, from the delay table."""
        period = 2 * self.ui
        delays = np.append(self.delay, self.delay[0] + period)
        target = (phase - self.skew - self.delay[0]) % period + self.delay[0]
        return float(np.interp(target, delays, np.arange(len(delays)))) % picode.CODES

    # Run one word
    def _track_code(self, code):
        """Count whole turns of the PI, so a wrap slips the bit grid by two bits."""
        if self.code is not None and code != self.code:
            step = (code - self.code) % picode.CODES
            if step != 1 and step != picode.CODES - 1:
                raise ValueError(f"PI code jumped from {self.code} to {code} within one word")
            if step == 1 and code == 0:
                self.wraps += 1
            elif step == picode.CODES - 1 and code == picode.CODES - 1:
                self.wraps -= 1
        self.code = code

    def word(self, codes):
        """Data bits (bit 0 earliest) and error bits (bit k at data bit 2k) of the next word."""
        self._track_code(self.pi_code(codes))
        n = (self.word_index + self.lead_words) * WORD_BITS + np.arange(WORD_BITS)
        odd = n & 1

        # Place the sampling instants with hooks and jitter
        phase = (self.even_phase(self.code) + self.phase_offset_ps + odd * self.odd_error
                 + self.jitter * self.random.standard_normal(WORD_BITS))
        self.last_phase = self.even_phase(self.code) + self.phase_offset_ps

        # Sum the signal at the slicer input from the symbols sent
        sent = n + 2 * self.wraps
        q = np.interp(self.k[None, :] * self.ui + phase[:, None], self.pulse_time, self.pulse_mv,
                      left=0.0, right=0.0)
        main = int(self.k[np.argmax(q[0])])
        if codes.cal:
            signal = np.zeros(WORD_BITS)
        elif self.cut:
            signal = np.full(WORD_BITS, self.path_offset)
        else:
            window = self.symbols[sent[:, None] - self.k[None, :]]
            signal = self.gain * np.sum(q * window, axis=1) + self.path_offset
        signal = signal + self.input_noise * self.random.standard_normal(WORD_BITS)
        decision_noise = self.slicer_noise * self.random.standard_normal((len(SLICERS), WORD_BITS))

        # Move the thresholds toward their codes
        targets = self.step * np.array([twos(codes.th[name]) for name in SLICERS], dtype=float)
        since = np.arange(WORD_BITS) * self.ui + np.maximum(phase - self.skew, 0.0)
        settle = np.exp(-since / self.tau)
        levels = (targets[:, None] + (self.thresholds - targets)[:, None] * settle[None, :]
                  + self.offsets[:, None] - decision_noise)
        self.thresholds = targets + (self.thresholds - targets) * math.exp(-WORD_BITS * self.ui / self.tau)

        # Decide bit by bit, taps and mux fed by earlier decisions
        tap2 = sign_magnitude(codes.t2) * self.tap_steps[0]
        tap3 = sign_magnitude(codes.t3) * self.tap_steps[1]
        history = self.history
        signal = signal.tolist()
        levels = levels.tolist()
        data = 0
        errors = 0
        for i in range(WORD_BITS):
            level = signal[i] - tap2 * history[-2] - tap3 * history[-3]
            if i & 1:
                plus, minus, force = levels[2][i], levels[3][i], codes.force_o
            else:
                plus, minus, force = levels[0][i], levels[1][i], codes.force_e
                if level > levels[4][i]:
                    errors |= 1 << (i >> 1)
            if force & 2:
                bit = level > plus
            elif force & 1:
                bit = level > minus
            else:
                bit = level > (plus if history[-1] > 0 else minus)
            history = [history[-2], history[-1], 1 if bit else -1]
            data |= int(bit) << i
        self.history = history

        # Count bit errors against the symbols sent, for the bench's record
        if not codes.cal and not codes.force_e and not codes.force_o and not self.cut:
            expected = self.symbols[sent - main] > 0
            received = (data >> np.arange(WORD_BITS)) & 1
            self.bit_errors += int(np.sum(received != expected))
            self.bits_checked += WORD_BITS
        self.word_index += 1
        return data, errors
