"""Sheets of gm/ID against ID/W, gm/gds and fT, one PNG per device."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .table import Table, TableError

CORNER = "mos_tt"
TEMP = 27.0
VDS = 0.6
VSB = 0.0


def sheet(table: Table, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = CORNER if CORNER in table.corners else table.corners[0]
    temps, vds_axis = table.axes["temp"], table.axes["vds"]
    temp = TEMP if temps[0] <= TEMP <= temps[-1] else float(temps[0])
    vds = VDS if vds_axis[0] <= VDS <= vds_axis[-1] else float(vds_axis[0])
    vsb = VSB if table.axes["vsb"][0] <= VSB <= table.axes["vsb"][-1] else float(table.axes["vsb"][0])

    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(15, 4.8))
    for length in table.axes["l"]:
        curves = table.curves(corner, temp, float(length), vds, vsb)
        gm_id = curves["gm_id"]
        keep = np.isfinite(gm_id) & (np.arange(len(gm_id)) >= np.nanargmax(gm_id))
        label = f"L = {length * 1e6:g} um"
        left.semilogx(np.exp(curves["ln_id_w"][keep]) * 1e-6, gm_id[keep], label=label)
        middle.plot(gm_id[keep], np.exp(curves["ln_gm_gds"][keep]), label=label)
        right.semilogy(gm_id[keep], np.exp(curves["ln_ft"][keep]), label=label)
    left.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)")
    middle.set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    right.set(xlabel="gm/ID (1/V)", ylabel="fT (Hz)")
    for axes in (left, middle, right):
        axes.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7)
    figure.suptitle(f"{table.device}, {corner}, {temp:g} degC, VDS {vds:g} V, VSB {vsb:g} V ({table.kit_version})",
                    fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    if not path.is_file():
        raise TableError(f"{path} was not written")
    return path
