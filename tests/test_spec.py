import dataclasses
import tomllib

import pytest
from conftest import CASES, ROOT, SPEC

from suwldosizer import spec

SPECS = CASES / "specs"


def test_reference_specification():
    wanted = spec.read(SPEC)
    assert wanted.vin == (1.8, 3.6)
    assert wanted.vout == 1.2
    assert wanted.iload == (10e-6, 2e-3)
    assert wanted.cload == (10e-12, 100e-12)
    assert wanted.ibias == (100e-9, 250e-9)
    assert wanted.body_bias is None


def test_limits_equal_the_locked_specification():
    # The specification file and signoff's locked table must never drift apart.
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "aon.limits.toml").read_text())["spec"]}
    limits = spec.read(SPEC).held
    unit = {"uA": 1e-6, "mV": 1e-3, "deg": 1.0, "dB": 1.0}
    for name in ("iq", "line_regulation", "load_regulation", "vout_spread", "powerup_peak", "undershoot",
                 "overshoot", "line_transient"):
        assert getattr(limits, name) == pytest.approx(rows[name]["max"] * unit[rows[name]["unit"]]), name
    for name in ("phase_margin", "psrr_1k", "phase_margin_no_load"):
        assert getattr(limits, name) == pytest.approx(rows[name]["min"]), name
    assert limits.vout == pytest.approx((rows["vout"]["min"] * 1e-3, rows["vout"]["max"] * 1e-3))
    assert limits.area_mm2 == pytest.approx(rows["area"]["max"] * 1e-6)


@pytest.mark.parametrize("name", ["minimal", "vout_carried", "body_bias_limit"])
def test_accepted(name):
    spec.read(SPECS / f"{name}.toml")


@pytest.mark.parametrize("name, key", [
    ("vout_not_carried", "vout"),
    ("body_bias_over", "body_bias"),
    ("vin_reversed", "vin"),
    ("cload_reversed", "cload"),
    ("unknown_key", "voutt"),
    ("unknown_limit", "limits.noise"),
    ("load_capital_m", "iload"),
    ("nokit", "nokit"),
    ("garbled", "TOML"),
    ("vout_missing", "vout"),
    ("vout_window_missed", "limits.vout"),
    ("powerup_below_vout", "limits.powerup_peak"),
])
def test_refused_with_key_named(name, key):
    path = SPECS / f"{name}.toml"
    with pytest.raises(spec.SpecError) as error:
        spec.read(path)
    assert str(path) in str(error.value)
    assert key in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="does not exist"):
        spec.read(tmp_path / "aon.toml")


def test_python_form_takes_the_defaults():
    wanted = spec.LdoSpec(vin=(1.8, 3.6), vout=1.2, iload=(10e-6, 2e-3), cload=(10e-12, 100e-12))
    assert wanted.vref == 0.6
    assert wanted.limits == spec.Limits()


@pytest.mark.parametrize("change, key", [
    ({"vout": 1.501}, "vout"), ({"body_bias": 0.401}, "body_bias"), ({"body_bias": -0.001}, "body_bias"),
    ({"iload": (2e-3, 10e-6)}, "iload"), ({"ibias": (250e-9, 100e-9)}, "ibias"), ({"vref": 1.2}, "vref"),
    ({"iload": (10e-6, "2x")}, "iload"), ({"cload": (0.0, 100e-12)}, "cload"),
])
def test_python_form_refuses(change, key):
    values = {"vin": (1.8, 3.6), "vout": 1.2, "iload": (10e-6, 2e-3), "cload": (10e-12, 100e-12), **change}
    with pytest.raises(spec.SpecError, match=f"^{key}"):
        spec.LdoSpec(**values)


@pytest.mark.parametrize("vout", [1.5, 1.499])
def test_python_form_accepts_vout_within_dropout(vout):
    spec.LdoSpec(vin=(1.8, 3.6), vout=vout, iload=(10e-6, 2e-3), cload=(10e-12, 100e-12))


# The always-on regulator's table, which a specification of VOUT 1.2 V without limits must keep
TODAY = spec.Limits(iq=10e-6, vout=(1.17, 1.23), line_regulation=10e-3, load_regulation=15e-3, phase_margin=45.0,
                    psrr_1k=40.0, vout_spread=30e-3, powerup_peak=1.32, undershoot=200e-3, overshoot=120e-3,
                    line_transient=120e-3, phase_margin_no_load=45.0, area_mm2=0.04)


def test_limits_not_given_follow_vout():
    wanted = spec.LdoSpec(vin=(1.8, 3.6), vout=1.0, iload=(10e-6, 2e-3), cload=(10e-12, 100e-12))
    assert wanted.held.vout == (0.975, 1.025)
    assert wanted.held.powerup_peak == 1.1
    assert set(wanted.limits.defaulted()) == {item.name for item in dataclasses.fields(spec.Limits)}
    assert spec.read(SPECS / "vout_1v0_no_limits.toml").held == wanted.held


def test_vout_of_1v2_without_limits_keeps_the_table():
    wanted = spec.LdoSpec(vin=(1.8, 3.6), vout=1.2, iload=(10e-6, 2e-3), cload=(10e-12, 100e-12))
    assert wanted.held == TODAY
    assert spec.read(SPEC).held == TODAY
    assert spec.read(SPEC).limits.defaulted() == ()


def test_vout_replaced_moves_the_limits_that_follow_it():
    wanted = dataclasses.replace(spec.read(SPECS / "minimal.toml"), vout=1.0)
    assert wanted.held.vout == (0.975, 1.025)
    assert wanted.held.powerup_peak == 1.1
    with pytest.raises(spec.SpecError, match="^limits.vout"):
        dataclasses.replace(spec.read(SPEC), vout=1.0)


@pytest.mark.parametrize("limits, key, refused", [
    ({"vout": (1.0001, 1.03)}, "limits.vout", True), ({"vout": (1.0, 1.03)}, "limits.vout", False),
    ({"vout": (0.97, 0.9999)}, "limits.vout", True), ({"vout": (0.97, 1.0)}, "limits.vout", False),
    ({"powerup_peak": 0.999}, "limits.powerup_peak", True), ({"powerup_peak": 1.0}, "limits.powerup_peak", False),
])
def test_limits_just_past_and_at_vout(limits, key, refused):
    values = {"vin": (1.8, 3.6), "vout": 1.0, "iload": (10e-6, 2e-3), "cload": (10e-12, 100e-12),
              "limits": spec.Limits(**limits)}
    if refused:
        with pytest.raises(spec.SpecError, match=f"^{key}"):
            spec.LdoSpec(**values)
    else:
        spec.LdoSpec(**values)
