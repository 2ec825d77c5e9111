import dataclasses
import re
from pathlib import Path

import pytest
from conftest import ROOT, SPEC, bench_deck, command_bench

from suwldosizer import kit, ngspice, spec
from suwldosizer.cells import CELLS
from suwldosizer.sizing import SizingError, size_dual_ea


def bench(name: str, folder: Path, built, corner: str, temp: float, vdd: float, ibias: str) -> str:
    return bench_deck(name, built, corner, temp, vdd, ibias)


def test_branches_add_up_to_the_quiescent_current(built):
    rows, predicted = built.design["branches"], built.design["predicted"]
    assert sum(row["i_min"] for row in rows) == pytest.approx(predicted["iq_min"], rel=1e-12)
    assert sum(row["i_max"] for row in rows) == pytest.approx(predicted["iq_max"], rel=1e-12)
    for cell in ("bias", "fast_path", "accurate_path"):
        assert sum(row["i_max"] for row in rows if row["cell"] == cell) == pytest.approx(predicted[f"{cell}_max"])


def test_fast_path_currents_by_hand(built, tables):
    # VSG of the PB diode at IBIAS, read off the table, drives the tail; the tail splits over the pair.
    nmos, pmos = tables[kit.NMOS_HV], tables[kit.PMOS_HV]
    ibias = built.design["predicted"]["ibias_design"]
    bias, fast = built.design["bias"]["devices"], built.design["fast_path"]["devices"]
    diode = pmos.at_id_w(ibias / bias["MP0"]["w"], "mos_tt", 27.0, bias["MP0"]["l"], 0.75)
    tail = pmos.at_vgs(diode.vgs, "mos_tt", 27.0, fast["MP1"]["l"], 0.4).id_w * fast["MP1"]["w"]
    assert tail == pytest.approx(2 * ibias, rel=0.1)
    pair = pmos.at_id_w(tail / 2 / fast["MP3"]["w"], "mos_tt", 27.0, fast["MP3"]["l"], 0.6)
    assert pair.gm_id == pytest.approx(20.0, rel=0.1)
    sink = nmos.at_id_w(tail / 2 / fast["MN4"]["w"], "mos_tt", 27.0, fast["MN4"]["l"], 0.6)
    assert sink.gm_id == pytest.approx(15.0, rel=0.1)


@pytest.mark.parametrize("ibias, end", [("100n", "min"), ("250n", "max")])
def test_block_currents_against_ngspice(built, tmp_path, ibias, end):
    # Predicted against simulated at mos_tt, 27 degC: within 20 %, or the miss stands in signoff/pending.
    figures = ngspice.run(bench("blocks", tmp_path, built, "mos_tt", 27.0, 1.8, ibias), tmp_path,
                          expect=("iq_bias", "iq_fast_path", "iq_accurate_path", "iq_regulator"))
    predicted = built.design["predicted"]
    pending = (ROOT / "signoff" / "pending").read_text()
    for block, key in (("bias", "bias"), ("fast_path", "fast_path"), ("accurate_path", "accurate_path"),
                       ("regulator", "iq")):
        simulated = figures[f"iq_{block}"] * 1e-6
        expected = predicted[f"{key}_{end}"]
        if abs(simulated / expected - 1) > 0.2:
            row = re.search(rf"^suwldosizer:compare:{block}\s.*quiescent", pending, re.MULTILINE)
            assert row, f"{block}: {simulated * 1e6:.3f} uA simulated, {expected * 1e6:.3f} uA predicted, not listed"


@pytest.mark.parametrize("corner, temp, vdd, load", [
    ("mos_ss", -40.0, 3.6, "10u"), ("mos_ff", 125.0, 3.6, "10u"), ("mos_ss", -40.0, 1.8, "2m"), ("mos_ff", 125.0, 1.8, "2m")])
