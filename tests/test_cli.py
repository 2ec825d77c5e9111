import json

import pytest
from conftest import CASES, SPEC, TABLES

from suwldosizer import cli


def size(spec_path, out, tables=TABLES, topology="dual-ea") -> list[str]:
    return ["size", str(spec_path), "--topology", topology, "--tables", str(tables), "--out", str(out)]


def test_unknown_kit_lists_supported(tmp_path, capsys):
    assert cli.main(size(CASES / "specs" / "nokit.toml", tmp_path)) == 2
    err = capsys.readouterr().err
    assert "nokit" in err
    assert "supported" in err
    assert "ihp-sg13g2" in err
    assert not (tmp_path / "design.json").exists()


def test_missing_table(tmp_path, capsys):
    assert cli.main(size(SPEC, tmp_path / "out", tables=tmp_path)) == 2
    err = capsys.readouterr().err
    assert "sg13_hv_" in err and "does not exist" in err and "suwldosizer tables" in err
    assert not (tmp_path / "out" / "design.json").exists()


def test_garbled_specification(tmp_path, capsys):
    assert cli.main(size(CASES / "specs" / "garbled.toml", tmp_path)) == 2
    assert "garbled.toml" in capsys.readouterr().err
    assert not (tmp_path / "design.json").exists()


def test_unknown_topology(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(size(SPEC, tmp_path, topology="triple-ea"))
    assert stop.value.code == 2
    assert "triple-ea" in capsys.readouterr().err
    assert not (tmp_path / "design.json").exists()


def test_size_prints_every_branch_and_the_quiescent_current(tmp_path, capsys, tables):
    assert cli.main(size(SPEC, tmp_path)) == 0
    out = capsys.readouterr().out
    data = json.loads((tmp_path / "design.json").read_text())
    for row in data["branches"]:
        assert f"{row['cell']}: {row['branch']}" in out
    assert "quiescent current" in out
    for figure in ("DC loop gain", "unity gain at", "margin at 10u", "margin at no_load", "phase dip",
                   "PSRR at 1 kHz", "crossing of the paths", "PG range"):
        assert figure in out


def test_what_if_load_replaces_the_specification(tmp_path, tables):
    assert cli.main([*size(SPEC, tmp_path), "--iload", "1mA"]) == 0
    data = json.loads((tmp_path / "design.json").read_text())
    assert data["spec"]["iload_max"] == 1e-3
    assert data["spec"]["iload_min"] == 10e-6


def test_size_prints_the_limits_and_which_were_taken_by_default(tmp_path, capsys, tables):
    assert cli.main([*size(CASES / "specs" / "minimal.toml", tmp_path), "--vout", "1.0"]) == 0
    out = capsys.readouterr().out
    data = json.loads((tmp_path / "design.json").read_text())
    assert data["spec"]["limits"]["vout"] == [0.975, 1.025]
    assert "vout                  975 to 1025 mV       default" in out
    assert "powerup_peak          <= 1100 mV           default" in out
    assert "every condition of the specification" in out and "of the lock" not in out


@pytest.mark.parametrize("name, key", [("vout_window_missed", "limits.vout"),
                                       ("powerup_below_vout", "limits.powerup_peak")])
def test_size_refuses_limits_that_miss_vout(tmp_path, capsys, name, key):
    assert cli.main(size(CASES / "specs" / f"{name}.toml", tmp_path)) == 2
    assert key in capsys.readouterr().err
    assert not (tmp_path / "design.json").exists()
