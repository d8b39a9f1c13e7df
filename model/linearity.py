"""Differential nonlinearity from transition levels."""
import math
from dataclasses import dataclass
from numbers import Real


@dataclass(frozen=True)
class Dnl:
    """Per-code DNL of codes 1 .. 2**bits - 2 (dnl[0] is code 1), in LSB of the average width."""
    dnl: list
    lsb: float
    worst_code: int
    missing_codes: int

    @property
    def worst(self):
        return self.dnl[self.worst_code - 1]

    @property
    def dnl_max(self):
        return abs(self.worst)


def checked_levels(levels, bits):
    levels = list(levels)
    if len(levels) != (1 << bits) - 1:
        raise ValueError(f"a {bits}-bit converter has {(1 << bits) - 1} transition levels, "
                         f"got {len(levels)}")
    for code, level in enumerate(levels, start=1):
        if isinstance(level, bool) or not isinstance(level, Real):
            raise TypeError(f"transition level {code} is not a number: {level!r}")
        if not math.isfinite(level):
            raise ValueError(f"transition level {code} is {level}")
    return [float(level) for level in levels]


def dnl(levels, bits=10):
    """DNL of every inner code from the levels T(k), where the code goes from k - 1 to k.

    The LSB is the average inner code width (T(last) - T(first)) / (2**bits - 2), so gain error
    does not count. We take it in magnitude so that levels in the wrong order give negative
    widths, and every code whose width is not positive is missing. A SAR whose levels are out of
    order can also hide codes next to the missing one, so the count is only ever short of the
    true one, and it is zero only when every code is there.
    """
    levels = checked_levels(levels, bits)
    widths = [upper - lower for lower, upper in zip(levels, levels[1:])]
    lsb = abs(levels[-1] - levels[0]) / len(widths)
    if lsb == 0:
        raise ValueError("every transition level is the same")

    per_code = [width / lsb - 1 for width in widths]
    worst = max(range(len(per_code)), key=lambda index: abs(per_code[index]))
    missing = sum(1 for width in widths if width <= 0)
    return Dnl(per_code, lsb, worst + 1, missing)
