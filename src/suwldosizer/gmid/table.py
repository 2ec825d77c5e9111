"""Lookup in a gm/ID table: interpolation over the axes, and gm/ID inverted to ID/W."""

from __future__ import annotations

import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FORMAT = 1
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vt")
AXES = ("temp", "l", "vsb", "vds")
UNITS = {"temp": "degC", "l": "m", "vsb": "V", "vds": "V", "vgs": "V", "gm_id": "1/V"}


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    vgs: float
    id_w: float       # A/m
    gm_id: float      # 1/V
    gm_gds: float
    ft: float         # Hz, gm / (2 pi Cgg)
    vt: float
    gmb_gm: float
    cgg_w: float      # F/m


def _bracket(axis: np.ndarray, value: float, name: str) -> tuple[int, int, float]:
    """Indices of the grid points on either side of value, and the weight of the upper one."""
    tolerance = 1e-9 * float(np.max(np.abs(axis)))
    if math.isnan(value) or not (axis[0] - tolerance <= value <= axis[-1] + tolerance):
        raise TableError(f"{name} = {value:g} {UNITS[name]} lies outside the table's axis {name}, "
                         f"{axis[0]:g} to {axis[-1]:g} {UNITS[name]}")
    upper = int(np.searchsorted(axis, value, side="left"))
    if upper < len(axis) and abs(axis[upper] - value) <= tolerance:
        return upper, upper, 0.0
    lower = upper - 1
    if name == "l":
        # Current and capacitance go nearly as 1/L and L, so L is weighed on a log scale.
        weight = math.log(value / axis[lower]) / math.log(axis[upper] / axis[lower])
    else:
        weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, weight


def _corners(brackets: list[tuple[int, int, float]]):
    """Every grid node around a point, with its multilinear weight."""
    nodes = [((), 1.0)]
    for lower, upper, weight in brackets:
        grown = []
        for index, factor in nodes:
            grown.append(((*index, lower), factor * (1 - weight)))
            if weight > 0.0:
                grown.append(((*index, upper), factor * weight))
        nodes = grown
    return nodes


