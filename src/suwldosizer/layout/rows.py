# Transistor cells in two rows, run under klayout from build.py.
#
# Every finger is its own SG13_dev PCell with one gate, all of one orientation (source strip on the
# left), so that a plan can interleave the fingers of a pair or a mirror and end each row with
# dummies. The NMOS row sits on a ptap1 strip; the PMOS row stands in N-wells, one for each bulk
# net, each with an ntap1 strip. A channel between the rows holds one Metal3 track for each net;
# every terminal drops a Metal2 line to its net's track. Ports leave on their tracks at the west edge.

import pya

from suwldosizer import kit

DBU = 0.001

# Geometry of one finger of the PCell, relative to its origin (um)
STRIP = 0.15            # centre of the source strip; the drain strip sits at L + 0.53
GATE_X = -0.60          # centre of the gate contact, left of the active
SIDE = 0.29             # via landing pads on Metal1 and Metal2
CONT = kit.RULE["Cnt.a"]
GAP = 2.1               # from one finger's drain strip to the next finger's origin, less L
M2 = kit.RULE["M2.a"]
TRACK = 0.8             # pitch of the channel's Metal3 tracks
TAP = 1.0               # width of the tap strips
TGO_TAP = 0.45          # from ThickGateOx to a tap's active
WELL_GAP = 3.0          # between N-wells of different nets (NW.b1 1.8 um)


def nm(value):
    return int(round(value / DBU))


def um_text(value_m):
    return f"{value_m * 1e6:.3f}".rstrip("0").rstrip(".") + "u"


class Finger:
    """One gate of a device, or of a dummy, with its four nets."""

    def __init__(self, device, model, w, l, d, g, s, b):
        self.device, self.model, self.w, self.l = device, model, w, l
        self.nets = {"d": d, "g": g, "s": s, "b": b}
        self.x = 0.0
        self.y = 0.0

    @property
    def pmos(self):
        return self.model == kit.PMOS_HV

    def pitch(self):
        return self.l + GAP + 0.53

    def terminals(self):
        """(x, y, net) of the via on each terminal, in cell coordinates."""
        w = self.w
        mid = self.y + w / 2
        gate_y = self.y + (w + 0.18 + 0.15 if not self.pmos else -0.18 - 0.15)
        return [(self.x + STRIP, mid, self.nets["s"]), (self.x + self.l + 0.53, mid, self.nets["d"]),
                (self.x + GATE_X, gate_y, self.nets["g"])]


