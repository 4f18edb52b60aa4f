# ---------------------------------------------------------------------------
# arguments.py  argument checks shared by the generators
# ---------------------------------------------------------------------------

import math
import numbers

from mbark.tech import RULE, RuleError


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} must be finite, not {value!r}")
    return float(value)


def count(value, what, minimum=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{what} must be a whole number, not {value!r}")
    if value < minimum:
        raise ValueError(f"{what} must be at least {minimum}, not {value}")
    return int(value)


def on_grid(value, what):
    if abs(value / 0.005 - round(value / 0.005)) > 1e-6:
        raise RuleError(f"{what} {value} um is off the 5 nm grid")
    return value


def finger(width, length):
    """Finger width and gate length of a thin-oxide device, checked."""
    width = number(width, "finger width")
    length = number(length, "gate length")
    narrowest = RULE["Cnt.a"] + 2 * RULE["Cnt.c"]
    if width < narrowest - 1e-9:
        raise RuleError(f"finger width {width} um holds no contact: Cnt.a + "
                        f"2 Cnt.c = {narrowest:.2f} um")
    if length < RULE["Gat.a"] - 1e-9:
        raise RuleError(f"gate length {length} um is below Gat.a = {RULE['Gat.a']} um")
    return on_grid(width, "finger width"), on_grid(length, "gate length")
