"""Sizing of the dual error-amplifier regulator from the gm/ID tables.

Every current is a multiple of IBIAS. Devices are sized at the geometric mean of the IBIAS range,
mos_tt and 27 degC, and the design is then checked on paper at the corners that bound it."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .. import gmid, kit
from ..design import Design
from ..spec import LdoSpec
from .power_stage import (CC, COUT, SizingError, check_pass_area, size_capacitor, size_divider, size_pass,
                          size_rbrk, snap)

CP = 5e-12
TYPICAL = ("mos_tt", 27.0)
WORST_CORNERS = [(corner, temp) for corner in kit.MOS_CORNERS for temp in (-40.0, 125.0)]
VDS_SIZING = 0.6

# Currents as multiples of IBIAS
BLEED = 16
FAST_TAIL = 2
ACCURATE_LEG = 0.5
ACCURATE_TAIL = 1
ACCURATE_GM2 = 1


@dataclass(frozen=True)
class Role:
    """A device's place in the circuit: model, length, inversion level and current (times IBIAS)."""
    model: str
    l: float
    gm_id: float
    ratio: float
    about: str


# Mirrors run near moderate inversion at the longest length for matching at tens of nanoamperes.
# Input pairs sit in weak inversion for gm. The preamplifier's loads are short (L = 1 um) to keep its
# gain, and with it the phase dip of the two integrators, in bounds.
NMOS_UNIT = Role(kit.NMOS_HV, 10e-6, 15.0, 1, "NMOS mirror unit, IBIAS")
PMOS_UNIT = Role(kit.PMOS_HV, 10e-6, 10.0, 1, "PMOS mirror unit, IBIAS")
FAST_PAIR = Role(kit.PMOS_HV, 2e-6, 20.0, FAST_TAIL / 2, "fast-path input pair")
FAST_NLOAD = Role(kit.NMOS_HV, 4e-6, 15.0, FAST_TAIL / 2, "fast-path NMOS diodes and mirrors")
FAST_PLOAD = Role(kit.PMOS_HV, 4e-6, 15.0, FAST_TAIL / 2, "fast-path PMOS diode and mirror")
ACC_PAIR = Role(kit.PMOS_HV, 4e-6, 20.0, ACCURATE_TAIL / 2, "accurate-path input pair")
ACC_LOAD = Role(kit.NMOS_HV, 1e-6, 22.0, ACCURATE_TAIL / 2, "preamplifier loads")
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


def size_amplifiers(spec: LdoSpec, tables) -> dict:
    i = ibias_design(spec)
    n_unit = width(tables, NMOS_UNIT, i)
    p_unit = width(tables, PMOS_UNIT, i)
    p_leg = width(tables, ACC_PUNIT, ACCURATE_LEG * i)
    pair = width(tables, FAST_PAIR, FAST_PAIR.ratio * i)
    nload = width(tables, FAST_NLOAD, FAST_NLOAD.ratio * i)
    pload = width(tables, FAST_PLOAD, FAST_PLOAD.ratio * i)
    acc_pair = width(tables, ACC_PAIR, ACC_PAIR.ratio * i)
    acc_load = width(tables, ACC_LOAD, ACC_LOAD.ratio * i)

    def role(name: Role, ratio: float, about: str = ""):
        return {"ratio": ratio, "role": about or name.about}

    bias = {
        "MN0": device(kit.NMOS_HV, n_unit, NMOS_UNIT.l, **role(NMOS_UNIT, 1)),
        "MN1": device(kit.NMOS_HV, n_unit, NMOS_UNIT.l, **role(NMOS_UNIT, 1)),
        "MP0": device(kit.PMOS_HV, p_unit, PMOS_UNIT.l, **role(PMOS_UNIT, 1)),
        "MN2": device(kit.NMOS_HV, n_unit, NMOS_UNIT.l, BLEED, **role(NMOS_UNIT, BLEED, "no-load bleed from VOUT")),
    }
    fast = {
        "MP1": device(kit.PMOS_HV, p_unit, PMOS_UNIT.l, FAST_TAIL, **role(PMOS_UNIT, FAST_TAIL, "fast-path tail")),
        "MP2": device(kit.PMOS_HV, pair, FAST_PAIR.l, **role(FAST_PAIR, FAST_PAIR.ratio)),
        "MP3": device(kit.PMOS_HV, pair, FAST_PAIR.l, **role(FAST_PAIR, FAST_PAIR.ratio)),
        **{name: device(kit.NMOS_HV, nload, FAST_NLOAD.l, **role(FAST_NLOAD, FAST_NLOAD.ratio))
           for name in ("MN1", "MN2", "MN3", "MN4")},
        **{name: device(kit.PMOS_HV, pload, FAST_PLOAD.l, **role(FAST_PLOAD, FAST_PLOAD.ratio))
           for name in ("MP4", "MP5")},
    }
    # The leg is the NMOS unit scaled to half its width; every other current of the path mirrors the leg.
    accurate = {
        "MN1": device(kit.NMOS_HV, snap(n_unit * ACCURATE_LEG), NMOS_UNIT.l,
                      **role(NMOS_UNIT, ACCURATE_LEG, "accurate-path tail leg from IBIAS")),
        "MP1": device(kit.PMOS_HV, p_leg, ACC_PUNIT.l, **role(ACC_PUNIT, ACCURATE_LEG)),
        "MP2": device(kit.PMOS_HV, p_leg, ACC_PUNIT.l, round(ACCURATE_TAIL / ACCURATE_LEG),
                      **role(ACC_PUNIT, ACCURATE_TAIL, "accurate-path tail, from the tail leg")),
        "MP3": device(kit.PMOS_HV, acc_pair, ACC_PAIR.l, **role(ACC_PAIR, ACC_PAIR.ratio)),
        "MP4": device(kit.PMOS_HV, acc_pair, ACC_PAIR.l, **role(ACC_PAIR, ACC_PAIR.ratio)),
        "MN2": device(kit.NMOS_HV, acc_load, ACC_LOAD.l, **role(ACC_LOAD, ACC_LOAD.ratio)),
        "MN3": device(kit.NMOS_HV, acc_load, ACC_LOAD.l, **role(ACC_LOAD, ACC_LOAD.ratio)),
        "MN4": device(kit.NMOS_HV, acc_load, ACC_LOAD.l, round(ACCURATE_GM2 / ACC_LOAD.ratio),
                      **role(ACC_LOAD, ACCURATE_GM2, "gm2, preamplifier loads in parallel")),
        "MP5": device(kit.PMOS_HV, p_leg, ACC_PUNIT.l, round(ACCURATE_GM2 / ACCURATE_LEG),
                      **role(ACC_PUNIT, ACCURATE_GM2, "source against gm2, from the tail leg")),
    }
    return {"bias": {"devices": bias}, "fast_path": {"devices": fast}, "accurate_path": {"devices": accurate}}


