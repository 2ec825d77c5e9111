"""Sizing of the power-up hold in the bias cell (SR1, F6, F8, F9 and R2 of the design review).

The hold works from VIN alone. It pulls PGA to VIN while IBIAS or VREF is absent or while VIN leaves
the amplifiers no headroom, holds the soft start of VREF discharged meanwhile, and sets again when
any of them is lost. An edge tracker gives PGA about Cc dVIN/dt from VIN on a rising edge.

    SI     IBIAS and VREF sense: MNS (IBIAS / SENSE) and MNV (gate on VREF) in series pull SI low
           against the leaker MPL, a wide PMOS held off, whose leakage sets SI on a slow ramp
    G      headroom gate: MPG (gate on VREF) pulls G high once VIN exceeds VREF by a PMOS threshold
           at the current of MNG, a stack of long pieces; MNH adds to it while held (hysteresis)
    HOLD   = SI or not G, in CMOS gates that draw no current at rest
    MPU    pulls PGA to VIN while HOLD is set
    VREFS  soft start: RSS (rhigh) and CSS (cap_cmim) filter VREF for both amplifiers; MNRD empties
           CSS while held; the bypass MNB closes once VG has ramped on MPSS, a copy of IBIAS, into CVG
    Y      edge tracker: CT's charging current through the diode MPT1, TRACKER times into PGA by MPT2

Released, only MNG's copy and the leakage of the off devices flow.
"""

from __future__ import annotations

import math

from .. import kit
from .power_stage import SizingError, size_capacitor, snap

SENSE = 10                  # MNS carries IBIAS / SENSE when IBIAS flows
HEADROOM_PIECES = 7         # MNG: pieces of the least width and the longest length in series
HYSTERESIS_PIECES = 2       # MNH: the same, while HOLD is set
RAMP = 10                   # MPSS carries IBIAS / RAMP into CVG
TRACKER = 2                 # MPT2 is TRACKER units of MPT1; CT = Cc / TRACKER
SOFT_START_R = 5e6          # ohm, RSS
SOFT_START_C = 2.5e-12      # F, CSS
RAMP_C = 1.0e-12            # F, CVG
SENSE_C = 50e-15            # F, CSI from VIN to SI
RSS_SEGMENT = 50e-6         # m, longest piece of RSS; an even count, so that both ends lie at the bottom
LEAKER_W = 10e-6
SWITCH_L = 0.45e-6          # logic and switches, at the NMOS's least length for both polarities
MARGIN = 0.1                # V, the release threshold's distance below the least VIN


def mos(model: str, w: float, l: float, role: str, ng: int = 1, pieces: int = 1, ratio: float = 0.0) -> dict:
    device = {"model": model, "w": snap(w), "l": snap(l), "ng": ng, "role": role, "ratio": ratio}
    if pieces > 1:
        device["stack"] = pieces
    return device


def rhigh_value(w: float, l: float, segments: int, sheet: float = kit.RHIGH_SHEET) -> float:
    """Resistance of segments in series, each of the body's squares and two heads."""
    return segments * (sheet * l / (w - kit.RHIGH_DW) + 2 * kit.RHIGH_RZ / w)


def size_rss(target: float) -> dict:
    w = kit.RHIGH_WMIN
    head = 2 * kit.RHIGH_RZ / w
    body = target * (w - kit.RHIGH_DW) / kit.RHIGH_SHEET
    segments = max(2, math.ceil(body / RSS_SEGMENT - 1e-9))
    segments += segments % 2
    l = snap((target / segments - head) * (w - kit.RHIGH_DW) / kit.RHIGH_SHEET)
    if l < kit.RHIGH_LMIN:
        raise SizingError(f"RSS: a segment of {l * 1e6:.2f} um is below the kit's {kit.RHIGH_LMIN * 1e6:g} um")
    return {"model": kit.RHIGH, "w": w, "l": l, "segments": segments, "r": rhigh_value(w, l, segments)}


def release_threshold(tables, spec, current: float, w: float, l: float) -> tuple[float, float]:
    """VIN at which MPG carries MNG's current: VREF plus MPG's VSG at that current, over the corners."""
    pmos = tables[kit.PMOS_HV]
    found = []
    for corner in kit.MOS_CORNERS:
        for temp in (-40.0, 125.0):
            for ibias in spec.ibias:
                point = pmos.at_id_w(current(ibias) / w, corner, temp, l, spec.vin[0] - spec.vref)
                found.append(spec.vref + point.vgs)
    return min(found), max(found)


def off_current(tables, model: str, w: float, l: float, vds: float) -> float:
    """The largest current of a device held off (VGS = 0) over the corners, from the tables.

    Where the table's current at VGS = 0 is below what it stores (cold corners), the corner is left
    out of the maximum; the hot corners, where the leakage is largest, must be there."""
    table = tables[model]
    if table.axes["vgs"][0] != 0.0:
        raise SizingError(f"{table.path}: the VGS axis starts at {table.axes['vgs'][0]:g} V, not at 0")
    found = {}
    for corner in kit.MOS_CORNERS:
        for temp in (-40.0, 125.0):
            value = table.curves(corner, temp, l, vds, 0.0)["ln_id_w"][0]
            if math.isfinite(value):
                found[(corner, temp)] = w * math.exp(value)
    if not all((corner, 125.0) in found for corner in kit.MOS_CORNERS):
        raise SizingError(f"{table.path}: the current at VGS = 0 is not in the table at 125 degC")
    return max(found.values())


