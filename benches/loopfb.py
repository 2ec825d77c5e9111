"""loopfb: the loop broken at FB, for the report: DC loop gain, -3 dB and unity-gain frequencies at 1 mA.

A command bench on the schematic: FB is split between the divider's tap and the amplifiers' inputs, and
Tian's probe joins the two halves. It runs at mos_tt and 27 degC only and no row reads it. With --path
fast the accurate path's node P is held by 1 F, and with --path accurate the fast path's input reaches FB
through 1 Gohm and 1 F, so each path's own loop is measured with the other's operating point kept."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from suwldosizer import ngspice, probe  # noqa: E402

TOP = "ldo_aon"
DIVIDER = "fb_divider"
LOAD = 1e-3


FAST = "fast_path"
HOLD = {"fast": ["chold P VSS 1"], "accurate": ["rhold FB_AMP FB_FAST 1g", "chold FB_FAST VSS 1"], "both": []}


def split_fb(netlist: probe.Netlist, path: str = "both") -> str:
    """FB stays on the divider; every other device of the top cell on FB moves to FB_AMP.
    The bench's own elements that silence one path go into the copy of the top cell."""
    subckt = netlist.subckts.get(TOP)
    if subckt is None:
        raise probe.ProbeError(f"netlist has no .subckt {TOP}")
    lines = list(netlist.lines)
    moved = 0
    for device in subckt.devices:
        if "FB" in device.nodes and device.model != DIVIDER:
            net = "FB_FAST" if path == "accurate" and device.model == FAST else "FB_AMP"
            words = lines[subckt.lines[device.name]].split()
            lines[subckt.lines[device.name]] = " ".join(net if word == "FB" else word for word in words)
            moved += 1
    dividers = [device for device in subckt.devices if device.model == DIVIDER and "FB" in device.nodes]
    if moved == 0 or len(dividers) != 1:
        raise probe.ProbeError(f"FB of {TOP} must join one {DIVIDER} to the amplifiers; found {len(dividers)} "
                               f"dividers and {moved} other devices (the schematic's hierarchy is needed)")
    lines[subckt.header] += " FB FB_AMP"
    ends = next(index for index in range(subckt.header, len(lines)) if lines[index].lower().startswith(".ends"))
    lines[ends:ends] = HOLD[path]
    return "\n".join(lines) + "\n"


def figures(freq: np.ndarray, loop: np.ndarray) -> dict[str, float]:
    magnitude = 20 * np.log10(np.abs(loop))
    dc = magnitude[0]
    below = np.nonzero(magnitude <= dc - 3.0)[0]
    if not len(below):
        raise probe.ProbeError("|T| never falls 3 dB below its value at the start of the sweep")
    k = below[0]
    weight = (magnitude[k - 1] - (dc - 3.0)) / (magnitude[k - 1] - magnitude[k])
    f3db = 10 ** ((1 - weight) * np.log10(freq[k - 1]) + weight * np.log10(freq[k]))
    unity = probe.crossings(freq, loop)[-1][0]
    return {"gain_dc": float(dc), "f3db": float(f3db), "ugf": float(unity)}


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--path", choices=sorted(HOLD), default="both")
    args = parser.parse_args()
    try:
        netlist_path, header, work = probe.signoff_paths()
        (work / "split.spice").write_text(split_fb(probe.parse(netlist_path.read_text()), args.path))
        deck = "\n".join([
            "loopfb: the loop broken at FB",
            f".include {header}",
            f".include {work / 'split.spice'}",
            f"xdut VIN VOUT 0 VREF IBIAS brk_pga brk_pg {TOP}",
            "vin VIN 0 {vdd}", "vref VREF 0 0.6", "ibias VIN IBIAS {ibias}",
            f"iload VOUT 0 {LOAD:g}", "cload VOUT 0 {cload}", ".nodeset v(VOUT)=1.2",
            *probe.PROBE,
            ".control", *probe.sweep_lines("fb", 20, 1e-3, 1e9), ".endc", ".end", ""])
        ngspice.run(deck, work / "fb")
        result = figures(*probe.read_loop(work / "fb", "fb"))
    except (probe.ProbeError, ngspice.NgspiceError, ValueError) as error:
        print(f"loopfb: {error}", file=sys.stderr)
        return 1
    print(f"gain_dc = {result['gain_dc']:.3f}")
    print(f"f3db = {result['f3db']:.6g}")
    print(f"ugf = {result['ugf']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
