import re

import klayout.db as db
import pytest

from suwldosizer import kit, lef, netlist
from suwldosizer.cells import DRAWN

METAL_LAYERS = {kit.LAYER[metal][0] for metal in kit.METALS}


def um(value, dbu):
    return round(value * dbu, 3)


def read_gds(built, name):
    layout = db.Layout()
    layout.read(str(built.folder / f"{name}.gds"))
    return layout, layout.cell(name)


def metal_labels(layout, cell, own=False):
    # Every text on a metal layer number, in the cell and below it, or in the cell alone
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METAL_LAYERS:
            continue
        shapes = cell.begin_shapes_rec(index)
        if own:
            shapes.max_depth = 0
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
                labels.append((shape.text.string, (info.layer, info.datatype), point))
            shapes.next()
    return labels


def labelled_pins(layout, cell):
    pins = {}
    for net, layer, point in metal_labels(layout, cell, own=True):
        metal = next(name for name in kit.METALS if kit.LAYER[name + ".text"] == layer)
        index = layout.find_layer(*kit.LAYER[metal + ".pin"])
        boxes = [] if index is None else [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
        for box in boxes:
            if box.contains(point):
                pins.setdefault(net, set()).add(
                    (metal, um(box.left, layout.dbu), um(box.bottom, layout.dbu), um(box.right, layout.dbu),
                     um(box.top, layout.dbu)))
    return pins


def parse_lef(text):
    pins, size, current, metal = {}, None, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            current = words[1]
            pins[current] = set()
        elif words[0] == "END" and len(words) > 1 and words[1] == current:
            current = None
        elif current and words[0] == "LAYER":
            metal = words[1]
        elif current and words[0] == "RECT":
            pins[current].add((metal, *(round(float(word), 3) for word in words[1:5])))
    return pins, size


@pytest.mark.parametrize("name", DRAWN)
def test_ports_labelled_once_on_pins(built, name):
    layout, cell = read_gds(built, name)
    # The top cell's ports are labelled in the top cell itself; its cells keep their own labels below it
    labels = metal_labels(layout, cell, own=name == "ldo_aon")
    texts = {kit.LAYER[metal + ".text"] for metal in kit.METALS}

    assert sorted(net for net, _, _ in labels) == sorted(netlist.PORTS[name])
    assert all(layer in texts for _, layer, _ in labels)
    pins = labelled_pins(layout, cell)
    assert set(pins) == set(netlist.PORTS[name])


@pytest.mark.parametrize("name", DRAWN)
def test_lef_matches_gds(built, name):
    layout, cell = read_gds(built, name)
    text = (built.folder / f"{name}.lef").read_text()
    pins, size = parse_lef(text)

    assert pins == labelled_pins(layout, cell)
    bbox = cell.bbox()
    assert (bbox.left, bbox.bottom) == (0, 0)
    assert size == (um(bbox.width(), layout.dbu), um(bbox.height(), layout.dbu))
    assert re.search(r"^\s*CLASS BLOCK ;", text, re.MULTILINE)
    assert re.search(r"^\s*OBS\s*$", text, re.MULTILINE)


def test_lef_of_missing_gds(tmp_path):
    with pytest.raises(lef.LefError):
        lef.write(tmp_path / "pass_pmos.gds", "pass_pmos", tmp_path / "pass_pmos.lef")


def test_lef_of_unlabelled_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*kit.LAYER["Metal1"])).insert(db.Box(0, 0, 2000, 1000))
    cell.shapes(layout.layer(*kit.LAYER["Metal1.pin"])).insert(db.Box(0, 0, 500, 500))
    gds = tmp_path / "bare.gds"
    layout.write(str(gds))
    with pytest.raises(lef.LefError):
        lef.write(gds, "bare", tmp_path / "bare.lef")
    assert not (tmp_path / "bare.lef").exists()


def test_parallel_layout_runs(built, tmp_path):
    # The kit's PCell library preprocesses into fixed names in the temp folder; parallel runs must not clash.
    from concurrent.futures import ThreadPoolExecutor

    from suwldosizer.layout import write_gds

    folders = []
    for index in range(6):
        folder = tmp_path / str(index)
        folder.mkdir()
        (folder / "design.json").write_bytes(built.path.read_bytes())
        folders.append(folder)
    with ThreadPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(lambda folder: write_gds(folder / "design.json", folder), folders))
    assert all(len(paths) == len(DRAWN) for paths in results)


