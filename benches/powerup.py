"""The powerup bench: its cases, the command that signoff runs, and its long form.

    python3 benches/powerup.py                  command bench of signoff (cell ldo_aon): the highest VOUT over
                                                the cases, on SIGNOFF_NETLIST with SIGNOFF_HEADER in SIGNOFF_DIR
    python3 benches/powerup.py --deck short     the cases' columns of benches/powerup.sp
    python3 benches/powerup.py --long DESIGN    the long form at every corner and condition of the lock,
                                                outside CI, on the netlists in DESIGN (build/aon)

The short form runs at no load into 100 pF: VIN rising to {vdd} in 10 us and in 1 ms in all six orders
of VIN, IBIAS and VREF, in 30 us and 100 us in the orders where IBIAS flows before VIN rises, and IBIAS
lost for 100 us and restored while VIN is present: 19 cases. The long form runs them with no load and
10 uA, into 10 and 100 pF, and adds a VIN dip to 1.0 V for 50 us with 1 us and 10 us edges.

The deck runs every case on KLU. A case that KLU stops on a time step too small runs once more alone on
ngspice's default solver, and the bench says so; a case that stops there too fails the run.
"""

from __future__ import annotations

import argparse
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "powerup.sp"
SOURCES = {"1": "VIN", "2": "IBIAS", "3": "VREF"}
ORDERS = ("123", "132", "213", "231", "312", "321")
START = 5e-6          # first arrival
GAP = 20e-6           # between arrivals
EDGE = 1e-6           # of IBIAS and VREF
SETTLE = 650e-6       # after the last event, for the release, the soft start and the bypass's ramp
LOSS = 100e-6
DIP = 50e-6
NEVER = 1.0           # a time past every case's end
COLUMNS = ("order", "tv", "tr", "tib", "tref", "tloss", "tdip", "edge", "cl", "il", "tstop")


class PowerupError(RuntimeError):
    pass


def case(order: str, ramp: float, loss: bool = False, dip_edge: float = 0.0, cl: float = 100e-12,
         il: float = 0.0) -> dict:
    times, now = {}, START
    for source in order:
        times[source] = now
        now += (ramp if source == "1" else EDGE) + GAP
    row = {"order": int(order), "tv": times["1"], "tr": ramp, "tib": times["2"], "tref": times["3"],
           "tloss": NEVER, "tdip": NEVER, "edge": EDGE, "cl": cl, "il": il}
    if loss:
        row["tloss"] = now + SETTLE
        now = row["tloss"] + EDGE + LOSS + EDGE
    if dip_edge:
        row["tdip"], row["edge"] = now + SETTLE, dip_edge
        now = row["tdip"] + 2 * dip_edge + DIP
    row["tstop"] = now + SETTLE
    return row


def cases(form: str = "short") -> list[dict]:
    def short(**load) -> list[dict]:
        rows = [case(order, ramp, **load) for order in ORDERS for ramp in (10e-6, 1e-3)]
        rows += [case(order, ramp, **load) for order in ORDERS if order.index("2") < order.index("1")
                 for ramp in (30e-6, 100e-6)]
        return rows + [case("123", 10e-6, loss=True, **load)]
    if form == "short":
        return short()
    if form != "long":
        raise PowerupError(f"form {form!r} is neither short nor long")
    rows = []
    for cl, il in itertools.product((100e-12, 10e-12), (0.0, 10e-6)):
        rows += short(cl=cl, il=il)
        rows += [case("123", 10e-6, dip_edge=edge, cl=cl, il=il) for edge in (1e-6, 10e-6)]
    return rows


def label(row: dict) -> str:
    order = ", ".join(SOURCES[digit] for digit in f"{int(row['order'])}")
    text = f"{order}, VIN ramp {row['tr'] * 1e6:g} us"
    if row["tloss"] < NEVER:
        text += ", IBIAS lost for 100 us"
    if row["tdip"] < NEVER:
        text += f", VIN dip to 1.0 V with {row['edge'] * 1e6:g} us edges"
    return text + f", {row['cl'] * 1e12:g} pF, load {row['il'] * 1e6:g} uA"


