"""Path offset on the model"""
import math

SLICERS = ("pe", "ne", "po", "no", "er")
SIDES = {"even": ("pe", "ne"), "odd": ("po", "no")}


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return float(value)


def _code(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} is {value!r}, not an integer code")
    return value


def _case_terms(case):
    try:
        step = _number(case["threshold_step_mv"], "threshold_step_mv")
        path = _number(case["path_offset_mv"], "path_offset_mv")
        offsets = {name: _number(case["slicer_offset_mv"][name], f"slicer_offset_mv {name}") for name in SLICERS}
    except (KeyError, TypeError) as problem:
        raise ValueError(f"the case lacks {problem}") from None
    if step <= 0:
        raise ValueError(f"threshold step {step} mV is not positive")
    return step, path, offsets


def delta_target(case, trims):
    """δ (codes) that puts the error slicer's threshold on the signal's mean.

    The error slicer decides against code x step + its offset, and the signal's
    mean is the path offset, so the loops must settle at
    (path offset - offset - trim x step) / step.
    """
    step, path, offsets = _case_terms(case)
    try:
        trim = _code(trims["er"], "trim er")
    except (KeyError, TypeError):
        raise ValueError("no trim code for er") from None
    return (path - offsets["er"]) / step - trim


def centre_misses(case, trims, delta):
    """Centre of each side's D+ and D- thresholds less the path offset (mV), the slicers' offsets included."""
    step, path, offsets = _case_terms(case)
    delta = _number(delta, "delta")
    misses = {}
    for side, pair in SIDES.items():
        try:
            codes = [_code(trims[name], f"trim {name}") for name in pair]
        except (KeyError, TypeError):
            raise ValueError(f"no trim codes for {' and '.join(pair)}") from None
        levels = [(code + delta) * step + offsets[name] for code, name in zip(codes, pair)]
        misses[side] = sum(levels) / 2 - path
    return misses


def worst_side(misses):
    """Side whose centre lies furthest from the path offset, and its miss (mV)."""
    if not misses:
        raise ValueError("no sides to compare")
    side = max(misses, key=lambda name: abs(misses[name]))
    return side, misses[side]
