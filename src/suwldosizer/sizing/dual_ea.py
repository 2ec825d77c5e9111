"""Sizing of the dual error-amplifier regulator from the gm/ID tables.

Every current is a multiple of IBIAS. Devices are sized at the geometric mean of the IBIAS range,
mos_tt and 27 degC, and the design is then checked on paper at the corners that bound it."""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, replace
from pathlib import Path

from .. import gmid, kit
from ..design import Design
from ..layout import plans
from ..spec import LdoSpec
from . import compensation
from .hold import size_hold
from .compensation import sigma_vt
from .loop_model import fb_figures, loop_at_fb, stack
from .power_stage import (COUT, SizingError, check_pass_area, size_capacitor, size_divider, size_pass, size_rbrk,
                          size_straps, snap)

TYPICAL = ("mos_tt", 27.0)
WORST_CORNERS = [(corner, temp) for corner in kit.MOS_CORNERS for temp in (-40.0, 125.0)]
VDS_SIZING = 0.6

# Currents as multiples of IBIAS. The fast tail and the bleed are chosen by the compensation, in this
# order of quiescent current. The accurate path adds K = A1 gm2 / gm1 to the fast path's gain: the two
# integrators then keep 2 atan(1 / sqrt(1 + K)) of phase from -180 deg, 33.6 deg for K = 10 on paper (F3).
# gm2 stands at the leg's current, so that the fast path's offset current cannot cut it off (G4), and
# P is loaded by MNX, a replica of one finger of gm2 fed with 1 / m of gm2's current. The preamplifier's
# gain is then gm_pre / gm_x and K = m gm_pre / gm1, a ratio of fingers and currents that holds over
# IBIAS, temperature and the offset current.
PLANS = ((2, 16), (2, 20), (2, 24), (4, 16), (4, 24))
ACCURATE_LEG = 0.5
ACCURATE_TAIL = 0.5
ACCURATE_GM2 = 0.5
ACCURATE_K = 10.0
# One finger of gm2 and of MNX; a narrow finger carries a different current at the same VGS, so every
# finger of the pair has this width. MNX stacks fingers in series to keep gm2 near this many fingers.
GM2_FINGER = 2.0e-6
GM2_L = 4e-6
GM2_FINGERS = 16
# gm2 and MNX share a source on MNL, a copy of the leg's NMOS that can carry this many times gm2's current.
# Once IBIAS is lost MNL's gate falls with the leg's, so gm2 stops sinking PGA while P, held by Cp, is
# still high; at rest MNL sits in its linear region and degenerates gm2 and MNX alike.
GM2_LIMIT = 2

@dataclass(frozen=True)
class Role:
    """A device's place in the circuit: model, length, inversion level and current (times IBIAS)."""
    model: str
    l: float
    gm_id: float
    ratio: float
    about: str


# Mirrors run near moderate inversion at the longest length for matching at tens of nanoamperes.
# The fast pair sits in weak inversion for gm. The preamplifier's pair and loads are long (L = 10 um) and
# nearer moderate inversion, for the output spread and a crossing of the paths that moves less over
# temperature.
NMOS_UNIT = Role(kit.NMOS_HV, 10e-6, 15.0, 1, "NMOS mirror unit, IBIAS")
PMOS_UNIT = Role(kit.PMOS_HV, 10e-6, 10.0, 1, "PMOS mirror unit, IBIAS")
FAST_PAIR = Role(kit.PMOS_HV, 2e-6, 20.0, 1, "fast-path input pair")
FAST_NLOAD = Role(kit.NMOS_HV, 4e-6, 15.0, 1, "fast-path NMOS diodes and mirrors")
FAST_PLOAD = Role(kit.PMOS_HV, 4e-6, 15.0, 1, "fast-path PMOS diode and mirror")
ACC_PAIR = Role(kit.PMOS_HV, 10e-6, 12.0, ACCURATE_TAIL / 2, "accurate-path input pair")
ACC_LOAD = Role(kit.NMOS_HV, 10e-6, 20.0, ACCURATE_TAIL / 2, "preamplifier loads")
ACC_PUNIT = Role(kit.PMOS_HV, 10e-6, 10.0, ACCURATE_LEG, "accurate-path PMOS unit, its tail leg")


