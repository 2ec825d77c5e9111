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


# Limits that are not given take these; the window of VOUT and the power-up peak follow VOUT
DEFAULT_LIMITS = {
    "iq": 10e-6, "line_regulation": 10e-3, "load_regulation": 15e-3, "phase_margin": 45.0, "psrr_1k": 40.0,
    "vout_spread": 30e-3, "undershoot": 200e-3, "overshoot": 120e-3, "line_transient": 120e-3,
    "phase_margin_no_load": 45.0, "area_mm2": 0.04,
}
VOUT_WINDOW = 0.025
POWERUP_PEAK = 1.1


@dataclass(frozen=True)
class Limits:
    """The limits of the specification table as given; None is a limit not given."""
    iq: float | None = None
    vout: tuple[float, float] | None = None
    line_regulation: float | None = None
    load_regulation: float | None = None
    phase_margin: float | None = None
    psrr_1k: float | None = None
    vout_spread: float | None = None
    powerup_peak: float | None = None
    undershoot: float | None = None
    overshoot: float | None = None
    line_transient: float | None = None
    phase_margin_no_load: float | None = None
    area_mm2: float | None = None

    def defaulted(self) -> tuple[str, ...]:
        return tuple(item.name for item in fields(self) if getattr(self, item.name) is None)

    def held(self, vout: float) -> Limits:
        """Every limit, with those not given taken by default: VOUT within 2.5 % and a power-up peak of
        1.1 VOUT, the rest the always-on regulator's."""
        following = {"vout": (round(vout * (1 - VOUT_WINDOW), 12), round(vout * (1 + VOUT_WINDOW), 12)),
                     "powerup_peak": round(vout * POWERUP_PEAK, 12)}
        return Limits(**{name: {**DEFAULT_LIMITS, **following}[name] for name in self.defaulted()},
                      **{item.name: getattr(self, item.name) for item in fields(self)
                         if getattr(self, item.name) is not None})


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
    # The limits that the design is held to: those given, and the rest by default for this VOUT
    held: Limits = field(init=False, repr=False, compare=False)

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
        held = self.limits.held(self.vout)
        low, high = held.vout
        if not low <= self.vout <= high:
            raise SpecError(f"limits.vout: the window {low:g} to {high:g} V does not contain vout {self.vout:g} V")
        if held.powerup_peak < self.vout:
            raise SpecError(f"limits.powerup_peak: {held.powerup_peak:g} V lies below vout {self.vout:g} V")
        object.__setattr__(self, "held", held)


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
