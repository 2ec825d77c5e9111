import json

import pytest

from suwldosizer import cli, design


def missing(path, data):
    pass


def not_json(path, data):
    path.write_text(json.dumps(data)[:-40])


def key_removed(path, data):
    del data["pass_pmos"]["ng"]
    path.write_text(json.dumps(data))


def wrong_type(path, data):
    data["fb_divider"]["units_top"] = "12"
    path.write_text(json.dumps(data))


CASES = [(missing, None), (not_json, None), (key_removed, "pass_pmos.ng"), (wrong_type, "fb_divider.units_top")]


@pytest.fixture(params=CASES, ids=lambda case: case[0].__name__)
def broken(request, built, tmp_path):
    spoil, key = request.param
    path = tmp_path / "design.json"
    spoil(path, json.loads(built.path.read_text()))
    return path, key


def test_load_names_file_and_key(broken):
    path, key = broken
    with pytest.raises(design.DesignError) as error:
        design.load(path.parent)
    assert str(path) in str(error.value)
    if key:
        assert key in str(error.value)


def test_emit_reports_file_and_key(broken, capsys):
    path, key = broken
    assert cli.main(["emit", str(path.parent), "--spice"]) == 2
    err = capsys.readouterr().err
    assert str(path) in err
    if key:
        assert key in err
    assert not (path.parent / "pass_pmos.spice").exists()
