"""Compensation: Cc, Cp and the bleed, chosen on the loop model at every condition of the specification.

The accurate path's crossing with the fast path, wz = gm_pre gm2 / (Cp gm1), is placed by the trade
between margin and PSRR (F4): of the crossings that keep every margin, the one with the best PSRR."""

from __future__ import annotations

import itertools
import math
from dataclasses import replace

from .. import kit
from .loop_model import Small, clamp_vds, figures, gate_cap, rsil, stack

TEMPS = (-40.0, 125.0)
# The loop bench's loads: the least, 100 uA, 1 mA and the most, as far as the specification's range goes
LOAD_STEPS = (100e-6, 1e-3)


def loads(spec) -> dict[str, float]:
    currents = sorted({spec.iload[0], *(step for step in LOAD_STEPS if spec.iload[0] < step < spec.iload[1]),
                       spec.iload[1]})
    named = {(f"{current * 1e3:g}m" if current >= 1e-3 else f"{current * 1e6:g}u"): current for current in currents}
    return {**named, "no_load": 0.0}

# Room kept above each limit on paper, for what the model leaves out
GUARD_PM = 8.0
# The margin with no load is a stretch row, and the model reads it within a degree of the schematic since
# gm2 stands at the leg's current (51.5 against 50.8 deg at worst), so it keeps less room than the binding
# loaded margin; 8 degrees cost the PSRR, a binding row, 1.7 dB at its worst corner on paper.
GUARD_PM_NO_LOAD = 6.0
GUARD_DIP = 6.0
# With gm2 at the leg's current the model reads the PSRR above ngspice at its worst corner (45.2 on paper,
# 43.5 on the schematic and 41.7 dB extracted), so 2 dB of room is not enough there
GUARD_PSRR = 4.0
DIP_GOAL = 20.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# The margins hold with the offset current at PGA at this many sigma either way (G4)
OFFSET_SIGMAS = 3.0

CC_STEPS = tuple(x * 0.25e-12 for x in range(12, 61))    # 3 to 15 pF
RATIOS = (1 / 2, 1 / 3, 1 / 4, 1 / 5, 1 / 6, 1 / 7, 1 / 8)     # wz / wu at the design point
BLEEDS = (16, 20, 24)


class CompensationError(ValueError):
    pass


def conditions(spec) -> list[dict]:
    return [{"corner": corner, "temp": temp, "vin": vin, "ibias": ibias, "cload": cload}
            for corner, temp, vin, ibias, cload in itertools.product(kit.MOS_CORNERS, TEMPS, spec.vin, spec.ibias,
                                                                    spec.cload)]


def sigma_vt(device: dict) -> float:
    return kit.MOS_AVT[device["model"]] / math.sqrt(device["w"] * device["l"] * device.get("stack", 1))


