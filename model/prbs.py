"""PRBS generators."""
import numpy as np


def prbs7(count, seed=0x7F):
    """Return count bits of x^7 + x^6 + 1 as 0/1, starting from a non-zero seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127")
    state = seed
    bits = np.empty(count, dtype=int)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[n] = new
        state = ((state << 1) | new) & 0x7F
    return bits