def ibias_design(spec: LdoSpec) -> float:
    return math.sqrt(spec.ibias[0] * spec.ibias[1])


def load_tables(folder: Path) -> dict[str, gmid.Table]:
    return {model: gmid.load(Path(folder) / f"{model}.npz") for model in (kit.NMOS_HV, kit.PMOS_HV)}


def width(tables, role: Role, current: float) -> float:
    point = tables[role.model].at_gm_id(role.gm_id, *TYPICAL, role.l, VDS_SIZING)
    w = snap(current / point.id_w)
    if w < kit.MOS_WMIN:
        raise SizingError(f"{role.about}: W = I / (ID/W) = {current * 1e9:.1f} nA / {point.id_w * 1e-6:.3g} A/um "
                          f"= {w * 1e6:.3f} um is below the kit's {kit.MOS_WMIN * 1e6:g} um; take a longer L")
    return w


def device(model: str, w_finger: float, l: float, ng: int = 1, **extra) -> dict:
    return {"model": model, "w": snap(w_finger * ng), "l": l, "ng": ng, **extra}


def size_amplifiers(spec: LdoSpec, tables, fast_tail: int, bleed: int) -> dict:
    i = ibias_design(spec)
    side = fast_tail / 2 * i
    n_unit = width(tables, NMOS_UNIT, i)
    p_unit = width(tables, PMOS_UNIT, i)
    pair = width(tables, FAST_PAIR, side)
    nload = width(tables, FAST_NLOAD, side)
    pload = width(tables, FAST_PLOAD, side)
    acc_pair = width(tables, ACC_PAIR, ACC_PAIR.ratio * i)
    acc_load = width(tables, ACC_LOAD, ACC_LOAD.ratio * i)

    # K = m gm_pre / gm1 sets the mirror ratio m of gm2 to MNX: gm2's fingers times the fingers that MNX
    # and its source stack in series, each stack a device of that many times the length
    pmos = tables[kit.PMOS_HV]
    gm1 = pmos.at_gm_id(FAST_PAIR.gm_id, *TYPICAL, FAST_PAIR.l, VDS_SIZING).gm_id * side
    gm_pre = pmos.at_gm_id(ACC_PAIR.gm_id, *TYPICAL, ACC_PAIR.l, VDS_SIZING).gm_id * ACC_PAIR.ratio * i
    wanted = ACCURATE_K * gm1 / gm_pre
    stack = max(1, round(wanted / GM2_FINGERS))
    fingers = max(round(wanted / stack), 2)
    replica_ratio = ACCURATE_GM2 / (fingers * stack)
    p_leg = width(tables, ACC_PUNIT, ACCURATE_LEG * i)
    # MNX's current is the part of MP4's that the load MN3, narrower than the diode MN2, leaves over
    load_finger = snap(acc_load / 2)
    short_finger = snap(load_finger * (1 - replica_ratio / ACC_LOAD.ratio))

    def role(name: Role, ratio: float, about: str = ""):
        return {"ratio": ratio, "role": about or name.about}

    bias = {
        "MN0": device(kit.NMOS_HV, n_unit, NMOS_UNIT.l, **role(NMOS_UNIT, 1)),
        "MN1": device(kit.NMOS_HV, n_unit, NMOS_UNIT.l, **role(NMOS_UNIT, 1)),
        "MP0": device(kit.PMOS_HV, p_unit, PMOS_UNIT.l, **role(PMOS_UNIT, 1)),
        "MN2": device(kit.NMOS_HV, n_unit, NMOS_UNIT.l, bleed, **role(NMOS_UNIT, bleed, "no-load bleed from VOUT")),
        "MDN": device(kit.NMOS_HV, n_unit, NMOS_UNIT.l, 2, ratio=0, role="dummies at the ends of the NMOS mirror"),
        "MDP": device(kit.PMOS_HV, p_unit, PMOS_UNIT.l, 2, ratio=0, role="dummies at the ends of the PMOS mirror"),
    }
    # The pair and the mirrors are drawn in two fingers each, interleaved about a common centre, and every
    # row ends in dummies of its neighbours' finger (the layout's plan, layout/build.py).
    fast = {
        "MP1": device(kit.PMOS_HV, p_unit, PMOS_UNIT.l, fast_tail, **role(PMOS_UNIT, fast_tail, "fast-path tail")),
        "MP2": device(kit.PMOS_HV, snap(pair / 2), FAST_PAIR.l, 2, **role(FAST_PAIR, fast_tail / 2)),
        "MP3": device(kit.PMOS_HV, snap(pair / 2), FAST_PAIR.l, 2, **role(FAST_PAIR, fast_tail / 2)),
        **{name: device(kit.NMOS_HV, snap(nload / 2), FAST_NLOAD.l, 2, **role(FAST_NLOAD, fast_tail / 2))
           for name in ("MN1", "MN2", "MN3", "MN4")},
        **{name: device(kit.PMOS_HV, snap(pload / 2), FAST_PLOAD.l, 2, **role(FAST_PLOAD, fast_tail / 2))
           for name in ("MP4", "MP5")},
    }
    fast.update({
        "MDN": device(kit.NMOS_HV, snap(nload / 2), FAST_NLOAD.l, 2, ratio=0, role="dummies at the NMOS row's ends"),
        "MDP": device(kit.PMOS_HV, p_unit, PMOS_UNIT.l, 2, ratio=0, role="dummies at the ends of VIN's well"),
        "MDC": device(kit.PMOS_HV, snap(pair / 2), FAST_PAIR.l, 2, ratio=0, role="dummies at the ends of the pair's well"),
    })
    # The leg is the NMOS unit scaled to half its width; every other current of the path mirrors the leg.
    accurate = {
        "MN1": device(kit.NMOS_HV, snap(n_unit * ACCURATE_LEG), NMOS_UNIT.l,
                      **role(NMOS_UNIT, ACCURATE_LEG, "accurate-path tail leg from IBIAS")),
        "MP1": device(kit.PMOS_HV, p_leg, ACC_PUNIT.l, **role(ACC_PUNIT, ACCURATE_LEG)),
        "MP2": device(kit.PMOS_HV, p_leg, ACC_PUNIT.l, round(ACCURATE_TAIL / ACCURATE_LEG),
                      **role(ACC_PUNIT, ACCURATE_TAIL, "accurate-path tail, from the tail leg")),
        "MP3": device(kit.PMOS_HV, snap(acc_pair / 2), ACC_PAIR.l, 2, **role(ACC_PAIR, ACC_PAIR.ratio)),
        "MP4": device(kit.PMOS_HV, snap(acc_pair / 2), ACC_PAIR.l, 2, **role(ACC_PAIR, ACC_PAIR.ratio)),
        "MN2": device(kit.NMOS_HV, load_finger, ACC_LOAD.l, 2, **role(ACC_LOAD, ACC_LOAD.ratio)),
        "MN3": device(kit.NMOS_HV, short_finger, ACC_LOAD.l, 2,
                      **role(ACC_LOAD, ACC_LOAD.ratio * short_finger / load_finger,
                             "preamplifier load, narrower by MNX's share")),
        "MN4": device(kit.NMOS_HV, GM2_FINGER, GM2_L, fingers, ratio=ACCURATE_GM2, role="gm2, from P onto PG"),
        "MNL": device(kit.NMOS_HV, snap(n_unit * ACCURATE_LEG), NMOS_UNIT.l, round(GM2_LIMIT * ACCURATE_GM2 / ACCURATE_LEG),
                      ratio=0, role="gm2's and MNX's source, a copy of the leg; it ends gm2's sink when IBIAS is lost"),
        "MNX": device(kit.NMOS_HV, GM2_FINGER, GM2_L, stack=stack, ratio=replica_ratio,
                      role="replica of gm2's finger in a series stack, diode on P; it sets the preamplifier's gain"),
        "MP5": device(kit.PMOS_HV, snap(p_leg * ACCURATE_GM2 / ACCURATE_LEG), ACC_PUNIT.l,
                      **role(ACC_PUNIT, ACCURATE_GM2, "source against gm2, from the tail leg")),
    }
    accurate.update({
        "MDN": device(kit.NMOS_HV, snap(acc_load / 2), ACC_LOAD.l, 2, ratio=0, role="dummies at the NMOS row's ends"),
        "MDP": device(kit.PMOS_HV, p_leg, ACC_PUNIT.l, 2, ratio=0, role="dummies at the ends of VIN's well"),
        "MDC": device(kit.PMOS_HV, snap(acc_pair / 2), ACC_PAIR.l, 2, ratio=0, role="dummies at the ends of the pair's well"),
    })
    return {"bias": {"devices": bias}, "fast_path": {"devices": fast}, "accurate_path": {"devices": accurate}}


