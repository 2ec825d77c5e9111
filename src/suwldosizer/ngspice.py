"""Batch ngspice runs in their own folders, one thread each."""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from . import kit

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# A singular-matrix warning that gmin stepping then resolves is no failure, so it is not matched;
# an operating point that cannot be found ends in Error lines and "simulation(s) aborted".
_ERROR = re.compile(r"(^|\s)(error|fatal)\b|could not find|no such|unknown (sub)?circuit|aborted|"
                    r"could not be simulated|timestep too small", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def model_lines(mos: str = "mos_tt", res: str = "res_typ", cap: str = "cap_typ") -> list[str]:
    for name, allowed in ((mos, kit.MOS_CORNERS), (res, kit.RES_CORNERS), (cap, kit.CAP_CORNERS)):
        if name not in allowed:
            raise NgspiceError(f"unknown corner {name!r}; the kit has {', '.join(allowed)}")
    return [f".lib {kit.MOS_LIB} {mos}", f".lib {kit.RES_LIB} {res}", f".lib {kit.CAP_LIB} {cap}"]


def parse_figures(text: str) -> dict[str, float]:
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def launch(deck: str, folder: Path) -> tuple[int, str]:
    """Run one deck in folder; its exit code and log, which ngspice.out keeps too."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads a run unless told otherwise, and parallel runs then spin on them.
    spiceinit = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.ngspice_env(),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    return result.returncode, log


def errors(log: str) -> list[str]:
    """The lines of a log that report a failure."""
    return [line for line in log.splitlines() if _ERROR.search(line)]


def run(deck: str, folder: Path, expect: tuple[str, ...] = ()) -> dict[str, float]:
    """Run one deck in folder and return the figures it printed as name = number."""
    code, log = launch(deck, folder)
    bad = errors(log)
    if code != 0 or bad:
        detail = bad[0] if bad else f"exit code {code}"
        raise NgspiceError(f"ngspice failed in {folder}: {detail.strip()}")
    figures = parse_figures(log)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise NgspiceError(f"ngspice in {folder} printed no {', '.join(missing)}")
    return figures


def read_ascii_raw(path: Path) -> tuple[list[str], list[list[float]]]:
    """The vector names and the points of a real analysis that ngspice wrote with filetype=ascii.

    Every point must hold one number for each vector; a missing header, a short point or a text in place of
    a number fails."""
    if not path.is_file():
        raise NgspiceError(f"{path.name} does not exist")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
        count = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    except (ValueError, StopIteration):
        raise NgspiceError(f"{path.name}: no Variables, Values or No. Points line") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines[:start]):
        raise NgspiceError(f"{path.name}: complex vectors; only a real analysis is read")
    names = []
    for line in lines[start + 1:values]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise NgspiceError(f"{path.name}: unparsed variable line {line.strip()!r}")
        names.append(fields[1])
    tokens = " ".join(lines[values + 1:]).split()
    width = len(names) + 1
    if not names or len(tokens) != count * width:
        raise NgspiceError(f"{path.name}: {len(tokens)} numbers for {count} points of {len(names)} vectors")
    points = []
    for k in range(count):
        row = tokens[k * width:(k + 1) * width]
        if row[0] != str(k):
            raise NgspiceError(f"{path.name}: point {k} is numbered {row[0]}")
        try:
            points.append([float(value) for value in row[1:]])
        except ValueError:
            raise NgspiceError(f"{path.name}: point {k} holds a value that is no number") from None
    return names, points
