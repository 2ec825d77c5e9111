"""Batch ngspice sweeps of one device per run, gathered into one .npz table per device."""

from __future__ import annotations

import os
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit, ngspice
from .table import FORMAT, QUANTITIES, TableError

# Operating-point values of PSP, in the order of QUANTITIES
OPVARS = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth")
WIDTH = 5e-6
VGS_STEP = 0.02
VGS_MAX = 3.6

# VDS is denser where gds changes fast, near saturation. VSB reaches 0.4 V of forward bias for the
# body-driven pass device and 2.4 V of reverse bias for a PMOS pair at VIN 3.6 V.
VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8, 2.4, 3.0, 3.6)
VSB = (-0.4, -0.3, -0.2, -0.1, 0.0, 0.3, 0.6, 1.2, 1.8, 2.4)
LENGTHS = (0.45e-6, 0.6e-6, 0.8e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 5e-6, 10e-6)


@dataclass(frozen=True)
class Grid:
    corners: tuple[str, ...] = kit.MOS_CORNERS
    temps: tuple[float, ...] = kit.TEMPERATURES
    lengths: tuple[float, ...] | None = None
    vsb: tuple[float, ...] = VSB
    vds: tuple[float, ...] = VDS
    vgs_step: float = VGS_STEP
    vgs_max: float = VGS_MAX

    def lengths_of(self, device: str) -> tuple[float, ...]:
        if self.lengths is not None:
            return self.lengths
        lmin = kit.MOS_LMIN[device]
        return tuple(sorted({lmin, *(length for length in LENGTHS if length >= lmin)}))

    def vgs(self) -> np.ndarray:
        count = int(round(self.vgs_max / self.vgs_step)) + 1
        return np.round(np.arange(count) * self.vgs_step, 9)

    def check(self, device: str) -> None:
        for corner in self.corners:
            if corner not in kit.MOS_CORNERS:
                raise TableError(f"unknown corner {corner!r}; the kit has {', '.join(kit.MOS_CORNERS)}")
        for name, values in (("temp", self.temps), ("l", self.lengths_of(device)), ("vsb", self.vsb),
                             ("vds", self.vds)):
            if not values:
                raise TableError(f"axis {name} has no points")
            if list(values) != sorted(set(values)):
                raise TableError(f"axis {name} must rise strictly: {values}")
        lmin = kit.MOS_LMIN[device]
        lengths = self.lengths_of(device)
        if lengths[0] < lmin * (1 - 1e-9) or lengths[-1] > kit.LMAX * (1 + 1e-9):
            raise TableError(f"axis l of {device} must lie within {lmin * 1e6:g} to {kit.LMAX * 1e6:g} um, "
                             f"the model's range")
        if min(self.vds) <= 0:
            raise TableError("axis vds must be above zero")


@dataclass
class Run:
    device: str
    corner: str
    temp: float
    length: float
    folder: Path
    index: tuple[int, int, int] = field(default=(0, 0, 0))


def check_device(device: str) -> str:
    if device not in kit.MOS_LMIN:
        raise TableError(f"unknown device {device!r}; the tables cover {', '.join(sorted(kit.MOS_LMIN))}")
    return device


def deck(run: Run, grid: Grid) -> str:
    sign = kit.MOS_POLARITY[run.device]
    instance = kit.mos_instance(run.device)
    vectors = " ".join(f"@{instance}[{name}]" for name in OPVARS)
    vgs_stop = grid.vgs()[-1]
    lines = [
        f"gm/ID sweep of {run.device} at {run.corner}, {run.temp:g} degC, L = {run.length * 1e6:g} um",
        *ngspice.model_lines(run.corner)[:1],
        f".temp {run.temp:g}",
        "vd d 0 0",
        "vg g 0 0",
        "vb b 0 0",
        f"xm1 d g 0 b {run.device} w={WIDTH * 1e6:g}u l={run.length * 1e6:.4g}u ng=1",
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        "option numdgt=9",
        f"save {vectors}",
    ]
    for vsb in grid.vsb:
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for vds in grid.vds:
            lines += [
                f"alter vd dc = {sign * vds:g}",
                f"dc vg 0 {sign * vgs_stop:g} {sign * grid.vgs_step:g}",
                f"wrdata sweep.txt {vectors}",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_run(run: Run, grid: Grid) -> np.ndarray:
    """Rows of sweep.txt as an array (vsb, vds, vgs, quantity)."""
    path = run.folder / "sweep.txt"
    vgs = grid.vgs()
    shape = (len(grid.vsb), len(grid.vds), len(vgs), len(OPVARS) + 1)
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: not readable ({error})") from None
    if rows.shape != (shape[0] * shape[1] * shape[2], shape[3]):
        raise TableError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, expected "
                         f"{shape[0] * shape[1] * shape[2]} of {shape[3]}")
    rows = rows.reshape(shape)
    sweep = np.abs(rows[..., 0])
    if not np.allclose(sweep, vgs[None, None, :], atol=1e-6):
        raise TableError(f"{path}: the VGS column does not follow the grid")
    return rows[..., 1:]


