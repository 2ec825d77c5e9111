import re

import klayout.db as db
import pytest

from suwldosizer import kit, lef, netlist
from suwldosizer.design import DRAWN

METAL_LAYERS = {kit.LAYER[metal][0] for metal in kit.METALS}


def um(value, dbu):
    return round(value * dbu, 3)


def read_gds(built, name):
    layout = db.Layout()
    layout.read(str(built.folder / f"{name}.gds"))
    return layout, layout.cell(name)


def metal_labels(layout, cell):
    # Every text on a metal layer number, in the cell and below it
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METAL_LAYERS:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
                labels.append((shape.text.string, (info.layer, info.datatype), point))
            shapes.next()
    return labels


def labelled_pins(layout, cell):
    pins = {}
    for net, layer, point in metal_labels(layout, cell):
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
    labels = metal_labels(layout, cell)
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
