"""Substrate ties: every N+ area outside a well lies within a reach of a substrate tie.

The kit's KLayout deck bounds the distance from P+ in an NWell to its NWell tie (LU.a), and nothing the
other way round, so this check stands in for the top cell: N+ is Activ outside NWell and pSD, less its
gates; a substrate tie is Activ under pSD outside NWell. Each tie grows by the reach as a 64-sided
polygon inside the circle, so a point of N+ counts as tied only where it lies within the reach."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import kit

REACH_UM = 20.0


class TieError(RuntimeError):
    pass


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*kit.LAYER[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def untied(gds: Path, name: str, reach_um: float = REACH_UM) -> list[tuple[float, float, float, float]]:
    """The boxes (um) of N+ outside a well that lie farther than reach_um from every substrate tie."""
    if not gds.is_file():
        raise TieError(f"{gds} does not exist")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise TieError(f"{gds.name} holds no cell {name}")
    activ = region(layout, cell, "Activ")
    if activ.is_empty():
        raise TieError(f"{name} has no Activ at all")
    outside = activ - region(layout, cell, "NWell")
    psd = region(layout, cell, "pSD")
    nplus = outside - psd - region(layout, cell, "GatPoly")
    ties = outside & psd
    if nplus.is_empty():
        return []
    if ties.is_empty():
        raise TieError(f"{name} has N+ outside a well and no substrate tie")
    reach = round(reach_um / layout.dbu)
    disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 64)
    far = nplus - ties.minkowski_sum(disc)
    return [(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
            for box in (polygon.bbox() for polygon in far.merged().each())]
