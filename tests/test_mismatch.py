import math
import re

import numpy as np
import pytest
from conftest import NETLIST_CELLS, VOUT, deck, spice_options

from suwldosizer import kit, ngspice
from suwldosizer.sizing.compensation import CompensationError, gm2_currents, limit_conductance, worst_of

SEEDS = range(1, 31)
MISMATCH_MODELS = [f".lib {kit.MOS_LIB} mos_tt_mismatch", f".lib {kit.RES_LIB} res_typ_mismatch",
                   f".lib {kit.CAP_LIB} cap_typ_mismatch"]
FIGURES = ("mn4", "mp5", "mnx", "vout")


def op_deck(built, models: list[str], temp: float, vdd: float, ibias: float, seed: int | None = None) -> str:
    title, body = deck("gm2_op.sp").split("\n", 1)
    body = body.replace("{vdd}", f"{vdd:g}").replace("{ibias}", f"{ibias * 1e9:g}n")
    seeded = [f".option seed={seed}"] if seed else []
    includes = [f".include {built.folder / (cell + '.spice')}" for cell in NETLIST_CELLS]
    return "\n".join([title, *models, spice_options(), *seeded, f".temp {temp:g}", *includes, body])


def mirror_ratio(design: dict) -> int:
    devices = design["accurate_path"]["devices"]
    return devices["MN4"]["ng"] * devices["MNX"]["stack"]


# Mismatch samples at the prediction's cold corner

@pytest.fixture(scope="module")
def samples(built, tmp_path_factory):
    """gm2's, MP5's and MNX's currents in amperes over the fixed-seed samples."""
    at = built.design["predicted"]["offset_cold_low"]
    work = tmp_path_factory.mktemp("gm2_mismatch")
    rows = []
    for seed in SEEDS:
        text = op_deck(built, MISMATCH_MODELS, at["temp"], at["vin"], at["ibias"], seed)
        row = ngspice.run(text, work / f"seed{seed}", expect=FIGURES)
        # A sample that settled away from the target would carry another operating point into the sigma.
        assert 1170 <= row["vout"] <= 1230, f"sample {seed}: VOUT {row['vout']:.1f} mV"
        rows.append(row)
    return {name: np.array([row[name] for row in rows]) * 1e-9 for name in FIGURES[:3]}


def test_offset_current_taken_up_by_gm2(built, samples):
    at = built.design["predicted"]["offset_cold_low"]
    measured = np.std(samples["mn4"] - samples["mp5"], ddof=1)
    predicted = math.hypot(at["fast"], at["source"])
    print(f"sigma of I(MN4) - I(MP5): {measured * 1e9:.3f} nA measured, {predicted * 1e9:.3f} nA predicted")
    assert measured == pytest.approx(predicted, rel=0.3)


def test_offset_current_seen_by_mnx(built, samples):
    at = built.design["predicted"]["offset_cold_low"]
    m = mirror_ratio(built.design)
    measured = np.std(m * samples["mnx"] - samples["mp5"], ddof=1)
    print(f"sigma of {m} I(MNX) - I(MP5): {measured * 1e9:.3f} nA measured, {at['total'] * 1e9:.3f} nA predicted")
    assert measured == pytest.approx(at["total"], rel=0.3)


# Cut-off of gm2 and of MNX at -3 sigma

WHERE = {"corner": "mos_tt", "temp": -40.0, "vin": 1.8, "ibias": 100e-9}
HAIR = 1e-6


def offset_current(i2: float, mirror: float) -> dict:
    # fast and source make 5 nA in quadrature
    terms = {"fast": 3e-9, "source": 4e-9, "mirror": mirror}
    return {**terms, "gm2": i2, "total": math.sqrt(sum(value ** 2 for value in terms.values()))}


