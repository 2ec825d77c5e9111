import re

import pytest
from conftest import on_grid

from suwldosizer import netlist
from suwldosizer.design import CELLS

SCALE = {"u": 1e-6, "n": 1e-9}


def read(built, name):
    return (built.folder / f"{name}.spice").read_text().splitlines()


def devices(lines, model):
    # Terminals of every instance of model
    found = []
    for line in lines:
        words = line.split()
        if words and words[0].upper().startswith("X") and model in words:
            at = words.index(model)
            found.append(words[1:at])
    return found


def test_pass_pmos_devices(built):
    found = devices(read(built, "pass_pmos"), "sg13_hv_pmos")
    assert found == [["D", "G", "S", "B"]]


def test_fb_divider_devices(built):
    cell = built.design["fb_divider"]
    found = devices(read(built, "fb_divider"), "rhigh")
    assert len(found) == cell["units_top"] + cell["units_bottom"] + cell["dummies"]
    assert all(len(terminals) == 3 for terminals in found)


@pytest.mark.parametrize("name", ["cap_cc", "cap_out"])
def test_capacitor_devices(built, name):
    found = devices(read(built, name), "cap_cmim")
    assert len(found) == built.design[name]["units"]
    assert all(terminals == ["PLUS", "MINUS"] for terminals in found)


@pytest.mark.parametrize("name", CELLS)
def test_subcircuit_form(built, name):
    lines = read(built, name)
    assert lines[0].startswith("*") and "generated" in lines[0].lower()

    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert heads == [[".subckt", name, *netlist.PORTS[name]]]

    text = "\n".join(lines)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)

    sizes = re.findall(r"(?<!\S)([wl])=(\S+)", text, re.IGNORECASE)
    assert sizes
    for key, text_value in sizes:
        match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([un]?)", text_value)
        assert match, f"{key}={text_value} in {name}.spice is no length"
        value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
        assert on_grid(value), f"{key}={text_value} in {name}.spice is off the 10 nm grid"