def deck_block(rows: list[dict]) -> str:
    lines = []
    for column in COLUMNS:
        values = " ".join(f"{row[column]:.6g}" for row in rows)
        lines.append(f"compose c_{column} values {values}")
    return "\n".join(lines)


def deck(form: str = "short") -> str:
    """benches/powerup.sp with the columns of the form's cases."""
    text = DECK.read_text()
    begin, end = "* cases-begin\n", "* cases-end\n"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise PowerupError(f"{DECK} has no single block between '{begin.strip()}' and '{end.strip()}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + deck_block(cases(form)) + "\n" + end + tail


CASE = re.compile(r"^powerup: case (\S+) order (\S+) end (\S+) tstop (\S+) peak_mv (\S+)\s*$")
COUNT = re.compile(r"^powerup: (\S+) cases\s*$")


def number(text: str, line: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise PowerupError(f"unparsed value {text!r} in: {line.strip()}") from None


def parse(log: str, rows: list[dict]) -> tuple[float | None, dict[int, tuple[float, float, float]]]:
    """The count of cases that the deck declared, and each printed case's end, stop time and peak in mV."""
    declared, found = None, {}
    for line in log.splitlines():
        if line.startswith("powerup:"):
            match = COUNT.match(line) or CASE.match(line)
            if not match:
                raise PowerupError(f"unparsed line: {line.strip()}")
            if match.re is COUNT:
                declared = number(match.group(1), line)
                continue
            index = int(number(match.group(1), line))
            end, tstop, value = (number(match.group(group), line) for group in (3, 4, 5))
            if index not in range(len(rows)) or int(number(match.group(2), line)) != rows[index]["order"]:
                raise PowerupError(f"case {index} of order {match.group(2)} is not one of the form's cases")
            if index in found:
                raise PowerupError(f"case {index} is printed twice")
            found[index] = (end, tstop, value)
    if declared is None:
        raise PowerupError("the deck printed no count of its cases")
    return declared, found


def stopped(found: dict[int, tuple[float, float, float]]) -> list[int]:
    return [index for index, (end, tstop, _) in sorted(found.items()) if end < tstop * (1 - 1e-6)]


def every_case(log: str, rows: list[dict]) -> dict[int, tuple[float, float, float]]:
    """Each case's end, stop time and peak; the deck must have run and printed every case of the form."""
    declared, found = parse(log, rows)
    if declared != len(rows):
        raise PowerupError(f"the deck ran {declared:g} cases, the form has {len(rows)}")
    missing = [index for index in range(len(rows)) if index not in found]
    if missing:
        raise PowerupError(f"no peak for case {', '.join(map(str, missing))} of {len(rows)}")
    return found


def peak(log: str, rows: list[dict]) -> tuple[float, int]:
    """The highest VOUT in mV over the cases and the case that gave it; every case must have run whole."""
    found = every_case(log, rows)
    for index in stopped(found):
        end, tstop, _ = found[index]
        raise PowerupError(f"case {index} stopped at {end:g} s, before its end at {tstop:g} s")
    worst = max(found, key=lambda index: found[index][2])
    return found[worst][2], worst


KLU = ".option klu\n"
# What ngspice prints when it stops a transient: the step, the abort, and at the end of a batch run whose last
# analysis stopped, a note that no simulation ran
STOP = re.compile(r"timestep too small|tran simulation\(s\) aborted|incomplete or empty netlist", re.IGNORECASE)


def alone(text: str, index: int) -> str:
    """The deck with its case index alone, on ngspice's default solver."""
    for old in (KLU, "let k = 0\n", "let cases = length(c_tv)\n"):
        if text.count(old) != 1:
            raise PowerupError(f"the deck holds {text.count(old)} lines {old.strip()!r}, not one")
    return (text.replace(KLU, "").replace("let k = 0\n", f"let k = {index}\n")
            .replace("let cases = length(c_tv)\n", f"let cases = {index + 1}\n"))


def simulate(text: str, folder: Path, rows: list[dict], launch=None) -> tuple[float, int, list[str]]:
    """The highest VOUT in mV over the cases, the case, and a note for each case run again without KLU."""
    if launch is None:
        from suwldosizer.ngspice import launch
    from suwldosizer.ngspice import errors
    if KLU not in text:
        raise PowerupError("the deck does not run on KLU")
    code, log = launch(text, folder / "klu")
    other = [line for line in errors(log) if not STOP.search(line)]
    if other:
        raise PowerupError(f"ngspice failed in {folder / 'klu'}: {other[0].strip()}")
    found = every_case(log, rows)
    # ngspice exits with 1 where the last case stopped
    short = stopped(found)
    if (code != 0 or any(STOP.search(line) for line in log.splitlines())) and not short:
        raise PowerupError(f"ngspice stopped a transient in {folder / 'klu'} (exit code {code}) and every case "
                           f"reached its end")
    notes = []
    for index in short:
        end = found[index][0]
        again = folder / f"case{index}"
        code, log = launch(alone(text, index), again)
        bad = errors(log)
        if code != 0 or bad:
            raise PowerupError(f"case {index} stopped at {end:g} s on KLU, and on the default solver: "
                               f"{(bad or [f'exit code {code}'])[0].strip()}")
        _, rerun = parse(log, rows)
        if set(rerun) != {index} or stopped(rerun):
            raise PowerupError(f"case {index} run alone in {again} printed cases {sorted(rerun)}, whole: "
                               f"{not stopped(rerun)}")
        found[index] = rerun[index]
        notes.append(f"case {index} stopped at {end:g} s on KLU and ran whole on the default solver")
    worst = max(found, key=lambda index: found[index][2])
    return found[worst][2], worst, notes


def command() -> int:
    sys.path.insert(0, str(ROOT / "src"))
    from suwldosizer import ngspice, probe
    try:
        netlist, header, folder = probe.signoff_paths()
        rows = cases("short")
        body = deck("short").split("\n", 1)[1]
        text = "\n".join(["* powerup", f".include {header}", f".include {netlist}", body])
        value, worst, notes = simulate(text, folder, rows)
    except (PowerupError, probe.ProbeError, ngspice.NgspiceError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"powerup: {note}")
    print(f"worst case {worst}: {label(rows[worst])}")
    print(f"vout_peak = {value:.2f}")
    return 0


def long_form(design: Path, jobs: int) -> int:
    """Every case of the long form at every corner and condition of powerup_peak in the lock."""
    import tomllib
    sys.path.insert(0, str(ROOT / "src"))
    from suwldosizer import ngspice
    options = tomllib.loads((ROOT / "signoff" / "aon.toml").read_text()).get("spice", {}).get("options", "")
    from suwldosizer.cells import CELLS
    design = design.resolve()
    netlist = "\n".join((design / f"{cell}.spice").read_text() for cell in CELLS)
    rows = cases("long")
    body = deck("long").split("\n", 1)[1]
    conditions = list(itertools.product(("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"), (-40, 125), (1.8, 3.6),
                                        ("100n", "250n")))

    def one(condition):
        corner, temp, vdd, ibias = condition
        folder = design / "powerup_long" / f"{corner}_{temp}_{vdd}_{ibias}"
        text = "\n".join(["* powerup, long form", *ngspice.model_lines(corner), f".option {options}", f".temp {temp}",
                          f".param vdd={vdd} ibias={ibias}", netlist, body])
        value, worst, notes = simulate(text, folder, rows)
        return condition, value, worst, notes

    results = []
    with ThreadPoolExecutor(jobs) as pool:
        for condition, value, worst, notes in pool.map(one, conditions):
            results.append((value, condition, worst))
            for note in notes:
                print(f"{', '.join(map(str, condition))}: {note}")
    value, condition, worst = max(results)
    print(f"long form: {len(rows)} cases at {len(conditions)} conditions, {len(rows) * len(conditions)} transients")
    print(f"worst: {value:.2f} mV at {', '.join(map(str, condition))}; case {worst}: {label(rows[worst])}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--deck", choices=("short", "long"), help="print the cases' columns of the deck")
    parser.add_argument("--long", type=Path, metavar="DESIGN", help="run the long form on DESIGN's netlists")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    if args.deck:
        print(deck_block(cases(args.deck)))
        return 0
    if args.long:
        return long_form(args.long, args.jobs)
    return command()


if __name__ == "__main__":
    sys.exit(main())
