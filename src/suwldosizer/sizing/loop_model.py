"""Small-signal model of the regulator's loop, built from the gm/ID tables.

Four nodes (PGA, PG, VOUT, P) carry the transconductances, output conductances and capacitances that
the tables give at each device's operating point. The loop is broken at RBRK with the same two
injections as the loop bench, at FB for the report, and VIN is driven for the PSRR."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import kit, probe

# Frequencies of the prediction, as the loop bench sweeps them
FREQ = np.logspace(0, 10, 201)
FREQ_FB = np.logspace(-3, 9, 241)
PGA_CAP = 20e-15          # drains on PGA, a few fF each


@dataclass
class Small:
    """Everything the loop needs, in SI units; each field is a number or an array of conditions."""
    beta: float
    gm1: float                 # fast path, one input device
    fast_poles: tuple          # rad/s: FB side mirror, VREF side mirrors (two)
    gm_pre: float
    pre_mirror: float          # rad/s
    g_p: float
    c_p: float
    gm2: float
    g_pga_gnd: float           # NMOS output conductance on PGA
    g_pga_vin: float           # PMOS output conductance on PGA, to VIN
    gmp: float
    gds_pass: float            # VOUT to VIN
    c_pg: float                # pass gate to VIN
    g_out: float               # divider and bleed, VOUT to ground
    c_out: float
    cc: float
    r_brk: float


def stack(items: list[Small]) -> Small:
    """One Small whose fields are columns (conditions x 1), to broadcast against the frequencies."""
    columns = {}
    for name in Small.__dataclass_fields__:
        values = [getattr(item, name) for item in items]
        if name == "fast_poles":
            columns[name] = tuple(np.array([value[k] for value in values], dtype=float)[:, None] for k in range(3))
        else:
            columns[name] = np.array(values, dtype=float)[:, None]
    return Small(**columns)


PGA, PG, VOUT, P, BRANCH = range(5)


def _matrix(m: Small, freq: np.ndarray, broken: bool, fb_driven: bool = False):
    """MNA of the loop (conditions x frequencies): PGA, PG, VOUT, P and the probe's branch current."""
    s = 2j * np.pi * np.asarray(freq)[None, :]
    shape = np.broadcast(s, m.gm1).shape
    size = 5 if broken else 4
    y = np.zeros((*shape, size, size), complex)

    def stamp(a, b, g):
        g = np.broadcast_to(g, shape)
        if a is not None:
            y[..., a, a] += g
        if b is not None:
            y[..., b, b] += g
        if a is not None and b is not None:
            y[..., a, b] -= g
            y[..., b, a] -= g

    def couple(row, column, g):
        y[..., row, column] += np.broadcast_to(g, shape)

    pb, pa1, pa2 = m.fast_poles
    fast = m.gm1 * 0.5 * (1 / (1 + s / pb) + 1 / ((1 + s / pa1) * (1 + s / pa2)))
    pre = m.gm_pre * 0.5 * (1 + 1 / (1 + s / m.pre_mirror))

    stamp(PGA, None, m.g_pga_gnd + m.g_pga_vin + s * PGA_CAP)
    stamp(PG, None, s * m.c_pg)
    stamp(PG, VOUT, s * m.cc)
    stamp(VOUT, None, m.g_out + m.gds_pass + s * m.c_out)
    stamp(P, None, m.g_p + s * m.c_p)
    # A current g v(column) into a node enters its row as -g
    couple(VOUT, PG, m.gmp)                      # PG up takes current out of VOUT
    couple(PGA, P, m.gm2)                        # P up sinks current from PGA
    if not fb_driven:
        couple(PGA, VOUT, -fast * m.beta)        # FB up pushes current into PGA
        couple(P, VOUT, pre * m.beta)            # FB up pulls P down
    if broken:
        # Vbrk: + on PG, - on PGA; its current leaves PG and enters PGA
        for row, column, value in ((PG, BRANCH, 1), (PGA, BRANCH, -1), (BRANCH, PG, 1), (BRANCH, PGA, -1)):
            y[..., row, column] += value
    else:
        stamp(PGA, PG, 1 / m.r_brk)
    return y, np.broadcast_to(fast, shape), np.broadcast_to(pre, shape)