def offset_current(spec, tables, data: dict, ratios: dict, where: dict, pg: float) -> dict:
    """Sigma of the current that gm2 takes up at PGA beyond its source, from the kit's mismatch.

    The fast path's output carries its pair's and its three mirrors' errors, each gm sqrt(2) sigma(VT).
    MP5 against the leg adds to it. gm2 against its replica MNX moves MNX's current as much as an offset
    current of gm2 sqrt(sigma4^2 + sigmaX^2) would."""
    nmos, pmos = tables[kit.NMOS_HV], tables[kit.PMOS_HV]
    corner, temp, vin, i = where["corner"], where["temp"], where["vin"], where["ibias"]
    fast, acc = data["fast_path"]["devices"], data["accurate_path"]["devices"]

    def gm(table, device, current, vds):
        return table.at_id_w(current / device["w"], corner, temp, device["l"], clamp_vds(vds)).gm_id * current

    side = ratios["fast_tail"] / 2 * i
    terms = [gm(pmos, fast["MP3"], side, 0.6) * math.hypot(sigma_vt(fast["MP2"]), sigma_vt(fast["MP3"])),
             gm(nmos, fast["MN3"], side, 0.6) * math.hypot(sigma_vt(fast["MN1"]), sigma_vt(fast["MN3"])),
             gm(nmos, fast["MN4"], side, pg) * math.hypot(sigma_vt(fast["MN2"]), sigma_vt(fast["MN4"])),
             gm(pmos, fast["MP5"], side, vin - pg) * math.hypot(sigma_vt(fast["MP4"]), sigma_vt(fast["MP5"]))]
    i_gm2 = ratios["accurate_gm2"] * i
    source = gm(pmos, acc["MP5"], i_gm2, vin - pg) * math.hypot(sigma_vt(acc["MP1"]), sigma_vt(acc["MP5"]))
    mirror = gm(nmos, acc["MN4"], i_gm2, pg) * math.hypot(sigma_vt(acc["MN4"]), sigma_vt(acc["MNX"]))
    fast_sigma = math.sqrt(sum(term ** 2 for term in terms))
    return {"fast": fast_sigma, "source": source, "mirror": mirror, "gm2": i_gm2,
            "total": math.sqrt(fast_sigma ** 2 + source ** 2 + mirror ** 2)}


def offset_at(spec, tables, data: dict, ratios: dict, where: dict, load: float, bleed: int) -> dict:
    """offset_current at one condition and load, with PG where the pass device needs it."""
    pmos = tables[kit.PMOS_HV]
    divider = spec.vout / (data["fb_divider"]["r_total"] * (1 + kit.RHIGH_TC1 * (where["temp"] - 27.0)))
    passed = data["pass_pmos"]
    point = pmos.at_id_w((load + divider + bleed * where["ibias"]) / passed["w"], where["corner"], where["temp"],
                         passed["l"], clamp_vds(where["vin"] - spec.vout))
    return offset_current(spec, tables, data, ratios, where, where["vin"] - point.vgs)


def limit_conductance(table, device: dict, capacity: float, current: float, corner: str, temp: float,
                      where: dict) -> float:
    """Conductance of MNL in its linear region while it carries current against its capacity I_sat.

    In the EKV model the drain's transconductance is I_spec / (2 UT) (sqrt(1 + 4 i_r) - 1), with the
    reverse current i_r = (I_sat - I) / I_spec; I_spec follows from gm/ID at I_sat, and the slope n from
    gm/ID deep in weak inversion, both read off the table. In weak inversion it is (I_sat - I) / UT."""
    if current >= capacity:
        raise CompensationError(f"MNL saturates: gm2's current {current * 1e9:.1f} nA reaches its limit "
                                f"{capacity * 1e9:.1f} nA at {corner}, {temp:g} degC, VIN {where['vin']:g} V, "
                                f"IBIAS {where['ibias'] * 1e9:g} nA")
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    saturated = table.at_id_w(capacity / device["w"], corner, temp, device["l"], 0.6)
    weak = table.at_id_w(capacity / device["w"] * 0.03, corner, temp, device["l"], 0.6)
    slope = 1 / (weak.gm_id * thermal)
    forward = ((2 / (slope * thermal * saturated.gm_id) - 1) ** 2 - 1) / 4
    spec_current = capacity / forward
    reverse = (capacity - current) / spec_current
    return spec_current / (2 * thermal) * (math.sqrt(1 + 4 * reverse) - 1)


