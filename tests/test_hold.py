import dataclasses
import os
import re
import sys

import pytest
from conftest import ROOT, SPEC, bench_deck, spice_options

from suwldosizer import kit, ngspice, spec
from suwldosizer.cells import CELLS
from suwldosizer.sizing import SizingError, hold


bench = bench_deck


def test_soft_start_time_constant_by_hand(built):
    # RSS is rhigh at 1360 ohm/sq over a body of w - 0.08 um, CSS cap_cmim at 1.5 fF/um2: 5 Mohm and 2.5 pF.
    parts = built.design["bias"]["hold"]
    rss, css = parts["rss"], parts["css"]
    ohms = 1360 * rss["segments"] * rss["l"] / (rss["w"] - 0.08e-6)
    farads = 1.5e-3 * css["w"] * css["l"] * css["units"]
    assert ohms == pytest.approx(5e6, rel=0.02) and farads == pytest.approx(2.5e-12, rel=0.05)
    assert built.design["predicted"]["hold_soft_start_tau"] == pytest.approx(ohms * farads, rel=0.05)


def test_edge_tracker_gives_about_cc(built):
    # MPT2 is TRACKER units of the diode MPT1, so PGA gets TRACKER x CT x dVIN/dt, about Cc dVIN/dt (R2).
    devices, parts = built.design["bias"]["devices"], built.design["bias"]["hold"]
    units = devices["MPT2"]["w"] / devices["MPT1"]["w"]
    assert devices["MPT2"]["l"] == devices["MPT1"]["l"] and units == devices["MPT2"]["ng"]
    ct = 1.5e-3 * parts["ct"]["w"] * parts["ct"]["l"]
    assert units * ct == pytest.approx(built.design["cap_cc"]["value"], rel=0.05)
    assert built.design["predicted"]["hold_tracker_c"] == pytest.approx(units * parts["ct"]["value"], rel=1e-9)


def test_bypass_ramp_by_hand(built):
    # CVG charged to the least VIN by MPSS, a copy of the PB unit MP0 that carries IBIAS.
    devices, parts = built.design["bias"]["devices"], built.design["bias"]["hold"]
    current = devices["MPSS"]["w"] / devices["MP0"]["w"] * 100e-9
    assert devices["MPSS"]["l"] == devices["MP0"]["l"]
    seconds = 1.5e-3 * parts["cvg"]["w"] * parts["cvg"]["l"] * 1.8 / current
    assert built.design["predicted"]["hold_bypass_ramp"][1] == pytest.approx(seconds, rel=0.05)


def test_headroom_copy_is_a_stack_of_long_pieces(built):
    devices = built.design["bias"]["devices"]
    unit = devices["MN0"]["w"] / devices["MN0"]["l"]
    for name in ("MNG", "MNH"):
        device = devices[name]
        assert device["l"] <= kit.LMAX
        ratio = device["w"] / (device["l"] * device.get("stack", 1)) / unit
        assert device["ratio"] == pytest.approx(ratio, rel=1e-9)
    # Released, MNG's copy stays far below the 10 nA of the hold at the high end of IBIAS.
    assert devices["MNG"]["ratio"] * 250e-9 < 3e-9


def test_release_threshold_lies_between_the_dip_and_the_least_vin(built):
    low, high = built.design["predicted"]["hold_release_vin"]
    assert 1.0 < low <= high < 1.8 - hold.MARGIN


def test_release_too_close_to_the_least_vin_is_refused(built, tables):
    wanted = dataclasses.replace(spec.read(SPEC), vin=(1.5, 3.6))
    with pytest.raises(SizingError, match="hold would not release"):
        hold.size_hold(wanted, tables, built.design["bias"]["devices"], built.design["cap_cc"])


def test_every_node_of_the_bias_cell_has_a_dc_path(built):
    # F7: each net reaches a drain, a source or a resistor, never only gates and capacitor plates.
    lines = (built.folder / "bias.spice").read_text().splitlines()
    conducting, seen = set(), set()
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        model = next(word for word in words if word in (kit.NMOS_HV, kit.PMOS_HV, kit.RHIGH, kit.CMIM))
        nets = words[1:words.index(model)]
        seen.update(nets)
        if model in (kit.NMOS_HV, kit.PMOS_HV):
            conducting.update((nets[0], nets[2]))
        elif model == kit.RHIGH:
            conducting.update(nets[:2])
    assert seen - conducting == set()


@pytest.mark.parametrize("ibias", ["100n", "250n"])
def test_hold_released_current_at_mos_ff_125(built, tmp_path, ibias):
    # Released, the whole hold draws no more than 10 nA; read from an operating point at its worst corner.
    figures = ngspice.run(bench("blocks", built, "mos_ff", 125.0, 3.6, ibias), tmp_path,
                          expect=("iq_hold", "iq_regulator"))
    assert 0 < figures["iq_hold"] <= 10.0
    # The sizer's figure, at the high end of IBIAS, counts MNG's copy and the leakage of MPL and MPU, most of
    # the rest; it must hold the simulated current within less than a factor of 2 either way.
    if ibias == "250n":
        assert figures["iq_hold"] == pytest.approx(built.design["predicted"]["hold_released_max"] * 1e9, rel=0.45)