def sweep_one(run: Run, grid: Grid) -> np.ndarray:
    (run.folder / "sweep.txt").unlink(missing_ok=True)
    try:
        ngspice.run(deck(run, grid), run.folder)
    except ngspice.NgspiceError as error:
        raise TableError(f"{run.device} at {run.corner}, {run.temp:g} degC, L = {run.length * 1e6:g} um: "
                         f"{error}") from None
    values = read_run(run, grid)
    shutil.rmtree(run.folder)
    return values


class Progress:
    def __init__(self, total: int, stream=sys.stderr):
        self.total, self.done, self.stream = total, 0, stream
        self.tty = hasattr(stream, "isatty") and stream.isatty()
        self.start = time.monotonic()
        self.shown = -1

    def step(self) -> None:
        self.done += 1
        if self.stream is None:
            return
        tenth = self.done * 10 // self.total
        if self.tty:
            self.stream.write(f"\rtables: {self.done}/{self.total} runs")
            if self.done == self.total:
                self.stream.write("\n")
        elif tenth != self.shown:
            self.stream.write(f"tables: {self.done}/{self.total} runs\n")
        self.shown = tenth
        self.stream.flush()


def output_path(out: Path, device: str) -> Path:
    return out / f"{device}.npz"


def build(devices: list[str], out: Path, grid: Grid = Grid(), jobs: int | None = None,
          command: str = "", progress_stream=sys.stderr) -> list[Path]:
    """Sweep every device on the grid and write out/DEVICE.npz; nothing is written unless all runs pass."""
    kit.check_name(kit.NAME)
    devices = [check_device(device) for device in devices]
    if not devices:
        raise TableError("no device named")
    for device in devices:
        grid.check(device)
    version = kit.version()
    out.mkdir(parents=True, exist_ok=True)
    for device in devices:
        output_path(out, device).unlink(missing_ok=True)

    vgs = grid.vgs()
    runs: list[Run] = []
    results: dict[str, np.ndarray] = {}
    for device in devices:
        lengths = grid.lengths_of(device)
        shape = (len(grid.corners), len(grid.temps), len(lengths), len(grid.vsb), len(grid.vds), len(vgs),
                 len(OPVARS))
        results[device] = np.zeros(shape, dtype=np.float64)
        for c, corner in enumerate(grid.corners):
            for t, temp in enumerate(grid.temps):
                for i, length in enumerate(lengths):
                    folder = out / "runs" / device / f"{corner}_{temp:g}C_L{length * 1e6:g}u"
                    runs.append(Run(device, corner, temp, length, folder, (c, t, i)))

    progress = Progress(len(runs), progress_stream)
    workers = max(1, min(jobs or os.cpu_count() or 1, len(runs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(sweep_one, run, grid): run for run in runs}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise error if isinstance(error, TableError) else TableError(str(error))
                run = futures[future]
                results[run.device][run.index] = future.result()
                progress.step()

    paths = [write(output_path(out, device), device, grid, results[device], version, command) for device in devices]
    # A failed run keeps its folder for reading; after a clean build no run folder is left.
    for folder in sorted((out / "runs").glob("*"), reverse=True) + [out / "runs"]:
        if folder.is_dir() and not any(folder.iterdir()):
            folder.rmdir()
    return paths


def write(path: Path, device: str, grid: Grid, values: np.ndarray, version: str, command: str) -> Path:
    arrays = {name: values[..., index].astype(np.float32) for index, name in enumerate(QUANTITIES)}
    tmp = path.with_name(path.name + ".partial")
    with open(tmp, "wb") as handle:
        np.savez(handle, format=np.int64(FORMAT), device=np.str_(device), kit_version=np.str_(version),
                 generator=np.str_(command), width=np.float64(WIDTH),
                 corner=np.array(grid.corners), temp=np.array(grid.temps, dtype=np.float64),
                 l=np.array(grid.lengths_of(device), dtype=np.float64),
                 vsb=np.array(grid.vsb, dtype=np.float64), vds=np.array(grid.vds, dtype=np.float64),
                 vgs=grid.vgs(), **arrays)
    tmp.replace(path)
    return path
