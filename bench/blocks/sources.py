"""Bench sources and code pins."""
from model import picode

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI

# Set the bench sources
VCM = 0.46
IREF = "20u"
DRIVER_SWING = 0.8
DRIVER_EDGE = 15e-12
DRIVER_PAD = "200f"
CLOCK_EDGE = 20e-12
CLOCK_START = 50e-12

# Launch the lane's first bit
LANE_START = 0.2e-9

CTLE_BITS = 5

# Slicer instance, code prefix and clock phase, as rx_slice names them
SLICERS = [("dpe", "thpe", "e"), ("dne", "thne", "e"), ("err", "ther", "e"),
           ("dpo", "thpo", "o"), ("dno", "thno", "o")]

SLICE_PORTS = " ".join(
    ["pad_p pad_n vcm iref ck_i ck_q ck_ib ck_qb"]
    + [f"ctle{b}" for b in range(CTLE_BITS - 1, -1, -1)] + ["cal"]
    + [f"t2_{b}" for b in range(5, -1, -1)] + [f"t3_{b}" for b in range(5, -1, -1)]
    + [f"{prefix}{b}" for prefix in ["thpe", "thne", "thpo", "thno", "ther"] for b in range(8, -1, -1)]
    + ["fe1 fe0 fo1 fo0 si sq"] + [f"w{b}" for b in range(15, -1, -1)]
    + ["q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g vsup 0"])


def bus(code, width):
    """Pin levels of a two's complement or plain binary code, MSB first."""
    value = code & ((1 << width) - 1)
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def pins(names, levels):
    """Code pins from DC sources at 0 or vdd."""
    return "\n".join(f"Vpin_{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in zip(names, levels))


def supplies():
    return "\n".join([
        "Vdd vsup 0 {vdd}",
        f"Vcm vcm 0 {VCM}",
        f"Iref vsup iref {IREF}",
    ])


def behavioural_pwl(name, node, points):
    """A B source that follows (time, volts) points and, unlike a PWL source, sets no breakpoints."""
    pairs = [f"{time:.6e},{volts:.4f}" for time, volts in points]
    lines = [f"B{name} {node} 0 V = pwl(time,"]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + ",".join(pairs[first:first + 8]) + ("," if first + 8 < len(pairs) else ")"))
    return "\n".join(lines)


def driver_lines(levels=None, start=0.0, stop=None):
    """Differential driver, 50 ohm a leg behind its pad, into the channel.

    With no levels the driver is a small-signal source of 1 V differential.
    With a stop time the levels come from B sources, whose edges set no
    breakpoints: at two breakpoints a bit, a PRBS run spent a third of its
    time points on the driver's corners.
    """
    if levels is None:
        sources = ["Vdrv_p drv_p 0 dc 0 ac 0.5", "Vdrv_n drv_n 0 dc 0 ac -0.5"]
    else:
        points = [(0.0, 0.0)]
        previous = 0.0
        for index, level in enumerate(levels):
            edge = start + index * UI
            if level != previous:
                points += [(edge, previous / 2), (edge + DRIVER_EDGE, level / 2)]
                previous = level
        if stop is None:
            sources = [f"Vdrv_{leg} drv_{leg} 0 PWL(" + " ".join(f"{t:.6e} {sign * v:.4f}" for t, v in points) + ")"
                       for leg, sign in (("p", 1), ("n", -1))]
        else:
            points.append((stop + UI, previous / 2))
            sources = [behavioural_pwl(f"drv_{leg}", f"drv_{leg}", [(t, sign * v) for t, v in points])
                       for leg, sign in (("p", 1), ("n", -1))]
    return "\n".join(sources + [
        "Rdrv_p drv_p tx_p 50",
        "Rdrv_n drv_n tx_n 50",
        f"Ctx_p tx_p 0 {DRIVER_PAD}",
        f"Ctx_n tx_n 0 {DRIVER_PAD}",
        "xchannel tx_p tx_n pad_p pad_n 0 channel",
    ])


def quadrature_clocks(stop=None, vdd=None):
    """Bench clocks at 8 GHz, CMOS levels, 20 ps edges, 100 ohm source.

    With a stop time and the supply they are B sources, which set no breakpoints.
    """
    lines = []
    for index, name in enumerate(["ck_i", "ck_q", "ck_ib", "ck_qb"]):
        delay = CLOCK_START + index * CLOCK_PERIOD / 4
        width = CLOCK_PERIOD / 2 - CLOCK_EDGE
        if stop is None:
            lines.append(f"Vsrc_{name} src_{name} 0 PULSE(0 {{vdd}} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                         f"{width:.4e} {CLOCK_PERIOD:.4e})")
        else:
            points, rise = [(0.0, 0.0)], delay
            while rise < stop + CLOCK_PERIOD:
                points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (rise + CLOCK_EDGE + width, vdd),
                           (rise + 2 * CLOCK_EDGE + width, 0.0)]
                rise += CLOCK_PERIOD
            lines.append(behavioural_pwl(f"src_{name}", f"src_{name}", points))
        lines.append(f"Rsrc_{name} src_{name} {name} 100")
    return "\n".join(lines)


def sign_magnitude(weight, lsb):
    """Code t[5:0] for a tap weight, sign bit and a 5-bit magnitude, clipped; and the weight it gives."""
    magnitude = int(min(31, round(abs(weight) / lsb)))
    return (32 if weight < 0 and magnitude else 0) | magnitude, magnitude * lsb * (-1 if weight < 0 else 1)


def threshold_code(volts, lsb):
    return int(max(-256, min(255, round(volts / lsb))))


class Codes:
    """The analog code pins of the slice."""

    def __init__(self):
        self.ctle = 0
        self.t2 = 0
        self.t3 = 0
        self.th = {prefix: 0 for _, prefix, _ in SLICERS}
        self.pi = 0

    def ctle_pins(self, code=None):
        return [f"ctle{b}" for b in range(CTLE_BITS - 1, -1, -1)], bus(self.ctle if code is None else code, CTLE_BITS)

    def tap_pins(self):
        names = [f"t2_{b}" for b in range(5, -1, -1)] + [f"t3_{b}" for b in range(5, -1, -1)]
        return names, bus(self.t2, 6) + bus(self.t3, 6)

    def threshold_pins(self):
        names, levels = [], []
        for _, prefix, _ in SLICERS:
            names += [f"{prefix}{b}" for b in range(8, -1, -1)]
            levels += bus(self.th[prefix], 9)
        return names, levels

    def pin_levels(self):
        """Every code pin of rx_slice and its level (0 or 1); the muxes are not forced."""
        names, levels = self.ctle_pins()
        names, levels = names + ["cal"], levels + [0]
        for group in (self.tap_pins(), self.threshold_pins()):
            names, levels = names + group[0], levels + group[1]
        si, sq, weights = picode.pi_controls(self.pi)
        names += ["fe1", "fe0", "fo1", "fo0", "si", "sq"] + [f"w{b}" for b in range(15, -1, -1)]
        levels += [0, 0, 0, 0, si, sq] + list(weights)
        return names, levels

    def lines(self):
        return pins(*self.pin_levels())
