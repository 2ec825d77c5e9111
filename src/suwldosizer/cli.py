"""Command line of suwldosizer."""

from __future__ import annotations

import argparse
import dataclasses
import shlex
import sys
from pathlib import Path

from . import design, gmid, kit, lef, netlist, spec, units
from .cells import DRAWN
from .gmid.plot import sheet
from .sizing.report import report
from .layout import LayoutError, write_gds
from .ngspice import NgspiceError
from .sizing import SizingError, size_dual_ea


class Quantity:
    """argparse type of a number in the option's unit; argparse names the option in the error."""

    def __init__(self, unit: str):
        self.unit = unit
        self.__name__ = f"value in {unit}"

    def __call__(self, text: str) -> float:
        try:
            return units.parse(text, self.unit)
        except units.QuantityError as error:
            raise argparse.ArgumentTypeError(str(error)) from None


class Listing:
    """argparse type of a comma-separated list of numbers in the option's unit."""

    def __init__(self, unit: str):
        self.item = Quantity(unit)
        self.__name__ = f"list of values in {unit}"

    def __call__(self, text: str) -> tuple[float, ...]:
        return tuple(self.item(part) for part in text.split(","))


def names(text: str) -> list[str]:
    return [part.strip() for part in text.split(",") if part.strip()]


def parser() -> argparse.ArgumentParser:
    main = argparse.ArgumentParser(prog="suwldosizer", description=__doc__)
    commands = main.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="sweep the gm/ID tables into FOLDER/DEVICE.npz")
    tables.add_argument("--kit", default=kit.NAME)
    tables.add_argument("--devices", type=names, required=True, help="comma-separated device models")
    tables.add_argument("--out", type=Path, required=True)
    tables.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    tables.add_argument("--plot", action="store_true", help="also write FOLDER/DEVICE.png")
    small = tables.add_argument_group("a smaller grid, for test tables only")
    small.add_argument("--corners", type=names)
    small.add_argument("--temps", type=Listing(""))
    small.add_argument("--lengths", type=Listing("m"))
    small.add_argument("--vsb", type=Listing("V"))
    small.add_argument("--vds", type=Listing("V"))

    size = commands.add_parser("size", help="size a design from a specification and write FOLDER/design.json")
    size.add_argument("spec", type=Path, help="specification file, such as specs/aon_1v2.toml")
    size.add_argument("--topology", choices=["dual-ea"], required=True,
                      help="dual-ea: fast and accurate error amplifiers in parallel on the pass gate")
    size.add_argument("--out", type=Path, required=True)
    size.add_argument("--tables", type=Path, default=Path("build/gmid"), help="folder of the gm/ID tables")
    what_if = size.add_argument_group("values that replace the specification's")
    what_if.add_argument("--vin", type=Quantity("V"), nargs=2, metavar=("MIN", "MAX"))
    what_if.add_argument("--vout", type=Quantity("V"))
    what_if.add_argument("--iload", type=Quantity("A"), help="largest load current")
    what_if.add_argument("--vref", type=Quantity("V"))

    emit = commands.add_parser("emit", help="write the views of a sized design")
    emit.add_argument("folder", type=Path)
    emit.add_argument("--spice", action="store_true")
    emit.add_argument("--gds", action="store_true")
    emit.add_argument("--lef", action="store_true")
    return main


def run_tables(args) -> None:
    kit.check_name(args.kit)
    if args.jobs is not None and args.jobs < 1:
        raise gmid.TableError("--jobs must be 1 or more")
    narrowed = {key: tuple(value) for key, value in (("corners", args.corners), ("temps", args.temps),
                                                     ("lengths", args.lengths), ("vsb", args.vsb),
                                                     ("vds", args.vds)) if value is not None}
    grid = gmid.Grid(**narrowed)
    paths = gmid.build(args.devices, args.out, grid, jobs=args.jobs, command=args.generator)
    for path in paths:
        print(f"wrote {path}")
        if args.plot:
            print(f"wrote {sheet(gmid.load(path), path.with_suffix('.png'))}")


def run_size(args) -> None:
    wanted = spec.read(args.spec)
    changes = {key: getattr(args, key) for key in ("vin", "vout", "vref") if getattr(args, key) is not None}
    if args.iload is not None:
        changes["iload"] = (wanted.iload[0], args.iload)
    if changes:
        wanted = dataclasses.replace(wanted, **changes)
    result = size_dual_ea(wanted, args.tables)
    path = design.save(result, args.out)
    print(report(result))
    print(f"wrote {path}")


def run_emit(args) -> None:
    data = design.load(args.folder)
    if not (args.spice or args.gds or args.lef):
        raise design.DesignError("emit needs at least one of --spice, --gds, --lef")
    if args.spice:
        for path in netlist.write(data, args.folder):
            print(f"wrote {path}")
    if args.gds:
        for path in write_gds(args.folder / "design.json", args.folder):
            print(f"wrote {path}")
    if args.lef:
        for name in DRAWN:
            path = lef.write(args.folder / f"{name}.gds", name, args.folder / f"{name}.lef")
            print(f"wrote {path}")


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(argv)
    args.generator = shlex.join(["suwldosizer", *argv])
    try:
        {"tables": run_tables, "size": run_size, "emit": run_emit}[args.command](args)
    except (kit.KitError, SizingError, NgspiceError, design.DesignError, LayoutError, lef.LefError,
            gmid.TableError, spec.SpecError, units.QuantityError) as error:
        print(f"suwldosizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