def size_hold(spec, tables, bias: dict, cap_cc: dict) -> dict:
    """The hold's devices (added to the bias cell's), its passives, and its predicted figures."""
    n_unit, p_unit = bias["MN0"], bias["MP0"]
    unit_ratio = n_unit["w"] / n_unit["l"]
    wmin, lmax = kit.MOS_WMIN, kit.LMAX
    sense_w = max(snap(n_unit["w"] / SENSE), wmin)
    headroom_ratio = (wmin / (HEADROOM_PIECES * lmax)) / unit_ratio
    hysteresis_ratio = (wmin / (HYSTERESIS_PIECES * lmax)) / unit_ratio
    ramp_w = max(snap(p_unit["w"] / RAMP), wmin)
    ramp_ratio = ramp_w / p_unit["w"]
    # The tracker and the pull-up are drawn small: their drains on PGA add to PG's capacitance and
    # their leakage reaches PGA, and with 7 units of 1 um and a 2 um pull-up the margin at mos_ff and
    # 125 degC moved by 1.2 deg and the PSRR by 1.5 dB against the regulator without the hold.
    tracker_unit = wmin
    n, p = kit.NMOS_HV, kit.PMOS_HV

    devices = {
        "MNS": mos(n, sense_w, n_unit["l"], "IBIAS sense, a copy of IBIAS", ratio=sense_w / n_unit["w"]),
        "MNV": mos(n, 2e-6, SWITCH_L, "VREF sense, in series with MNS"),
        "MPL": mos(p, LEAKER_W, SWITCH_L, "leaker, held off, sets SI while IBIAS or VREF is absent"),
        "MPG": mos(p, wmin, lmax, "headroom gate, gate on VREF"),
        "MNG": mos(n, wmin, lmax, "headroom gate's copy of IBIAS", pieces=HEADROOM_PIECES, ratio=headroom_ratio),
        "MNH": mos(n, wmin, lmax, "hysteresis of the headroom gate while held", pieces=HYSTERESIS_PIECES,
                   ratio=hysteresis_ratio),
        "MNHS": mos(n, wmin, SWITCH_L, "hysteresis switch"),
        **{name: mos(p if name.endswith("P") else n, wmin, SWITCH_L, "logic: HOLD = SI or not G")
           for name in ("MI1P", "MI1N", "MA1P", "MA2P", "MA1N", "MA2N", "MI2P", "MI2N")},
        "MPU": mos(p, 0.5e-6, SWITCH_L, "pull-up of PGA while held"),
        "MNRD": mos(n, wmin, SWITCH_L, "empties CSS while held"),
        "MPSS": mos(p, ramp_w, p_unit["l"], "ramp of VG, a copy of the PB unit", ratio=ramp_ratio),
        "MNSD": mos(n, wmin, SWITCH_L, "empties CVG while held"),
        "MNB": mos(n, 1e-6, 1e-6, "bypass of RSS once VG has ramped"),
        "MPT1": mos(p, tracker_unit, 1e-6, "edge tracker diode"),
        "MPT2": mos(p, TRACKER * tracker_unit, 1e-6, "edge tracker into PGA", ng=TRACKER, ratio=TRACKER),
    }
    rss = size_rss(SOFT_START_R)
    passives = {
        "rss": rss,
        "css": size_capacitor(SOFT_START_C, "CSS, the soft start's capacitor with RSS"),
        "cvg": size_capacitor(RAMP_C, "CVG, the bypass's ramp on IBIAS / RAMP"),
        "ct": size_capacitor(cap_cc["value"] / TRACKER, f"CT, the edge tracker's Cc / {TRACKER}"),
        "csi": size_capacitor(SENSE_C, "CSI, holds SI with VIN on a fast VIN edge"),
    }

    low, high = release_threshold(tables, spec, lambda ibias: headroom_ratio * ibias, wmin, lmax)
    if high > spec.vin[0] - MARGIN:
        raise SizingError(f"hold: VIN = VREF + VSG(MPG at IBIAS x {headroom_ratio:.4f}) reaches {high:.3f} V, "
                          f"within {MARGIN:g} V of the least VIN {spec.vin[0]:g} V; the hold would not release")
    leak = sum(off_current(tables, p, device["w"], device["l"], spec.vin[1])
               for device in (devices["MPL"], devices["MPU"]))
    ramp_current = (ramp_ratio * spec.ibias[0], ramp_ratio * spec.ibias[1])
    predicted = {
        "hold_soft_start_tau": rss["r"] * passives["css"]["value"],
        "hold_bypass_ramp": [passives["cvg"]["value"] * spec.vin[0] / current for current in reversed(ramp_current)],
        "hold_release_vin": [low, high],
        "hold_tracker_c": TRACKER * passives["ct"]["value"],
        "hold_released_max": headroom_ratio * spec.ibias[1] + leak,
        "hold_sense_min": devices["MNS"]["ratio"] * spec.ibias[0],
    }
    return {"devices": devices, "passives": passives, "predicted": predicted}