def branches(spec: LdoSpec, divider_current: float, fast_tail: int, bleed: int, accurate: dict) -> list[dict]:
    """Every branch from VIN to VSS, as a multiple of IBIAS or a fixed current."""
    rows = [
        ("bias", "IBIAS itself", 1, 0.0),
        ("bias", "PB diode MP0 and MN1", 1, 0.0),
        ("bias", "bleed MN2 from VOUT", bleed, 0.0),
        ("fast_path", "tail MP1", fast_tail, 0.0),
        ("fast_path", "diode MP4 and mirror MN3", fast_tail / 2, 0.0),
        ("fast_path", "output MP5 and MN4 at PGA", fast_tail / 2, 0.0),
        ("accurate_path", "leg MP1 and MN1", ACCURATE_LEG, 0.0),
        ("accurate_path", "tail MP2", ACCURATE_TAIL, 0.0),
        ("accurate_path", "gm2 MN4 against MP5 at PGA", accurate["MN4"]["ratio"], 0.0),
        ("fb_divider", "divider", 0, divider_current),
    ]
    return [{"cell": cell, "branch": name, "ratio": ratio,
             "i_min": ratio * spec.ibias[0] + fixed, "i_max": ratio * spec.ibias[1] + fixed}
            for cell, name, ratio, fixed in rows]


