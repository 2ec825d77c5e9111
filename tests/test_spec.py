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
    limits = spec.read(SPEC).limits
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
