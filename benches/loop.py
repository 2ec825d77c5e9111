"""loop: phase margin at the pass gate, with Tian's probe in place of RBRK.

signoff runs it once for each corner and sample (command bench, cell ldo_aon) with SIGNOFF_NETLIST,
SIGNOFF_HEADER and SIGNOFF_DIR set, and {vdd}, {ibias} and {cload} as parameters of the header.
It prints pm at every 0 dB crossing for each load, pm_no_load, and phase_dip."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from suwldosizer import design, ngspice, probe  # noqa: E402

TOP = "ldo_aon"
LOADS = {"10u": 10e-6, "100u": 100e-6, "1m": 1e-3, "2m": 2e-3, "no_load": 0.0}
POINTS_PER_DECADE = 20
F_START, F_STOP = 1.0, 10e9
DC_TOLERANCE = 1e-3


def testbench(netlist: Path, header: Path, ports: str, extra: list[str], control: list[str]) -> str:
    return "\n".join([
        "loop: the regulator with its loads",
        f".include {header}",
        f".include {netlist}",
        f"xdut VIN VOUT 0 VREF IBIAS {ports} {TOP}",
        "vin VIN 0 {vdd}",
        "vref VREF 0 0.6",
        "ibias VIN IBIAS {ibias}",
        "iload VOUT 0 0",
        "cload VOUT 0 {cload}",
        # From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
        ".nodeset v(VOUT)=1.2",
        *extra,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def operating_points() -> list[str]:
    lines = []
    for name, current in LOADS.items():
        lines += [f"alter iload dc = {current:g}", "op", "let vout_uv = v(VOUT) * 1e6", f'echo "vout_{name} = $&vout_uv"']
    return lines


def sweeps() -> list[str]:
    lines = []
    for name, current in LOADS.items():
        lines += [f"alter iload dc = {current:g}", *probe.sweep_lines(name, POINTS_PER_DECADE, F_START, F_STOP)]
    return lines


def measure(work: Path, netlist_path: Path, header: Path, pass_width: float) -> list[str]:
    text = netlist_path.read_text()
    netlist = probe.parse(text)
    flat = probe.flatten(netlist, TOP)
    rbrk = probe.find_break(flat)
    found = probe.check_pg_side(flat, pass_width)
    broken, pga, pg = probe.break_netlist(netlist, TOP, rbrk)
    cc = f"Cc ({', '.join(found['cc'])})" if found["cc"] else "no Cc at all"
    print(f"loop: {rbrk.name} broken between {pga} and {pg}; {found['pass_devices']} pass devices of "
          f"{found['pass_width'] * 1e6:.2f} um and {cc} on the PG side")

    (work / "broken.spice").write_text(broken)
    closed = ngspice.run(testbench(netlist_path, header, "", [], operating_points()), work / "closed",
                         expect=tuple(f"vout_{name}" for name in LOADS))
    opened = ngspice.run(testbench(work / "broken.spice", header, "brk_pga brk_pg", probe.PROBE,
                                   operating_points() + sweeps()), work / "broken",
                         expect=tuple(f"vout_{name}" for name in LOADS))
    for name in LOADS:
        difference = abs(opened[f"vout_{name}"] - closed[f"vout_{name}"]) * 1e-6
        if difference > DC_TOLERANCE:
            raise probe.ProbeError(f"at {name} the broken loop sits at VOUT {opened[f'vout_{name}'] * 1e-6:.4f} V, "
                                   f"the closed loop at {closed[f'vout_{name}'] * 1e-6:.4f} V")

    margins: dict[str, list[float]] = {}
    dips = []
    for name in LOADS:
        freq, loop = probe.read_loop(work / "broken", name)
        found = probe.crossings(freq, loop)
        margins[name] = [margin for _, margin in found]
        dips.append(probe.phase_dip(freq, loop))
        for frequency, margin in found:
            print(f"loop: load {name} crosses 0 dB at {frequency:.4g} Hz with {margin:.2f} deg")

    lines = []
    for name in LOADS:
        key = "pm_no_load" if name == "no_load" else "pm"
        lines += [f"{key} = {margin:.3f}" for margin in margins[name]]
    lines.append(f"phase_dip = {min(dips):.3f}")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", type=Path, default=Path("build/aon/design.json"))
    args = parser.parse_args()
    try:
        netlist, header, work = probe.signoff_paths()
        pass_width = design.load(args.design)["pass_pmos"]["w"]
        lines = measure(work, netlist, header, pass_width)
    except (probe.ProbeError, ngspice.NgspiceError, design.DesignError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
