"""Sizing of the power stage: pass device, feedback divider and MIM capacitors."""

from __future__ import annotations

import math
from .. import kit

# The pass gate cannot be pulled closer to VSS than this by the amplifiers' NMOS mirrors.
PG_LOW = 0.2
PASS_L = 0.45e-6
PASS_CORNER = "mos_ss"
PASS_TEMP = 125.0
PASS_MARGIN = 0.20
FINGER_W = 5.0e-6

# Outline of the drawn pass array: a pitch of L plus one contacted diffusion a finger, and the
# tap ring, gate bar and straps around the fingers (read off the generator's cells of 2 to 1000 fingers).
PASS_DIFFUSION = 0.38e-6
PASS_FRAME_X = 5.68e-6
PASS_FRAME_Y = 5.64e-6
# The specification's area row bounds the whole block; the pass array alone may not exceed it.
AREA_MAX = 40000e-12

DIVIDER_CURRENT = 1.0e-6
DIVIDER_W = 1.0e-6
DIVIDER_UNIT_LMAX = 40e-6
DIVIDER_MAX_UNITS = 40
DIVIDER_RATIO_TOL = 1e-3

COUT = 10e-12

# The top cell's VIN and VOUT straps on Metal3, never narrower than the buses they leave from
STRAP_MIN = 2.0e-6


class SizingError(ValueError):
    pass


def snap(value: float, grid: float = kit.GRID) -> float:
    return round(round(value / grid) * grid, 12)


def pass_area(ng: int, w_finger: float = FINGER_W, l: float = PASS_L) -> float:
    return (ng * (l + PASS_DIFFUSION) + PASS_FRAME_X) * (w_finger + PASS_FRAME_Y)


def check_pass_area(ng: int, w_finger: float, iload_max: float, area_max: float = AREA_MAX) -> None:
    area = pass_area(ng, w_finger)
    if area > area_max:
        raise SizingError(f"the pass array for {iload_max * 1e3:g} mA needs {ng} fingers of {w_finger * 1e6:g} um "
                          f"and {area * 1e12:.0f} um2, more than the {area_max * 1e12:.0f} um2 "
                          f"({area_max * 1e6:g} mm2) that the specification's area row allows the whole block")


def finger_current(table, vin_min: float, vout: float) -> float:
    """One finger at the sizing point: slow and hot, VIN minimum, PG at its lowest."""
    if table.width != FINGER_W:
        raise SizingError(f"the PMOS table is of W = {table.width * 1e6:g} um, the pass finger of "
                          f"{FINGER_W * 1e6:g} um; sweep the tables again")
    point = table.at_vgs(vin_min - PG_LOW, PASS_CORNER, PASS_TEMP, PASS_L, vin_min - vout)
    return point.id_w * FINGER_W


def size_pass(table, vin_min: float, vout: float, iload_max: float, area_max: float = AREA_MAX) -> dict:
    """ng = ceil(1.2 * Iload / Ifinger), rounded up to an even count so that both outer strips are source."""
    if iload_max <= 0:
        raise SizingError(f"load current {iload_max} A must be above zero; the pass device is sized for it")
    target = iload_max * (1 + PASS_MARGIN)
    w_finger = snap(FINGER_W)
    i_finger = finger_current(table, vin_min, vout)
    ng = math.ceil(target / i_finger - 1e-9)
    ng += ng % 2
    check_pass_area(ng, w_finger, iload_max, area_max)
    return {
        "model": kit.PMOS_HV, "l": PASS_L, "w_finger": w_finger, "ng": ng, "w": snap(ng * w_finger),
        "corner": PASS_CORNER, "temp": PASS_TEMP, "vgate": PG_LOW,
        "i_finger": i_finger, "i_array": ng * i_finger, "margin": ng * i_finger / iload_max - 1,
    }


def rhigh_resistance(w: float, l: float, sheet: float = kit.RHIGH_SHEET) -> float:
    return sheet * l / (w - kit.RHIGH_DW) + 2 * kit.RHIGH_RZ / w


def _unit_split(ratio: float) -> tuple[int, int]:
    # Fewest units of one size whose bottom share matches VREF/VOUT.
    for total in range(2, DIVIDER_MAX_UNITS + 1):
        bottom = round(ratio * total)
        if 0 < bottom < total and abs(bottom / total - ratio) <= DIVIDER_RATIO_TOL * ratio:
            return total - bottom, bottom
    raise SizingError(f"no split of at most {DIVIDER_MAX_UNITS} equal units gives the ratio {ratio:.5f} "
                      f"within {DIVIDER_RATIO_TOL:.1%}")