class Rows:
    def __init__(self, cell, nmos, wells, ports):
        """nmos: fingers left to right; wells: [(bulk net, fingers)] left to right; ports: nets on the west."""
        self.cell, self.nmos, self.wells, self.ports = cell, nmos, wells, ports

    # Drawing primitives

    def box(self, layer, x1, y1, x2, y2):
        self.cell.box(layer, x1, y1, x2, y2)

    def pad(self, layer, x, y, side=SIDE):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, layer, x, y):
        size = kit.RULE["V1.a"]
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def finger(self, finger):
        params = {"w": um_text(finger.w * 1e-6), "l": um_text(finger.l * 1e-6), "ng": "1"}
        self.cell.place(finger.model, params, finger.x, finger.y)
        w, l = finger.w, finger.l
        x, y = finger.x, finger.y
        # Gate: poly from the gate to a contact left of the active, on the channel's side
        if finger.pmos:
            py2 = y - 0.18
            py1 = py2 - (CONT + 2 * kit.RULE["Cnt.d"] + 0.06)
        else:
            py1 = y + w + 0.18
            py2 = py1 + CONT + 2 * kit.RULE["Cnt.d"] + 0.06
        cy = (py1 + py2) / 2
        gx = x + GATE_X
        self.box("GatPoly", gx - CONT / 2 - kit.RULE["Cnt.d"] - 0.03, py1, x + 0.34 + l, py2)
        if finger.pmos:
            self.box("GatPoly", x + 0.34, py2, x + 0.34 + l, y)
        else:
            self.box("GatPoly", x + 0.34, y + w, x + 0.34 + l, py1)
        self.box("Cont", gx - CONT / 2, cy - CONT / 2, gx + CONT / 2, cy + CONT / 2)
        self.pad("Metal1", gx, cy, 0.32)       # M1.d: 0.09 um2 at least
        # Landing pads on the strips
        for tx, ty, _ in finger.terminals()[:2]:
            self.box("Metal1", tx - 0.08, y, tx + 0.08, y + w)
            self.pad("Metal1", tx, ty, 0.32)
        return cy

    def layout(self):
        # Place the NMOS fingers on y = 0 and the wells' fingers after the channel is known
        x = 0.0
        for finger in self.nmos:
            finger.x, finger.y = x, 0.0
            x += finger.pitch()
        n_end = x
        n_top = max(f.w for f in self.nmos) + 0.18 + 0.4 if self.nmos else 0.0
        nets = []
        for finger in self.nmos + [f for _, fingers in self.wells for f in fingers]:
            for net in (finger.nets["d"], finger.nets["g"], finger.nets["s"]):
                if net not in nets:
                    nets.append(net)
        for bulk, _ in self.wells:
            if bulk not in nets:
                nets.append(bulk)
        if "VSS" not in nets:
            nets.append("VSS")
        # Nets of the NMOS row low in the channel and those of the wells high, so that a drop from below
        # and one from above at one x seldom overlap
        share = {}
        for finger in self.nmos + [f for _, fingers in self.wells for f in fingers]:
            for net in (finger.nets["d"], finger.nets["g"], finger.nets["s"]):
                low, high = share.get(net, (0, 0))
                share[net] = (low + (not finger.pmos), high + finger.pmos)
        for bulk, _ in self.wells:
            low, high = share.get(bulk, (0, 0))
            share[bulk] = (low, high + 1)
        low, high = share.get("VSS", (0, 0))
        share["VSS"] = (low + 1, high)
        order = sorted(nets, key=lambda net: (share[net][1] / sum(share[net]), nets.index(net)), reverse=True)
        channel = n_top + 1.0
        track = {net: channel + (len(order) - 1 - index) * TRACK for index, net in enumerate(order)}
        p_bottom = channel + len(order) * TRACK + 0.6 + 0.18 + 0.4
        x = getattr(self, "offset", 0.0)
        well_boxes = []
        for index, (bulk, fingers) in enumerate(self.wells):
            start = x
            for finger in fingers:
                finger.x, finger.y = x, p_bottom
                x += finger.pitch()
            well_boxes.append((bulk, start, x))
            x += WELL_GAP
        self.track, self.order = track, order
        self.n_end, self.well_boxes = n_end, well_boxes
        return track

    def taps(self):
        """(x, y, net) of the via on each tap strip."""
        found = []
        if self.nmos:
            right = self.n_end - GAP + 0.5
            found.append((right + 0.5, -0.52 - TGO_TAP - TAP / 2, "VSS"))
        for bulk, start, end in self.well_boxes:
            fingers = [f for b, fs in self.wells if b == bulk for f in fs if start <= f.x < end]
            high = max(f.y + f.w for f in fingers)
            found.append((end - GAP + 1.0, high + 0.62 + TGO_TAP + TAP / 2, bulk))
        return found

    def conflicts(self, drops):
        """Pairs of Metal2 drops closer than their pads allow whose spans overlap."""
        spans = [(x, min(y, self.track[net]), max(y, self.track[net]), net) for x, y, net in drops]
        clash = []
        for index, (x1, low1, high1, net1) in enumerate(spans):
            for x2, low2, high2, net2 in spans[index + 1:]:
                if abs(x1 - x2) < SIDE + kit.RULE["M2.b"] and low1 - SIDE < high2 and low2 - SIDE < high1:
                    if net1 != net2 or abs(x1 - x2) > 1e-9:
                        clash.append((x1, x2, net1, net2))
        return clash

    def right(self):
        """The east end of both rows, taps included."""
        ends = [self.n_end - GAP + 1.3] + [end - GAP + 1.3 for _, _, end in self.well_boxes]
        return max(ends)

    def wells_end(self):
        """The east end of the wells, where the space above the channel is free."""
        return max([end - GAP + 1.3 + kit.RULE["NW.e1"] for _, _, end in self.well_boxes] + [0.0])

    def stack(self, x, y, top):
        """Vias and landing pads from Metal2 up to the metal top (Metal3 to Metal5) at (x, y)."""
        metals = ["Metal2", "Metal3", "Metal4", "Metal5"]
        vias = {"Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
        for metal in metals[1:metals.index(top) + 1]:
            self.via(vias[metal], x, y)
        for metal in metals[:metals.index(top) + 1]:
            self.pad(metal, x, y, 0.4)

    def draw(self, extra=None):
        # Shift the wells' row until no two drops collide
        for step in range(120):
            self.offset = 0.25 * step
            self.layout()
            drops = [t for f in self.nmos + [f for _, fs in self.wells for f in fs] for t in f.terminals()]
            drops += self.taps()
            if extra:
                drops += extra(self, False)
            if not self.conflicts(drops):
                break
        else:
            raise RuntimeError(f"{self.cell.cell.name}: Metal2 drops collide at every offset of the wells: "
                               f"{self.conflicts(drops)[:3]}")
        track = self.track
        drops = []      # (x, y_from, net)
        for finger in self.nmos + [f for _, fingers in self.wells for f in fingers]:
            self.finger(finger)
            drops += finger.terminals()
        if extra:
            # Parts east of the rows, which give their own drops (x, y, net), each landed on Metal2
            drops += [(x, y, net, "landed") for x, y, net in extra(self, True)]

        # ThickGateOx over each row, the ptap1 strip under the NMOS row, an N-well and ntap1 strip a well
        if self.nmos:
            left, right = -1.0, self.n_end - GAP + 0.5
            top = max(f.w for f in self.nmos) + 0.18 + 0.4 + 0.1
            self.box("ThickGateOx", left - 0.3, -0.52, right + 0.3, top)
            tap_y = -0.52 - TGO_TAP - TAP
            self.cell.place(kit.PTAP, {"w": um_text((right - left + 1.6) * 1e-6), "l": um_text(TAP * 1e-6)},
                            left - 0.8, tap_y)
            self.box("Metal1", left - 0.8 + 0.08, tap_y + 0.08, right + 0.8 - 0.08, tap_y + TAP - 0.08)
            self.box("Metal1", right, tap_y + 0.08, right + 0.8, tap_y + TAP - 0.08)
        for bulk, start, end in self.well_boxes:
            fingers = [f for b, fs in self.wells if b == bulk for f in fs if start <= f.x < end]
            low = fingers[0].y
            high = max(f.y + f.w for f in fingers)
            left, right = start - 1.0, end - GAP + 0.5
            self.box("ThickGateOx", left - 0.3, low - 0.18 - 0.4 - 0.1, right + 0.3, high + 0.62)
            tap_y = high + 0.62 + TGO_TAP
            self.cell.place(kit.NTAP, {"w": um_text((right - left + 1.6) * 1e-6), "l": um_text(TAP * 1e-6)},
                            left - 0.8, tap_y)
            self.box("Metal1", left - 0.8 + 0.08, tap_y + 0.08, right + 0.8 - 0.08, tap_y + TAP - 0.08)
            well = kit.RULE["NW.e1"]
            self.box("NWell", left - 0.8 - well, low - 0.18 - 0.4 - 0.1 - 0.62, right + 0.8 + well, tap_y + TAP + well)
        for x, y, net in self.taps():
            self.pad("Metal1", x, y)
            drops.append((x, y, net))

        # Metal2 drops to the tracks, Via1 at the terminal, Via2 at the track
        spans = {}
        for drop in drops:
            x, y, net = drop[:3]
            ty = track[net]
            if len(drop) == 3:
                self.via("Via1", x, y)
                self.pad("Metal2", x, y)
            self.box("Metal2", x - M2 / 2, min(y, ty), x + M2 / 2, max(y, ty))
            self.pad("Metal2", x, ty)
            self.via("Via2", x, ty)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        west = -3.0
        for net, (low, high) in spans.items():
            ty = track[net]
            if net in self.ports:
                low = west
            self.box("Metal3", low - SIDE / 2, ty - M2 / 2 - 0.045, high + SIDE / 2, ty + M2 / 2 + 0.045)
            self.pad("Metal3", high, ty)
            if net in self.ports:
                self.cell.pin("Metal3", net, west, ty - 0.145, west + 0.6, ty + 0.145)
        for net in self.ports:
            if net not in spans:
                raise RuntimeError(f"port {net} has no terminal in the cell")
        return drops
