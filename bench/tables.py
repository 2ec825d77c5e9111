"""Benchmark of the gm/ID sweep: batch runs against one operating point per ngspice run, on the same grid.

A whole table done one point a run would take days, so that side is timed on a sample of the grid's
points, spread evenly over it, and scaled to the whole count. Both sides use the same number of workers."""

from __future__ import annotations

import argparse
import os
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from suwldosizer import gmid, kit, ngspice  # noqa: E402
from suwldosizer.gmid import sweep  # noqa: E402


def point_deck(device: str, corner: str, temp: float, length: float, vsb: float, vds: float, vgs: float) -> str:
    sign = kit.MOS_POLARITY[device]
    instance = kit.mos_instance(device)
    return "\n".join([
        f"one operating point of {device}",
        *ngspice.model_lines(corner)[:1],
        f".temp {temp:g}",
        f"vd d 0 {sign * vds:g}",
        f"vg g 0 {sign * vgs:g}",
        f"vb b 0 {-sign * vsb:g}",
        f"xm1 d g 0 b {device} w={sweep.WIDTH * 1e6:g}u l={length * 1e6:.4g}u ng=1",
        ".control",
        "op",
        *(f"print @{instance}[{name}]" for name in sweep.OPVARS),
        ".endc",
        ".end",
        "",
    ])


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--device", default=kit.NMOS_HV)
    parser.add_argument("--sample", type=int, default=400, help="points run one a run")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    grid = sweep.Grid()

    with tempfile.TemporaryDirectory(prefix="bench-tables-") as work:
        work = Path(work)
        start = time.perf_counter()
        path = sweep.build([args.device], work / "batch", grid, jobs=args.jobs, progress_stream=None)[0]
        batch = time.perf_counter() - start
        table = gmid.load(path)
        shape = table.values["id"].shape
        total = int(np.prod(shape))

        # Points spread evenly over the flattened grid
        flat = np.linspace(0, total - 1, args.sample).round().astype(int)
        points = [np.unravel_index(index, shape) for index in flat]

        def one(item):
            number, (c, t, i, b, d, g) = item
            deck = point_deck(args.device, table.corners[c], table.axes["temp"][t], table.axes["l"][i],
                              table.axes["vsb"][b], table.axes["vds"][d], table.axes["vgs"][g])
            ngspice.run(deck, work / "single" / str(number))

        start = time.perf_counter()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(one, enumerate(points)))
        single = (time.perf_counter() - start) * total / args.sample

    print(f"device = {args.device}")
    print(f"jobs = {args.jobs}")
    print(f"points = {total}")
    print(f"batch_s = {batch:.1f}")
    print(f"single_s = {single:.0f}  (scaled from {args.sample} points)")
    print(f"ratio = {single / batch:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