def _solve(y, rhs):
    return np.linalg.solve(y, rhs[..., None])[..., 0]


def loop_at_pg(m: Small, freq: np.ndarray = FREQ) -> np.ndarray:
    """T at RBRK by Tian's two injections, as the loop bench measures it."""
    y, _, _ = _matrix(m, freq, broken=True)
    # Both injections in one solve, a column each: one factorisation of each matrix
    injections = np.zeros((*y.shape[:-1], 2), complex)
    injections[..., BRANCH, 0] = 1.0             # 1 V in Vbrk
    injections[..., PG, 1] = 1.0                 # 1 A into PG
    solved = np.linalg.solve(y, injections)
    v1, v2 = solved[..., 0], solved[..., 1]
    return probe.tian(v1[..., PGA], v1[..., PG], v2[..., BRANCH])


def loop_at_fb(m: Small, freq: np.ndarray = FREQ_FB) -> np.ndarray:
    """T with FB driven and the divider's return compared with it, RBRK in place."""
    y, fast, pre = _matrix(m, freq, broken=False, fb_driven=True)
    drive = np.zeros(y.shape[:-1], complex)
    drive[..., PGA] = fast                       # 1 V on the amplifiers' FB
    drive[..., P] = -pre
    return -m.beta * _solve(y, drive)[..., VOUT]


def psrr_db(m: Small, frequency: float = 1e3) -> np.ndarray:
    """Rejection of VIN with the loop closed: VIN enters through the pass device and the PMOS on PGA."""
    freq = np.array([frequency])
    y, _, _ = _matrix(m, freq, broken=False)
    s = 2j * np.pi * freq[None, :]
    drive = np.zeros(y.shape[:-1], complex)
    drive[..., VOUT] = np.broadcast_to(m.gmp + m.gds_pass, drive.shape[:-1])
    drive[..., PG] = np.broadcast_to(s * m.c_pg, drive.shape[:-1])
    drive[..., PGA] = np.broadcast_to(m.g_pga_vin, drive.shape[:-1])
    return -20 * np.log10(np.abs(_solve(y, drive)[..., 0, VOUT]))


def fb_figures(fb: np.ndarray) -> dict:
    """DC gain, -3 dB and unity-gain frequencies of one loop broken at FB."""
    magnitude = 20 * np.log10(np.abs(fb))
    below = np.nonzero(magnitude <= magnitude[0] - 3)[0]
    if not len(below) or below[0] == 0:
        raise probe.ProbeError("the loop at FB never falls 3 dB below its DC gain")
    k = below[0]
    weight = (magnitude[k - 1] - (magnitude[0] - 3)) / (magnitude[k - 1] - magnitude[k])
    f3db = 10 ** ((1 - weight) * np.log10(FREQ_FB[k - 1]) + weight * np.log10(FREQ_FB[k]))
    return {"gain_fb_db": float(magnitude[0]), "f3db_fb_hz": float(f3db),
            "ugf_fb_hz": probe.crossings(FREQ_FB, fb)[-1][0]}


def figures(m: Small, at_fb: bool = False) -> list[dict]:
    """Margins, crossing, phase dip and PSRR of every condition of m, and the loop at FB if asked."""
    loops, psrr = loop_at_pg(m), psrr_db(m)
    fbs = loop_at_fb(m) if at_fb else [None] * len(loops)
    result = []
    for loop, fb, rejection in zip(loops, fbs, psrr):
        found = probe.crossings(FREQ, loop)
        item = {"margins": [margin for _, margin in found], "crossing_hz": found[-1][0],
                "phase_dip": probe.phase_dip(FREQ, loop), "psrr_1k_db": float(rejection)}
        if fb is not None:
            item.update(fb_figures(fb))
        result.append(item)
    return result


def gate_cap(table, device: dict) -> float:
    """Gate capacitance of a sized device at a nominal point, from the table's Cgg/W."""
    point = table.at_gm_id(15.0, "mos_tt", 27.0, device["l"], 0.6)
    return point.cgg_w * device["w"]


def clamp_vds(vds: float) -> float:
    return min(max(vds, 0.05), 3.6)


def rsil(rbrk: dict) -> float:
    return kit.RSIL_SHEET * rbrk["l"] / rbrk["w"] + 2 * kit.RSIL_RZ / rbrk["w"]