def gm2_currents(offset: dict, sigmas: float, where: dict) -> tuple[float, float]:
    """gm2's current with the offset current at sigmas, and m times MNX's, which gm2's own mismatch against
    MNX moves too; refused where either is cut off."""
    at = (f"at {where['corner']}, {where['temp']:g} degC, VIN {where['vin']:g} V, "
          f"IBIAS {where['ibias'] * 1e9:g} nA")
    taken = math.hypot(offset["fast"], offset["source"])
    gm2 = offset["gm2"] + sigmas * taken
    replica = offset["gm2"] + sigmas * offset["total"]
    if gm2 <= 0:
        raise CompensationError(f"gm2 cuts off at {sigmas:+g} sigma: I2 {sigmas:+g} sigma(offset current) = "
                                f"{offset['gm2'] * 1e9:.1f} nA {sigmas:+g} x {taken * 1e9:.1f} nA <= 0 {at}")
    if replica <= 0:
        raise CompensationError(f"MNX cuts off at {sigmas:+g} sigma: I2 {sigmas:+g} sigma(offset current and gm2 "
                                f"against MNX) = {offset['gm2'] * 1e9:.1f} nA {sigmas:+g} x "
                                f"{offset['total'] * 1e9:.1f} nA <= 0 {at}")
    return gm2, replica


def operating_point(spec, tables, data: dict, ratios: dict, where: dict, load: float, bleed: int,
                    sigmas: float = 0.0) -> Small:
    """The loop's small-signal values at one condition and load, with the offset current at PGA at
    sigmas; Cc is 0 and Cp holds only the gates of gm2 and its replica."""
    nmos, pmos = tables[kit.NMOS_HV], tables[kit.PMOS_HV]
    corner, temp, vin, i = where["corner"], where["temp"], where["vin"], where["ibias"]
    fast, acc = data["fast_path"]["devices"], data["accurate_path"]["devices"]
    passed = data["pass_pmos"]

    def point(table, device, current, vds):
        return table.at_id_w(current / device["w"], corner, temp, device["l"], clamp_vds(vds))

    divider = spec.vout / (data["fb_divider"]["r_total"] * (1 + kit.RHIGH_TC1 * (temp - 27.0)))
    i_pass = load + divider + bleed * i
    pass_point = point(pmos, passed, i_pass, vin - spec.vout)
    pg = vin - pass_point.vgs

    side = ratios["fast_tail"] / 2 * i
    pair = point(pmos, fast["MP3"], side, 0.6)
    mirror_n = point(nmos, fast["MN2"], side, 0.6)
    mirror_p = point(pmos, fast["MP4"], side, 0.8)
    sink = point(nmos, fast["MN4"], side, pg)
    source = point(pmos, fast["MP5"], side, vin - pg)
    gm_n, gm_p = mirror_n.gm_id * side, mirror_p.gm_id * side
    poles = (gm_n / (gate_cap(nmos, fast["MN2"]) + gate_cap(nmos, fast["MN4"])),
             gm_n / (gate_cap(nmos, fast["MN1"]) + gate_cap(nmos, fast["MN3"])),
             gm_p / (gate_cap(pmos, fast["MP4"]) + gate_cap(pmos, fast["MP5"])))

    # gm2 takes up the offset current; its replica MNX, a diode on P, carries 1 / m of it
    pre_side = ratios["accurate_tail"] / 2 * i
    i_gm2, i_replica = ratios["accurate_gm2"] * i, ratios["accurate_gm2"] * i / ratios["mirror"]
    if sigmas:
        offset = offset_current(spec, tables, data, ratios, where, pg)
        i_gm2, i_replica = gm2_currents(offset, sigmas, where)
        i_replica /= ratios["mirror"]
    pre = point(pmos, acc["MP4"], pre_side, 0.6)
    load_point = point(nmos, acc["MN3"], pre_side, 0.6)
    gm_load = load_point.gm_id * pre_side
    gm2_point = point(nmos, acc["MN4"], i_gm2, pg)
    gm2_source = point(pmos, acc["MP5"], ratios["accurate_gm2"] * i, vin - pg)
    # MNX sits at the VGS of gm2's fingers, so it has their gm/ID; its stack and its source's have
    # output conductances far below its gm
    gm_replica = point(nmos, acc["MN4"], i_replica * ratios["mirror"], 0.5).gm_id * i_replica
    degeneration = 1 + gm2_point.gm_id * i_gm2 / limit_conductance(nmos, acc["MNL"], ratios["limit"] * i, i_gm2,
                                                                    corner, temp, where)

    return Small(
        beta=spec.vref / spec.vout,
        gm1=pair.gm_id * side,
        fast_poles=poles,
        gm_pre=pre.gm_id * pre_side,
        pre_mirror=gm_load / (gate_cap(nmos, acc["MN2"]) + gate_cap(nmos, acc["MN3"])),
        g_p=pre.gm_id * pre_side / pre.gm_gds + gm_load / load_point.gm_gds + gm_replica / degeneration,
        c_p=gate_cap(nmos, acc["MN4"]) + gate_cap(nmos, acc["MNX"]),
        gm2=gm2_point.gm_id * i_gm2 / degeneration,
        g_pga_gnd=sink.gm_id * side / sink.gm_gds + gm2_point.gm_id * i_gm2 / gm2_point.gm_gds,
        g_pga_vin=source.gm_id * side / source.gm_gds + gm2_source.gm_id * ratios["accurate_gm2"] * i / gm2_source.gm_gds,
        gmp=pass_point.gm_id * i_pass,
        gds_pass=pass_point.gm_id * i_pass / pass_point.gm_gds,
        c_pg=pass_point.cgg_w * passed["w"],
        g_out=divider / spec.vout,
        c_out=data["cap_out"]["value"] + where["cload"],
        cc=0.0,
        r_brk=rsil(data["rbrk"]),
    )


