import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from suwldosizer import design, lef, netlist  # noqa: E402
from suwldosizer.cli import SPICE_HEADER  # noqa: E402
from suwldosizer.kit import GRID  # noqa: E402
from suwldosizer.layout import write_gds  # noqa: E402
from suwldosizer.sizing import size_power_stage  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# Operating point of the reference design
VIN_MIN, VIN_MAX, VOUT, ILOAD, VREF = 1.8, 3.6, 1.2, 2e-3, 0.6


def on_grid(value: float, grid: float = GRID) -> bool:
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def deck(name: str) -> str:
    return (CASES / name).read_text()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("aon")
    result = size_power_stage(VIN_MIN, VIN_MAX, VOUT, ILOAD, VREF, folder / "sizing")
    path = design.save(result, folder)
    netlist.write(result, folder, SPICE_HEADER)
    write_gds(path, folder)
    for name in design.CELLS:
        lef.write(folder / f"{name}.gds", name, folder / f"{name}.lef")
    return SimpleNamespace(folder=folder, design=design.load(folder), path=path)
