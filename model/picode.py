"""Phase interpolator code map."""

# Weight pins and codes a quadrant, and the slices that move (w15 stays low)
SLICES = 16
MOVING = SLICES - 1
CODES = 64
PERIOD_PS = 125.0
STEP_PS = PERIOD_PS / CODES

# Selects and moving-slice count of each quadrant, the count rising (+1) or falling (-1)
QUADRANTS = [(0, 0, +1), (1, 0, -1), (1, 1, +1), (0, 1, -1)]


def pi_controls(code):
    """Return (si, sq, [w15, ..., w0]) for a PI code in 0..63.

    Each quadrant holds 16 codes: 15 weight steps and one select flip. The flip
    happens where its phase is down to the fixed half-weight leg, so every step,
    63 to 0 included, moves exactly one control. w15 stays low.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"PI code {code} outside 0..{CODES - 1}")
    quadrant, k = divmod(code, SLICES)
    si, sq, direction = QUADRANTS[quadrant]
    ones = k if direction > 0 else MOVING - k

    # Fill the thermometer from w0 upward
    weights = [1 if bit < ones else 0 for bit in range(SLICES)]
    return si, sq, weights[::-1]


def phase_weights(code):
    """Return the signed I and Q weights of a code, half-weight legs included."""
    si, sq, weights = pi_controls(code)
    q_weight = sum(weights) + 0.5
    i_weight = MOVING - sum(weights) + 0.5
    return (-i_weight if si else i_weight), (-q_weight if sq else q_weight)


def phase_ps(code):
    """Return the ideal delay of a code after the I edge.

    The half-weight legs put code 0 half a step after I.
    """
    return (code + 0.5) * STEP_PS


def pin_levels(code, vdd):
    """Return the voltage of every PI control pin by name."""
    si, sq, weights = pi_controls(code)
    levels = {"si": si * vdd, "sq": sq * vdd}
    for index, bit in zip(range(SLICES - 1, -1, -1), weights):
        levels[f"w{index}"] = bit * vdd
    return levels