@pytest.mark.parametrize("mirror, edge, words", [
    (0.0, 15e-9, "gm2 cuts off at -3 sigma: I2 -3 sigma(offset current) = 15.0 nA -3 x 5.0 nA <= 0"),
    (12e-9, 39e-9, "MNX cuts off at -3 sigma: I2 -3 sigma(offset current and gm2 against MNX) = 39.0 nA -3 x "
                   "13.0 nA <= 0"),
])
def test_cut_off_refused_just_past_the_edge(mirror, edge, words):
    past, inside = offset_current(edge * (1 - HAIR), mirror), offset_current(edge * (1 + HAIR), mirror)
    with pytest.raises(CompensationError, match=re.escape(words)):
        gm2_currents(past, -3.0, WHERE)

    gm2, replica = gm2_currents(inside, -3.0, WHERE)
    assert gm2 == pytest.approx(edge * (1 + HAIR) - 15e-9, rel=1e-6)
    assert replica == pytest.approx(edge * HAIR, rel=1e-6)

    # The offset current the other way only adds to both
    gm2, replica = gm2_currents(past, 3.0, WHERE)
    assert gm2 == pytest.approx(edge * (1 - HAIR) + 15e-9, rel=1e-12)
    assert replica == pytest.approx(edge * (1 - HAIR) + 3 * past["total"], rel=1e-12)


# Worst figures over the nominal and shifted models

SUMMARIES = [{"pm": ("nominal", 52.0), "phase_dip": ("nominal", 27.0)},
             {"pm": ("low", 48.5), "phase_dip": ("low", 31.0)},
             {"pm": ("high", 50.0), "phase_dip": ("high", 26.5)}]


@pytest.mark.parametrize("summaries", [SUMMARIES, SUMMARIES[::-1]])
def test_worst_of_in_both_orders(summaries):
    assert worst_of(summaries) == {"pm": ("low", 48.5), "phase_dip": ("high", 26.5)}


# Nominal shunt at the design point

def test_mnx_carries_gm2_share(built, tmp_path):
    predicted = built.design["predicted"]
    ibias = predicted["ibias_design"]
    figures = ngspice.run(op_deck(built, ngspice.model_lines("mos_tt"), 27.0, 1.8, ibias), tmp_path, expect=FIGURES)
    m = mirror_ratio(built.design)
    gm2, shunt = figures["mn4"] * 1e-9, figures["mnx"] * 1e-9
    print(f"I(MN4) {gm2 * 1e9:.3f} nA, I(MN4) / {m} {gm2 / m * 1e9:.4f} nA, I(MNX) {shunt * 1e9:.4f} nA, "
          f"0.5 IBIAS {0.5 * ibias * 1e9:.3f} nA")
    devices = built.design["accurate_path"]["devices"]
    assert m == pytest.approx(devices["MN4"]["ratio"] / devices["MNX"]["ratio"], rel=1e-9)
    assert abs(shunt - gm2 / m) < 1e-9
    # The bound of 1 nA is most of MNX's own current, so the replica is held to 5 % of its share too.
    assert shunt == pytest.approx(gm2 / m, rel=0.05)
    assert gm2 == pytest.approx(0.5 * ibias, rel=0.1)


# Fast path's offset current by hand

def test_fast_offset_current_by_hand(built, tables):
    predicted = built.design["predicted"]
    at = predicted["offset_design"]
    corner, temp, vin, ibias = "mos_tt", at["temp"], at["vin"], at["ibias"]
    nmos, pmos = tables[kit.NMOS_HV], tables[kit.PMOS_HV]
    devices = built.design["fast_path"]["devices"]

    # PG where the pass device carries 1 mA, the divider and the bleed
    passed = built.design["pass_pmos"]
    current = 1e-3 + VOUT / built.design["fb_divider"]["r_total"] + predicted["bleed"] * ibias
    pg = vin - pmos.at_id_w(current / passed["w"], corner, temp, passed["l"], vin - VOUT).vgs

    def sigma(name):
        device = devices[name]
        return kit.MOS_AVT[device["model"]] / math.sqrt(device["w"] * device["l"])

    # Every branch carries the tail's half; VDS as the sizer takes them
    side = devices["MP3"]["ratio"] * ibias

    def gm(table, name, vds):
        device = devices[name]
        return table.at_id_w(side / device["w"], corner, temp, device["l"], vds).gm_id * side

    terms = [gm(pmos, "MP3", 0.6) * math.hypot(sigma("MP2"), sigma("MP3")),
             gm(nmos, "MN3", 0.6) * math.hypot(sigma("MN1"), sigma("MN3")),
             gm(nmos, "MN4", pg) * math.hypot(sigma("MN2"), sigma("MN4")),
             gm(pmos, "MP5", vin - pg) * math.hypot(sigma("MP4"), sigma("MP5"))]
    fast = math.sqrt(sum(term ** 2 for term in terms))
    print(f"PG {pg:.3f} V, terms {', '.join(f'{term * 1e9:.3f}' for term in terms)} nA, fast {fast * 1e9:.3f} nA "
          f"by hand, {at['fast'] * 1e9:.3f} nA predicted")
    assert fast == pytest.approx(at["fast"], rel=0.01)