def _point(tables, dev: dict, current: float, vds: float, corner=TYPICAL):
    """The operating point of a sized device at a current."""
    table = tables[dev["model"]]
    return table.at_id_w(current / dev["w"], *corner, dev["l"], vds)


def pg_range(spec: LdoSpec, tables, pass_cell: dict) -> dict:
    """The pass gate's lowest level (VIN minimum, full load) and highest (VIN maximum, least load)."""
    pmos = tables[kit.PMOS_HV]
    low, high = math.inf, -math.inf
    for corner, temp in WORST_CORNERS:
        full = pmos.at_id_w(spec.iload[1] / pass_cell["w"], corner, temp, pass_cell["l"], spec.vin[0] - spec.vout)
        light = pmos.at_id_w(max(spec.iload[0], 1e-6) / pass_cell["w"], corner, temp, pass_cell["l"],
                             spec.vin[1] - spec.vout)
        low = min(low, spec.vin[0] - full.vgs)
        high = max(high, spec.vin[1] - light.vgs)
    return {"pg_low": low, "pg_high": high}


def check_headroom(spec: LdoSpec, tables, cells: dict, pg: dict) -> dict:
    """Refuse on paper where a device leaves saturation at a bounding corner."""
    fast, accurate = cells["fast_path"]["devices"], cells["accurate_path"]["devices"]
    worst = {"vin_needed": -math.inf}
    for corner, temp in WORST_CORNERS:
        where = (corner, temp)
        i = spec.ibias[1]
        for pair, tail, current in ((fast["MP3"], fast["MP1"], fast["MP3"]["ratio"] * i),
                                    (accurate["MP4"], accurate["MP2"], ACC_PAIR.ratio * i)):
            vsg = _point(tables, pair, current, VDS_SIZING, where).vgs
            tail_point = _point(tables, tail, 2 * current, VDS_SIZING, where)
            needed = spec.vref + vsg + 2 / tail_point.gm_id
            if needed > worst["vin_needed"]:
                worst = {"vin_needed": needed, "corner": corner, "temp": temp}
    if worst["vin_needed"] > spec.vin[0]:
        raise SizingError(f"headroom: VIN min {spec.vin[0]:g} V < VREF + VSG(pair) + VDSsat(tail) = "
                          f"{worst['vin_needed']:.3f} V at {worst['corner']}, {worst['temp']:g} degC and "
                          f"IBIAS {spec.ibias[1] * 1e9:g} nA")

    # The pass gate's sinks and sources must stay saturated at the ends of PG's range.
    side = fast["MN4"]["ratio"] * spec.ibias[1]
    sink = max(2 / _point(tables, fast["MN4"], side, 0.2, where).gm_id for where in WORST_CORNERS)
    source = max(2 / _point(tables, fast["MP5"], side, 0.2, where).gm_id for where in WORST_CORNERS)
    if pg["pg_low"] < sink:
        raise SizingError(f"PG range: the pass device needs PG at {pg['pg_low']:.3f} V at full load and VIN min, "
                          f"below VDSsat {sink:.3f} V of the NMOS that pull PG down; widen the pass device")
    if spec.vin[1] - pg["pg_high"] < source:
        raise SizingError(f"PG range: the pass device needs PG at {pg['pg_high']:.3f} V at the least load and "
                          f"VIN max, within VSDsat {source:.3f} V of VIN; the PMOS that pull PG up cannot reach it")
    return {**worst, "pg_sink_vdsat": sink, "pg_source_vdsat": source}