def branches(spec: LdoSpec, divider_current: float) -> list[dict]:
    """Every branch from VIN to VSS, as a multiple of IBIAS or a fixed current."""
    rows = [
        ("bias", "IBIAS itself", 1, 0.0),
        ("bias", "PB diode MP0 and MN1", 1, 0.0),
        ("bias", "bleed MN2 from VOUT", BLEED, 0.0),
        ("fast_path", "tail MP1", FAST_TAIL, 0.0),
        ("fast_path", "diode MP4 and mirror MN3", FAST_TAIL / 2, 0.0),
        ("fast_path", "output MP5 and MN4 at PG", FAST_TAIL / 2, 0.0),
        ("accurate_path", "leg MP1 and MN1", ACCURATE_LEG, 0.0),
        ("accurate_path", "tail MP2", ACCURATE_TAIL, 0.0),
        ("accurate_path", "gm2 MN4 against MP5 at PG", ACCURATE_GM2, 0.0),
        ("fb_divider", "divider", 0, divider_current),
    ]
    return [{"cell": cell, "branch": name, "ratio": ratio,
             "i_min": ratio * spec.ibias[0] + fixed, "i_max": ratio * spec.ibias[1] + fixed}
            for cell, name, ratio, fixed in rows]


def _point(tables, dev: dict, current: float, vds: float, corner=TYPICAL):
    """The operating point of a sized device at a current."""
    table = tables[dev["model"]]
    return table.at_id_w(current / dev["w"], *corner, dev["l"], vds)