# MNL, gm2's limit, in its linear region

MNL_DECK = """mnl conductance
{models}
.temp 27
ib 0 g {ibias}
xd g g 0 0 sg13_hv_nmos w={unit}u l={length}u ng=1
xl d g 0 0 sg13_hv_nmos w={width}u l={length}u ng={fingers}
il 0 d {current}
.control
op
let start = v(d)
alter il dc = {stepped}
op
let conductance_ns = {step} / (v(d) - op1.start) * 1e9
echo "conductance_ns = $&conductance_ns"
.endc
.end
"""


def test_limit_conductance_against_ngspice(built, tables, tmp_path):
    # Two operating points of MNL 1 nA apart, its gate on a unit diode at IBIAS, against the EKV reading
    devices = built.design["accurate_path"]["devices"]
    mnl, leg = devices["MNL"], devices["MN1"]
    ibias, capacity = 100e-9, 100e-9 * leg["ratio"] * mnl["ng"]
    current = 0.5 * ibias
    deck = MNL_DECK.format(models="\n".join(ngspice.model_lines("mos_tt")), ibias=f"{ibias * 1e9:g}n",
                           unit=f"{leg['w'] / leg['ratio'] * 1e6:.3f}", length=f"{mnl['l'] * 1e6:g}",
                           width=f"{mnl['w'] * 1e6:.3f}", fingers=mnl["ng"], current=f"{current * 1e9:g}n",
                           stepped=f"{current * 1e9 + 1:g}n", step="1e-9")
    measured = ngspice.run(deck, tmp_path, expect=("conductance_ns",))["conductance_ns"] * 1e-9
    predicted = limit_conductance(tables[kit.NMOS_HV], mnl, capacity, current, "mos_tt", 27.0,
                                  {"vin": 1.8, "ibias": ibias})
    print(f"MNL: {measured * 1e6:.3f} uS simulated, {predicted * 1e6:.3f} uS predicted")
    assert predicted == pytest.approx(measured, rel=0.2)


def test_limit_conductance_refused_at_its_capacity(built, tables):
    mnl = built.design["accurate_path"]["devices"]["MNL"]
    where = {"vin": 1.8, "ibias": 100e-9}
    with pytest.raises(CompensationError, match="MNL saturates: gm2's current 150.0 nA reaches its limit 150.0 nA"):
        limit_conductance(tables[kit.NMOS_HV], mnl, 150e-9, 150e-9, "mos_tt", 27.0, where)
    assert limit_conductance(tables[kit.NMOS_HV], mnl, 150e-9, 149.9e-9, "mos_tt", 27.0, where) > 0


def test_limit_conductance_falls_as_the_current_rises(built, tables):
    # Never above (I_sat - I) / UT, and near it in weak inversion, where I_sat is a tenth of the design's
    mnl = built.design["accurate_path"]["devices"]["MNL"]
    where = {"vin": 1.8, "ibias": 100e-9}
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    for capacity in (15e-9, 150e-9):
        low, high = (limit_conductance(tables[kit.NMOS_HV], mnl, capacity, current, "mos_tt", 27.0, where)
                     for current in (capacity * 0.1, capacity * 0.8))
        assert high < low
        assert low <= capacity * 0.9 / thermal and high <= capacity * 0.2 / thermal
    weak = limit_conductance(tables[kit.NMOS_HV], mnl, 15e-9, 12e-9, "mos_tt", 27.0, where)
    assert weak == pytest.approx(3e-9 / thermal, rel=0.05)