def quiescent(spec: LdoSpec, rows: list[dict]) -> dict:
    iq = {"iq_min": sum(row["i_min"] for row in rows), "iq_max": sum(row["i_max"] for row in rows)}
    for cell in ("bias", "fast_path", "accurate_path"):
        iq[f"{cell}_min"] = sum(row["i_min"] for row in rows if row["cell"] == cell)
        iq[f"{cell}_max"] = sum(row["i_max"] for row in rows if row["cell"] == cell)
    return iq


def size_dual_ea(spec: LdoSpec, tables: Path | dict = Path("build/gmid")) -> Design:
    if not isinstance(tables, dict):
        tables = load_tables(Path(tables))
    pass_cell = size_pass(tables[kit.PMOS_HV], spec.vin[0], spec.vout, spec.iload[1])
    check_pass_area(pass_cell["ng"], pass_cell["w_finger"], spec.iload[1], spec.held.area_mm2 * 1e-6)
    divider = size_divider(spec.vout, spec.vref)
    pg = pg_range(spec, tables, pass_cell)
    base = {"kit": spec.kit, "topology": "dual-ea", "spec": spec_record(spec),
            "tables": {model: table.kit_version for model, table in tables.items()},
            "pass_pmos": pass_cell, "fb_divider": divider, "rbrk": size_rbrk(), "straps": size_straps(spec.iload[1]),
            "cap_out": size_capacitor(COUT, "on-chip part of the output capacitance, fixed")}

    misses = []
    for fast_tail, bleed in PLANS:
        cells = size_amplifiers(spec, tables, fast_tail, bleed)
        accurate = cells["accurate_path"]["devices"]
        rows = branches(spec, divider["current"], fast_tail, bleed, accurate)
        iq = quiescent(spec, rows)
        if iq["iq_max"] > spec.held.iq:
            misses.append(f"fast tail {fast_tail} and bleed {bleed} x IBIAS draw {iq['iq_max'] * 1e6:.2f} uA at "
                          f"{spec.ibias[1] * 1e9:g} nA, above the {spec.held.iq * 1e6:g} uA limit")
            continue
        headroom = check_headroom(spec, tables, cells, pg)
        data = {**base, **cells}
        spread = predict_spread(spec, data)
        if spread["spread_3sigma"] > spec.held.vout_spread:
            misses.append(f"fast tail {fast_tail} and bleed {bleed} x IBIAS: output spread 3 sigma = 3 sqrt((sigma_acc "
                          f"/ beta)^2 + (sigma_fast / (1 + K) / beta)^2 + sigma_divider^2) = "
                          f"{spread['spread_3sigma'] * 1e3:.2f} mV, above the {spec.held.vout_spread * 1e3:g} mV limit")
            continue
        plan = {"fast_tail": fast_tail, "accurate_tail": ACCURATE_TAIL, "accurate_gm2": accurate["MN4"]["ratio"],
                "mirror": accurate["MN4"]["ratio"] / accurate["MNX"]["ratio"],
                "limit": ACCURATE_LEG * accurate["MNL"]["ng"]}
        found = compensation.compensate(spec, tables, data, plan, bleed)
        if "miss" in found:
            misses.append(f"fast tail {fast_tail} and bleed {bleed} x IBIAS: {found['miss']}")
            continue
        data.update(cap_cc=found["cap_cc"], cap_cp=found["cap_cp"])
        # The power-up hold joins the bias cell; released, it draws its headroom copy and leakage.
        hold = size_hold(spec, tables, cells["bias"]["devices"], found["cap_cc"])
        data["bias"] = {"devices": {**cells["bias"]["devices"], **hold["devices"]}, "hold": hold["passives"]}
        leak = hold["predicted"]["hold_released_max"] - hold["devices"]["MNG"]["ratio"] * spec.ibias[1]
        rows = rows + [{"cell": "bias", "branch": "hold, released: MNG and the off devices' leakage",
                        "ratio": hold["devices"]["MNG"]["ratio"],
                        "i_min": hold["devices"]["MNG"]["ratio"] * spec.ibias[0],
                        "i_max": hold["devices"]["MNG"]["ratio"] * spec.ibias[1] + leak}]
        iq = quiescent(spec, rows)
        predicted = {"ibias_design": ibias_design(spec), **iq, **pg, **headroom, **found["predicted"],
                     **hold["predicted"],
                     **predict_fb(spec, tables, data, plan, bleed), **predict_offset(spec, tables, data, plan, bleed),
                     "fast_tail": fast_tail, "bleed": bleed,
                     **spread, **ibias_window(spec, tables, data, plan, bleed, rows),
                     "iq_max_hot": iq["iq_max"] + spec.vout / (divider["r_total"] * (1 + kit.RHIGH_TC1 * 98.0))
                     - divider["current"]}
        drawable(data)
        return Design({**data, "branches": rows, "predicted": predicted})
    raise SizingError("plans: no plan of fast-path current and bleed holds the specification's limits on paper; "
                      + "; ".join(misses))


