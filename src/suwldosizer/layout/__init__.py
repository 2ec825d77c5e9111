"""Runs the KLayout generator of the cells' GDS."""

from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import kit
from ..design import DRAWN

SCRIPT = Path(__file__).with_name("build.py")


class LayoutError(RuntimeError):
    pass


def write_gds(design_path: Path, folder: Path) -> list[Path]:
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LayoutError("klayout is not on PATH")
    paths = [folder / f"{name}.gds" for name in DRAWN]
    for path in paths:
        path.unlink(missing_ok=True)
    # The kit's PCell library writes its preprocessed modules under fixed names in the temp folder,
    # so runs in parallel (signoff's faults, the tests) each get a temp folder of their own.
    with tempfile.TemporaryDirectory(prefix="klayout-") as private:
        env = {**os.environ, "KLAYOUT_PATH": str(kit.klayout_path()), "TMPDIR": private}
        result = subprocess.run([klayout, "-zz", "-r", str(SCRIPT), "-rd", f"design={design_path}", "-rd",
                                 f"out={folder}"], env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "layout.log").write_text(log)
    missing = [path for path in paths if not path.is_file()]
    if result.returncode != 0 or missing or "Error" in log:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise LayoutError(f"klayout failed on {design_path} (see {folder / 'layout.log'}):\n{tail}")
    return paths