def output_pole_hz(small: Small) -> float:
    """The output pole, gmp / (Cout + Cload + the pass gate), which Cc splits away from PG's."""
    return small.gmp / (2 * math.pi * (small.c_out + small.c_pg))


class Model:
    """Operating points of every condition and load for one bleed, evaluated for any Cc and Cp."""

    def __init__(self, spec, tables, data: dict, ratios: dict, bleed: int, sigmas: float = 0.0):
        self.loads = loads(spec)
        self.keys = [(tuple(where.values()), load) for where in conditions(spec) for load in self.loads]
        self.points = [operating_point(spec, tables, data, ratios, where, self.loads[load], bleed, sigmas)
                       for where in conditions(spec) for load in self.loads]
        self.stacked = stack(self.points)
        self.bleed = bleed
        self.sigmas = sigmas

    def evaluate(self, cc: float, cp: float) -> dict:
        small = replace(self.stacked, cc=self.stacked.cc + cc, c_p=self.stacked.c_p + cp)
        return dict(zip(self.keys, figures(small)))

    def paths(self, cc: float, cp: float) -> dict:
        """K = A1 gm2 / gm1 and the crossing of the paths over the unity-gain frequency, least and most."""
        m = self.stacked
        k = m.gm_pre * m.gm2 / (m.g_p * m.gm1)
        ratio = (m.gm_pre * m.gm2 / (m.gm1 * (m.c_p + cp))) / (m.beta * m.gm1 / cc)
        return {"k": [float(k.min()), float(k.max())], "wz_over_wu": [float(ratio.min()), float(ratio.max())]}


def worst_of(summaries: list[dict]) -> dict:
    """The least of each figure over the nominal and shifted models."""
    return {name: min((item[name] for item in summaries), key=lambda found: found[1]) for name in summaries[0]}


def summary(results: dict) -> dict:
    """Worst figures over every condition, the loaded margins apart from the margin with no load."""
    loaded = {key: min(value["margins"]) for key, value in results.items() if key[1] != "no_load"}
    no_load = {key: min(value["margins"]) for key, value in results.items() if key[1] == "no_load"}
    # The psrr bench's loads are the least, 1 mA and the most
    named = sorted({key[1] for key in results if key[1] != "no_load"}, key=lambda name: float(name[:-1]) *
                   (1e-3 if name.endswith("m") else 1e-6))
    kept = {named[0], named[-1], "1m"}
    psrr = {key: value["psrr_1k_db"] for key, value in results.items() if key[1] in kept}
    dip = {key: value["phase_dip"] for key, value in results.items()}
    return {"pm": least(loaded), "pm_no_load": least(no_load), "psrr_1k": least(psrr), "phase_dip": least(dip)}


