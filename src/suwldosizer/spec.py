"""The typed specification of a regulator, read from a TOML file or written in Python."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

from . import kit, units

# The pass device needs this much across it at full load, or it grows past any sensible size.
MIN_DROPOUT = 0.3
BODY_BIAS_MAX = 0.4


class SpecError(ValueError):
    pass


# Limits of the specification table: key, unit, and whether it is a (min, max) pair
LIMITS = {
    "iq": ("A", False), "vout": ("V", True), "line_regulation": ("V", False), "load_regulation": ("V", False),
    "phase_margin": ("", False), "psrr_1k": ("", False), "vout_spread": ("V", False),
    "powerup_peak": ("V", False), "undershoot": ("V", False), "overshoot": ("V", False),
    "line_transient": ("V", False), "phase_margin_no_load": ("", False), "area_mm2": ("", False),
}


@dataclass(frozen=True)
class Limits:
    iq: float = 10e-6
    vout: tuple[float, float] = (1.170, 1.230)
    line_regulation: float = 10e-3
    load_regulation: float = 15e-3
    phase_margin: float = 45.0
    psrr_1k: float = 40.0
    vout_spread: float = 30e-3
    powerup_peak: float = 1.320
    undershoot: float = 200e-3
    overshoot: float = 120e-3
    line_transient: float = 120e-3
    phase_margin_no_load: float = 45.0
    area_mm2: float = 0.04


def _pair(value, unit: str, key: str) -> tuple[float, float]:
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise SpecError(f"{key}: expected [minimum, maximum], not {value!r}")
    low, high = (units.parse(item, unit, key) for item in value)
    if low > high:
        raise SpecError(f"{key}: minimum {low:g} is above maximum {high:g}")
    return low, high


def _positive(value: float, key: str, zero: bool = False) -> None:
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise SpecError(f"{key}: {value:g} must be {'zero or more' if zero else 'above zero'}")


@dataclass(frozen=True)
class LdoSpec:
    vin: tuple[float, float]
    vout: float
    iload: tuple[float, float]
    cload: tuple[float, float]
    vref: float = 0.6
    ibias: tuple[float, float] = (100e-9, 250e-9)
    limits: Limits = field(default_factory=Limits)
    body_bias: float | None = None
    name: str = "aon"
    kit: str = kit.NAME

    def __post_init__(self):
        try:
            self._check()
        except units.QuantityError as error:
            raise SpecError(str(error)) from None

    def _check(self) -> None:
        kit.check_name(self.kit)
        for key in ("vin", "iload", "cload", "ibias"):
            object.__setattr__(self, key, _pair(getattr(self, key), {"vin": "V", "iload": "A", "cload": "F",
                                                                     "ibias": "A"}[key], key))
        for key in ("vout", "vref"):
            object.__setattr__(self, key, units.parse(getattr(self, key), "V", key))
        _positive(self.vin[0], "vin")
        _positive(self.vout, "vout")
        _positive(self.vref, "vref")
        _positive(self.iload[0], "iload", zero=True)
        _positive(self.iload[1], "iload")
        _positive(self.cload[0], "cload")
        _positive(self.ibias[0], "ibias")
        if self.vref >= self.vout:
            raise SpecError(f"vref: {self.vref:g} V must lie below vout {self.vout:g} V, the divider can only divide")
        headroom = round(self.vin[0] - self.vout, 9)
        if headroom < MIN_DROPOUT:
            raise SpecError(f"vout: {self.vout:g} V is more than the minimum vin {self.vin[0]:g} V less the "
                            f"{MIN_DROPOUT:g} V dropout can carry")
        if self.body_bias is not None:
            bias = units.parse(self.body_bias, "V", "body_bias")
            if not 0 <= bias <= BODY_BIAS_MAX:
                raise SpecError(f"body_bias: {bias:g} V lies outside 0 to {BODY_BIAS_MAX:g} V of forward bias")
            object.__setattr__(self, "body_bias", bias)
        if not isinstance(self.limits, Limits):
            raise SpecError("limits: expected a Limits")


def _limits(table) -> Limits:
    if not isinstance(table, dict):
        raise SpecError("limits: expected a table")
    values = {}
    for key, value in table.items():
        if key not in LIMITS:
            raise SpecError(f"limits.{key}: unknown key; the keys are {', '.join(LIMITS)}")
        unit, pair = LIMITS[key]
        values[key] = _pair(value, unit, f"limits.{key}") if pair else units.parse(value, unit, f"limits.{key}")
    return Limits(**values)


SPEC_KEYS = {item.name for item in fields(LdoSpec)}


def read(path: Path) -> LdoSpec:
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not readable as TOML ({error})") from None
    unknown = sorted(set(data) - SPEC_KEYS)
    if unknown:
        raise SpecError(f"{path}: {unknown[0]}: unknown key; the keys are {', '.join(sorted(SPEC_KEYS))}")
    missing = [key for key in ("vin", "vout", "iload", "cload") if key not in data]
    if missing:
        raise SpecError(f"{path}: {missing[0]}: missing")
    try:
        if "limits" in data:
            data["limits"] = _limits(data["limits"])
        return LdoSpec(**data)
    except (SpecError, units.QuantityError, kit.KitError) as error:
        raise SpecError(f"{path}: {error}") from None