def test_hold_releases_where_the_sizer_says(built, tmp_path):
    # A slow VIN sweep at mos_tt, 27 degC, 100 nA: HOLD falls between the predicted ends of the threshold.
    text = bench("dc", built, "mos_tt", 27.0, 1.8, "100n")
    control = ("dc vin 0.8 1.8 0.005\n"
               "meas dc release when v(xdut.xbias.HOLD)=0.5 fall=1\n"
               "echo \"release_v = $&release\"\n")
    text = re.sub(r"\.control\n.*?\.endc", f".control\n{control}.endc", text, flags=re.DOTALL)
    figures = ngspice.run(text, tmp_path, expect=("release_v",))
    low, high = built.design["predicted"]["hold_release_vin"]
    assert low - 0.05 <= figures["release_v"] <= high + 0.05


def test_hold_removed_patch_still_applies(tmp_path):
    # The one-off run of SR1's planted fault applies this patch to a copy; it must fit the writer as it is.
    import shutil
    import subprocess
    copy = tmp_path / "tree"
    (copy / "src" / "suwldosizer").mkdir(parents=True)
    shutil.copy(ROOT / "src" / "suwldosizer" / "netlist.py", copy / "src" / "suwldosizer" / "netlist.py")
    patch = ROOT / "tests" / "cases" / "hold_removed.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.xfail(strict=True, reason="listed miss suwldosizer:hold:ibias_loss in signoff/pending: below 125 degC "
                                       "only leakage sets the hold once IBIAS is gone")
def test_hold_sets_again_when_ibias_is_lost(built, tmp_path):
    # IBIAS lost for good at mos_tt, 27 degC: the hold must set within 1 ms and pull PGA to VIN.
    includes = "\n".join(f".include {built.folder / (cell + '.spice')}" for cell in CELLS)
    deck = "\n".join(["ibias lost", *ngspice.model_lines("mos_tt"), spice_options(), ".temp 27", includes, """
xdut VIN VOUT 0 VREF IBIAS ldo_aon
vin VIN 0 3.6
vref VREF 0 0.6
ibias 0 IBIAS pwl(0 250n 10u 250n 11u 0)
cload VOUT 0 100p
.nodeset v(VOUT)=1.2
.control
tran 1u 1.01m
meas tran hold_end find v(xdut.xbias.HOLD) at=1.01m
echo "hold_v = $&hold_end"
.endc
.end"""])
    figures = ngspice.run(deck, tmp_path, expect=("hold_v",))
    assert figures["hold_v"] > 3.0


# IBIAS lost for 100 us while VIN is present, the power-up bench's last case, at its worst corner of the
# first run with gm2 at 0.5 x IBIAS (2351 mV there before gm2 got its limit MNL)
IBIAS_LOSS = """
xdut VIN VOUT 0 VREF IBIAS ldo_aon
vin VIN 0 pwl(0 0 5u 0 15u 3.6)
vref VREF 0 pwl(0 0 56u 0 57u 0.6)
ibias 0 IBIAS pwl(0 0 35u 0 36u 250n 727u 250n 728u 0 828u 0 829u 250n)
cload VOUT 0 100p
.control
tran 0.5u 1.2m uic
let peak_mv = maximum(v(VOUT)) * 1e3
echo "peak_mv = $&peak_mv"
.endc
.end"""


def ibias_loss_peak(folder, work) -> float:
    includes = "\n".join(f".include {folder / (cell + '.spice')}" for cell in CELLS)
    deck = "\n".join(["ibias lost for 100 us", *ngspice.model_lines("mos_ss"), spice_options(), ".temp 125", includes,
                      IBIAS_LOSS])
    return ngspice.run(deck, work, expect=("peak_mv",))["peak_mv"]


def test_gm2_limit_holds_the_ibias_loss_peak(built, tmp_path):
    assert ibias_loss_peak(built.folder, tmp_path) <= 1320


def test_ibias_loss_peak_without_gm2_limit_fails(built, tmp_path):
    # The planted patch, applied to a copy of the netlist writer, must take the case past the row.
    import shutil
    import subprocess
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "src", copy / "src")
    patch = ROOT / "tests" / "cases" / "gm2_limit_removed.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-F0", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    folder = tmp_path / "netlists"
    folder.mkdir()
    script = "import sys; from pathlib import Path; from suwldosizer import design, netlist; " \
             "netlist.write(design.load(Path(sys.argv[1])), Path(sys.argv[2]))"
    written = subprocess.run([sys.executable, "-c", script, str(built.folder), str(folder)],
                             env={**os.environ, "PYTHONPATH": str(copy / "src")}, capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    assert " GS " not in (folder / "accurate_path.spice").read_text()
    assert ibias_loss_peak(folder, tmp_path / "run") > 1320
