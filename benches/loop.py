"""loop: phase margin at the pass gate, with Tian's probe beside RBRK.

signoff runs it once for each corner and sample (command bench, cell ldo_aon) with SIGNOFF_NETLIST,
SIGNOFF_HEADER and SIGNOFF_DIR set, and {vdd}, {ibias} and {cload} as parameters of the header.
It prints pm at every 0 dB crossing for each load, pm_no_load, and phase_dip.

The closed loop is swept from no load to 2 mA in steps of 50 uA: only its first point is solved from
scratch, the rest by continuation, which holds the regulating state. Each load's broken loop then runs in
its own deck with nodesets at the closed loop's node voltages for that load, one for each net, so the
operating point that each AC sweep solves for itself starts there and converges without gmin stepping;
VOUT at each of the two must sit within 1 mV of the closed loop's. Whether the regulator has a second
operating point at 1 mA is the dc bench's check (F7), not this one's. On a faulted top cell an operating
point at 1 mA solved from scratch was found latched, with VOUT at -0.985 V under the ideal 1 mA sink; the
sweep does not go there."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from suwldosizer import design, ngspice, probe  # noqa: E402

TOP = "ldo_aon"
LOADS = {"10u": 10e-6, "100u": 100e-6, "1m": 1e-3, "2m": 2e-3, "no_load": 0.0}
POINTS_PER_DECADE = 20
F_START, F_STOP = 1.0, 10e9
DC_TOLERANCE = 1e-3
# The closed loop's load sweep, from no load to the largest load of LOADS. On the extracted top cell
# (mos_tt, -40 degC, 1.8 V, 100 nA) the step from no load to 100 uA did not converge by continuation and
# ngspice fell back on gmin stepping (2068 iterations for the sweep); from no load to 50 uA it converged
# (1251 iterations, 1161 of them for the first point).
SWEEP_STEP = 50e-6
SEED = "seed.raw"
# The broken loop's operating points converge to a tenth of ngspice's default relative tolerance. At the
# default a point stops where its start leaves it: at 10 uA (extracted top cell, mos_tt, -40 degC, 1.8 V,
# 100 nA) the response at 100 kHz came out 1.6 % apart for two sets of nodesets on the same solution, and
# the margin 0.13 deg apart; at 1e-4 it lies within 0.02 % of a solve at 1e-6, in 13 iterations against 11.
RELTOL = ".option reltol=1e-4"
# The nodes that the bench's own sources hold
FORCED = {"vin", "vref", "ibias"}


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
        *extra,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def closed_sweep() -> list[str]:
    """The closed loop from no load up to the largest load, solved from scratch only with no load and then
    by continuation, every node voltage written at every step."""
    top = max(LOADS.values())
    return [f"dc iload 0 {top:g} {SWEEP_STEP:g}", "set filetype=ascii", f"write {SEED}"]


def node_voltages(names: list[str], points: list[list[float]]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """The swept load and each node's voltage along it; branch currents and a model's inner nodes (#) are
    left out."""
    table = np.array(points)
    if not names or names[0] != "i(i-sweep)":
        raise probe.ProbeError(f"{SEED}: the first vector is {names[0] if names else 'missing'}, not the swept load")
    nodes = {name[2:-1]: table[:, k] for k, name in enumerate(names)
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if "vout" not in nodes:
        raise probe.ProbeError(f"{SEED}: no voltage of VOUT among {len(nodes)} nodes")
    load = table[:, 0]
    if load[0] != 0 or np.any(np.diff(load) <= 0) or load[-1] < max(LOADS.values()) * (1 - 1e-9):
        raise probe.ProbeError(f"{SEED}: the load runs from {load[0]:g} to {load[-1]:g} A, not from 0 to "
                               f"{max(LOADS.values()):g} A in rising steps")
    return load, nodes


def net_of(node: str) -> str:
    """The net that a node belongs to: an extraction's pieces of NET are named NET__*."""
    return node.split("__", 1)[0]


def seeded(nodes: dict[str, np.ndarray], keep: set[str]) -> list[str]:
    """One node for each net, where ngspice applies a nodeset: the nodes in keep, otherwise the net's own
    name where it is a node, otherwise its first piece. ngspice's cost of a nodeset in each load of an
    operating point's first phase grows with their count: on the extracted top cell (mos_tt, -40 degC,
    1.8 V, 100 nA, 1 mA) 915 nodesets, one for every piece, took 12 iterations and 0.92 s of loading,
    and 221, one for each net, 11 iterations and 0.12 s to the same VOUT. The other pieces of a net sit
    within the extraction's wire resistance of the one set."""
    kept = keep & set(nodes)
    covered = {net_of(name) for name in kept}
    chosen: dict[str, str] = {}
    for name in sorted(nodes):
        net = net_of(name)
        if net not in covered and (net not in chosen or name == net):
            chosen[net] = name
    return sorted(kept | set(chosen.values()))


def nodesets(load: np.ndarray, nodes: dict[str, np.ndarray], current: float,
             rename: dict[str, str]) -> list[str]:
    """.nodeset lines that start an operating point of the broken loop at the closed loop's solution at
    the same load, interpolated along the sweep, one for each net and one for each end of the break. A
    nodeset is only a start: the point still converges on its own."""
    return [f".nodeset v({rename.get(name, name)})={np.interp(current, load, nodes[name]):.9g}"
            for name in seeded(nodes, set(rename)) if name not in FORCED]


def broken_load(name: str, current: float) -> list[str]:
    """The broken loop's two injections at one load, each echoing VOUT at its own operating point."""
    return [f"alter iload dc = {current:g}",
            *probe.sweep_lines(name, POINTS_PER_DECADE, F_START, F_STOP, dc_node="VOUT")]


def dc_keys(name: str) -> tuple[str, str]:
    """The names under which a load's deck echoes VOUT (uV) at each injection's operating point."""
    return f"vout_{name}_voltage", f"vout_{name}_current"


def check_dc(name: str, opened: dict[str, float], closed: float) -> None:
    """Vbrk and Ibrk are zero at DC, so the break must leave VOUT where the closed loop has it, at the
    operating point of each injection, within DC_TOLERANCE."""
    for key in dc_keys(name):
        if key not in opened:
            raise probe.ProbeError(f"at {name} the broken loop printed no {key}")
        if abs(opened[key] * 1e-6 - closed) > DC_TOLERANCE:
            raise probe.ProbeError(f"at {name} the broken loop sits at VOUT {opened[key] * 1e-6:.4f} V before "
                                   f"its {key.split('_')[-1]} injection, the closed loop at {closed:.4f} V")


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
    # From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
    ngspice.run(testbench(netlist_path, header, "", [".nodeset v(VOUT)=1.2"], closed_sweep()), work / "closed")
    load, nodes = node_voltages(*ngspice.read_ascii_raw(work / "closed" / SEED))
    # The broken top brings PGA and PG out as ports, so their nodes take the names of the probe's nets.
    ports = {f"xdut.{pga}".lower(): "brk_pga", f"xdut.{pg}".lower(): "brk_pg"}
    margins: dict[str, list[float]] = {}
    dips = []
    for name, current in LOADS.items():
        folder = work / f"broken_{name}"
        opened = ngspice.run(testbench(work / "broken.spice", header, "brk_pga brk_pg",
                                       [*probe.PROBE, ".option keepopinfo", RELTOL,
                                        *nodesets(load, nodes, current, ports)],
                                       broken_load(name, current)), folder,
                             expect=dc_keys(name))
        check_dc(name, opened, float(np.interp(current, load, nodes["vout"])))
        freq, loop = probe.read_loop(folder, name)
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