def least(values: dict) -> tuple:
    """The key and value of the least of values."""
    if not values:
        raise CompensationError("no figure to compare")
    key = min(values, key=values.get)
    return key, values[key]


def cp_for(ratio: float, cc: float, typical: Small) -> float:
    """Cp that puts wz = gm_pre gm2 / (Cp gm1) at ratio x wu, with wu = beta gm1 / Cc, at the design point."""
    return typical.gm_pre * typical.gm2 * cc / (typical.beta * typical.gm1 ** 2 * ratio)


def describe(key) -> str:
    (corner, temp, vin, ibias, cload), load = key
    return f"{corner}, {temp:g} degC, VIN {vin:g} V, IBIAS {ibias * 1e9:g} nA, {cload * 1e12:g} pF, load {load}"


def margins_hold(worst: dict, spread: dict, limits) -> bool:
    """The margins at the nominal point, and the loaded margin and the dip over the offset current's spread
    too; the margin with no load is a stretch row and only recorded there."""
    return (worst["pm"][1] >= limits.phase_margin + GUARD_PM
            and worst["pm_no_load"][1] >= limits.phase_margin_no_load + GUARD_PM_NO_LOAD
            and worst["phase_dip"][1] >= DIP_GOAL + GUARD_DIP
            and spread["pm"][1] >= limits.phase_margin + GUARD_PM
            and spread["phase_dip"][1] >= DIP_GOAL + GUARD_DIP)


