"""The design file, build/NAME/design.json, that every step after sizing reads."""

from __future__ import annotations

import json
from pathlib import Path
from typing import Any

from . import __version__
from .cells import DRAWN

FORMAT = 3


class DesignError(RuntimeError):
    pass


DEVICE = {"model": str, "w": float, "l": float, "ng": int}
CAPACITOR = {"model": str, "w": float, "l": float, "units": int, "value": float, "target": float,
             "basis": str}


class Devices:
    """A table of devices by instance name, each of the DEVICE schema."""


# Keys that later steps read, with their types
SCHEMA: dict[str, Any] = {
    "format": int,
    "tool_version": str,
    "kit": str,
    "topology": str,
    "spec": {"name": str, "vin_min": float, "vin_max": float, "vout": float, "iload_min": float,
             "iload_max": float, "cload_min": float, "cload_max": float, "vref": float, "ibias_min": float,
             "ibias_max": float},
    "pass_pmos": {**DEVICE, "w_finger": float, "i_finger": float, "i_array": float, "margin": float},
    "fb_divider": {"model": str, "w": float, "l": float, "units_top": int, "units_bottom": int,
                   "dummies": int, "r_unit": float, "r_total": float, "current": float, "ratio": float,
                   "sigma_vout": float},
    "cap_cc": CAPACITOR,
    "cap_out": CAPACITOR,
    "cap_cp": CAPACITOR,
    "rbrk": {"model": str, "w": float, "l": float, "r": float},
    "straps": {"metal": str, "width": float, "current": float, "vias_needed": int},
    "bias": {"devices": Devices,
             "hold": {"rss": {"model": str, "w": float, "l": float, "segments": int, "r": float},
                      "css": CAPACITOR, "cvg": CAPACITOR, "ct": CAPACITOR, "csi": CAPACITOR}},
    "fast_path": {"devices": Devices},
    "accurate_path": {"devices": Devices},
    "predicted": {"iq_min": float, "iq_max": float},
}



def _check(data: Any, schema: Any, where: str, path: Path) -> None:
    if schema is Devices:
        if not isinstance(data, dict) or not data:
            raise DesignError(f"{path}: key {where} must be a table of devices")
        for name, item in data.items():
            _check(item, DEVICE, f"{where}.{name}", path)
        return
    if isinstance(schema, dict):
        if not isinstance(data, dict):
            raise DesignError(f"{path}: key {where or 'top level'} must be a table")
        for key, sub in schema.items():
            name = f"{where}.{key}" if where else key
            if key not in data:
                raise DesignError(f"{path}: key {name} is missing")
            _check(data[key], sub, name, path)
        return
    if schema is float:
        ok = isinstance(data, (int, float)) and not isinstance(data, bool)
    else:
        ok = isinstance(data, schema) and not isinstance(data, bool)
    if not ok:
        raise DesignError(f"{path}: key {where} must be {schema.__name__}, not {data!r}")


def save(design: dict, folder: Path) -> Path:
    design = dict(design, format=FORMAT, tool_version=__version__)
    folder = Path(folder)
    path = folder / "design.json"
    _check(design, SCHEMA, "", path)
    folder.mkdir(parents=True, exist_ok=True)
    text = json.dumps(design, indent=2, sort_keys=True) + "\n"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def load(folder: Path) -> dict:
    folder = Path(folder)
    path = folder / "design.json" if folder.is_dir() or not folder.suffix else folder
    if not path.is_file():
        raise DesignError(f"{path} does not exist; run 'suwldosizer size' first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        found = data.get("format") if isinstance(data, dict) else None
        raise DesignError(f"{path}: key format is {found!r}, this tool reads {FORMAT}")
    _check(data, SCHEMA, "", path)
    return data


class Design(dict):
    """A sized design: design.json's data, and the views written from it into its folder."""

    def __init__(self, data: dict, folder: Path | None = None):
        super().__init__(data)
        self.folder = Path(folder) if folder else Path("build") / data["spec"]["name"]

    def save(self, folder: Path | None = None) -> Path:
        if folder:
            self.folder = Path(folder)
        return save(self, self.folder)

    def write_spice(self, folder: Path | None = None) -> list[Path]:
        from . import netlist
        path = self.save(folder)
        return netlist.write(load(path.parent), self.folder)

    def write_gds(self, folder: Path | None = None) -> list[Path]:
        from .layout import write_gds
        path = self.save(folder)
        return write_gds(path, self.folder)

    def write_lef(self, folder: Path | None = None) -> list[Path]:
        from . import lef
        self.write_gds(folder)
        return [lef.write(self.folder / f"{name}.gds", name, self.folder / f"{name}.lef") for name in DRAWN]