def test_pass_gate_reaches_its_level(built, tmp_path, corner, temp, vdd, load):
    # DR1: PG goes where the pass device needs it at the ends of the load and VIN ranges (the load bench),
    # and VOUT holds there (the dc bench).
    figures = ngspice.run(bench("dc", tmp_path / "dc", built, corner, temp, vdd, "100n"), tmp_path / "dc",
                          expect=(f"vout_{load}",))
    assert 1170 <= figures[f"vout_{load}"] <= 1230
    figures = ngspice.run(bench("load", tmp_path / "load", built, corner, temp, vdd, "100n"), tmp_path / "load",
                          expect=(f"pg_{load}",))
    low, high = built.design["predicted"]["pg_low"], built.design["predicted"]["pg_high"]
    assert low * 1e3 - 50 <= figures[f"pg_{load}"] <= high * 1e3 + 50


def test_headroom_refusal_names_the_equation(tables):
    wanted = dataclasses.replace(spec.read(SPEC), vref=1.0)
    with pytest.raises(SizingError, match=r"headroom: VIN min 1.8 V < VREF \+ VSG\(pair\) \+ VDSsat\(tail\)"):
        size_dual_ea(wanted, tables)


def test_quiescent_refusal(tables):
    wanted = dataclasses.replace(spec.read(SPEC), ibias=(400e-9, 500e-9))
    with pytest.raises(SizingError, match="above the 10 uA limit"):
        size_dual_ea(wanted, tables)


def test_design_records_the_tables(built, tables):
    assert built.design["tables"] == {model: table.kit_version for model, table in tables.items()}


def test_python_flow(tmp_path, tables):
    data = size_dual_ea(spec.LdoSpec(vin=(1.8, 3.6), vout=1.2, iload=(10e-6, 2e-3), cload=(10e-12, 100e-12)),
                        tables)
    paths = data.write_spice(tmp_path)
    assert {path.name for path in paths} == {f"{cell}.spice" for cell in CELLS}


@pytest.fixture(scope="module")
def fb_loops(built, tmp_path_factory):
    """The loop at FB of the whole regulator and of each path, at the sizer's design point."""
    ibias = f"{built.design['predicted']['ibias_design'] * 1e9:.1f}n"
    found = {}
    for name, path in (("regulator", "both"), ("fast_path", "fast"), ("accurate_path", "accurate")):
        result = command_bench(built, tmp_path_factory.mktemp(path), "loopfb.py", "--path", path, ibias=ibias)
        assert result.returncode == 0, result.stderr
        found[name] = ngspice.parse_figures(result.stdout)
    return found


@pytest.mark.parametrize("block", ["regulator", "fast_path", "accurate_path"])
def test_loop_at_fb_against_ngspice(built, fb_loops, block):
    # A factor of 2 fails outright; more than 20 % apart must stand in signoff/pending with both numbers.
    predicted, measured = built.design["predicted"], fb_loops[block]
    pending = (ROOT / "signoff" / "pending").read_text()
    for name, ratio in (("gain", 10 ** ((predicted[f"gain_fb_db_{block}"] - measured["gain_dc"]) / 20)),
                        ("ugf", predicted[f"ugf_fb_hz_{block}"] / measured["ugf"])):
        assert 0.5 < ratio < 2.0, f"{block} {name}: predicted / simulated = {ratio:.2f}"
        if abs(ratio - 1) > 0.2:
            assert re.search(rf"^suwldosizer:compare:{block}\s.*{'DC loop gain' if name == 'gain' else 'unity-gain'}",
                             pending, re.MULTILINE), f"{block} {name} {ratio:.2f} is not listed"


def test_unity_gain_frequency_by_hand(built, tables):
    # beta gm1 / (2 pi Cc), gm1 of one fast-path input device read off the table at its current
    fast = built.design["fast_path"]["devices"]
    side = fast["MP3"]["ratio"] * built.design["predicted"]["ibias_design"]
    gm1 = tables[kit.PMOS_HV].at_id_w(side / fast["MP3"]["w"], "mos_tt", 27.0, fast["MP3"]["l"], 0.6).gm_id * side
    beta = built.design["spec"]["vref"] / built.design["spec"]["vout"]
    hand = beta * gm1 / (2 * 3.141592653589793 * built.design["cap_cc"]["value"])
    assert built.design["predicted"]["ugf_fb_hz_regulator"] == pytest.approx(hand, rel=0.25)