def gate_nets(layout, cell):
    """Each transistor finger of a rows cell, its gate's net and the centre of its active, read from the GDS.

    A finger's gate contact drops on Metal2 from 0.6 um left of its origin to its net's Metal3 track,
    and a port's track carries the port's label at the west edge."""
    from suwldosizer.layout import rows
    dbu = layout.dbu
    m2 = [shape.box for shape in cell.shapes(layout.find_layer(*kit.LAYER["Metal2"])).each() if shape.is_box()]
    m3 = [shape.box for shape in cell.shapes(layout.find_layer(*kit.LAYER["Metal3"])).each() if shape.is_box()]
    labels = {point.y: net for net, _, point in metal_labels(layout, cell)}
    west = cell.bbox().left
    found = []
    for instance in cell.each_inst():
        name = instance.cell.name
        if not (name.startswith("nmosHV") or name.startswith("pmosHV")):
            continue
        x = instance.trans.disp.x
        activ = instance.cell.bbox_per_layer(layout.find_layer(*kit.LAYER["Activ"]))
        gate_x = x + round(rows.GATE_X / dbu)
        drops = [box for box in m2 if box.center().x == gate_x and box.width() == round(rows.M2 / dbu)]
        ends = [box.top if box.top > instance.trans.disp.y + activ.top else box.bottom for box in drops]
        tracks = [box for box in m3 for end in ends if box.bottom < end < box.top]
        nets = {labels[y] for box in tracks for y in labels if box.bottom < y < box.top and box.left <= west}
        found.append((nets.pop() if len(nets) == 1 else None, (x + activ.center().x) * dbu))
    return found


def centroid_offsets(a: list[float], b: list[float]) -> tuple[float, float]:
    """How far each side's centroid lies from the pair's centre."""
    centre = (sum(a) + sum(b)) / (len(a) + len(b))
    return abs(sum(a) / len(a) - centre), abs(sum(b) / len(b) - centre)


@pytest.mark.parametrize("name", ["fast_path", "accurate_path"])
def test_input_pair_shares_its_centre(built, name):
    # The pair's fingers (gates on VREF and on FB) are interleaved about one centre: each side's centroid
    # lies within half a finger pitch of it, where fingers side by side (A A B B) lie a whole pitch off.
    layout, cell = read_gds(built, name)
    fingers = gate_nets(layout, cell)
    vref = [x for net, x in fingers if net == "VREF"]
    fb = [x for net, x in fingers if net == "FB"]
    pair = built.design[name]["devices"]["MP3"]
    assert len(vref) == len(fb) == pair["ng"] >= 2
    pitch = pair["l"] * 1e6 + rows_pitch()
    assert all(offset < pitch / 2 for offset in centroid_offsets(vref, fb))


def rows_pitch() -> float:
    from suwldosizer.layout import rows
    return rows.GAP + 0.53


@pytest.mark.parametrize("a, b", [([0.0, 1.0], [2.0, 3.0]), ([2.0, 3.0], [0.0, 1.0])])
def test_pair_centroid_check_catches_a_pair_side_by_side(a, b):
    # Fingers A A B B at a pitch of 1 (in either order): each side lies a whole pitch from the centre.
    assert all(offset >= 0.5 for offset in centroid_offsets(a, b))
    assert centroid_offsets([0.0, 3.0], [1.0, 2.0]) == (0.0, 0.0)


@pytest.mark.parametrize("name", DRAWN)
def test_openroad_reads_the_lef(built, tmp_path, name):
    import shutil
    import subprocess
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    tech = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tech}\nread_lef {built.folder / (name + '.lef')}\nexit\n")
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, cwd=tmp_path, stdin=subprocess.DEVNULL, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "ERROR" not in log and "[ERROR" not in log, log
    assert f"{name}" in log or "cells" in log.lower(), log