def size_divider(vout: float, vref: float, current: float = DIVIDER_CURRENT) -> dict:
    ratio = vref / vout
    top, bottom = _unit_split(ratio)
    r_total = vout / current
    w = DIVIDER_W
    # Strings of an even count of units keep every port on the bottom edge of the layout.
    scale = 2
    while True:
        units = (top + bottom) * scale
        r_unit = r_total / units
        length = (r_unit - 2 * kit.RHIGH_RZ / w) * (w - kit.RHIGH_DW) / kit.RHIGH_SHEET
        if length <= DIVIDER_UNIT_LMAX or units + 2 * (top + bottom) > DIVIDER_MAX_UNITS:
            break
        scale += 2
    length = snap(length)
    if length < kit.RHIGH_LMIN:
        raise SizingError(f"divider unit of {length * 1e6:.2f} um is shorter than rhigh allows")
    if length > DIVIDER_UNIT_LMAX:
        raise SizingError(f"divider unit of {length * 1e6:.1f} um exceeds {DIVIDER_UNIT_LMAX * 1e6:.0f} um "
                          f"with {DIVIDER_MAX_UNITS} units")
    top *= scale
    bottom *= scale
    r_unit = rhigh_resistance(w, length)
    r_total = (top + bottom) * r_unit

    # Share of the output spread: dVOUT/VOUT = top/(top+bottom) * (dRtop/Rtop - dRbottom/Rbottom)
    sigma_unit = kit.RHIGH_MATCH / math.sqrt((w - kit.RHIGH_DW) * length)
    sigma_vout = top / (top + bottom) * sigma_unit * math.sqrt(1 / top + 1 / bottom)
    return {
        "model": kit.RHIGH, "w": w, "l": length, "units_top": top, "units_bottom": bottom, "dummies": 2,
        "r_unit": r_unit, "r_total": r_total, "current": vout / r_total,
        "ratio": bottom / (top + bottom), "sigma_vout": sigma_vout,
    }


def size_straps(iload_max: float) -> dict:
    """The VIN and VOUT straps of the top cell: W = Iload / (2 mA/um) on Metal3, and as many Via2 as carry it."""
    if iload_max <= 0:
        raise SizingError(f"load current {iload_max} A must be above zero; the straps are sized for it")
    needed = iload_max / kit.JMAX_METAL2
    width = max(STRAP_MIN, math.ceil(needed / kit.GRID - 1e-6) * kit.GRID)
    return {"metal": "Metal3", "width": round(width, 12), "width_needed": needed, "current": iload_max,
            "vias_needed": math.ceil(iload_max / kit.IMAX_VIA2 - 1e-9)}


RBRK_W = 1e-6
RBRK_L = 4e-6


def size_rbrk() -> dict:
    """The loop's break: one short rsil between PGA and PG, well below 100 ohm."""
    r = kit.RSIL_SHEET * RBRK_L / RBRK_W + 2 * kit.RSIL_RZ / RBRK_W
    return {"model": kit.RSIL, "w": RBRK_W, "l": RBRK_L, "r": r}


def cmim_value(w: float, l: float) -> float:
    return kit.CMIM_DENSITY * w * l + kit.CMIM_PERIMETER * 2 * (w + l)


def size_capacitor(target: float, basis: str) -> dict:
    if target <= 0:
        raise SizingError(f"capacitor of {target} F must be positive")
    unit_max = min(kit.CMIM_CMAX, cmim_value(math.sqrt(kit.CMIM_AREA_MAX), math.sqrt(kit.CMIM_AREA_MAX)))
    units = math.ceil(target / unit_max - 1e-9)
    unit = target / units

    # Square plates: density*s^2 + 4*perimeter*s = unit
    a, b = kit.CMIM_DENSITY, 4 * kit.CMIM_PERIMETER
    side = snap((-b + math.sqrt(b * b + 4 * a * unit)) / (2 * a))
    if side < kit.CMIM_SIDE_MIN:
        raise SizingError(f"capacitor unit of {side * 1e6:.2f} um is below the MIM minimum")
    return {"model": kit.CMIM, "w": side, "l": side, "units": units,
            "value": units * cmim_value(side, side), "target": target, "basis": basis}
