"""Phase interpolator code map."""

SLICES = 16
CODES = 64
PERIOD_PS = 125.0
STEP_PS = PERIOD_PS / CODES


def pi_controls(code):
    """Return (si, sq, [w15, ..., w0]) for a PI code in 0..63."""
    if not 0 <= code < CODES:
        raise ValueError(f"PI code {code} outside 0..{CODES - 1}")
    quadrant, k = divmod(code, SLICES)
    si, sq, ones = [
        (0, 0, k),
        (1, 0, SLICES - k),
        (1, 1, k),
        (0, 1, SLICES - k),
    ][quadrant]

    # Fill the thermometer from w0 upward
    weights = [1 if bit < ones else 0 for bit in range(SLICES)]
    return si, sq, weights[::-1]


def phase_ps(code):
    """Return the ideal delay of a code after the I edge."""
    return code * STEP_PS


def pin_levels(code, vdd):
    """Return the voltage of every PI control pin by name."""
    si, sq, weights = pi_controls(code)
    levels = {"si": si * vdd, "sq": sq * vdd}
    for index, bit in zip(range(SLICES - 1, -1, -1), weights):
        levels[f"w{index}"] = bit * vdd
    return levels