def tie_case(tmp_path, gap_um, tie=True, nwell=False):
    """An N+ strip of 1 x 5 um, and west of it a substrate tie of 1 x 5 um whose east edge lies gap_um from
    the strip's east edge, the point of the strip farthest from it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    units = lambda value: round(value * 1000)  # noqa: E731
    cell.shapes(layout.layer(*kit.LAYER["Activ"])).insert(db.Box(0, 0, units(1), units(5)))
    if tie:
        west = 1 - gap_um - 1
        cell.shapes(layout.layer(*kit.LAYER["Activ"])).insert(db.Box(units(west), 0, units(west + 1), units(5)))
        cell.shapes(layout.layer(*kit.LAYER["pSD"])).insert(db.Box(units(west - 0.2), -200, units(west + 1.2), 5200))
    if nwell:
        cell.shapes(layout.layer(*kit.LAYER["NWell"])).insert(db.Box(-500, -500, 1500, 5500))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("gap, far", [(19.9, False), (20.1, True)])
def test_nplus_just_within_and_past_the_reach_of_a_tie(tmp_path, gap, far):
    from suwldosizer.layout import ties
    found = ties.untied(tie_case(tmp_path, gap), "case")
    assert bool(found) == far
    if far:
        # Only the strip's east edge lies past 20 um, by 0.1 um
        (x1, _, x2, _), = found
        assert (x1, x2) == pytest.approx((0.9, 1.0), abs=0.005)


def test_nplus_in_a_well_needs_no_substrate_tie(tmp_path):
    from suwldosizer.layout import ties
    assert ties.untied(tie_case(tmp_path, 50.0, nwell=True), "case") == []


@pytest.mark.parametrize("case", ["no tie", "no file", "no cell"])
def test_tie_check_of_a_broken_input_fails(tmp_path, case):
    from suwldosizer.layout import ties
    path = tie_case(tmp_path, 1.0, tie=case != "no tie")
    if case == "no file":
        path = tmp_path / "none.gds"
    with pytest.raises(ties.TieError):
        ties.untied(path, "other" if case == "no cell" else "case")


# The capacitor cells hold no Activ, so the check has nothing to read there
@pytest.mark.parametrize("name", [name for name in DRAWN if not name.startswith("cap_")])
def test_every_nplus_within_20um_of_a_substrate_tie(built, name):
    from suwldosizer.layout import ties
    assert ties.untied(built.folder / f"{name}.gds", name) == []


def test_failed_emit_leaves_no_gds_and_names_the_cell(built, tmp_path, capsys):
    import json

    from suwldosizer import cli

    data = json.loads(built.path.read_text())
    data["fb_divider"]["units_top"] = 7
    (tmp_path / "design.json").write_text(json.dumps(data))
    for name in DRAWN:
        (tmp_path / f"{name}.gds").write_text("from an earlier run")
        (tmp_path / f"{name}.lef").write_text("from an earlier run")

    assert cli.main(["emit", str(tmp_path), "--gds", "--lef"]) == 2
    assert "cell fb_divider: the top string has 7 units" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.lef"))


@pytest.fixture(scope="session")
def built_5ma(tmp_path_factory, tables):
    from conftest import CASES, shared_folder, size_and_draw

    return shared_folder(tmp_path_factory, "load_5ma",
                         lambda target: size_and_draw(CASES / "sizes" / "load_5ma.toml", tables, target))


def strap_widths(folder):
    """Height of the top cell's VIN and VOUT pins, which span their straps' width."""
    layout = db.Layout()
    layout.read(str(folder / "ldo_aon.gds"))
    pins = labelled_pins(layout, layout.cell("ldo_aon"))
    return {net: [round(y2 - y1, 3) for metal, x1, y1, x2, y2 in pins[net] if metal == "Metal3"]
            for net in ("VIN", "VOUT")}


# The hand calculation: Iload / (2 mA/um) on Metal3, never below the 2 um of the buses, and Iload / 0.4 mA Via2
@pytest.mark.parametrize("load, needed, width, vias", [(2e-3, 1.0, 2.0, 5), (5e-3, 2.5, 2.5, 13)])
def test_strap_width_against_the_load(built, built_5ma, load, needed, width, vias):
    from suwldosizer.sizing.power_stage import size_straps

    straps = size_straps(load)
    assert straps["width_needed"] * 1e6 == pytest.approx(needed, abs=1e-9)
    assert straps["width"] * 1e6 == pytest.approx(width, abs=1e-9)
    assert straps["vias_needed"] == vias
    folder = built.folder if load == 2e-3 else built_5ma
    assert strap_widths(folder) == {"VIN": [width], "VOUT": [width]}


@pytest.mark.parametrize("load", [0.0, -2e-3])
def test_straps_refuse_a_load_of_nothing(load):
    from suwldosizer.sizing import SizingError
    from suwldosizer.sizing.power_stage import size_straps

    with pytest.raises(SizingError, match="the straps are sized for it"):
        size_straps(load)
