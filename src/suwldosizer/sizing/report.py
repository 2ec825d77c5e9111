"""The sizer's printout: the devices, every branch current and the predicted figures."""

from __future__ import annotations


def report(design: dict) -> str:
    spec = design["spec"]
    low, high = spec["ibias_min"], spec["ibias_max"]
    lines = []

    item = design["pass_pmos"]
    lines.append(f"pass_pmos      {item['ng']} fingers of {item['w_finger'] * 1e6:g} um, W = {item['w'] * 1e6:g} um, "
                 f"L = {item['l'] * 1e6:g} um, {item['i_array'] * 1e3:.3f} mA at {item['corner']} {item['temp']:g} degC "
                 f"and PG = {item['vgate']:g} V ({item['margin']:.0%} over {spec['iload_max'] * 1e3:g} mA)")
    item = design["fb_divider"]
    lines.append(f"fb_divider     {item['units_top']} + {item['units_bottom']} units of {item['w'] * 1e6:g} x "
                 f"{item['l'] * 1e6:.2f} um, {item['r_total'] / 1e6:.4f} Mohm, {item['current'] * 1e6:.4f} uA, "
                 f"3 sigma of VOUT {3 * item['sigma_vout'] * spec['vout'] * 1e3:.1f} mV")
    for name in ("cap_cc", "cap_cp", "cap_out"):
        item = design[name]
        lines.append(f"{name:<14} {item['units']} x {item['w'] * 1e6:.2f} um square, {item['value'] * 1e12:.3f} pF")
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

    lines += ["", f"predicted at IBIAS {predicted['ibias_design'] * 1e9:.1f} nA, mos_tt, 27 degC, 1 mA:",
              f"  DC gain, fast path to PG        {predicted['gain_fast_db']:.1f} dB",
              f"  DC gain, accurate path to PG    {predicted['gain_accurate_db']:.1f} dB",
              f"  DC loop gain broken at FB       {predicted['loop_gain_db']:.1f} dB",
              f"  unity-gain frequency at FB      {predicted['ugf_fb_hz'] / 1e3:.1f} kHz (beta gm1 / 2 pi Cc)",
              f"  crossing of the two paths       {predicted['wz_hz'] / 1e3:.2f} kHz (gm_pre gm2 / 2 pi Cp gm1)",
              f"  PG range over the corners       {predicted['pg_low']:.3f} to {predicted['pg_high']:.3f} V",
              f"  VIN needed by the input pairs   {predicted['vin_needed']:.3f} V at {predicted['corner']} "
              f"{predicted['temp']:g} degC"]
    return "\n".join(lines)
