"""Numbers as a circuit designer types them: 2m, 2mA, 2e-3, 1.8V, 10pF, 1meg."""

from __future__ import annotations

import re
from decimal import Decimal

# Powers of ten, so that 10u is exactly the float nearest 1e-05
SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class QuantityError(ValueError):
    pass


def parse(text: str | float | int, unit: str = "", name: str = "") -> float:
    """Read a number with at most one SPICE scale suffix and, optionally, the unit named."""

    def refuse(reason: str) -> QuantityError:
        return QuantityError(f"{name}: {reason}" if name else reason)

    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    if not isinstance(text, str):
        raise refuse(f"{text!r} is not a number")
    match = _NUMBER.match(text)
    if not match:
        raise refuse(f"{text!r} is not a number")
    number, rest = Decimal(match.group(0)), text[match.end():]

    # The scale comes first, as in SPICE, so 1F is a femtofarad and 10pF ten picofarads.
    scale = 0
    if rest.lower().startswith("meg"):
        scale, rest = SCALE["meg"], rest[3:]
    elif rest[:1] == "M":
        raise refuse(f"{text!r} is ambiguous, because SPICE reads M as milli; "
                     f"write m for milli or meg for mega")
    elif rest[:1].lower() in SCALE:
        scale, rest = SCALE[rest[:1].lower()], rest[1:]

    if rest and not (unit and rest.lower() == unit.lower()):
        expected = f"a SPICE scale suffix and the unit {unit}" if unit else "a SPICE scale suffix"
        raise refuse(f"{text!r} is not a number with at most {expected}")
    return float(number.scaleb(scale))
