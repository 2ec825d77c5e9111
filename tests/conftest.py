import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from suwldosizer import design, gmid, kit, lef, netlist, spec  # noqa: E402
from suwldosizer.cells import CELLS, DRAWN  # noqa: E402
from suwldosizer.gmid import sweep  # noqa: E402
from suwldosizer.kit import GRID  # noqa: E402
from suwldosizer.layout import write_gds  # noqa: E402
from suwldosizer.sizing import size_dual_ea  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SPEC = ROOT / "specs" / "aon_1v2.toml"
TABLES = ROOT / "build" / "gmid"

# Operating point of the reference design
VIN_MIN, VIN_MAX, VOUT, ILOAD, VREF = 1.8, 3.6, 1.2, 2e-3, 0.6


def on_grid(value: float, grid: float = GRID) -> bool:
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def deck(name: str) -> str:
    return (CASES / name).read_text()


@pytest.fixture(scope="session")
def tables():
    # The sizer reads the full tables that make tables writes; a tree without them sweeps them here.
    devices = (kit.NMOS_HV, kit.PMOS_HV)
    if not all((TABLES / f"{device}.npz").is_file() for device in devices):
        sweep.build(list(devices), TABLES, progress_stream=None)
    return {device: gmid.load(TABLES / f"{device}.npz") for device in devices}


def shared_folder(tmp_path_factory, name: str, make) -> Path:
    """A folder that make(folder) fills once for the whole session. Under pytest-xdist the workers share
    it: the first to take the lock makes it in a folder of its own and renames it when done, and the
    others wait at the lock and read it."""
    import fcntl
    import os
    import shutil

    base = tmp_path_factory.getbasetemp()
    root = base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base
    folder = root / f"shared_{name}"
    with (root / f"shared_{name}.lock").open("w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not folder.is_dir():
            partial = root / f"shared_{name}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            partial.mkdir()
            make(partial)
            partial.rename(folder)
    return folder


def size_and_draw(spec_path: Path, tables, folder: Path) -> None:
    """The sizer's design of a specification, its netlists, GDS and LEF in folder."""
    result = size_dual_ea(spec.read(spec_path), tables)
    path = design.save(result, folder)
    netlist.write(result, folder)
    write_gds(path, folder)
    for name in DRAWN:
        lef.write(folder / f"{name}.gds", name, folder / f"{name}.lef")


@pytest.fixture(scope="session")
def built(tmp_path_factory, tables):
    folder = shared_folder(tmp_path_factory, "aon", lambda target: size_and_draw(SPEC, tables, target))
    return SimpleNamespace(folder=folder, design=design.load(folder), path=folder / "design.json")


NETLIST_CELLS = CELLS


def spice_options() -> str:
    """The .option line that signoff puts into every deck's header, from the configuration."""
    import tomllib
    options = tomllib.loads((ROOT / "signoff" / "aon.toml").read_text()).get("spice", {}).get("options", "")
    return f".option {options}" if options else "* no [spice] options"


def bench_deck(name: str, built, corner: str, temp: float, vdd: float, ibias: str) -> str:
    """A deck of benches/ with the models and the built netlists, as signoff would hand it to ngspice."""
    from suwldosizer import ngspice
    text = (ROOT / "benches" / f"{name}.sp").read_text().replace("{vdd}", f"{vdd:g}").replace("{ibias}", ibias)
    title, body = text.split("\n", 1)
    includes = [f".include {built.folder / (cell + '.spice')}" for cell in NETLIST_CELLS]
    return "\n".join([title, *ngspice.model_lines(corner), spice_options(), f".temp {temp:g}", *includes, body])


def command_bench(built, folder: Path, script: str, *arguments: str, corner: str = "mos_tt", temp: float = 27.0,
                  vdd: float = 1.8, ibias: str = "100n", cload: str = "100p"):
    """Run a command bench of benches/ as signoff runs it, on the built netlists; return its output."""
    import os
    import subprocess

    from suwldosizer import ngspice

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((built.folder / f"{cell}.spice").read_text() for cell in NETLIST_CELLS))
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner} {temp:g} degC", *ngspice.model_lines(corner), spice_options(),
                                 f".temp {temp:g}",
                                 f".param vdd={vdd:g}", f".param ibias={ibias}", f".param cload={cload}", ""]))
    env = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)