def predict(spec: LdoSpec, tables, cells: dict, pass_cell: dict, divider: dict, caps: dict) -> dict:
    i = ibias_design(spec)
    fast, accurate = cells["fast_path"]["devices"], cells["accurate_path"]["devices"]
    beta = spec.vref / spec.vout

    # Small-signal figures at the design IBIAS, mos_tt, 27 degC
    gm1 = _point(tables, fast["MP3"], FAST_PAIR.ratio * i, VDS_SIZING).gm_id * FAST_PAIR.ratio * i
    pre = _point(tables, accurate["MP4"], ACC_PAIR.ratio * i, VDS_SIZING)
    gm_pre = pre.gm_id * ACC_PAIR.ratio * i
    load = _point(tables, accurate["MN3"], ACC_LOAD.ratio * i, VDS_SIZING)
    r_p = 1 / (gm_pre / pre.gm_gds + load.gm_id * ACC_LOAD.ratio * i / load.gm_gds)
    gm2_point = _point(tables, accurate["MN4"], ACCURATE_GM2 * i, VDS_SIZING)
    gm2 = gm2_point.gm_id * ACCURATE_GM2 * i
    g_pg = gm2 / gm2_point.gm_gds
    for name, current in (("MN4", FAST_TAIL / 2 * i), ("MP5", FAST_TAIL / 2 * i)):
        point = _point(tables, fast[name], current, VDS_SIZING)
        g_pg += point.gm_id * current / point.gm_gds
    point = _point(tables, accurate["MP5"], ACCURATE_GM2 * i, VDS_SIZING)
    g_pg += point.gm_id * ACCURATE_GM2 * i / point.gm_gds
    r_pg = 1 / g_pg

    # Pass device at 1 mA: gmp and its output conductance, with the divider and bleed as load
    pmos = tables[kit.PMOS_HV]
    vds_pass = spec.vin[0] - spec.vout
    i_load = 1e-3
    pass_point = pmos.at_id_w(i_load / pass_cell["w"], *TYPICAL, pass_cell["l"], vds_pass)
    gmp = pass_point.gm_id * i_load
    r_out = 1 / (gmp / pass_point.gm_gds + i_load / spec.vout)
    gain_fast = gm1 * r_pg
    gain_accurate = gm_pre * r_p * gm2 * r_pg
    loop_gain = beta * (gain_fast + gain_accurate) * gmp * r_out

    return {
        "ibias_design": i,
        "gm1": gm1, "gm_pre": gm_pre, "gm2": gm2, "r_pg": r_pg, "r_p": r_p,
        "gain_fast_db": 20 * math.log10(gain_fast),
        "gain_accurate_db": 20 * math.log10(gain_accurate),
        "loop_gain_db": 20 * math.log10(loop_gain),
        "ugf_fb_hz": beta * gm1 / (2 * math.pi * caps["cap_cc"]["value"]),
        "wz_hz": gm_pre * gm2 / (2 * math.pi * caps["cap_cp"]["value"] * gm1),
    }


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
        for pair, tail, current in ((fast["MP3"], fast["MP1"], FAST_PAIR.ratio * i),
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
    sink = max(2 / _point(tables, fast["MN4"], FAST_TAIL / 2 * spec.ibias[1], 0.2, where).gm_id
               for where in WORST_CORNERS)
    source = max(2 / _point(tables, fast["MP5"], FAST_TAIL / 2 * spec.ibias[1], 0.2, where).gm_id
                 for where in WORST_CORNERS)
    if pg["pg_low"] < sink:
        raise SizingError(f"PG range: the pass device needs PG at {pg['pg_low']:.3f} V at full load and VIN min, "
                          f"below VDSsat {sink:.3f} V of the NMOS that pull PG down; widen the pass device")
    if spec.vin[1] - pg["pg_high"] < source:
        raise SizingError(f"PG range: the pass device needs PG at {pg['pg_high']:.3f} V at the least load and "
                          f"VIN max, within VSDsat {source:.3f} V of VIN; the PMOS that pull PG up cannot reach it")
    return {**worst, "pg_sink_vdsat": sink, "pg_source_vdsat": source}


def size_dual_ea(spec: LdoSpec, tables: Path | dict = Path("build/gmid")) -> Design:
    if not isinstance(tables, dict):
        tables = load_tables(Path(tables))
    pass_cell = size_pass(tables[kit.PMOS_HV], spec.vin[0], spec.vout, spec.iload[1])
    check_pass_area(pass_cell["ng"], pass_cell["w_finger"], spec.iload[1], spec.limits.area_mm2 * 1e-6)
    divider = size_divider(spec.vout, spec.vref)
    caps = {"cap_cc": size_capacitor(CC), "cap_out": size_capacitor(COUT), "cap_cp": size_capacitor(CP)}
    cells = size_amplifiers(spec, tables)
    pg = pg_range(spec, tables, pass_cell)
    headroom = check_headroom(spec, tables, cells, pg)
    rows = branches(spec, divider["current"])
    iq = {"iq_min": sum(row["i_min"] for row in rows), "iq_max": sum(row["i_max"] for row in rows)}
    for cell in ("bias", "fast_path", "accurate_path"):
        iq[f"{cell}_min"] = sum(row["i_min"] for row in rows if row["cell"] == cell)
        iq[f"{cell}_max"] = sum(row["i_max"] for row in rows if row["cell"] == cell)
    if iq["iq_max"] > spec.limits.iq:
        raise SizingError(f"quiescent current: the branches draw {iq['iq_max'] * 1e6:.2f} uA at IBIAS "
                          f"{spec.ibias[1] * 1e9:g} nA, above the {spec.limits.iq * 1e6:g} uA limit")
    predicted = {**predict(spec, tables, cells, pass_cell, divider, caps), **iq, **pg, **headroom}
    return Design({
        "kit": spec.kit, "topology": "dual-ea", "spec": spec_record(spec),
        "tables": {model: table.kit_version for model, table in tables.items()},
        "pass_pmos": pass_cell, "fb_divider": divider, **caps, **cells, "rbrk": size_rbrk(),
        "branches": rows, "predicted": predicted,
    })


def spec_record(spec: LdoSpec) -> dict:
    return {"name": spec.name, "vin_min": spec.vin[0], "vin_max": spec.vin[1], "vout": spec.vout,
            "iload_min": spec.iload[0], "iload_max": spec.iload[1], "cload_min": spec.cload[0],
            "cload_max": spec.cload[1], "vref": spec.vref, "ibias_min": spec.ibias[0], "ibias_max": spec.ibias[1],
            "body_bias": spec.body_bias}