class Table:
    def __init__(self, path: Path, data: dict[str, np.ndarray]):
        self.path = path
        self.device = str(data["device"])
        self.kit_version = str(data["kit_version"])
        self.generator = str(data["generator"])
        self.width = float(data["width"])
        self.corners = tuple(str(corner) for corner in data["corner"])
        self.axes = {name: np.asarray(data[name], dtype=np.float64) for name in (*AXES, "vgs")}
        shape = (len(self.corners), *(len(self.axes[name]) for name in (*AXES, "vgs")))
        for name, axis in self.axes.items():
            if axis.ndim != 1 or len(axis) < 1 or np.any(np.diff(axis) <= 0):
                raise TableError(f"{path}: axis {name} does not rise strictly")
        self.values = {}
        for name in QUANTITIES:
            array = np.asarray(data[name], dtype=np.float32)
            if array.shape != shape:
                raise TableError(f"{path}: {name} has shape {array.shape}, the axes give {shape}")
            self.values[name] = array

        # Quantities that interpolate well: log of the current and of the ratios, linear for the rest
        current = self.values["id"]
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            self.derived = {
                "ln_id_w": np.where(current > 0, np.log(np.maximum(current, 1e-300) / self.width), np.nan),
                "gm_id": np.where(current > 0, self.values["gm"] / current, np.nan),
                "ln_gm_gds": np.log(np.where(self.values["gds"] > 0, self.values["gm"] / self.values["gds"], np.nan)),
                "ln_ft": np.log(np.where((self.values["cgg"] > 0) & (self.values["gm"] > 0),
                                         self.values["gm"] / (2 * np.pi * self.values["cgg"]), np.nan)),
                "vt": self.values["vt"],
                "gmb_gm": np.where(self.values["gm"] > 0, self.values["gmb"] / self.values["gm"], np.nan),
                "ln_cgg_w": np.log(np.where(self.values["cgg"] > 0, self.values["cgg"] / self.width, np.nan)),
            }

    def _corner(self, corner: str) -> int:
        if corner not in self.corners:
            raise TableError(f"corner {corner!r} is not in the table {self.path}; it has {', '.join(self.corners)}")
        return self.corners.index(corner)

    def _nodes(self, temp: float, l: float, vds: float, vsb: float):
        where = {"temp": temp, "l": l, "vsb": vsb, "vds": vds}
        return _corners([_bracket(self.axes[name], float(where[name]), name) for name in AXES])

    def curves(self, corner: str, temp: float, l: float, vds: float, vsb: float) -> dict[str, np.ndarray]:
        """Every derived quantity against VGS, interpolated at fixed VGS over temperature, L, VSB and VDS."""
        index = self._corner(corner)
        nodes = self._nodes(temp, l, vds, vsb)
        return {name: sum(weight * array[(index, *node)] for node, weight in nodes)
                for name, array in self.derived.items()}

    def at_vgs(self, vgs: float, corner: str, temp: float, l: float, vds: float, vsb: float = 0.0) -> Point:
        curves = self.curves(corner, temp, l, vds, vsb)
        lower, upper, weight = _bracket(self.axes["vgs"], float(vgs), "vgs")
        values = {name: (1 - weight) * curve[lower] + weight * curve[upper] for name, curve in curves.items()}
        return self._point(vgs, values, corner, temp, l, vds, vsb)

    def at_gm_id(self, gm_id: float, corner: str, temp: float, l: float, vds: float, vsb: float = 0.0) -> Point:
        """The point where gm/ID is as asked, on the branch from weak towards strong inversion.

        Each grid node around the request is inverted on its own and the nodes are then blended,
        because at fixed gm/ID the quantities hardly move with VT, while at fixed VGS they do."""
        index = self._corner(corner)
        blended: dict[str, float] = {}
        vgs = 0.0
        for node, weight in self._nodes(temp, l, vds, vsb):
            node_vgs, values = self._invert(gm_id, (index, *node), corner, temp, l, vds, vsb)
            vgs += weight * node_vgs
            for name, value in values.items():
                blended[name] = blended.get(name, 0.0) + weight * value
        blended["gm_id"] = gm_id
        return self._point(vgs, blended, corner, temp, l, vds, vsb)

    def at_id_w(self, id_w: float, corner: str, temp: float, l: float, vds: float, vsb: float = 0.0) -> Point:
        """The point where the current density is as asked (A/m); the current rises with VGS."""
        index = self._corner(corner)
        target = math.log(id_w) if id_w > 0 else float("nan")
        blended: dict[str, float] = {}
        vgs = 0.0
        for node, weight in self._nodes(temp, l, vds, vsb):
            curve = self.derived["ln_id_w"][(index, *node)]
            if not (np.all(np.isfinite(curve)) and curve[0] <= target <= curve[-1]):
                raise TableError(f"id_w = {id_w:g} A/m lies outside the table's current density, "
                                 f"{math.exp(curve[0]):.4g} to {math.exp(curve[-1]):.4g} A/m, next to {corner}, "
                                 f"{temp:g} degC, L {l * 1e6:g} um, VDS {vds:g} V, VSB {vsb:g} V")
            upper = int(np.argmax(curve >= target))
            lower = max(upper - 1, 0)
            weight_vgs = 0.0 if upper == lower else (target - curve[lower]) / (curve[upper] - curve[lower])
            vgs += weight * ((1 - weight_vgs) * self.axes["vgs"][lower] + weight_vgs * self.axes["vgs"][upper])
            for name, array in self.derived.items():
                value = (1 - weight_vgs) * array[(index, *node)][lower] + weight_vgs * array[(index, *node)][upper]
                blended[name] = blended.get(name, 0.0) + weight * value
        blended["ln_id_w"] = target
        return self._point(vgs, blended, corner, temp, l, vds, vsb)

    def _invert(self, gm_id: float, node: tuple[int, ...], *where) -> tuple[float, dict[str, float]]:
        ratio = self.derived["gm_id"][node]
        corner, temp, l, vds, vsb = where
        if not np.isfinite(ratio).any():
            raise TableError(f"{self.path}: no valid gm/ID next to {corner}, {temp:g} degC, L {l * 1e6:g} um")
        peak = int(np.nanargmax(ratio))
        branch = ratio[peak:]
        if not (np.all(np.isfinite(branch)) and branch[-1] <= gm_id <= branch[0]):
            raise TableError(f"gm_id = {gm_id:g} 1/V lies outside the table's range of gm/ID, "
                             f"{branch[-1]:.4g} to {branch[0]:.4g} 1/V, next to {corner}, {temp:g} degC, "
                             f"L {l * 1e6:g} um, VDS {vds:g} V, VSB {vsb:g} V")
        # The branch falls, so the first point at or below the target bounds it from above.
        upper = peak + int(np.argmax(branch <= gm_id))
        if ratio[upper] == gm_id or upper == peak:
            lower, weight = upper, 0.0
        else:
            lower = upper - 1
            weight = (ratio[lower] - gm_id) / (ratio[lower] - ratio[upper])
        vgs_axis = self.axes["vgs"]
        values = {name: (1 - weight) * array[node][lower] + weight * array[node][upper]
                  for name, array in self.derived.items() if name != "gm_id"}
        return (1 - weight) * vgs_axis[lower] + weight * vgs_axis[upper], values

    def _point(self, vgs: float, values: dict[str, float], corner, temp, l, vds, vsb) -> Point:
        if not all(math.isfinite(value) for value in values.values()):
            bad = ", ".join(name for name, value in values.items() if not math.isfinite(value))
            raise TableError(f"{self.path}: {bad} undefined at VGS {vgs:g} V, {corner}, {temp:g} degC, "
                             f"L {l * 1e6:g} um, VDS {vds:g} V, VSB {vsb:g} V")
        return Point(vgs=float(vgs), id_w=math.exp(values["ln_id_w"]), gm_id=float(values["gm_id"]),
                     gm_gds=math.exp(values["ln_gm_gds"]), ft=math.exp(values["ln_ft"]), vt=float(values["vt"]),
                     gmb_gm=float(values["gmb_gm"]), cgg_w=math.exp(values["ln_cgg_w"]))


REQUIRED = ("format", "device", "kit_version", "generator", "width", "corner", *AXES, "vgs", *QUANTITIES)


def load(path: Path) -> Table:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist; run 'suwldosizer tables' first")
    try:
        with np.load(path, allow_pickle=False) as archive:
            missing = [name for name in REQUIRED if name not in archive.files]
            if missing:
                raise TableError(f"{path}: not a gm/ID table, it lacks {', '.join(missing)}")
            data = {name: archive[name] for name in REQUIRED}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not readable as a gm/ID table ({error})") from None
    if int(data["format"]) != FORMAT:
        raise TableError(f"{path}: format {int(data['format'])}, this tool reads {FORMAT}")
    return Table(path, data)
