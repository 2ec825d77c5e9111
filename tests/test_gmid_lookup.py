import math
from pathlib import Path

import numpy as np
import pytest

from suwldosizer.gmid import TableError
from suwldosizer.gmid.table import QUANTITIES, Table

# A hand-built table whose quantities are known in closed form. ln(ID/W) adds a term for each axis,
# rising along temp and VDS and falling along L (as 1/L) and VSB, so that interpolation at fixed
# gm/ID is exact on every axis but VGS. gm/ID rises up to VGS 0.2 V and falls after it.
WIDTH = 2e-6
PEAK, SLOPE, RISE = 30.0, 14.0, 40.0
AXES = {"temp": [-40.0, 27.0, 125.0], "l": [1e-6, 2e-6, 4e-6], "vsb": [0.0, 0.5, 1.0], "vds": [0.5, 1.0]}
VGS = np.round(np.arange(0, 201) * 0.01, 9)
CGG_PER_AREA = 5e-3


def gm_id_of(vgs):
    return np.where(vgs < 0.2, PEAK - RISE * (0.2 - vgs), PEAK - SLOPE * (vgs - 0.2))


def ln_shape(vgs):
    # Integral of gm/ID from 0 to vgs
    vgs = np.asarray(vgs, dtype=float)
    rising = (PEAK - RISE * 0.2) * np.minimum(vgs, 0.2) + RISE * np.minimum(vgs, 0.2) ** 2 / 2
    falling = np.where(vgs > 0.2, PEAK * (vgs - 0.2) - SLOPE * (vgs - 0.2) ** 2 / 2, 0.0)
    return rising + falling


def ln_id_w(temp, l, vsb, vds, vgs):
    return -20.0 + 0.01 * temp - math.log(l / 1e-6) - 0.4 * vsb + 0.3 * vds + ln_shape(vgs)


def gain_of(l, vds):
    return 100.0 * (l / 1e-6) * math.exp(0.5 * vds)


def vt_of(temp, vsb):
    return 0.5 + 0.1 * vsb - 0.001 * (temp - 27)


def analytic_data() -> dict:
    shape = (1, *(len(AXES[name]) for name in ("temp", "l", "vsb", "vds")), len(VGS))
    arrays = {name: np.zeros(shape) for name in QUANTITIES}
    for t, temp in enumerate(AXES["temp"]):
        for i, l in enumerate(AXES["l"]):
            for b, vsb in enumerate(AXES["vsb"]):
                for d, vds in enumerate(AXES["vds"]):
                    current = WIDTH * np.exp(ln_id_w(temp, l, vsb, vds, VGS))
                    gm = current * gm_id_of(VGS)
                    arrays["id"][0, t, i, b, d] = current
                    arrays["gm"][0, t, i, b, d] = gm
                    arrays["gds"][0, t, i, b, d] = gm / gain_of(l, vds)
                    arrays["gmb"][0, t, i, b, d] = 0.25 * gm
                    arrays["cgg"][0, t, i, b, d] = CGG_PER_AREA * WIDTH * l
                    arrays["cgs"][0, t, i, b, d] = 0.7 * CGG_PER_AREA * WIDTH * l
                    arrays["cgd"][0, t, i, b, d] = 0.1 * CGG_PER_AREA * WIDTH * l
                    arrays["vt"][0, t, i, b, d] = vt_of(temp, vsb)
    return {"format": 1, "device": "analytic", "kit_version": "none", "generator": "tests/test_gmid_lookup.py",
            "width": WIDTH, "corner": np.array(["mos_tt"]), **{name: np.array(axis) for name, axis in AXES.items()},
            "vgs": VGS, **arrays}


@pytest.fixture(scope="module")
def table():
    return Table(Path("analytic.npz"), analytic_data())


# Points on the grid, between grid points near both ends of every axis, and at the ends
WHERE = [
    (27.0, 1e-6, 0.0, 0.5),
    (-40.0, 4e-6, 1.0, 1.0),
    (-35.0, 1.1e-6, 0.05, 0.55),
    (120.0, 3.8e-6, 0.95, 0.95),
    (30.0, 2.5e-6, 0.45, 0.6),
    (100.0, 1.5e-6, 0.7, 0.9),
]


