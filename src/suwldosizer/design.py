"""The design file, build/NAME/design.json, that every step after sizing reads."""

from __future__ import annotations

import json
from pathlib import Path
from typing import Any

from . import __version__

FORMAT = 1


class DesignError(RuntimeError):
    pass


# Keys that later steps read, with their types
SCHEMA: dict[str, Any] = {
    "format": int,
    "tool_version": str,
    "kit": str,
    "inputs": {"vin_min": float, "vin_max": float, "vout": float, "iload_max": float, "vref": float},
    "pass_pmos": {"model": str, "l": float, "w_finger": float, "ng": int, "w": float,
                  "corner": str, "temp": float, "vgate": float,
                  "i_finger": float, "i_array": float, "margin": float},
    "fb_divider": {"model": str, "w": float, "l": float, "units_top": int, "units_bottom": int,
                   "dummies": int, "r_unit": float, "r_total": float, "current": float, "ratio": float,
                   "sigma_vout": float},
    "cap_cc": {"model": str, "w": float, "l": float, "units": int, "value": float, "target": float,
               "provisional": str},
    "cap_out": {"model": str, "w": float, "l": float, "units": int, "value": float, "target": float,
                "provisional": str},
}

CELLS = ("pass_pmos", "fb_divider", "cap_cc", "cap_out")


def _check(data: Any, schema: Any, where: str, path: Path) -> None:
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
    path = folder / "design.json"
    _check(design, SCHEMA, "", path)
    folder.mkdir(parents=True, exist_ok=True)
    text = json.dumps(design, indent=2, sort_keys=True) + "\n"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def load(folder: Path) -> dict:
    path = folder / "design.json" if folder.is_dir() or not folder.suffix else folder
    if not path.is_file():
        raise DesignError(f"{path} does not exist; run 'suwldosizer size' first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not readable as JSON ({error})") from None
    _check(data, SCHEMA, "", path)
    if data["format"] != FORMAT:
        raise DesignError(f"{path}: key format is {data['format']}, this tool reads {FORMAT}")
    return data