def drawable(data: dict) -> None:
    """Refuse on paper what the layout's plans cannot draw: the divider's split and every rows cell's fingers."""
    try:
        plans.divider_order(data["fb_divider"]["units_top"], data["fb_divider"]["units_bottom"])
        for name in plans.PLANS:
            plans.plan(name, data[name]["devices"])
    except plans.PlanError as error:
        raise SizingError(f"layout: {error}") from None


def predict_spread(spec: LdoSpec, data: dict) -> dict:
    """Sigma of VOUT from the divider and the input offset of each path, the fast path's divided by 1 + K.

    An input pair adds sqrt(2) sigma(VT) of its device, and a mirror sqrt(2) sigma(VT) times its gm over
    the pair's gm, which in weak and moderate inversion is the ratio of their gm/ID. The fast path has two
    NMOS mirrors and one PMOS mirror."""
    fast, acc = data["fast_path"]["devices"], data["accurate_path"]["devices"]
    beta = spec.vref / spec.vout
    accurate = math.sqrt(2 * sigma_vt(acc["MP4"]) ** 2
                         + 2 * (sigma_vt(acc["MN3"]) * ACC_LOAD.gm_id / ACC_PAIR.gm_id) ** 2)
    fast_in = math.sqrt(2 * sigma_vt(fast["MP3"]) ** 2
                        + 4 * (sigma_vt(fast["MN2"]) * FAST_NLOAD.gm_id / FAST_PAIR.gm_id) ** 2
                        + 2 * (sigma_vt(fast["MP5"]) * FAST_PLOAD.gm_id / FAST_PAIR.gm_id) ** 2)
    divider = data["fb_divider"]["sigma_vout"] * spec.vout
    total = math.sqrt((accurate / beta) ** 2 + (fast_in / (1 + ACCURATE_K) / beta) ** 2 + divider ** 2)
    return {"sigma_vout": total, "sigma_in_accurate": accurate, "sigma_in_fast": fast_in,
            "sigma_vout_divider": divider, "spread_3sigma": 3 * total}


