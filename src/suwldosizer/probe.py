"""The loop broken at RBRK: netlist search, Tian's probe and the margins read from it.

The break is the one rsil resistor between the amplifiers' net PGA and the pass-gate net PG. Before
the loop is trusted, the PG side must hold the whole pass array and a plate of Cc, in the schematic's
hierarchy or in a flat RC extraction whose nets come in NET__* pieces."""

from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, units

PASS_TOLERANCE = 0.01


class ProbeError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: dict[str, str] = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    header: int                      # index of the .subckt line among the logical lines
    lines: dict[str, int] = field(default_factory=dict)   # device name -> index of its logical line


@dataclass
class Netlist:
    lines: list[str]
    subckts: dict[str, Subckt]


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line: str) -> Device | None:
    words = line.split()
    if not words or words[0][0] in "*.;+":
        return None
    positional = [word for word in words if "=" not in word]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    kind = words[0][0].upper()
    if kind == "X":
        return Device(words[0], tuple(positional[1:-1]), positional[-1].lower(), params)
    if kind == "M":
        return Device(words[0], tuple(positional[1:5]), positional[5].lower(), params)
    if kind in "RCL":
        model = positional[4].lower() if len(positional) > 4 else kind.lower()
        return Device(words[0], tuple(positional[1:3]), model, {"value": positional[3], **params})
    return Device(words[0], tuple(positional[1:3]), kind.lower(), params)


