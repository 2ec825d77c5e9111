"""One operating point (F7): the dc bench's VOUT at 1 mA against the same point reached by slow ramps."""

from __future__ import annotations

TOLERANCE_MV = 1.0
RAMPS = ("ramp_load", "ramp_vin")


class OppointError(RuntimeError):
    pass


def check(figures: dict[str, float]) -> float:
    """The largest difference in mV between the operating point and the ramps; fails past 1 mV.

    The dc bench leaves the VIN ramp out where the load ramp is already more than 1 mV away, so the VIN
    ramp may be missing only then."""
    missing = [name for name in ("op_1m", "ramp_load") if name not in figures]
    if missing:
        raise OppointError(f"the dc bench printed no {', '.join(missing)}")
    present = [name for name in RAMPS if name in figures]
    worst_name = max(present, key=lambda name: abs(figures[name] - figures["op_1m"]))
    difference = abs(figures[worst_name] - figures["op_1m"])
    if difference > TOLERANCE_MV:
        raise OppointError(f"VOUT at 1 mA is {figures['op_1m']:.3f} mV from its operating point and "
                           f"{figures[worst_name]:.3f} mV on the {worst_name.replace('_', ' of the ')}, "
                           f"{difference:.3f} mV apart (more than {TOLERANCE_MV:g} mV): a second operating point")
    if "ramp_vin" not in figures:
        raise OppointError("the dc bench printed no ramp_vin, though its load ramp held the operating point")
    return difference
