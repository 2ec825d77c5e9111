import shutil

from conftest import VOUT, VREF, deck

from suwldosizer import kit, ngspice


def test_divider_follows_ohms_law(built):
    cell = built.design["fb_divider"]
    r_unit = kit.RHIGH_SHEET * cell["l"] / (cell["w"] - kit.RHIGH_DW) + 2 * kit.RHIGH_RZ / cell["w"]
    r_top = cell["units_top"] * r_unit
    r_bottom = cell["units_bottom"] * r_unit
    ratio = r_bottom / (r_top + r_bottom)
    current = VOUT / (r_top + r_bottom)

    assert abs(cell["r_unit"] / r_unit - 1) < 1e-3
    assert abs(cell["r_total"] / (r_top + r_bottom) - 1) < 1e-3
    assert abs(cell["ratio"] / ratio - 1) < 1e-3
    assert abs(ratio / (VREF / VOUT) - 1) < 1e-3
    assert abs(cell["current"] / current - 1) < 1e-3


def test_divider_netlist_dc(built, tmp_path):
    shutil.copy(built.folder / "fb_divider.spice", tmp_path / "fb_divider.spice")
    figures = ngspice.run(deck("divider_dc.sp"), tmp_path, expect=("vfb", "itop"))

    assert abs(figures["vfb"] / VREF - 1) < 0.01, f"FB at {figures['vfb']} V"
    current = built.design["fb_divider"]["current"]
    assert abs(figures["itop"] / current - 1) < 0.01, f"divider draws {figures['itop']} A, design {current} A"


def test_divider_spread_against_mismatch_samples(built, tmp_path):
    # The sizer's share of the output spread against the kit's mismatch model; 400 samples
    # estimate sigma within about 4 %.
    shutil.copy(built.folder / "fb_divider.spice", tmp_path / "fb_divider.spice")
    figures = ngspice.run(deck("divider_mc.sp"), tmp_path, expect=("fb_mean", "fb_sigma"))

    simulated = figures["fb_sigma"] / figures["fb_mean"]
    predicted = built.design["fb_divider"]["sigma_vout"]
    assert abs(simulated / predicted - 1) < 0.1, f"FB spread {simulated:.5f} simulated, {predicted:.5f} predicted"
