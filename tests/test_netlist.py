import re

import pytest
from conftest import on_grid

from suwldosizer import netlist
from suwldosizer.cells import CELLS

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


@pytest.mark.parametrize("name", ["cap_cc", "cap_out", "cap_cp"])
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
    assert sizes or name == "ldo_aon"
    for key, text_value in sizes:
        match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([un]?)", text_value)
        assert match, f"{key}={text_value} in {name}.spice is no length"
        value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
        assert on_grid(value), f"{key}={text_value} in {name}.spice is off the 10 nm grid"


def length(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+)([un])", text)
    return float(match.group(1)) * SCALE[match.group(2)]


def transistors_of(lines):
    """Each transistor of a cell's netlist, its stack's pieces (X<name>_<k>) gathered under its name."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sg13_"):
            params = dict(word.split("=") for word in words[6:])
            name, _, piece = words[0][1:].partition("_")
            found.setdefault(name, []).append({"piece": int(piece or 1), "nets": words[1:5], "model": words[5],
                                               "w": length(params["w"]), "l": length(params["l"]),
                                               "ng": int(params["ng"])})
    return found


@pytest.mark.parametrize("cell", ["bias", "fast_path", "accurate_path"])
def test_transistor_cells_against_design(built, cell):
    devices = built.design[cell]["devices"]
    found = transistors_of(read(built, cell))
    assert set(found) == set(devices)
    for name, device in devices.items():
        pieces = sorted(found[name], key=lambda piece: piece["piece"])
        assert [piece["piece"] for piece in pieces] == list(range(1, device.get("stack", 1) + 1))
        for piece in pieces:
            assert piece["model"] == device["model"]
            assert piece["w"] == pytest.approx(device["w"], abs=1e-12)
            assert piece["l"] == pytest.approx(device["l"], abs=1e-12)
            assert piece["ng"] == device["ng"]
        # A stack runs from the device's drain to its source through its own inner nets, one gate and bulk.
        drain, gate, source, bulk = netlist.NETS[cell][name]
        assert pieces[0]["nets"][0] == drain and pieces[-1]["nets"][2] == source
        for before, after in zip(pieces, pieces[1:]):
            assert before["nets"][2] == after["nets"][0] and before["nets"][2].startswith(name)
        assert all(piece["nets"][1] == gate and piece["nets"][3] == bulk for piece in pieces)


def test_top_cell_places_every_cell_once(built):
    lines = [line.split() for line in read(built, "ldo_aon") if line.startswith("X")]
    breaks = [words for words in lines if words[0] == "XRBRK"]
    assert [words[1:5] for words in breaks] == [["PGA", "PG", "VSS", "rsil"]]
    instances = [words for words in lines if words[0] != "XRBRK"]
    cells = [words[-1] for words in instances]
    assert sorted(cells) == sorted(name for name in CELLS if name != "ldo_aon")
    for words in instances:
        assert len(words) - 2 == len(netlist.PORTS[words[-1]]), words
    nets = {net for words in instances for net in words[1:-1]}
    assert set(netlist.PORTS["ldo_aon"]) <= nets


def test_mirror_ratios_are_exact(built):
    # Currents are set by widths at equal lengths, so the ratio of widths is the ratio of currents.
    bias, fast, accurate = (built.design[cell]["devices"] for cell in ("bias", "fast_path", "accurate_path"))
    unit = bias["MN0"]["w"]
    bleed = built.design["predicted"]["bleed"]
    assert bias["MN2"]["w"] == pytest.approx(bleed * unit) and bias["MN2"]["l"] == bias["MN0"]["l"]
    assert fast["MP1"]["w"] == pytest.approx(2 * bias["MP0"]["w"]) and fast["MP1"]["l"] == bias["MP0"]["l"]
    assert accurate["MN1"]["w"] == pytest.approx(unit / 2, abs=0.01e-6)
    assert accurate["MP2"]["w"] == pytest.approx(accurate["MP1"]["w"] * accurate["MP2"]["ratio"] / accurate["MP1"]["ratio"])
    ratio = accurate["MN4"]["ratio"] / accurate["MP1"]["ratio"]
    assert accurate["MP5"]["w"] == pytest.approx(accurate["MP1"]["w"] * ratio, abs=0.01e-6)
    assert accurate["MP5"]["l"] == accurate["MP1"]["l"]
    # gm2 mirrors MNX by its fingers times MNX's stack, each finger the same; MNL is whole copies of the leg
    gm2, replica, limit = accurate["MN4"], accurate["MNX"], accurate["MNL"]
    assert gm2["w"] / gm2["ng"] == pytest.approx(replica["w"] / replica["ng"]) and gm2["l"] == replica["l"]
    assert gm2["ratio"] / replica["ratio"] == pytest.approx(gm2["ng"] * replica["stack"])
    assert limit["w"] / limit["ng"] == pytest.approx(accurate["MN1"]["w"]) and limit["l"] == accurate["MN1"]["l"]


@pytest.mark.parametrize("cell", ["bias", "fast_path", "accurate_path"])
def test_fingers_on_the_grid(built, cell):
    # Each finger that the layout draws is W / ng wide, and it must lie on the 10 nm grid too.
    for name, device in built.design[cell]["devices"].items():
        assert on_grid(device["w"] / device["ng"]), f"{cell}.{name}: a finger of {device['w'] / device['ng']} m"
