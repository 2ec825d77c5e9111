# Draws the power-stage cells from design.json; run as klayout -zz -r build.py -rd design=... -rd out=...

import json
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from suwldosizer import kit  # noqa: E402

DBU = 0.001


def nm(value_um):
    return int(round(value_um / DBU))


def um_text(value_m):
    return f"{value_m * 1e6:.3f}".rstrip("0").rstrip(".") + "u"


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        # Each port drawn by pin(), as (metal, net, x1, y1, x2, y2) in um, for the top cell's routing
        self.pins = []

    def layer(self, name):
        number, datatype = kit.LAYER[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def pin(self, metal, net, x1, y1, x2, y2):
        self.pins.append((metal, net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + ".pin", x1, y1, x2, y2)
        text = pya.Text(net, pya.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
        self.cell.shapes(self.layer(metal + ".text")).insert(text)

    def place(self, device, params, x=0.0, y=0.0):
        pcell = self.layout.create_cell(kit.PCELL[device], kit.PCELL_LIBRARY, params)
        if pcell is None:
            raise RuntimeError(f"PCell {kit.PCELL[device]} not found in {kit.PCELL_LIBRARY}")
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(nm(x), nm(y))))
        return pcell

    def shapes_of(self, pcell, name):
        region = pya.Region(pcell.begin_shapes_rec(self.layer(name)))
        return sorted((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
                      for box in (poly.bbox() for poly in region.each()))

    def via1_column(self, x, y1, y2, pitch):
        size = kit.RULE["V1.a"]
        count = max(1, int((y2 - y1 - size) / pitch) + 1)
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            via1(self, x, start + index * pitch)
        return count


def via1(cell, x, y):
    size = kit.RULE["V1.a"]
    cell.box("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Pass array


def draw_pass(layout, design):
    spec = design["pass_pmos"]
    cell = Cell(layout, "pass_pmos")
    w_finger = spec["w_finger"] * 1e6
    pcell = cell.place(kit.PMOS_HV, {"w": um_text(spec["w"]), "l": um_text(spec["l"]), "ng": str(spec["ng"])})

    strips = [s for s in cell.shapes_of(pcell, "Metal1") if s[1] <= 0.0 and s[3] >= w_finger]
    gates = [s for s in cell.shapes_of(pcell, "GatPoly") if s[3] > w_finger]
    if len(strips) != spec["ng"] + 1 or len(gates) != spec["ng"]:
        raise RuntimeError(f"pmosHV drew {len(strips)} strips and {len(gates)} gates for ng={spec['ng']}")

    # Gate bar below the fingers, contacted once a finger
    gate_end = gates[0][1]
    contact = kit.RULE["Cnt.a"]
    bar_top = gate_end
    bar_bottom = bar_top - (contact + 2 * kit.RULE["Cnt.d"])
    cell.box("GatPoly", gates[0][0], bar_bottom, gates[-1][2], bar_top)
    cy = (bar_top + bar_bottom) / 2
    for gate in gates:
        cx = (gate[0] + gate[2]) / 2
        cell.box("Cont", cx - contact / 2, cy - contact / 2, cx + contact / 2, cy + contact / 2)
    m1_gate = (gates[0][0], cy - contact / 2 - kit.RULE["M1.c1"], gates[-1][2], cy + contact / 2 + kit.RULE["M1.c1"])
    cell.box("Metal1", *m1_gate)

    # Source straps on even strips in the upper half, drain straps on odd strips in the lower half
    gap = 0.6
    upper = (w_finger / 2 + gap / 2, w_finger - 0.05)
    lower = (0.05, w_finger / 2 - gap / 2)
    pitch = kit.RULE["V1.a"] + kit.RULE["V1.b1"]
    margin = kit.RULE["V1.c1"]
    for index, strip in enumerate(strips):
        cx = (strip[0] + strip[2]) / 2
        y1, y2 = upper if index % 2 == 0 else lower
        cell.box("Metal1", cx - 0.145, y1, cx + 0.145, y2)
        cell.via1_column(cx, y1 + margin, y2 - margin, pitch)
    left, right = strips[0][0] - 0.1, strips[-1][2] + 0.1

    # Tap ring in the well, outside the thick-oxide region
    tgo = cell.shapes_of(pcell, "ThickGateOx")[0]
    inner = 0.45
    tap = max(1.0, kit.RULE["NBL.a"])
    x0, x1 = tgo[0] - inner - tap, tgo[2] + inner + tap
    y0, y1 = min(tgo[1], bar_bottom - 0.4) - inner - tap, tgo[3] + inner + tap
    corner_gap = 0.3
    cell.place(kit.NTAP, {"w": um_text(tap * 1e-6), "l": um_text((y1 - y0) * 1e-6)}, x0, y0)
    cell.place(kit.NTAP, {"w": um_text(tap * 1e-6), "l": um_text((y1 - y0) * 1e-6)}, x1 - tap, y0)
    span = (x1 - x0) - 2 * (tap + corner_gap)
    for y in (y0, y1 - tap):
        cell.place(kit.NTAP, {"w": um_text(span * 1e-6), "l": um_text(tap * 1e-6)}, x0 + tap + corner_gap, y)
    inset = 0.08
    for box in ((x0, y0, x1, y0 + tap), (x0, y1 - tap, x1, y1),
                (x0, y0, x0 + tap, y1), (x1 - tap, y0, x1, y1)):
        cell.box("Metal1", box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)
    well = kit.RULE["NW.e1"]
    cell.box("NWell", x0 - well, y0 - well, x1 + well, y1 + well)
    top, bottom = y1 + well, y0 - well
    west = x0 - well

    # Source to the top edge, drain to the bottom edge, gate to the west edge, all on Metal2
    cell.box("Metal2", left, upper[0], right, top)
    cell.pin("Metal2", "S", left, top - 1.0, right, top)
    stub = 2.0
    gx = m1_gate[0] + stub / 2
    via1(cell, gx, cy)
    cell.box("Metal2", west, m1_gate[1], gx + 0.2, m1_gate[3])
    cell.pin("Metal2", "G", west, m1_gate[1], west + 0.5, m1_gate[3])
    drain_left = gx + 0.2 + 0.6
    cell.box("Metal2", left, lower[0], right, lower[1])
    cell.box("Metal2", drain_left, bottom, right, lower[1])
    cell.pin("Metal2", "D", drain_left, bottom, right, bottom + 1.0)
    cell.pin("Metal1", "B", x1 - tap + inset, (y0 + y1) / 2 - 1.0, x1 - inset, (y0 + y1) / 2 + 1.0)
    return cell


# Feedback divider


def draw_divider(layout, design):
    from suwldosizer.layout.plans import divider_order
    spec = design["fb_divider"]
    order = divider_order(spec["units_top"], spec["units_bottom"])
    cell = Cell(layout, "fb_divider")
    w = spec["w"] * 1e6
    pitch = w + 1.0
    params = {"w": um_text(spec["w"]), "l": um_text(spec["l"]), "b": "0"}

    # Positions: dummy, the strings' units west to east, dummy
    units = len(order)
    pads = {}
    for position in range(units):
        pcell = cell.place(kit.RHIGH, params, position * pitch, 0.0)
        x = position * pitch
        metal = [(x1 + x, y1, x2 + x, y2) for x1, y1, x2, y2 in cell.shapes_of(pcell, "Metal1")]
        pads[position] = (metal[0], metal[-1])
    xc = [position * pitch + w / 2 for position in range(units)]
    pad_low = pads[0][0][1]
    pad_high = pads[0][1][3]

    def level(side, number):
        # Centre of a jumper level below (side -1) or above (side +1) the resistors
        return pad_low - 0.9 * number if side < 0 else pad_high + 0.9 * number

    half = 0.2

    def stub(position, side, number):
        pad = pads[position][0 if side < 0 else 1]
        y = level(side, number)
        x = xc[position]
        if side < 0:
            cell.box("Metal1", x - half, y - half, x + half, pad[3])
        else:
            cell.box("Metal1", x - half, pad[1], x + half, y + half)
        via1(cell, x, y)

    def jumper(first, second, side, number):
        stub(first, side, number)
        stub(second, side, number)
        y = level(side, number)
        cell.box("Metal2", min(xc[first], xc[second]) - half, y - half, max(xc[first], xc[second]) + half, y + half)

    position_a = [index for index, unit in enumerate(order) if unit == "A"]
    position_b = [index for index, unit in enumerate(order) if unit == "B"]

    # Each string a serpentine from its west unit, its first joint on top; A's jumpers on the first level
    # and B's on the second, so that the strings cross only on different levels
    for index in range(len(position_a) - 1):
        side = 1 if index % 2 == 0 else -1
        jumper(position_a[index], position_a[index + 1], side, 1)
    for index in range(len(position_b) - 1, 0, -1):
        side = 1 if (index - 1) % 2 == 0 else -1
        jumper(position_b[index], position_b[index - 1], side, 2)

    # Ties, rail and ports below
    rail = level(-1, 3.6)
    lowest = rail - 1.5
    tie_w = 1.0
    west = -pitch - tie_w
    east = units * pitch + (pitch - w)
    for x in (west, east - tie_w):
        cell.place(kit.PTAP, {"w": um_text(tie_w * 1e-6), "l": um_text((pad_high + 0.6 - lowest) * 1e-6)}, x, lowest)
        cell.box("Metal1", x + 0.14, lowest + 0.16, x + tie_w - 0.14, pad_high + 0.6 - 0.16)
    cell.box("Metal1", west + 0.14, lowest + 0.16, east - 0.14, rail + 0.4)

    # Dummies tied to the ties beside them
    for position, tie_x in ((0, west + tie_w - 0.2), (units - 1, east - tie_w + 0.2)):
        for pad in pads[position]:
            cell.box("Metal1", min(tie_x, pad[0]), pad[1], max(tie_x, pad[2]), pad[3])

    def port(x, y_from, net):
        cell.box("Metal2", x - half, lowest, x + half, y_from + half)
        cell.pin("Metal2", net, x - half, lowest, x + half, lowest + 1.0)

    stub(position_a[0], -1, 1)
    port(xc[position_a[0]], level(-1, 1), "TOP")
    stub(position_b[0], -1, 1)
    port(xc[position_b[0]], level(-1, 1), "VSS")
    via1(cell, xc[position_b[0]], rail)

    # FB joins the last units of both strings, which stand side by side
    last_a, last_b = position_a[-1], position_b[-1]
    if abs(last_a - last_b) != 1:
        raise RuntimeError(f"the strings end at positions {last_a} and {last_b}, not side by side")
    stub(last_a, -1, 1)
    stub(last_b, -1, 1)
    y = level(-1, 1)
    cell.box("Metal2", min(xc[last_a], xc[last_b]) - half, y - half, max(xc[last_a], xc[last_b]) + half, y + half)
    port((xc[last_a] + xc[last_b]) / 2, y, "FB")
    return cell


# Transistor cells, from a plan of fingers in rows (layout/plans.py)


def draw_transistors(layout, design, name, extra=None):
    from suwldosizer.layout.rows import Finger, Rows
    from suwldosizer.netlist import NETS
    from suwldosizer.layout.plans import plan as rows_plan
    devices = design[name]["devices"]
    plan = rows_plan(name, devices)
    used = {}

    def fingers(order):
        # A stack's pieces run from its drain to its source through nets <device>_<k>, as the netlist has them
        found = []
        for device in order:
            spec = devices[device]
            index = used.get(device, 0)
            used[device] = index + 1
            d, g, s, b = NETS[name][device]
            pieces = spec.get("stack", 1)
            if pieces > 1:
                inner = [d] + [f"{device}_{k}" for k in range(1, pieces)] + [s]
                d, s = inner[index % pieces], inner[index % pieces + 1]
            found.append(Finger(device, spec["model"], spec["w"] / spec["ng"] * 1e6, spec["l"] * 1e6, d, g, s, b))
        return found

    nmos = fingers(plan["nmos"])
    wells = [(bulk, fingers(order)) for bulk, order in plan["wells"]]
    cell = Cell(layout, name)
    Rows(cell, nmos, wells, plan["ports"]).draw(extra)
    return cell


# The bias cell: the mirrors with the bleed about MN0 and MN1, the hold's devices, and east of the rows
# the soft start's resistor RSS and the hold's capacitors, each landed on the channel by a via stack.

BIAS_CAPS = (("css", "VREFS", "VSS"), ("ct", "Y", "VSS"), ("cvg", "VG", "VSS"), ("csi", "VIN", "SI"))


def bias_passives(cell, design):
    """The passives' drawing above the channel east of the wells; with draw False only their drops."""
    hold = design["bias"]["hold"]

    def place(rows, draw):
        drops = []
        base = max(rows.track.values()) + 2.5
        x0 = rows.wells_end() + 5.0
        rss = hold["rss"]
        params = {"w": um_text(rss["w"]), "l": um_text(rss["l"]), "b": "0"}
        pitch = rss["w"] * 1e6 + 1.0
        length = rss["l"] * 1e6
        pads = []
        for index in range(rss["segments"]):
            x = x0 + index * pitch
            if draw:
                pcell = cell.place(kit.RHIGH, params, x, base)
                metal = [(x1 + x, y1 + base, x2 + x, y2 + base) for x1, y1, x2, y2 in cell.shapes_of(pcell, "Metal1")]
                pads.append((metal[0], metal[-1]))
            else:
                pads.append(((x, base - 1.0, x + rss["w"] * 1e6, base), (x, base + length, x + rss["w"] * 1e6,
                                                                          base + length + 1.0)))
        if rss["segments"] % 2:
            raise RuntimeError("RSS has an odd count of segments, so VREFS would end on a top pad")
        # Serpentine: tops of 0 and 1, bottoms of 1 and 2, and so on; VREF on 0's bottom, VREFS on the last's
        for index in range(rss["segments"] - 1):
            end = 1 if index % 2 == 0 else 0
            a, b = pads[index][end], pads[index + 1][end]
            if draw:
                cell.box("Metal1", a[0], max(a[1], b[1]), b[2], min(a[3], b[3]))
        for pad, net in ((pads[0][0], "VREF"), (pads[-1][0], "VREFS")):
            x, y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
            if draw:
                via1(cell, x, y)
                cell.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            drops.append((x, y, net))
        # Substrate ties beside the resistors
        low, high = min(p[0][1] for p in pads) - 0.6, max(p[1][3] for p in pads) + 0.6
        tie = x0 - pitch - 0.5
        if draw:
            for tx in (x0 - pitch - 1.0, x0 + rss["segments"] * pitch + (pitch - rss["w"] * 1e6)):
                cell.place(kit.PTAP, {"w": um_text(1e-6), "l": um_text((high - low) * 1e-6)}, tx, low)
                cell.box("Metal1", tx + 0.14, low + 0.16, tx + 1.0 - 0.14, high - 0.16)
            rows.stack(tie, low + 0.8, "Metal2")
            via1(cell, tie, low + 0.8)
        drops.append((tie, low + 0.8, "VSS"))

        # Capacitors: bottom plate down a Metal5 tab, top plate east on TopMetal1 to a Metal5 island
        x = x0 + rss["segments"] * pitch + 6.0
        for key, plus, minus in BIAS_CAPS:
            spec = hold[key]
            side = spec["w"] * 1e6
            if spec["units"] != 1:
                raise RuntimeError(f"bias: {key} has {spec['units']} units; the cell draws one")
            y = base + 3.0
            enclosure = kit.RULE["MIM.c"]
            tx = x + min(side / 2, 2.0)
            height = max(kit.RULE["TM1.a"] + 0.2, min(side, 4.0))
            ty = y + side / 2
            ix = x + side + enclosure + 2.2
            if draw:
                cell.place(kit.CMIM, {"w": um_text(spec["w"]), "l": um_text(spec["l"])}, x, y)
                cell.box("Metal5", x - enclosure, y - enclosure, x + side + enclosure, y + side + enclosure)
                cell.box("Metal5", tx - 0.6, y - enclosure - 2.4, tx + 0.6, y - enclosure)
                rows.stack(tx, y - enclosure - 1.8, "Metal5")
                cell.box("TopMetal1", x + side - min(side, 2.0), ty - height / 2, ix + 1.0, ty + height / 2)
                size = kit.RULE["TV1.a"]
                cell.box("TopVia1", ix - size / 2, ty - size / 2, ix + size / 2, ty + size / 2)
                cell.box("Metal5", ix - 0.7, ty - 0.7, ix + 0.7, ty + 0.7)
                rows.stack(ix, ty, "Metal5")
            drops.append((tx, y - enclosure - 1.8, minus))
            drops.append((ix, ty, plus))
            x = ix + 6.0
        return drops
    return place


def draw_bias(layout, design):
    return draw_transistors(layout, design, "bias", lambda rows, draw: bias_passives(rows.cell, design)(rows, draw))


# MIM capacitors


def draw_capacitor(layout, design, name):
    spec = design[name]
    cell = Cell(layout, name)
    side = spec["w"] * 1e6
    gap = CAP_GAP
    params = {"w": um_text(spec["w"]), "l": um_text(spec["l"])}
    for index in range(spec["units"]):
        cell.place(kit.CMIM, params, index * (side + gap), 0.0)
    span = spec["units"] * side + (spec["units"] - 1) * gap
    enclosure = kit.RULE["MIM.c"]
    cell.box("Metal5", -enclosure, -enclosure, span + enclosure, side + enclosure)

    # Top plates joined above the MIM, clear of it by MIM.e
    riser = 2.0
    clear = max(kit.RULE["MIM.e"], kit.RULE["TM1.b"]) + 0.1
    bar = kit.RULE["TM1.a"] + 0.36
    for index in range(spec["units"]):
        x = index * (side + gap) + side / 2
        cell.box("TopMetal1", x - riser / 2, side - 1.0, x + riser / 2, side + clear + bar)
    cell.box("TopMetal1", side / 2 - riser / 2, side + clear, span - side / 2 + riser / 2, side + clear + bar)
    cell.pin("TopMetal1", "PLUS", side / 2 - riser / 2, side + clear, side / 2 + riser / 2, side + clear + bar)
    cell.pin("Metal5", "MINUS", 0.0, -enclosure, min(side, 4.0), -0.1)
    return cell


# Units of cap_out stand this far apart: TopMetal1 of each plate reaches 0.04 um past its MIM,
# and two plates must keep TM1.b between them.
CAP_GAP = 2.0


# The top cell: the circuits in one column east of a bus of Metal2 verticals, one for each net, and the
# capacitors over the bias cell. The rows cells' Metal3 ports run west to their buses; the power stage's
# ports leave up, down or west into the gaps of the column and run west on Metal3; the capacitors' plates
# run west on Metal5 or TopMetal1 and step down to the bus through a stack of vias. RBRK lies across the
# buses of PGA and PG.

# Centre and width of each net's bus; VIN, VOUT and VSS carry the load current
BUS = {"VSS": (2.0, 2.0), "VIN": (5.0, 2.0), "VOUT": (8.0, 2.0), "IBIAS": (10.4, 0.6), "VREF": (11.8, 0.6),
       "PB": (13.2, 0.6), "PGA": (14.6, 0.6), "VREFS": (16.0, 0.6), "FB": (17.4, 0.6), "PG": (19.0, 0.6),
       "P": (20.6, 0.6)}
COLUMN_X = 23.5
COLUMN_GAP = 8.0
# Capacitors over the bias cell, west to east: the first spot from its west edge, their spacing, the step
# between their bottom plates' strips, and the least clearance of the TopMetal1 lanes. Cp and the output
# capacitor stand east of the bias cell's own capacitors, so that the lane of P, a high-impedance node like
# PG, does not run beside the lane of Cc's PG at the least spacing.
CAPS = ("cap_cc", "cap_cp", "cap_out")
EAST = ("cap_cp", "cap_out")
CAP_WEST = 4.0
CAP_SPACE = 6.0
CAP_BOTTOM = 14.0
CAP_STEP = 3.0
CAP_FLOOR = 1.0
LANE = 2.0
LANE_SPACE = kit.RULE["TM1.b"] + 0.4
LANE_CLEAR = 3.0
# The via above each metal's lower neighbour
VIAS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def normalized(cell):
    corner = cell.cell.bbox().p1
    cell.cell.transform(pya.Trans(-corner.x, -corner.y))
    dx, dy = -corner.x * DBU, -corner.y * DBU
    cell.pins = [(metal, net, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
                 for metal, net, x1, y1, x2, y2 in cell.pins]
    return cell


def extent(cell, layers):
    """The bounding box (um) of a cell's shapes on some layers, or None."""
    box = pya.Box()
    for name in layers:
        box += cell.cell.bbox_per_layer(cell.layer(name))
    return None if box.empty() else (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def capacitors(top, cells, nets, place, stack, landing, free):
    """Cc, Cp and the output capacitor over the bias cell, which lies at (COLUMN_X, 0); returns the top of
    their TopMetal1 lanes.

    The bias cell's rows and resistor use no metal above Metal3, and its own capacitors are kept clear.
    Each capacitor takes the next spot west to east where it fits, over the bias cell or past its east
    end, those of EAST east of the bias cell's capacitors. A bottom plate runs west on Metal5 to a stack onto its bus, below every capacitor west of it, so
    the plates' strips step down from west to east. A top plate rises on TopMetal1 to a lane that runs
    west, above all TopMetal1 west of it, to TopVia1 and a Metal5 island over its bus, and steps down
    the same stack; the lanes step up from west to east."""
    held = extent(cells["bias"], ("Metal4", "Via4", "Metal5", "MIM", "TopVia1", "TopMetal1"))
    if held:
        x1, y1, x2, y2 = held
        held = (x1 + COLUMN_X, y1, x2 + COLUMN_X, y2)
        held_tm1 = (extent(cells["bias"], ("TopMetal1",)) or held)[3]
    spacing = max(kit.RULE["MIM.b"], kit.RULE["TM1.b"]) + CAP_SPACE
    x = COLUMN_X + CAP_WEST
    bottom = CAP_BOTTOM + CAP_STEP
    tops = []                       # the TopMetal1 top of each capacitor west of the next
    for name in CAPS:
        cell = cells[name]
        width = cell.cell.bbox().width() * DBU
        if held and (name in EAST or x + width > held[0] - spacing) and x < held[2] + spacing:
            x = held[2] + spacing
        beyond_held = bool(held) and x > held[2]

        # The bottom plate's strip: 0.6 um at the foot of the capacitor, below every strip and plate west
        # of it and below the bias cell's own capacitors where it passes them
        minus = nets[name]["MINUS"]
        bottom -= CAP_STEP
        while free(minus, bottom + 0.3) is not None:
            bottom -= 0.5
        if bottom < CAP_FLOOR:
            raise RuntimeError(f"{name}: no room for its bottom plate's strip under the capacitors west of it")
        if beyond_held and bottom + 0.6 + CAP_STEP / 2 > held[1]:
            raise RuntimeError(f"{name}: its bottom plate's strip at {bottom:.2f} um would meet the bias cell's "
                               f"capacitors, whose Metal5 starts at {held[1]:.2f} um")
        pins = place(name, x, bottom)
        _, mx1, my1, mx2, my2 = pins["MINUS"]
        bx = BUS[minus][0]
        top.box("Metal5", bx - 0.6, my1, mx2, my2 + 0.1)
        landing(minus, (my1 + my2) / 2)
        stack(bx, (my1 + my2) / 2, "Metal2", "Metal5", half=0.3)

        # The top plate's lane, above all TopMetal1 west of it
        _, px1, py1, px2, py2 = pins["PLUS"]
        plus = nets[name]["PLUS"]
        lane = max([py1] + [tm1 + LANE_SPACE for tm1 in tops]
                   + ([held_tm1 + LANE_SPACE] if beyond_held else []))
        while free(plus, lane + LANE / 2) is not None:
            lane += 0.5
        bx = BUS[plus][0]
        top.box("TopMetal1", px1, py1, px2, lane + LANE)
        top.box("TopMetal1", bx - 1.0, lane, px2, lane + LANE)
        size = kit.RULE["TV1.a"]
        top.box("TopVia1", bx - size / 2, lane + LANE / 2 - size / 2, bx + size / 2, lane + LANE / 2 + size / 2)
        landing(plus, lane + LANE / 2)
        stack(bx, lane + LANE / 2, "Metal2", "Metal5", half=0.4)

        tops.append(max(bottom + extent(cell, ("TopMetal1",))[3], lane + LANE))
        x += width + spacing
    return max(tops)


def draw_top(layout, design, cells):
    from suwldosizer.netlist import PORTS, TOP
    top = Cell(layout, "ldo_aon")
    reach = {net: [] for net in BUS}
    # Each Metal3 stub run west to a bus: its net, centre and half width
    stubs = []

    def stack(x, y, low, high, half=0.3):
        """Vias and pads from metal low up to metal high at (x, y)."""
        size = kit.RULE["V1.a"]
        for metal in METAL_ORDER[METAL_ORDER.index(low) + 1:METAL_ORDER.index(high) + 1]:
            top.box(VIAS[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal in METAL_ORDER[METAL_ORDER.index(low):METAL_ORDER.index(high) + 1]:
            top.box(metal, x - half, y - half, x + half, y + half)

    def west(net, x, y, width=0.4):
        """Metal3 from (x, y), where Metal3 lies already, west to the net's bus, landed on it by Via2."""
        bx = BUS[net][0]
        top.box("Metal3", bx - 0.3, y - width / 2, x, y + width / 2)
        stack(bx, y, "Metal2", "Metal3")
        reach[net].append(y)
        stubs.append((net, y, width / 2))

    def free(net, y):
        """The Metal3 stub that a stack onto net's bus at y would meet: one of a net whose bus lies west,
        or a via of the net's own stubs; None where there is none."""
        for other, sy, half in stubs:
            if (other == net or BUS[other][0] < BUS[net][0]) and abs(sy - y) < half + 0.8:
                return other, sy
        return None

    def landing(net, y):
        """Record a stack onto net's bus at y, which must be free."""
        met = free(net, y)
        if met:
            raise RuntimeError(f"a stack onto {net}'s bus at y {y:.2f} um meets {met[0]}'s stub at {met[1]:.2f} um")
        reach[net].append(y)

    def place(name, x, y):
        cell = cells[name]
        top.cell.insert(pya.CellInstArray(cell.cell.cell_index(), pya.Trans(nm(x), nm(y))))
        return {net: (metal, x1 + x, y1 + y, x2 + x, y2 + y) for metal, net, x1, y1, x2, y2 in cell.pins}

    nets = {name: dict(zip(PORTS[name], connections)) for _, connections, name in TOP}
    height = {name: cell.cell.bbox().height() * DBU for name, cell in cells.items()}

    def rows_cell(name, y):
        for port, (metal, x1, y1, x2, y2) in place(name, COLUMN_X, y).items():
            if metal != "Metal3":
                raise RuntimeError(f"{name}: port {port} is on {metal}, not on the west edge's Metal3")
            west(nets[name][port], x2, (y1 + y2) / 2, y2 - y1)
        return y + height[name] + COLUMN_GAP

    y = rows_cell("bias", 0.0)
    y = max(y, capacitors(top, cells, nets, place, stack, landing, free) + LANE_CLEAR)
    for name in ("fast_path", "accurate_path"):
        y = rows_cell(name, y)

    # RBRK turned across the buses, its pads landed on PGA's and PG's, in the gap under the pass array
    rbrk = design["rbrk"]
    rsil = layout.create_cell(kit.PCELL[kit.RSIL], kit.PCELL_LIBRARY,
                              {"w": um_text(rbrk["w"]), "l": um_text(rbrk["l"]), "b": "0"})
    pads = sorted(box for box in (poly.bbox() for poly in pya.Region(
        rsil.begin_shapes_rec(layout.layer(*kit.LAYER["Metal1"]))).each()))
    # R90 takes (x, y) to (-y, x): the pad at the PCell's top lands west
    length = (pads[-1].center().y - pads[0].center().y) * DBU
    ry = y - COLUMN_GAP / 2
    x_west = BUS["PGA"][0]
    if abs(BUS["PG"][0] - (x_west + length)) > 0.01:
        raise RuntimeError(f"RBRK's pads lie {length:.3f} um apart; the buses of PGA and PG must too")
    px = x_west + pads[-1].center().y * DBU
    py = ry - (pads[0].center().x * DBU)
    top.cell.insert(pya.CellInstArray(rsil.cell_index(), pya.Trans(pya.Trans.R90, nm(px), nm(py))))
    for net in ("PGA", "PG"):
        stack(BUS[net][0], ry, "Metal1", "Metal2")
        reach[net].append(ry)

    # Pass array: G west to PG, D down to VOUT, S and B up to VIN, each on a strap of the load's width
    base = y
    pins = place("pass_pmos", COLUMN_X + 6.0, base)
    _, gx1, gy1, gx2, gy2 = pins["G"]
    stack(gx1 + 0.25, (gy1 + gy2) / 2, "Metal2", "Metal3", half=0.15)
    west("PG", gx1 + 0.25, (gy1 + gy2) / 2, 0.3)
    strap_width = design["straps"]["width"] * 1e6

    def strap(net, x1, x2, y):
        """A Metal3 strap of the load's width from the net's bus east to x2 at y, landed on the Metal2 below
        it from x1 to x2 by rows of Via2 at a pitch of 0.6 um, and on the bus by one column of them."""
        top.box("Metal3", BUS[net][0] - 1.0, y, x2, y + strap_width)
        columns = [x1 + 0.5 + 0.6 * k for k in range(int((x2 - x1 - 1.0) / 0.6) + 1)]
        rows = [0.5 + 1.0 * k for k in range(int((strap_width - 1.0) / 1.0) + 1)]
        if len(columns) * len(rows) < design["straps"]["vias_needed"]:
            raise RuntimeError(f"the {net} strap lands on the pass array by {len(columns) * len(rows)} Via2, fewer "
                               f"than the {design['straps']['vias_needed']} that carry its current")
        for x in columns + [BUS[net][0]]:
            for row in rows:
                top.box("Via2", x - 0.095, y + row - 0.095, x + 0.095, y + row + 0.095)
        reach[net] += [y, y + strap_width]

    _, dx1, dy1, dx2, dy2 = pins["D"]
    low = base - 1.0 - strap_width
    top.box("Metal2", dx1, low, dx2, dy2)
    strap("VOUT", dx1, dx2, low)
    top.pin("Metal3", "VOUT", BUS["VOUT"][0] + 2.0, low, BUS["VOUT"][0] + 4.0, low + strap_width)
    _, sx1, sy1, sx2, sy2 = pins["S"]
    _, bx1, by1, bx2, by2 = pins["B"]
    high = sy2 + 1.0
    top.box("Metal2", sx1, sy1, sx2, high + strap_width)
    via1(top, (bx1 + bx2) / 2, (by1 + by2) / 2)
    top.box("Metal2", (bx1 + bx2) / 2 - 0.3, (by1 + by2) / 2 - 0.3, (bx1 + bx2) / 2 + 0.3, high + strap_width)
    top.box("Metal2", sx2, high, (bx1 + bx2) / 2 + 0.3, high + strap_width)
    strap("VIN", sx1, sx2, high)
    top.pin("Metal3", "VIN", BUS["VIN"][0] + 2.0 + 4.0, high, BUS["VIN"][0] + 2.0 + 6.0, high + strap_width)
    y = high + strap_width + COLUMN_GAP

    # Divider: its ports on its lower edge drop into the gap and run west
    pins = place("fb_divider", COLUMN_X, y)
    for index, port in enumerate(("TOP", "VSS", "FB")):
        _, x1, y1, x2, y2 = pins[port]
        ly = y - 1.5 - 1.2 * index
        top.box("Metal2", x1, ly - 0.2, x2, y2)
        stack((x1 + x2) / 2, ly, "Metal2", "Metal3", half=0.2)
        west(nets["fb_divider"][port], (x1 + x2) / 2, ly)
    y += height["fb_divider"] + COLUMN_GAP

    # The buses, and the ports that only they carry, labelled at their lower ends
    for net, ys in reach.items():
        if not ys:
            continue
        x, width = BUS[net]
        low, high = min(ys) - 0.5, max(ys) + 0.5
        if net in ("VSS", "VREF", "IBIAS"):
            low = -4.0
            top.pin("Metal2", net, x - width / 2, low, x + width / 2, low + 1.0)
        top.box("Metal2", x - width / 2, low, x + width / 2, high)
    return top

def main():
    design = json.loads(Path(DESIGN).read_text())
    out = Path(OUT)
    out.mkdir(parents=True, exist_ok=True)
    drawers = {
        "pass_pmos": draw_pass,
        "fb_divider": draw_divider,
        "cap_cc": lambda layout, design: draw_capacitor(layout, design, "cap_cc"),
        "cap_out": lambda layout, design: draw_capacitor(layout, design, "cap_out"),
        "cap_cp": lambda layout, design: draw_capacitor(layout, design, "cap_cp"),
        "fast_path": lambda layout, design: draw_transistors(layout, design, "fast_path"),
        "accurate_path": lambda layout, design: draw_transistors(layout, design, "accurate_path"),
        "bias": draw_bias,
    }

    def fresh():
        layout = pya.Layout()
        layout.dbu = DBU
        layout.technology_name = kit.TECHNOLOGY
        return layout

    def write(layout, name):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(layout.cell(name).cell_index())
        layout.write(str(out / f"{name}.gds"), options)
        print(f"wrote {out / (name + '.gds')}")

    def drawn(name, draw, *arguments):
        try:
            return normalized(draw(*arguments))
        except Exception as error:          # noqa: BLE001, the cell's name goes with any failure
            print(f"suwldosizer layout: cell {name}: {str(error).removeprefix(name + ': ')}", file=sys.stderr)
            sys.exit(1)

    # Every cell is drawn once into one layout, which holds the top cell too; each file takes one cell
    # and the cells under it. Nothing is written until every cell is drawn.
    layout = fresh()
    cells = {name: drawn(name, draw, layout, design) for name, draw in drawers.items()}
    drawn("ldo_aon", draw_top, layout, design, cells)
    for name in [*drawers, "ldo_aon"]:
        write(layout, name)


DESIGN = globals().get("design")
OUT = globals().get("out")
if DESIGN is None or OUT is None:
    raise SystemExit("build.py needs -rd design=PATH -rd out=FOLDER")
main()