def compensate(spec, tables, data: dict, plan: dict, bleed: int) -> dict:
    """Cc and Cp for one plan of currents, or the reason that none holds the rows on paper."""
    from .power_stage import size_capacitor

    model = Model(spec, tables, data, plan, bleed)
    try:
        shifted = [Model(spec, tables, data, plan, bleed, sigmas) for sigmas in (-OFFSET_SIGMAS, OFFSET_SIGMAS)]
    except CompensationError as error:
        return {"miss": str(error)}
    design_point = {"corner": "mos_tt", "temp": 27.0, "vin": spec.vin[0],
                    "ibias": math.sqrt(spec.ibias[0] * spec.ibias[1]), "cload": spec.cload[1]}
    typical = operating_point(spec, tables, data, plan, design_point, 1e-3, bleed)

    def caps(cc: float, ratio: float):
        cap_cc = size_capacitor(cc, "Cc, by the loop model at every condition of the specification")
        cap_cp = size_capacitor(cp_for(ratio, cap_cc["value"], typical),
                                f"Cp, for a crossing of the paths at {ratio:.3g} x the unity-gain frequency")
        return cap_cc, cap_cp

    cache = {}

    def judge(index: int, ratio: float):
        """Caps, nominal results and the worst figures, the margins over the offset current's spread too."""
        if (index, ratio) not in cache:
            cap_cc, cap_cp = caps(CC_STEPS[index], ratio)
            results = model.evaluate(cap_cc["value"], cap_cp["value"])
            nominal = summary(results)
            spread = worst_of([nominal, *(summary(item.evaluate(cap_cc["value"], cap_cp["value"]))
                                          for item in shifted)])
            cache[index, ratio] = (cap_cc, cap_cp, results, spread, nominal)
        return cache[index, ratio]

    candidates = []
    for ratio in RATIOS:
        if not margins_hold(*judge(len(CC_STEPS) - 1, ratio)[4:2:-1], spec.held):
            continue
        low, high = 0, len(CC_STEPS) - 1          # the margins rise with Cc: find the least Cc that holds
        while low < high:
            middle = (low + high) // 2
            if margins_hold(*judge(middle, ratio)[4:2:-1], spec.held):
                high = middle
            else:
                low = middle + 1
        candidates.append((ratio, *judge(low, ratio)))

    if not candidates:
        spread, nominal = judge(len(CC_STEPS) - 1, RATIOS[-1])[3:]
        failing = [(name, found) for name, found, limit in (
            ("pm_no_load", nominal, spec.held.phase_margin_no_load + GUARD_PM_NO_LOAD),
            ("pm", nominal, spec.held.phase_margin + GUARD_PM), ("phase_dip", nominal, DIP_GOAL + GUARD_DIP),
            ("pm", spread, spec.held.phase_margin + GUARD_PM), ("phase_dip", spread, DIP_GOAL + GUARD_DIP))
            if found[name][1] < limit]
        name, worst = failing[0]
        key, value = worst[name]
        point = model.points[model.keys.index(key)]
        if worst is spread and nominal[name][1] >= spread[name][1] + 1e-9:
            figure = "phase margin" if name == "pm" else "phase dip"
            return {"miss": f"{figure} {value:.1f} deg at {describe(key)} with the offset current at PGA at "
                            f"{OFFSET_SIGMAS:g} sigma: the crossing of the paths wz = K gm_x / Cp moves with gm2's "
                            f"current out of the band where the margins hold"}
        if name == "phase_dip":
            return {"miss": f"phase dip {value:.1f} deg at {describe(key)}: the preamplifier's pole and the "
                            f"crossing of the paths leave the two integrators too close to -180 deg"}
        return {"miss": f"{'margin with no load' if name == 'pm_no_load' else 'phase margin'} {value:.1f} deg "
                        f"at {describe(key)} with Cc of {CC_STEPS[-1] * 1e12:g} pF: the output pole gmp/Cout, "
                        f"{output_pole_hz(point) / 1e3:.3g} kHz there, lies too close to the unity-gain frequency"}

    # The trade (F4): a later crossing of the paths gives more loop gain at 1 kHz and less margin.
    ratio, cap_cc, cap_cp, results, spread, worst = max(candidates, key=lambda item: item[5]["psrr_1k"][1])
    if worst["psrr_1k"][1] < spec.held.psrr_1k + GUARD_PSRR:
        return {"miss": f"PSRR at 1 kHz {worst['psrr_1k'][1]:.1f} dB at {describe(worst['psrr_1k'][0])}, the best "
                        f"of the crossings that keep the margins (wz = {ratio:.3g} wu, Cc {cap_cc['value'] * 1e12:.2f} "
                        f"pF): the trade between margin and PSRR leaves no room"}
    predicted = predictions(results, worst, ratio, model.loads)
    for name in ("pm", "pm_no_load", "phase_dip"):
        key, value = spread[name]
        predicted[f"{name}_offset"] = value
        predicted[f"{name}_offset_at"] = describe(key)
    for name, item in (("nominal", model), ("low", shifted[0]), ("high", shifted[1])):
        for key, value in item.paths(cap_cc["value"], cap_cp["value"]).items():
            predicted[f"{key}_{name}"] = value
    predicted["offset_sigmas"] = OFFSET_SIGMAS
    return {"cap_cc": cap_cc, "cap_cp": cap_cp, "predicted": predicted}


def predictions(results: dict, worst: dict, ratio: float, loads: dict) -> dict:
    """What the loop and psrr benches should print, worst first, with the conditions."""
    predicted = {"wz_over_wu": ratio, "loads": list(loads)}
    for name, (key, value) in worst.items():
        predicted[name] = value
        predicted[f"{name}_at"] = describe(key)
    for load in loads:
        rows = {key: value for key, value in results.items() if key[1] == load}
        key, value = least({key: min(item["margins"]) for key, item in rows.items()})
        crossings = [item["crossing_hz"] for item in rows.values()]
        predicted[f"pm_{load}"] = value
        predicted[f"pm_{load}_at"] = describe(key)
        predicted[f"crossing_{load}_hz"] = [min(crossings), max(crossings)]
    return predicted
