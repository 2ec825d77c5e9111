"""Interpolation error of the gm/ID grid, for the reason given in doc/gmid_tables.rst.

Each VGS step is held against a 5 mV sweep, and points between the grid's L, VDS and VSB values are
held against a sweep made at exactly that point. Errors are of ID/W and gm/gds at fixed gm/ID."""

from __future__ import annotations

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from suwldosizer import gmid  # noqa: E402
from suwldosizer.gmid import sweep  # noqa: E402

GM_ID = (5.0, 10.0, 15.0, 20.0)
STEPS = (0.01, 0.02, 0.025, 0.05)
POINTS = {"sg13_hv_nmos": (0.45e-6, 1e-6), "sg13_hv_pmos": (0.4e-6, 2e-6)}
# Off-grid points: (axis, L, VDS, VSB)
BETWEEN = (("l", 0.7e-6, 0.6, 0.0), ("l", 1.25e-6, 0.6, 0.0), ("l", 4e-6, 0.6, 0.0),
           ("vds", 1e-6, 0.35, 0.0), ("vds", 1e-6, 0.675, 0.0), ("vsb", 1e-6, 0.6, 0.45),
           ("vsb", 1e-6, 0.6, -0.25))


def single(device, work, length, vds, vsb, step=sweep.VGS_STEP):
    grid = sweep.Grid(corners=("mos_tt",), temps=(27.0,), lengths=(length,), vsb=(vsb,), vds=(vds,), vgs_step=step)
    name = f"{device}_{length:g}_{vds:g}_{vsb:g}_{step:g}"
    return gmid.load(sweep.build([device], work / name, grid, jobs=1, progress_stream=None)[0])


def errors(table, reference, length, vds, vsb):
    worst_id, worst_gain = 0.0, 0.0
    for gm_id in GM_ID:
        a = table.at_gm_id(gm_id, "mos_tt", 27.0, length, vds, vsb)
        b = reference.at_gm_id(gm_id, "mos_tt", 27.0, length, vds, vsb)
        worst_id = max(worst_id, abs(a.id_w / b.id_w - 1))
        worst_gain = max(worst_gain, abs(a.gm_gds / b.gm_gds - 1))
    return worst_id, worst_gain


def main() -> int:
    full = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gmid")
    with tempfile.TemporaryDirectory(prefix="grid-study-") as work:
        work = Path(work)
        for step in STEPS:
            worst = 0.0
            for device, lengths in POINTS.items():
                for length in lengths:
                    reference = single(device, work, length, 0.6, 0.0, 0.005)
                    worst = max(worst, errors(single(device, work, length, 0.6, 0.0, step), reference,
                                              length, 0.6, 0.0)[0])
            print(f"vgs_step_{step * 1e3:g}mV_id_w_error_pct = {worst * 100:.2f}")
        for device in POINTS:
            table = gmid.load(full / f"{device}.npz")
            for axis, length, vds, vsb in BETWEEN:
                id_error, gain_error = errors(table, single(device, work, length, vds, vsb), length, vds, vsb)
                where = f"{device}_{axis}_L{length * 1e6:g}u_vds{vds:g}_vsb{vsb:g}"
                print(f"{where}_id_w_error_pct = {id_error * 100:.2f}")
                print(f"{where}_gain_error_pct = {gain_error * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