def test_output_pole_with_no_load_by_hand(built, tables):
    # gmp / (2 pi Cout) at the divider's and the bleed's current, mos_tt, 27 degC, VIN minimum
    design = built.design
    current = design["fb_divider"]["current"] + design["predicted"]["bleed"] * design["predicted"]["ibias_design"]
    passed = design["pass_pmos"]
    point = tables[kit.PMOS_HV].at_id_w(current / passed["w"], "mos_tt", 27.0, passed["l"], 0.6)
    cout = design["cap_out"]["value"] + design["spec"]["cload_max"]
    hand = point.gm_id * current / (2 * 3.141592653589793 * cout)
    assert design["predicted"]["output_pole_no_load_hz"] == pytest.approx(hand, rel=0.05)


def test_load_capacitance_beyond_compensation_is_refused(tables):
    wanted = dataclasses.replace(spec.read(SPEC), cload=(10e-12, 10e-9))
    with pytest.raises(SizingError, match="output pole"):
        size_dual_ea(wanted, tables)


def test_spread_by_hand(built):
    # sigma(VT) = AVT / sqrt(W L): 7 mV um (NMOS) and 4.5 mV um (PMOS); the accurate path sets VOUT,
    # its loads weighed by gm/ID 20 over the pair's 12, and the input offset is multiplied by 1 / beta = 2.
    acc, design = built.design["accurate_path"]["devices"], built.design
    pair = 4.5e-3 / ((acc["MP4"]["w"] * acc["MP4"]["l"]) ** 0.5 * 1e6)
    load = 7.0e-3 / ((acc["MN3"]["w"] * acc["MN3"]["l"]) ** 0.5 * 1e6) * 20 / 12
    divider = design["fb_divider"]["sigma_vout"] * 1.2
    hand = 3 * ((2 * (2 * pair ** 2 + 2 * load ** 2) ** 0.5) ** 2 + divider ** 2) ** 0.5
    assert design["predicted"]["spread_3sigma"] == pytest.approx(hand, rel=0.05)


def test_quiescent_current_and_window_by_hand(built):
    # Every branch is a multiple of IBIAS; the divider draws its most at 125 degC (rhigh -2300 ppm/K).
    design = built.design
    ratios = sum(row["ratio"] for row in design["branches"])
    divider = 1.2 / (design["fb_divider"]["r_total"] * (1 - 2300e-6 * 98))
    assert design["predicted"]["iq_max_hot"] == pytest.approx(ratios * 250e-9 + divider, rel=0.01)
    low, high = design["predicted"]["ibias_window"]
    if "quiescent" in design["predicted"]["ibias_window_high_set_by"]:
        assert high == pytest.approx((10e-6 - divider) / ratios, rel=0.03)
    assert low <= 100e-9 and high >= 250e-9


@pytest.mark.parametrize("share, refused", [(0.995, True), (1.001, False)])
def test_spread_limit_just_under_and_over_the_prediction(built, tables, share, refused):
    # The prediction of the always-on design is 3 sigma = 19.3 mV; a fast tail of 4 x IBIAS would give
    # 19.23 mV, so a limit 0.5 % under 19.3 mV is below every plan's.
    predicted = built.design["predicted"]["spread_3sigma"]
    wanted = spec.read(SPEC)
    wanted = dataclasses.replace(wanted, limits=dataclasses.replace(wanted.limits, vout_spread=share * predicted))
    if refused:
        with pytest.raises(SizingError, match=r"output spread 3 sigma = 3 sqrt\(\(sigma_acc / beta\)\^2"):
            size_dual_ea(wanted, tables)
    else:
        assert size_dual_ea(wanted, tables)["predicted"]["spread_3sigma"] == pytest.approx(predicted)