def ibias_window(spec: LdoSpec, tables, data: dict, plan: dict, bleed: int, rows: list[dict]) -> dict:
    """The IBIAS range in which the predictions hold every row, and what sets each end."""
    per_ibias = sum(row["ratio"] for row in rows)
    divider_hot = spec.vout / (data["fb_divider"]["r_total"] * (1 + kit.RHIGH_TC1 * (125.0 - 27.0)))

    def failing(ibias: float) -> str:
        iq = per_ibias * ibias + divider_hot
        if iq > spec.held.iq:
            return f"quiescent current {iq * 1e6:.2f} uA at 125 degC"
        wanted = replace(spec, ibias=(ibias, ibias))
        worst = compensation.summary(compensation.Model(wanted, tables, data, plan, bleed)
                                     .evaluate(data["cap_cc"]["value"], data["cap_cp"]["value"]))
        for name, limit in (("pm", spec.held.phase_margin), ("pm_no_load", spec.held.phase_margin_no_load),
                            ("psrr_1k", spec.held.psrr_1k), ("phase_dip", compensation.DIP_GOAL)):
            key, value = worst[name]
            if value < limit:
                return f"{name} {value:.1f} at {compensation.describe(key)}"
        return ""

    ends = {}
    for end, inside, outside in (("low", spec.ibias[0], spec.ibias[0] / 10), ("high", spec.ibias[1], spec.ibias[1] * 4)):
        if failing(inside):
            raise SizingError(f"IBIAS window: the predictions miss a row at the {end} end of the range itself, "
                              f"{failing(inside)}")
        reason = failing(outside)
        if not reason:
            ends[end] = (outside, f"beyond {outside * 1e9:g} nA, not searched further")
            continue
        for _ in range(6):                        # geometric bisection to within a few percent
            middle = math.sqrt(inside * outside)
            found = failing(middle)
            inside, outside, reason = (middle, outside, reason) if not found else (inside, middle, found)
        ends[end] = (inside, reason)
    return {"ibias_window": [ends["low"][0], ends["high"][0]], "ibias_window_low_set_by": ends["low"][1],
            "ibias_window_high_set_by": ends["high"][1]}


def predict_fb(spec: LdoSpec, tables, data: dict, plan: dict, bleed: int) -> dict:
    """The loop broken at FB at mos_tt, 27 degC, VIN minimum, the design IBIAS, 100 pF and 1 mA, for
    the whole regulator and for each path alone, with the output pole at no load."""
    where = {"corner": "mos_tt", "temp": 27.0, "vin": spec.vin[0], "ibias": ibias_design(spec),
             "cload": spec.cload[1]}
    small = compensation.operating_point(spec, tables, data, plan, where, 1e-3, bleed)
    small = replace(small, cc=data["cap_cc"]["value"], c_p=small.c_p + data["cap_cp"]["value"])
    result = {}
    for name, variant in (("regulator", small), ("fast_path", replace(small, gm2=0.0)),
                          ("accurate_path", replace(small, gm1=0.0))):
        figures = fb_figures(loop_at_fb(stack([variant]))[0])
        result.update({f"{key}_{name}": value for key, value in figures.items()})
    idle = compensation.operating_point(spec, tables, data, plan, where, 0.0, bleed)
    result["output_pole_no_load_hz"] = compensation.output_pole_hz(idle)
    result["gmp_no_load"] = idle.gmp
    result["beta_gm1_over_cc_hz"] = small.beta * small.gm1 / (2 * math.pi * small.cc)
    return result


def predict_offset(spec: LdoSpec, tables, data: dict, plan: dict, bleed: int) -> dict:
    """Sigma of the offset current at PGA at 1 mA, at the design point and at the mismatch rows' corner
    (mos_tt, -40 degC) at the ends of VIN and IBIAS, with gm2's current beside it."""
    result = {}
    for name, temp, vin, ibias in (("design", 27.0, spec.vin[0], ibias_design(spec)),
                                   ("cold_low", -40.0, spec.vin[0], spec.ibias[0]),
                                   ("cold_high", -40.0, spec.vin[1], spec.ibias[1])):
        where = {"corner": "mos_tt", "temp": temp, "vin": vin, "ibias": ibias, "cload": spec.cload[1]}
        offset = compensation.offset_at(spec, tables, data, plan, where, 1e-3, bleed)
        result[f"offset_{name}"] = {**offset, "temp": temp, "vin": vin, "ibias": ibias}
    return result


def spec_record(spec: LdoSpec) -> dict:
    return {"name": spec.name, "vin_min": spec.vin[0], "vin_max": spec.vin[1], "vout": spec.vout,
            "iload_min": spec.iload[0], "iload_max": spec.iload[1], "cload_min": spec.cload[0],
            "cload_max": spec.cload[1], "vref": spec.vref, "ibias_min": spec.ibias[0], "ibias_max": spec.ibias[1],
            "body_bias": spec.body_bias, "limits": dataclasses.asdict(spec.held),
            "limits_defaulted": list(spec.limits.defaulted())}
