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
GUARD_DIP = 6.0
GUARD_PSRR = 2.0
DIP_GOAL = 20.0

CC_STEPS = tuple(x * 0.5e-12 for x in range(6, 31))      # 3 to 15 pF
RATIOS = (1 / 2, 1 / 3, 1 / 4, 1 / 6, 1 / 8)             # wz / wu at the design point
BLEEDS = (16, 20, 24)


class CompensationError(ValueError):
    pass


def conditions(spec) -> list[dict]:
    return [{"corner": corner, "temp": temp, "vin": vin, "ibias": ibias, "cload": cload}
            for corner, temp, vin, ibias, cload in itertools.product(kit.MOS_CORNERS, TEMPS, spec.vin, spec.ibias,
                                                                    spec.cload)]


def operating_point(spec, tables, data: dict, ratios: dict, where: dict, load: float, bleed: int) -> Small:
    """The loop's small-signal values at one condition and load; Cc is 0 and Cp holds only gm2's gate."""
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

    pre_side = ratios["accurate_tail"] / 2 * i
    i_gm2 = ratios["accurate_gm2"] * i
    pre = point(pmos, acc["MP4"], pre_side, 0.6)
    load_point = point(nmos, acc["MN3"], pre_side, 0.6)
    gm_load = load_point.gm_id * pre_side
    gm2_point = point(nmos, acc["MN4"], i_gm2, pg)
    gm2_source = point(pmos, acc["MP5"], i_gm2, vin - pg)

    return Small(
        beta=spec.vref / spec.vout,
        gm1=pair.gm_id * side,
        fast_poles=poles,
        gm_pre=pre.gm_id * pre_side,
        pre_mirror=gm_load / (gate_cap(nmos, acc["MN2"]) + gate_cap(nmos, acc["MN3"])),
        g_p=pre.gm_id * pre_side / pre.gm_gds + gm_load / load_point.gm_gds,
        c_p=gate_cap(nmos, acc["MN4"]),
        gm2=gm2_point.gm_id * i_gm2,
        g_pga_gnd=sink.gm_id * side / sink.gm_gds + gm2_point.gm_id * i_gm2 / gm2_point.gm_gds,
        g_pga_vin=source.gm_id * side / source.gm_gds + gm2_source.gm_id * i_gm2 / gm2_source.gm_gds,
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

    def __init__(self, spec, tables, data: dict, ratios: dict, bleed: int):
        self.loads = loads(spec)
        self.keys = [(tuple(where.values()), load) for where in conditions(spec) for load in self.loads]
        self.points = [operating_point(spec, tables, data, ratios, where, self.loads[load], bleed)
                       for where in conditions(spec) for load in self.loads]
        self.stacked = stack(self.points)
        self.bleed = bleed

    def evaluate(self, cc: float, cp: float) -> dict:
        small = replace(self.stacked, cc=self.stacked.cc + cc, c_p=self.stacked.c_p + cp)
        return dict(zip(self.keys, figures(small)))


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


def margins_hold(worst: dict, limits) -> bool:
    return (worst["pm"][1] >= limits.phase_margin + GUARD_PM
            and worst["pm_no_load"][1] >= limits.phase_margin_no_load + GUARD_PM
            and worst["phase_dip"][1] >= DIP_GOAL + GUARD_DIP)


def compensate(spec, tables, data: dict, plan: dict, bleed: int) -> dict:
    """Cc and Cp for one plan of currents, or the reason that none holds the rows on paper."""
    from .power_stage import size_capacitor

    model = Model(spec, tables, data, plan, bleed)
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
        if (index, ratio) not in cache:
            cap_cc, cap_cp = caps(CC_STEPS[index], ratio)
            results = model.evaluate(cap_cc["value"], cap_cp["value"])
            cache[index, ratio] = (cap_cc, cap_cp, results, summary(results))
        return cache[index, ratio]

    candidates = []
    for ratio in RATIOS:
        if not margins_hold(judge(len(CC_STEPS) - 1, ratio)[3], spec.held):
            continue
        low, high = 0, len(CC_STEPS) - 1          # the margins rise with Cc: find the least Cc that holds
        while low < high:
            middle = (low + high) // 2
            if margins_hold(judge(middle, ratio)[3], spec.held):
                high = middle
            else:
                low = middle + 1
        candidates.append((ratio, *judge(low, ratio)))

    if not candidates:
        worst = judge(len(CC_STEPS) - 1, RATIOS[-1])[3]
        failing = [name for name, limit in (("pm_no_load", spec.held.phase_margin_no_load + GUARD_PM),
                                            ("pm", spec.held.phase_margin + GUARD_PM),
                                            ("phase_dip", DIP_GOAL + GUARD_DIP)) if worst[name][1] < limit]
        name = failing[0]
        key, value = worst[name]
        point = model.points[model.keys.index(key)]
        if name == "phase_dip":
            return {"miss": f"phase dip {value:.1f} deg at {describe(key)}: the preamplifier's pole and the "
                            f"crossing of the paths leave the two integrators too close to -180 deg"}
        return {"miss": f"{'margin with no load' if name == 'pm_no_load' else 'phase margin'} {value:.1f} deg "
                        f"at {describe(key)} with Cc of {CC_STEPS[-1] * 1e12:g} pF: the output pole gmp/Cout, "
                        f"{output_pole_hz(point) / 1e3:.3g} kHz there, lies too close to the unity-gain frequency"}

    # The trade (F4): a later crossing of the paths gives more loop gain at 1 kHz and less margin.
    ratio, cap_cc, cap_cp, results, worst = max(candidates, key=lambda item: item[4]["psrr_1k"][1])
    if worst["psrr_1k"][1] < spec.held.psrr_1k + GUARD_PSRR:
        return {"miss": f"PSRR at 1 kHz {worst['psrr_1k'][1]:.1f} dB at {describe(worst['psrr_1k'][0])}, the best "
                        f"of the crossings that keep the margins (wz = {ratio:.3g} wu, Cc {cap_cc['value'] * 1e12:.2f} "
                        f"pF): the trade between margin and PSRR leaves no room"}
    return {"cap_cc": cap_cc, "cap_cp": cap_cp, "predicted": predictions(results, worst, ratio, model.loads)}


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
