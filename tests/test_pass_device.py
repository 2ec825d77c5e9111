import re

import pytest
from conftest import ILOAD, VIN_MIN, VOUT, deck, on_grid

from suwldosizer import kit, ngspice
from suwldosizer.sizing.power_stage import (AREA_MAX, PASS_MARGIN, SizingError, finger_current, pass_area,
                                            size_pass)


def test_pass_width_matches_hand_calculation(built, tmp_path):
    figures = ngspice.run(deck("pass_op.sp"), tmp_path / "pass_op", expect=("id_per_um",))
    w_hand = 1.2 * ILOAD / figures["id_per_um"] * 1e-6

    w = built.design["pass_pmos"]["w"]
    assert abs(w / w_hand - 1) <= 0.15, f"sizer W = {w * 1e6:.2f} um, hand calculation {w_hand * 1e6:.2f} um"


def test_pass_fingers_on_grid(built):
    cell = built.design["pass_pmos"]
    assert cell["ng"] % 2 == 0
    assert abs(cell["w"] - cell["ng"] * cell["w_finger"]) < 1e-12
    assert abs(cell["w"] / cell["ng"] - cell["w_finger"]) < 1e-12
    for key in ("w", "w_finger"):
        assert on_grid(cell[key]), f"pass_pmos.{key} = {cell[key]} is off the 10 nm grid"


def test_pass_area_matches_layout(built):
    cell = built.design["pass_pmos"]
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", (built.folder / "pass_pmos.lef").read_text())
    drawn = float(size.group(1)) * float(size.group(2)) * 1e-12
    assert pass_area(cell["ng"], cell["w_finger"], cell["l"]) == pytest.approx(drawn, rel=1e-3)


def _load_for(ng: int, i_finger: float) -> float:
    # A load whose pass array needs exactly ng fingers (ng even)
    return (ng - 0.5) * i_finger / (1 + PASS_MARGIN)


def test_pass_area_bound(tables):
    pmos = tables[kit.PMOS_HV]
    i_finger = finger_current(pmos, VIN_MIN, VOUT)
    ng_max = max(ng for ng in range(2, 10000, 2) if pass_area(ng) <= AREA_MAX)

    with pytest.raises(SizingError, match=r"40000 um2 \(0.04 mm2\)"):
        size_pass(pmos, VIN_MIN, VOUT, _load_for(ng_max + 2, i_finger))
    assert size_pass(pmos, VIN_MIN, VOUT, _load_for(ng_max, i_finger))["ng"] == ng_max


def test_pass_width_against_the_table(built, tables):
    # The hand calculation: one 5 um finger at mos_ss, 125 degC, VSG 1.6 V and VSD 0.6 V, read off the table
    point = tables[kit.PMOS_HV].at_vgs(1.6, "mos_ss", 125.0, 0.45e-6, 0.6)
    w_hand = 1.2 * ILOAD / point.id_w
    w = built.design["pass_pmos"]["w"]
    assert w_hand <= w < w_hand + 2 * 5e-6