def parse(text: str) -> Netlist:
    lines = logical_lines(text)
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ProbeError(f"netlist line {index + 1}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports, [], index)
        elif head == ".ends":
            if current is None:
                raise ProbeError(f"netlist line {index + 1}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            device = parse_device(line)
            if device:
                current.devices.append(device)
                current.lines[device.name] = index
    if current is not None:
        raise ProbeError(f"netlist: .subckt {current.name} has no .ends")
    return Netlist(lines, subckts)


def flatten(netlist: Netlist, top: str) -> list[Device]:
    """Leaf devices of top with their nets named as in top; inner nets get the instance path."""
    if top not in netlist.subckts:
        raise ProbeError(f"netlist has no .subckt {top}")
    flat: list[Device] = []

    def walk(subckt: Subckt, path: str, nets: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise ProbeError(f"netlist: subcircuits nest deeper than 20 levels at {path}")
        def outer(node: str) -> str:
            if node in nets:
                return nets[node]
            # A piece of a port (S__3 of port S in an extracted cell) is a piece of the outer net.
            base, _, piece = node.partition("__")
            if piece and base in nets:
                return f"{nets[base]}__{path}{piece}"
            return f"{path}{node}" if path else node

        for device in subckt.devices:
            mapped = tuple(outer(node) for node in device.nodes)
            name = f"{path}{device.name}"
            inner = netlist.subckts.get(device.model)
            if device.name[0].upper() == "X" and inner is not None:
                if len(mapped) != len(inner.ports):
                    raise ProbeError(f"netlist: {name} has {len(mapped)} nodes, {inner.name} has {len(inner.ports)} ports")
                walk(inner, f"{name}.", dict(zip(inner.ports, mapped)), depth + 1)
            else:
                flat.append(Device(name, mapped, device.model, device.params))

    walk(netlist.subckts[top], "", {}, 0)
    return flat


def side(net: str) -> str:
    """The net that a piece belongs to: PG__3 is a piece of PG, PGA__1 one of PGA."""
    return net.split("__", 1)[0].upper()


def width(device: Device) -> float:
    if "w" not in device.params:
        raise ProbeError(f"{device.name} ({device.model}) has no w")
    multiplier = float(units.parse(device.params.get("m", "1"), name=f"{device.name} m"))
    return units.parse(device.params["w"], "m", f"{device.name} w") * multiplier


def find_break(flat: list[Device]) -> Device:
    found = [device for device in flat
             if device.model == kit.RSIL and len(device.nodes) >= 2
             and sorted(side(node) for node in device.nodes[:2]) == ["PG", "PGA"]]
    if not found:
        raise ProbeError("no RBRK: no rsil device joins a piece of PGA to a piece of PG")
    if len(found) > 1:
        raise ProbeError(f"{len(found)} rsil devices join PGA to PG ({', '.join(d.name for d in found)}); "
                         f"the break must be one")
    return found[0]


def check_pg_side(flat: list[Device], pass_width: float) -> dict:
    """The whole pass array and a plate of Cc on the PG side of the break."""
    pass_devices = [device for device in flat if device.model == kit.PMOS_HV and len(device.nodes) >= 3
                    and sorted((side(device.nodes[0]), side(device.nodes[2]))) == ["VIN", "VOUT"]]
    if not pass_devices:
        raise ProbeError("no pass device: no sg13_hv_pmos has its source and drain on VIN and VOUT")
    behind = [device for device in pass_devices if side(device.nodes[1]) != "PG"]
    if behind:
        names = ", ".join(f"{device.name} (gate on {device.nodes[1]})" for device in behind)
        raise ProbeError(f"pass finger left behind the break, not on the PG side: {names}")
    total = sum(width(device) for device in pass_devices)
    if abs(total / pass_width - 1) > PASS_TOLERANCE:
        raise ProbeError(f"pass devices on the PG side add up to W = {total * 1e6:.3f} um, design.json has "
                         f"{pass_width * 1e6:.3f} um (more than {PASS_TOLERANCE:.0%} apart)")
    caps = [device for device in flat if device.model == kit.CMIM
            and any(side(node) == "PG" for node in device.nodes[:2])]
    wrong = [device.name for device in flat if device.model == kit.CMIM
             and any(side(node) == "PGA" for node in device.nodes[:2])]
    # Cc on the PGA side would keep the loop through Cc closed across the break. With no Cc at all
    # there is no such loop and the break stands, so the margin is measured (the planted cc_removed).
    if wrong and not caps:
        raise ProbeError(f"Cc has no plate on the PG side of the break; {', '.join(wrong)} sit on the PGA side")
    return {"pass_devices": len(pass_devices), "pass_width": total, "cc": [device.name for device in caps]}


def break_netlist(netlist: Netlist, top: str, rbrk: Device) -> tuple[str, str, str]:
    """The netlist opened at RBRK, with its two nets brought out as ports of top for the probe.

    RBRK keeps its line, model and parameters, and only its two resistor terminals move to its PG-side
    net, where it carries no current. The kit's mismatch models draw every device's sample in the order
    the netlist is expanded, so a device taken out would hand its draws to every device after it, and
    the broken loop would no longer hold the closed loop's sample."""
    subckt = netlist.subckts[top]
    if rbrk.name not in subckt.lines:
        raise ProbeError(f"RBRK {rbrk.name} is not a device of {top} itself, so the break cannot be opened there")
    pga, pg = sorted(rbrk.nodes[:2], key=lambda node: side(node) != "PGA")
    lines = list(netlist.lines)
    index = subckt.lines[rbrk.name]
    words = lines[index].split()
    if words[1:3] != list(rbrk.nodes[:2]):
        raise ProbeError(f"RBRK {rbrk.name}: its line does not begin with its nodes {rbrk.nodes[0]} {rbrk.nodes[1]}")
    lines[subckt.header] = f"{lines[subckt.header]} {pga} {pg}"
    lines[index] = " ".join([words[0], pg, pg, *words[3:]])
    return "\n".join(lines) + "\n", pga, pg


# Tian's probe: a series source Vbrk (+ on the PG side) and a current source into the PG side.
# Run 1 injects 1 V with Vbrk, run 2 injects 1 A with Ibrk. Middlebrook's relation of the voltage
# and current return ratios gives the loop's: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
PROBE = ["vbrk brk_pg brk_pga dc 0 ac 0", "ibrk 0 brk_pg dc 0 ac 0"]


def sweep_lines(name: str, points_per_decade: int, f_start: float, f_stop: float,
                dc_node: str | None = None) -> list[str]:
    """ngspice control lines of the two injections, each written to its own file. With dc_node, each
    sweep echoes that node's voltage in uV at the operating point that the sweep solved for itself
    (kept as the plot op1 by the deck's option keepopinfo), as {dc_node}_{name}_{injection} in lower
    case, so that no operating point is solved apart from the sweeps."""
    sweep = f"ac dec {points_per_decade} {f_start:g} {f_stop:g}"
    lines = ["set wr_singlescale", "option numdgt=12"]
    for injection, on, off, saved in (("voltage", "vbrk", "ibrk", "v(brk_pga) v(brk_pg)"),
                                      ("current", "ibrk", "vbrk", "i(vbrk)")):
        lines += [f"alter @{on}[acmag] = 1", f"alter @{off}[acmag] = 0", sweep,
                  f"wrdata {injection}_{name}.txt {saved}"]
        if dc_node is not None:
            key = f"{dc_node.lower()}_{name}_{injection}"
            lines += [f"let dc_uv = op1.v({dc_node}) * 1e6", f'echo "{key} = $&dc_uv"']
        lines.append("destroy all")
    return lines


def read_complex(path: Path, columns: int) -> tuple[np.ndarray, list[np.ndarray]]:
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ProbeError(f"{path.name}: not readable ({error})") from None
    if rows.shape[1] != 1 + 2 * columns or rows.shape[0] < 2:
        raise ProbeError(f"{path.name}: {rows.shape[0]} rows of {rows.shape[1]} columns, "
                         f"expected {1 + 2 * columns} columns")
    return rows[:, 0], [rows[:, 1 + 2 * k] + 1j * rows[:, 2 + 2 * k] for k in range(columns)]


def read_loop(folder: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    """The frequencies and T of one load, from the files that sweep_lines wrote."""
    freq, (v_pga, v_pg) = read_complex(folder / f"voltage_{name}.txt", 2)
    freq_i, (i_vbrk,) = read_complex(folder / f"current_{name}.txt", 1)
    if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
        raise ProbeError(f"the two sweeps at {name} have other frequencies")
    return freq, tian(v_pga, v_pg, i_vbrk)


def tian(v_pga: np.ndarray, v_pg: np.ndarray, i_vbrk: np.ndarray) -> np.ndarray:
    tv = -v_pga / v_pg
    current = -i_vbrk                      # from the PGA side to the PG side, through Vbrk
    ti = -current / (current + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_deg(loop: np.ndarray) -> np.ndarray:
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # Start within half a turn of zero, where a negative-feedback loop starts
    return phase - 360.0 * np.round(phase[0] / 360.0)


def crossings(freq: np.ndarray, loop: np.ndarray) -> list[tuple[float, float]]:
    """(frequency, phase margin) at every 0 dB crossing of |T|."""
    if len(freq) < 2 or len(freq) != len(loop) or not np.all(np.isfinite(loop)) or np.any(np.diff(freq) <= 0):
        raise ProbeError("loop sweep is empty, garbled or not rising in frequency")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = phase_deg(loop)
    if magnitude[0] <= 0:
        raise ProbeError(f"|T| is {magnitude[0]:.1f} dB at {freq[0]:g} Hz; the loop gain never crosses 0 dB from above")
    if magnitude[-1] >= 0:
        raise ProbeError(f"|T| is still {magnitude[-1]:.1f} dB at {freq[-1]:g} Hz, the end of the sweep")
    found = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        m0, m1 = magnitude[index], magnitude[index + 1]
        weight = m0 / (m0 - m1)
        log_f = (1 - weight) * math.log10(freq[index]) + weight * math.log10(freq[index + 1])
        phase_at = (1 - weight) * phase[index] + weight * phase[index + 1]
        found.append((10 ** log_f, 180.0 + phase_at))
    return found


def phase_dip(freq: np.ndarray, loop: np.ndarray) -> float:
    """The least distance of the phase from -180 degrees (or an odd multiple) where |T| > 1."""
    above = np.abs(loop) > 1
    if not above.any():
        raise ProbeError("|T| never exceeds 1, so the phase dip is undefined")
    phase = phase_deg(loop)[above]
    distance = np.abs((phase + 180.0 + 180.0) % 360.0 - 180.0)
    return float(distance.min())


def worst(margins: dict[str, list[float]]) -> tuple[str, float]:
    """The load and margin of the smallest margin over all loads and crossings."""
    if not margins or not all(margins.values()):
        raise ProbeError("no margin to compare")
    load = min(margins, key=lambda key: min(margins[key]))
    return load, min(margins[load])


def signoff_paths() -> tuple[Path, Path, Path]:
    """The netlist, header and run folder that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise ProbeError(f"{', '.join(missing)} not set; signoff runs this bench")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise ProbeError(f"netlist {netlist} does not exist")
    return netlist, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_DIR"])
