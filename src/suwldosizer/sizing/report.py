"""The sizer's printout: the devices, every branch current and the predicted figures."""

from __future__ import annotations

from .power_stage import pass_area


# Each limit's unit, scale and sense, and the prediction that the sizer holds against it
LIMITS = {
    "iq": ("uA", 1e6, "max", "iq_max_hot"), "vout": ("mV", 1e3, "window", None),
    "line_regulation": ("mV", 1e3, "max", None), "load_regulation": ("mV", 1e3, "max", None),
    "phase_margin": ("deg", 1.0, "min", "pm"), "psrr_1k": ("dB", 1.0, "min", "psrr_1k"),
    "vout_spread": ("mV", 1e3, "max", "spread_3sigma"), "powerup_peak": ("mV", 1e3, "max", None),
    "undershoot": ("mV", 1e3, "max", None), "overshoot": ("mV", 1e3, "max", None),
    "line_transient": ("mV", 1e3, "max", None), "phase_margin_no_load": ("deg", 1.0, "min", "pm_no_load"),
    "area_mm2": ("mm2", 1.0, "max", None),
}


def limits(design: dict) -> list[str]:
    spec, predicted = design["spec"], design["predicted"]
    lines = ["limits held (default: not given in the specification; on paper: the sizer's worst prediction)"]
    for name, (unit, scale, sense, figure) in LIMITS.items():
        value = spec["limits"][name]
        text = (f"{value[0] * scale:g} to {value[1] * scale:g}" if sense == "window"
                else f"{'<=' if sense == 'max' else '>='} {value * scale:g}")
        paper = f"on paper {predicted[figure] * scale:.4g} {unit}" if figure else "no prediction; its bench judges it"
        if name == "area_mm2":
            cell = design["pass_pmos"]
            paper = (f"the pass array alone {pass_area(cell['ng'], cell['w_finger'], cell['l']) * 1e6:.4g} {unit}; "
                     f"the drawn top cell is judged")
        default = "default" if name in spec["limits_defaulted"] else "given"
        lines.append(f"  {name:<21} {text + ' ' + unit:<20} {default:<8} {paper}")
    return lines + [""]


