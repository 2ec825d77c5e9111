"""SPICE subcircuits of the power-stage cells, written from design.json alone."""

from __future__ import annotations

from pathlib import Path


from .design import CELLS

PORTS = {
    "pass_pmos": ("S", "D", "G", "B"),
    "fb_divider": ("TOP", "FB", "VSS"),
    "cap_cc": ("PLUS", "MINUS"),
    "cap_out": ("PLUS", "MINUS"),
}


def um(value: float) -> str:
    text = f"{value * 1e6:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def pass_pmos(cell: dict) -> list[str]:
    return [f"XM1 D G S B {cell['model']} w={um(cell['w'])} l={um(cell['l'])} ng={cell['ng']}"]


def fb_divider(cell: dict) -> list[str]:
    size = f"w={um(cell['w'])} l={um(cell['l'])} b=0"
    lines = []
    top, bottom = cell["units_top"], cell["units_bottom"]
    nets = ["TOP"] + [f"t{index}" for index in range(1, top)] + ["FB"]
    for index in range(top):
        lines.append(f"XRT{index + 1} {nets[index]} {nets[index + 1]} VSS {cell['model']} {size}")
    nets = ["FB"] + [f"b{index}" for index in range(1, bottom)] + ["VSS"]
    for index in range(bottom):
        lines.append(f"XRB{index + 1} {nets[index]} {nets[index + 1]} VSS {cell['model']} {size}")
    for index in range(cell["dummies"]):
        lines.append(f"XRD{index + 1} VSS VSS VSS {cell['model']} {size}")
    return lines


def capacitor(cell: dict) -> list[str]:
    return [f"XC{index + 1} PLUS MINUS {cell['model']} w={um(cell['w'])} l={um(cell['l'])}"
            for index in range(cell["units"])]


WRITERS = {"pass_pmos": pass_pmos, "fb_divider": fb_divider, "cap_cc": capacitor, "cap_out": capacitor}


def subcircuit(name: str, design: dict) -> str:
    body = WRITERS[name](design[name])
    return "\n".join([f".subckt {name} {' '.join(PORTS[name])}", *body, f".ends {name}", ""])


def write(design: dict, folder: Path, header: str) -> list[Path]:
    paths = []
    for name in CELLS:
        path = folder / f"{name}.spice"
        path.write_text(f"* {header}\n" + subcircuit(name, design))
        paths.append(path)
    return paths
