"""Runs the KLayout generator of the cells' GDS."""

from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import kit
from ..cells import DRAWN

SCRIPT = Path(__file__).with_name("build.py")


class LayoutError(RuntimeError):
    pass


def write_gds(design_path: Path, folder: Path) -> list[Path]:
    """Every drawn cell's GDS in folder, or none: the LEFs read from an older GDS go too."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LayoutError("klayout is not on PATH")
    folder = Path(folder)
    paths = [folder / f"{name}.gds" for name in DRAWN]
    for path in paths:
        path.unlink(missing_ok=True)
        path.with_suffix(".lef").unlink(missing_ok=True)
    # The kit's PCell library writes its preprocessed modules under fixed names in the temp folder,
    # so runs in parallel (signoff's faults, the tests) each get a temp folder of their own. The
    # generator writes there too, and the files move into folder once all of them are written.
    with tempfile.TemporaryDirectory(prefix="klayout-") as private:
        written = Path(private) / "out"
        env = {**os.environ, "KLAYOUT_PATH": str(kit.klayout_path()), "TMPDIR": private}
        result = subprocess.run([klayout, "-zz", "-r", str(SCRIPT), "-rd", f"design={design_path}", "-rd",
                                 f"out={written}"], env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        log = result.stdout + result.stderr
        (folder / "layout.log").write_text(log)
        missing = [path.name for path in paths if not (written / path.name).is_file()]
        if result.returncode != 0 or missing or "Error" in log:
            named = [line for line in log.splitlines() if line.startswith("suwldosizer layout: cell ")]
            reason = named[0].removeprefix("suwldosizer layout: ") if named else "\n".join(log.strip().splitlines()[-5:])
            raise LayoutError(f"klayout failed on {design_path}, no GDS written (see {folder / 'layout.log'}):\n"
                              f"{reason}")
        for path in paths:
            shutil.move(written / path.name, path)
    return paths