@pytest.mark.parametrize("temp, l, vsb, vds", WHERE)
@pytest.mark.parametrize("gm_id", [29.0, 22.5, 12.0, 5.0])
def test_inversion_of_gm_id(table, temp, l, vsb, vds, gm_id):
    point = table.at_gm_id(gm_id, "mos_tt", temp, l, vds, vsb)
    vgs = 0.2 + (PEAK - gm_id) / SLOPE
    assert point.vgs == pytest.approx(vgs, abs=1e-6)
    assert point.gm_id == gm_id
    assert point.id_w == pytest.approx(math.exp(ln_id_w(temp, l, vsb, vds, vgs)), rel=6e-4)
    assert point.gm_gds == pytest.approx(gain_of(l, vds), rel=1e-5)
    assert point.vt == pytest.approx(vt_of(temp, vsb), abs=1e-5)
    assert point.gmb_gm == pytest.approx(0.25, rel=1e-5)
    assert point.cgg_w == pytest.approx(CGG_PER_AREA * l, rel=1e-5)
    assert point.ft == pytest.approx(gm_id * point.id_w / (2 * math.pi * CGG_PER_AREA * l), rel=2e-3)


@pytest.mark.parametrize("temp, l, vsb, vds", WHERE)
@pytest.mark.parametrize("vgs", [0.0, 0.105, 0.2, 0.733, 2.0])
def test_value_at_vgs(table, temp, l, vsb, vds, vgs):
    point = table.at_vgs(vgs, "mos_tt", temp, l, vds, vsb)
    assert point.gm_id == pytest.approx(float(gm_id_of(np.array(vgs))), abs=1e-4)
    # ln(ID/W) is quadratic in VGS, so a 10 mV step leaves at most RISE * 0.01**2 / 8 = 5e-4.
    assert point.id_w == pytest.approx(math.exp(ln_id_w(temp, l, vsb, vds, vgs)), rel=6e-4)
    assert point.vt == pytest.approx(vt_of(temp, vsb), abs=1e-5)


def test_inversion_takes_the_falling_branch(table):
    # 28 1/V is reached twice, at 0.15 V while gm/ID still rises and at 0.343 V after the peak.
    assert table.at_gm_id(28.0, "mos_tt", 27.0, 1e-6, 0.5, 0.0).vgs == pytest.approx(0.2 + 2 / SLOPE, abs=1e-6)
    assert table.at_vgs(0.15, "mos_tt", 27.0, 1e-6, 0.5, 0.0).gm_id == pytest.approx(28.0, abs=1e-5)


@pytest.mark.parametrize("gm_id", [PEAK + 0.01, PEAK - SLOPE * (2.0 - 0.2) - 0.01])
def test_gm_id_outside_the_curve_fails(table, gm_id):
    with pytest.raises(TableError, match="gm_id"):
        table.at_gm_id(gm_id, "mos_tt", 27.0, 1e-6, 0.5, 0.0)


@pytest.mark.parametrize("gm_id", [PEAK, PEAK - SLOPE * (2.0 - 0.2)])
def test_gm_id_at_the_ends_of_the_curve(table, gm_id):
    point = table.at_gm_id(gm_id, "mos_tt", 27.0, 1e-6, 0.5, 0.0)
    assert point.vgs == pytest.approx(0.2 + (PEAK - gm_id) / SLOPE, abs=1e-6)


OUTSIDE = [
    ("temp", {"temp": -40.01}), ("temp", {"temp": 125.01}),
    ("l", {"l": 0.999e-6}), ("l", {"l": 4.001e-6}),
    ("vsb", {"vsb": -0.001}), ("vsb", {"vsb": 1.001}),
    ("vds", {"vds": 0.499}), ("vds", {"vds": 1.001}),
]


@pytest.mark.parametrize("axis, change", OUTSIDE)
def test_request_outside_an_axis_names_it(table, axis, change):
    where = {"temp": 27.0, "l": 1e-6, "vds": 0.5, "vsb": 0.0, **change}
    with pytest.raises(TableError, match=f"axis {axis},"):
        table.at_gm_id(20.0, "mos_tt", **where)
    with pytest.raises(TableError, match=f"axis {axis},"):
        table.at_vgs(0.5, "mos_tt", **where)


@pytest.mark.parametrize("vgs", [-0.001, 2.001, float("nan")])
def test_vgs_outside_the_axis_names_it(table, vgs):
    with pytest.raises(TableError, match="axis vgs"):
        table.at_vgs(vgs, "mos_tt", 27.0, 1e-6, 0.5, 0.0)


def test_corner_not_in_table(table):
    with pytest.raises(TableError, match="mos_ss"):
        table.at_gm_id(20.0, "mos_ss", 27.0, 1e-6, 0.5, 0.0)


def test_axis_that_does_not_rise_is_refused():
    data = analytic_data()
    data["vsb"] = np.array([0.0, 1.0, 0.5])
    with pytest.raises(TableError, match="axis vsb"):
        Table(Path("bad.npz"), data)


def test_quantity_of_the_wrong_shape_is_refused():
    data = analytic_data()
    data["gds"] = data["gds"][..., :-1]
    with pytest.raises(TableError, match="gds"):
        Table(Path("bad.npz"), data)