def report(design: dict) -> str:
    spec = design["spec"]
    low, high = spec["ibias_min"], spec["ibias_max"]
    lines = limits(design)

    item = design["pass_pmos"]
    lines.append(f"pass_pmos      {item['ng']} fingers of {item['w_finger'] * 1e6:g} um, W = {item['w'] * 1e6:g} um, "
                 f"L = {item['l'] * 1e6:g} um, {item['i_array'] * 1e3:.3f} mA at {item['corner']} {item['temp']:g} degC "
                 f"and PG = {item['vgate']:g} V ({item['margin']:.0%} over {spec['iload_max'] * 1e3:g} mA)")
    item = design["fb_divider"]
    lines.append(f"fb_divider     {item['units_top']} + {item['units_bottom']} units of {item['w'] * 1e6:g} x "
                 f"{item['l'] * 1e6:.2f} um, {item['r_total'] / 1e6:.4f} Mohm, {item['current'] * 1e6:.4f} uA, "
                 f"3 sigma of VOUT {3 * item['sigma_vout'] * spec['vout'] * 1e3:.1f} mV")
    item = design["straps"]
    lines.append(f"straps         VIN and VOUT on {item['metal']}, {item['width'] * 1e6:g} um wide for "
                 f"{item['current'] * 1e3:g} mA ({item['width_needed'] * 1e6:g} um at 2 mA/um), "
                 f"at least {item['vias_needed']} Via2 each")
    for name in ("cap_cc", "cap_cp", "cap_out"):
        item = design[name]
        lines.append(f"{name:<14} {item['units']} x {item['w'] * 1e6:.2f} um square, {item['value'] * 1e12:.3f} pF "
                     f"({item['basis']})")
    for cell in ("bias", "fast_path", "accurate_path"):
        for name, item in design[cell]["devices"].items():
            lines.append(f"{cell + '.' + name:<20} {item['model']:<13} W = {item['w'] * 1e6:7.2f} um "
                         f"L = {item['l'] * 1e6:5.2f} um ng = {item['ng']:<3} {item['ratio']:g} x IBIAS  {item['role']}")

    lines += ["", f"{'branch':<40} {'x IBIAS':>8} {f'uA at {low * 1e9:g} nA':>14} {f'uA at {high * 1e9:g} nA':>14}"]
    for row in design["branches"]:
        ratio = f"{row['ratio']:g}" if row["ratio"] else "-"
        lines.append(f"{row['cell'] + ': ' + row['branch']:<40} {ratio:>8} {row['i_min'] * 1e6:14.3f} "
                     f"{row['i_max'] * 1e6:14.3f}")
    predicted = design["predicted"]
    lines.append(f"{'quiescent current':<40} {'':>8} {predicted['iq_min'] * 1e6:14.3f} {predicted['iq_max'] * 1e6:14.3f}")

    lines += ["", f"compensation: fast tail {predicted['fast_tail']:g} x IBIAS, bleed {predicted['bleed']:g} x IBIAS, "
                  f"Cc {design['cap_cc']['value'] * 1e12:.2f} pF, Cp {design['cap_cp']['value'] * 1e12:.2f} pF, "
                  f"crossing of the paths at {predicted['wz_over_wu']:.3g} x the unity-gain frequency",
              "predicted at the pass-gate break over every condition of the specification (worst, where):"]
    for load in predicted["loads"]:
        low, high = predicted[f"crossing_{load}_hz"]
        lines.append(f"  margin at {load:<8} {predicted[f'pm_{load}']:6.1f} deg at {predicted[f'pm_{load}_at']}; "
                     f"crossing {low / 1e3:.3g} to {high / 1e3:.3g} kHz")
    lines += [f"  phase dip        {predicted['phase_dip']:6.1f} deg at {predicted['phase_dip_at']}",
              f"  PSRR at 1 kHz    {predicted['psrr_1k']:6.1f} dB at {predicted['psrr_1k_at']}",
              "", *offset_lines(predicted), "",
              f"predicted at FB, mos_tt, 27 degC, VIN {spec['vin_min']:g} V, IBIAS {predicted['ibias_design'] * 1e9:.1f} nA, "
              f"{spec['cload_max'] * 1e12:g} pF, 1 mA:"]
    for name in ("regulator", "fast_path", "accurate_path"):
        lines.append(f"  {name:<14} DC loop gain {predicted[f'gain_fb_db_{name}']:6.1f} dB, -3 dB at "
                     f"{predicted[f'f3db_fb_hz_{name}']:.3g} Hz, unity gain at {predicted[f'ugf_fb_hz_{name}'] / 1e3:.3g} kHz")
    lines += [f"  beta gm1 / 2 pi Cc {predicted['beta_gm1_over_cc_hz'] / 1e3:.3g} kHz; output pole with no load "
              f"{predicted['output_pole_no_load_hz'] / 1e3:.3g} kHz",
              f"  output spread    3 sigma {predicted['spread_3sigma'] * 1e3:.1f} mV (accurate pair and loads "
              f"{predicted['sigma_in_accurate'] * 1e3:.2f} mV at the input, divider {predicted['sigma_vout_divider'] * 1e3:.2f} mV "
              f"at VOUT, one sigma)",
              f"  quiescent current {predicted['iq_max_hot'] * 1e6:.2f} uA at IBIAS {spec['ibias_max'] * 1e9:g} nA and 125 degC",
              f"  IBIAS window     {predicted['ibias_window'][0] * 1e9:.0f} to {predicted['ibias_window'][1] * 1e9:.0f} nA; "
              f"below, {predicted['ibias_window_low_set_by']}; above, {predicted['ibias_window_high_set_by']}",
              f"  PG range over the corners {predicted['pg_low']:.3f} to {predicted['pg_high']:.3f} V; the input pairs "
              f"need VIN of {predicted['vin_needed']:.3f} V at {predicted['corner']} {predicted['temp']:g} degC"]
    if "hold_soft_start_tau" in predicted:
        low, high = predicted["hold_release_vin"]
        fast, slow = predicted["hold_bypass_ramp"]
        lines += ["", "power-up hold:",
                  f"  releases at VIN {low:.3f} to {high:.3f} V over the corners (VREF + VSG of MPG at MNG's copy)",
                  f"  soft start RSS x CSS {predicted['hold_soft_start_tau'] * 1e6:.1f} us; bypass closes "
                  f"{fast * 1e6:.0f} to {slow * 1e6:.0f} us after release",
                  f"  edge tracker {predicted['hold_tracker_c'] * 1e12:.2f} pF x dVIN/dt into PGA",
                  f"  released current {predicted['hold_released_max'] * 1e9:.2f} nA at most; IBIAS sense "
                  f"{predicted['hold_sense_min'] * 1e9:.1f} nA at the least IBIAS"]
    return "\n".join(lines)


def offset_lines(predicted: dict) -> list[str]:
    """The offset current that gm2 takes up, and what its spread does to K, the crossing and the margins."""
    sigmas = predicted["offset_sigmas"]
    lines = [f"offset current at PGA, one sigma at 1 mA and mos_tt (fast path, MP5, gm2 against MNX), against gm2's current:"]
    for name in ("design", "cold_low", "cold_high"):
        item = predicted[f"offset_{name}"]
        lines.append(f"  {item['temp']:g} degC, VIN {item['vin']:g} V, IBIAS {item['ibias'] * 1e9:.1f} nA: "
                     f"{item['total'] * 1e9:.2f} nA ({item['fast'] * 1e9:.2f}, {item['source'] * 1e9:.2f}, "
                     f"{item['mirror'] * 1e9:.2f}) against {item['gm2'] * 1e9:.1f} nA")
    for name, label in (("low", f"-{sigmas:g} sigma"), ("nominal", "nominal"), ("high", f"+{sigmas:g} sigma")):
        k, ratio = predicted[f"k_{name}"], predicted[f"wz_over_wu_{name}"]
        lines.append(f"  {label:<10} K {k[0]:.1f} to {k[1]:.1f}, crossing of the paths {ratio[0]:.3g} to {ratio[1]:.3g} x "
                     f"the unity-gain frequency")
    lines.append(f"  within +-{sigmas:g} sigma: margin {predicted['pm_offset']:.1f} deg at {predicted['pm_offset_at']}; "
                 f"no load {predicted['pm_no_load_offset']:.1f} deg; dip {predicted['phase_dip_offset']:.1f} deg")
    return lines
