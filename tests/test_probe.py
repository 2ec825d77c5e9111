import math
import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import CASES, NETLIST_CELLS as CELLS, ROOT, command_bench

from suwldosizer import kit, ngspice, probe

PASS_W = 20e-6          # the four typed fingers of loop_extracted.spice


def extracted(name: str = "loop_extracted"):
    netlist = probe.parse((CASES / f"{name}.spice").read_text())
    return netlist, probe.flatten(netlist, "ldo_aon")


# Ideal loop: gm1 16 uS into 10 Mohm, PG with 1 pF, Cc 5 pF, gm2 100 uS into 1 Mohm and 10 pF.
GM1, R1, C1, CC, GM2, R2, C2 = 16e-6, 10e6, 1e-12, 5e-12, 100e-6, 1e6, 10e-12


def hand_margin() -> float:
    # Miller loop: T = (gm1 / s Cc) (1 - s/z) / (1 + s/p2) above the first pole, with the second pole
    # p2 = gm2 / (C2 + C1 + C1 C2 / Cc) and the right-half-plane zero z = gm2 / Cc. The crossing
    # starts at gm1/Cc and is corrected for |T| of the pole and zero until it settles.
    second = GM2 / (C2 + C1 + C1 * C2 / CC)
    zero = GM2 / CC
    unity = GM1 / CC
    for _ in range(20):
        unity = GM1 / CC * math.sqrt((1 + (unity / zero) ** 2) / (1 + (unity / second) ** 2))
    return 90.0 - math.degrees(math.atan(unity / second)) - math.degrees(math.atan(unity / zero))


def nodal_margin(rbrk: float, cc_on_pga: bool = False) -> float:
    """The return ratio of gm1 by a nodal solve of the same circuit, and its margin."""
    freq = np.logspace(3, 9, 60001)
    loop = []
    for s in 2j * np.pi * freq:
        y = np.zeros((3, 3), complex)                   # PGA, PG, VOUT
        y[0, 0] += 1 / R1
        for a, b, g in ((0, 1, 1 / rbrk), (0 if cc_on_pga else 1, 2, s * CC)):
            y[a, a] += g
            y[b, b] += g
            y[a, b] -= g
            y[b, a] -= g
        y[1, 1] += s * C1
        y[2, 2] += 1 / R2 + s * C2
        y[2, 1] += GM2
        loop.append(-np.linalg.solve(y, np.array([GM1, 0, 0]))[2])
    return probe.crossings(freq, np.array(loop))[0][1]


def probed_margin(name: str, folder) -> float:
    netlist = probe.parse((CASES / f"{name}.spice").read_text())
    rbrk = probe.find_break(probe.flatten(netlist, "ideal_loop"))
    broken, _, _ = probe.break_netlist(netlist, "ideal_loop", rbrk)
    deck = "\n".join(["ideal loop, broken at RBRK", *ngspice.model_lines(), broken,
                      "xloop VOUT 0 brk_pga brk_pg ideal_loop", *probe.PROBE, ".control",
                      *probe.sweep_lines("ideal", 40, 1e3, 1e9), ".endc", ".end", ""])
    ngspice.run(deck, folder)
    found = probe.crossings(*probe.read_loop(folder, "ideal"))
    assert len(found) == 1
    return found[0][1]


def test_ideal_loop_margin(tmp_path):
    rbrk = 7.0 * 4 + 2 * 4.5                            # the rsil of the netlist, w 1 um, l 4 um
    assert hand_margin() == pytest.approx(60.0, abs=1.0)
    assert nodal_margin(rbrk) == pytest.approx(hand_margin(), abs=1.0)
    assert probed_margin("loop_ideal", tmp_path) == pytest.approx(nodal_margin(rbrk), abs=1.0)


def test_cc_on_the_wrong_side_gives_another_margin(tmp_path):
    right = probed_margin("loop_ideal", tmp_path / "right")
    wrong = probed_margin("loop_ideal_cc_on_pga", tmp_path / "wrong")
    assert abs(wrong - right) > 5.0


def test_extracted_form_is_found():
    netlist, flat = extracted()
    rbrk = probe.find_break(flat)
    assert rbrk.name == "X10"
    found = probe.check_pg_side(flat, PASS_W)
    assert found["pass_devices"] == 4
    assert found["pass_width"] == pytest.approx(PASS_W)
    assert found["cc"] == ["X11"]
    broken, pga, pg = probe.break_netlist(netlist, "ldo_aon", rbrk)
    assert (pga, pg) == ("PGA__2", "PG__3")
    assert ".subckt ldo_aon VIN VOUT VSS VREF IBIAS PGA__2 PG__3" in broken
    assert "X10 PG__3 PG__3 VSS rsil w=1u l=4u b=0" in broken
    assert "X10 PGA__2" not in broken
    before = [device.name for device in netlist.subckts["ldo_aon"].devices]
    assert [device.name for device in probe.parse(broken).subckts["ldo_aon"].devices] == before


def test_break_inside_a_subcell_fails():
    netlist = probe.parse("\n".join([".subckt rbrk A B VSS", "X1 A B VSS rsil w=1u l=4u b=0", ".ends rbrk",
                                     ".subckt ldo_aon PGA PG VSS", "Xrbrk PGA PG VSS rbrk", ".ends ldo_aon"]))
    rbrk = probe.find_break(probe.flatten(netlist, "ldo_aon"))
    with pytest.raises(probe.ProbeError, match="not a device of ldo_aon itself"):
        probe.break_netlist(netlist, "ldo_aon", rbrk)


# One mismatch sample of a small regulator, seed 1, as signoff draws it
SAMPLE_SEED = 1


@pytest.fixture(scope="module")
def mismatch_sample(tmp_path_factory):
    """VOUT of the closed loop, of the loop broken by break_netlist and of the loop broken the old way, with
    RBRK's line taken out, in the same sample."""
    loop = load_bench("loop")
    work = tmp_path_factory.mktemp("mismatch")
    closed = CASES / "loop_extracted_mismatch.spice"
    netlist = probe.parse(closed.read_text())
    rbrk = probe.find_break(probe.flatten(netlist, "ldo_aon"))
    broken, pga, pg = probe.break_netlist(netlist, "ldo_aon", rbrk)
    (work / "broken.spice").write_text(broken)

    subckt = netlist.subckts["ldo_aon"]
    lines = list(netlist.lines)
    lines[subckt.header] += f" {pga} {pg}"
    lines[subckt.lines[rbrk.name]] = f"* {rbrk.name} taken out"
    (work / "removed.spice").write_text("\n".join(lines) + "\n")

    header = work / "header.spice"
    header.write_text("\n".join([f".lib {kit.MOS_LIB} mos_tt_mismatch", f".lib {kit.RES_LIB} res_typ_mismatch",
                                 f".option seed={SAMPLE_SEED}", ".param vdd=1.8", ".param ibias=1u",
                                 ".param cload=100p", ""]))
    control = ["op", "let vout_uv = v(VOUT) * 1e6", 'echo "vout_uv = $&vout_uv"']
    vout = {}
    for name, path, ports, extra in (("closed", closed, "", []),
                                     ("broken", work / "broken.spice", "brk_pga brk_pg", probe.PROBE),
                                     ("removed", work / "removed.spice", "brk_pga brk_pg", probe.PROBE)):
        deck = loop.testbench(path, header, ports, extra, control)
        vout[name] = ngspice.run(deck, work / name, expect=("vout_uv",))["vout_uv"] * 1e-6
    return vout


def test_broken_loop_keeps_the_closed_loops_sample(mismatch_sample):
    closed, broken = mismatch_sample["closed"], mismatch_sample["broken"]
    assert abs(broken - closed) < 1e-3, f"broken loop at {broken:.5f} V, closed loop at {closed:.5f} V"


def test_removed_rbrk_shifts_the_later_draws(mismatch_sample):
    # The pass device and the divider take RBRK's draws, so the same seed gives another sample.
    closed, removed = mismatch_sample["closed"], mismatch_sample["removed"]
    assert abs(removed - closed) > 1e-3, f"RBRK taken out at {removed:.5f} V, closed loop at {closed:.5f} V"


@pytest.mark.parametrize("name, named", [
    ("loop_extracted_finger_behind", "X3"),
    ("loop_extracted_cc_on_pga", "Cc"),
    ("loop_extracted_no_rbrk", "RBRK"),
])
def test_broken_copies_fail_with_the_part_named(name, named):
    _, flat = extracted(name)
    with pytest.raises(probe.ProbeError, match=named):
        probe.check_pg_side(flat, PASS_W)
        probe.find_break(flat)


def test_pass_width_off_by_more_than_one_percent():
    _, flat = extracted()
    probe.check_pg_side(flat, PASS_W * 1.0099)
    with pytest.raises(probe.ProbeError, match="add up to"):
        probe.check_pg_side(flat, PASS_W * 1.0102)


def test_schematic_hierarchy_is_flattened(built):
    text = "\n".join((built.folder / f"{cell}.spice").read_text() for cell in
                     ("pass_pmos", "fb_divider", "cap_cc", "cap_out", "cap_cp", "bias", "fast_path",
                      "accurate_path", "ldo_aon"))
    flat = probe.flatten(probe.parse(text), "ldo_aon")
    assert probe.find_break(flat).name == "XRBRK"
    found = probe.check_pg_side(flat, built.design["pass_pmos"]["w"])
    assert found["cc"] == ["Xcc.XC1"]


def test_gain_that_never_crosses_fails():
    freq = np.logspace(0, 10, 101)
    with pytest.raises(probe.ProbeError, match="never crosses"):
        probe.crossings(freq, 0.5 / (1 + 1j * freq / 1e3))
    with pytest.raises(probe.ProbeError, match="end of the sweep"):
        probe.crossings(freq, 1e6 * np.ones_like(freq))


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "voltage_1m.txt").write_text("1 0.5 0.1 0.2\n10 0.4 nonsense 0.1 0.2\n")
    (tmp_path / "current_1m.txt").write_text("1 0.5 0.1\n10 0.4 0.1\n")
    with pytest.raises(probe.ProbeError, match="voltage_1m.txt"):
        probe.read_loop(tmp_path, "1m")


def test_two_crossings_give_two_margins():
    # |T| falls through 1 near 11 kHz, rises again past 30 kHz and falls for good near 900 kHz
    freq = np.logspace(0, 8, 8001)
    s = 1j * freq
    found = probe.crossings(freq, 1e3 / (1 + s / 10) * ((1 + s / 3e4) / (1 + s / 3e5)) ** 2)
    assert [round(math.log10(frequency), 1) for frequency, _ in found] == [4.1, 4.9, 6.0]


def test_phase_dip_of_a_typed_curve():
    # Two integrators to 1 kHz, then a zero: the phase dips to -180 + 90 * (f / (f + 1 kHz)) territory
    freq = np.logspace(0, 7, 7001)
    s = 1j * freq
    loop = 1e8 * (1 + s / 1e3) / (s * (1 + s / 1e0)) / (1 + s / 1e6)
    phase = probe.phase_deg(loop)
    above = np.abs(loop) > 1
    expected = np.min(np.abs(phase[above] + 180.0))
    assert probe.phase_dip(freq, loop) == pytest.approx(expected, abs=1e-9)
    assert 0.0 < probe.phase_dip(freq, loop) < 10.0


@pytest.mark.parametrize("margins, load, margin", [
    ({"10u": [50.0, 40.0], "1m": [45.0]}, "10u", 40.0),
    ({"1m": [45.0], "10u": [40.0, 50.0]}, "10u", 40.0),
    ({"10u": [62.0], "2m": [48.0]}, "2m", 48.0),
    ({"2m": [48.0], "10u": [62.0]}, "2m", 48.0),
])
def test_worst_margin_in_both_orders(margins, load, margin):
    assert probe.worst(margins) == (load, margin)


def test_bench_without_netlist_exits_non_zero(tmp_path):
    env = {**os.environ, "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert "pm =" not in result.stdout


@pytest.fixture(scope="module")
def loop_run(built, tmp_path_factory):
    """benches/loop.py end to end at mos_tt, 27 degC, 1.8 V, 100 nA and 100 pF, as signoff calls it."""
    work = tmp_path_factory.mktemp("loop")
    result = command_bench(built, work, "loop.py", "--design", str(built.path))
    assert result.returncode == 0, result.stderr
    return work, work / "header.spice", work / "cells.spice", ngspice.parse_figures(result.stdout), result.stdout


def test_loop_bench_prints_every_load(loop_run):
    *_, stdout = loop_run
    assert sum(line.startswith("pm = ") for line in stdout.splitlines()) >= 4
    assert "pm_no_load = " in stdout and "phase_dip = " in stdout


def test_psrr_against_the_loop_gain_at_1khz(loop_run):
    # PG follows VIN through the amplifiers' PMOS mirrors, so VIN reaches VOUT with a gain near one
    # and the loop divides it by |1 + T|: PSRR at 1 kHz is 20 log |1 + T(1 kHz)| within 3 dB.
    work, header, netlist, _, _ = loop_run
    freq, loop = probe.read_loop(work / "broken_10u", "10u")
    at_1k = loop[np.argmin(np.abs(freq - 1e3))]
    bench = (ROOT / "benches" / "psrr.sp").read_text().split("\n", 1)[1]
    deck = f"psrr at one point\n.include {header}\n.include {netlist}\n{bench}"
    ngspice.run(deck, work / "psrr", expect=("psrr_1k",))
    first = float((work / "psrr" / "ngspice.out").read_text().split("psrr_1k = ")[1].split()[0])
    assert first == pytest.approx(20 * np.log10(abs(1 + at_1k)), abs=3.0)


def load_bench(name: str):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_loopfb_figures_of_a_single_pole():
    # T = 1e4 / (1 + s / 2 pi 10 Hz): 80 dB, -3 dB at 10 Hz, unity gain near 100 kHz
    loopfb = load_bench("loopfb")
    freq = np.logspace(-3, 9, 12001)
    found = loopfb.figures(freq, 1e4 / (1 + 1j * freq / 10.0))
    assert found["gain_dc"] == pytest.approx(80.0, abs=0.01)
    assert found["f3db"] == pytest.approx(10.0, rel=0.01)
    assert found["ugf"] == pytest.approx(1e5, rel=0.01)


def test_loopfb_splits_fb_between_divider_and_amplifiers(built):
    loopfb = load_bench("loopfb")
    text = "\n".join((built.folder / f"{cell}.spice").read_text() for cell in CELLS)
    split = loopfb.split_fb(probe.parse(text))
    top = split[split.index(".subckt ldo_aon"):]
    assert ".subckt ldo_aon VIN VOUT VSS VREF IBIAS FB FB_AMP" in top
    assert "Xdiv VOUT FB VSS fb_divider" in top
    assert "Xfast VIN VSS PB VREFS FB_AMP PGA fast_path" in top
    assert "Xacc VIN VSS IBIAS VREFS FB_AMP PGA P accurate_path" in top


@pytest.mark.parametrize("values, key", [
    ({"a": 50.0, "b": 40.0}, "b"), ({"b": 40.0, "a": 50.0}, "b"), ({"a": 40.0, "b": 50.0}, "a"),
    ({"b": 50.0, "a": 40.0}, "a")])
def test_least_figure_in_both_orders(values, key):
    from suwldosizer.sizing.compensation import least
    assert least(values) == (key, values[key])


def test_worst_predicted_margin_over_loads_and_corners():
    from suwldosizer.sizing.compensation import summary
    results = {
        (("mos_ss", -40.0), "10u"): {"margins": [62.0, 55.0], "phase_dip": 31.0, "psrr_1k_db": 50.0},
        (("mos_ff", 125.0), "10u"): {"margins": [58.0], "phase_dip": 29.0, "psrr_1k_db": 51.0},
        (("mos_ss", -40.0), "no_load"): {"margins": [49.0], "phase_dip": 33.0, "psrr_1k_db": 40.0},
        (("mos_ff", 125.0), "2m"): {"margins": [70.0], "phase_dip": 30.0, "psrr_1k_db": 44.0},
    }
    worst = summary(results)
    assert worst["pm"] == ((("mos_ss", -40.0), "10u"), 55.0)
    assert worst["pm_no_load"] == ((("mos_ss", -40.0), "no_load"), 49.0)
    assert worst["psrr_1k"] == ((("mos_ff", 125.0), "2m"), 44.0)
    assert worst["phase_dip"] == ((("mos_ff", 125.0), "10u"), 29.0)
    reordered = dict(reversed(list(results.items())))
    assert summary(reordered) == worst


def test_no_cc_at_all_is_measured():
    # Without any Cc the break cannot be on the wrong side of it, so the bench measures the bare loop.
    _, flat = extracted()
    flat = [device for device in flat if device.name != "X11"]
    assert probe.check_pg_side(flat, PASS_W)["cc"] == []


def test_loop_bench_finds_every_pass_finger_in_the_extracted_top(built):
    # signoff's extraction of the drawn top cell, read as the loop bench reads it: RBRK is found, and every
    # pass finger sits on the PG side with the array's whole width (within 1 %).
    import shutil
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    result = subprocess.run([signoff, "extract", "signoff/aon.toml", "ldo_aon"], cwd=ROOT, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (ROOT / "build" / "extracted" / "ldo_aon.spice").read_text()
    flat = probe.flatten(probe.parse(text), "ldo_aon")
    probe.find_break(flat)
    cell = built.design["pass_pmos"]
    found = probe.check_pg_side(flat, cell["w"])
    assert found["pass_devices"] == cell["ng"]
    assert found["pass_width"] == pytest.approx(cell["w"], rel=0.01)
    assert len(found["cc"]) == built.design["cap_cc"]["units"]


SWEEP_NAMES = ["i(i-sweep)", "v(vout)", "v(xdut.pg)", "v(n.xdut.x1.nr1#i1)", "i(vin)", "v(vin)"]


def sweep_points(loads):
    # VOUT falls 0.1 mV a 100 uA and PG falls 0.2 V a mA; the inner node and the branch are left out
    return [[load, 1.2 - load, 1.5 - 200 * load, 0.3, -load, 1.8] for load in loads]


def test_loop_nodesets_interpolated_along_the_sweep():
    loop = load_bench("loop")
    load, nodes = loop.node_voltages(SWEEP_NAMES, sweep_points([0, 1e-4, 2e-4, 1e-3, 2e-3]))
    assert sorted(nodes) == ["vin", "vout", "xdut.pg"]
    # Hand calculation at 10 uA, a tenth of the way from no load to 100 uA: PG 1.5 - 0.002 V
    lines = loop.nodesets(load, nodes, 10e-6, {"xdut.pg": "brk_pg"})
    assert lines == [".nodeset v(vout)=1.19999", ".nodeset v(brk_pg)=1.498"]


@pytest.mark.parametrize("names, loads, words", [
    (["v(vout)"] + SWEEP_NAMES[1:], [0, 1e-3, 2e-3], "not the swept load"),
    (SWEEP_NAMES[:1] + ["v(out)"] + SWEEP_NAMES[2:], [0, 1e-3, 2e-3], "no voltage of VOUT"),
    (SWEEP_NAMES, [1e-5, 1e-3, 2e-3], "not from 0"),
    (SWEEP_NAMES, [0, 1e-3, 1.9e-3], "not from 0"),
    (SWEEP_NAMES, [0, 2e-3, 1e-3, 2e-3], "rising steps"),
])
def test_loop_sweep_that_cannot_seed_fails(names, loads, words):
    loop = load_bench("loop")
    with pytest.raises(probe.ProbeError, match=words):
        loop.node_voltages(names, sweep_points(loads))


EXTRACTED_NODES = ["vout", "vout__a_1", "xdut.pga__b_3", "xdut.pga__a_2", "xdut.pg__x_1", "xdut.n1__p_2", "xdut.n1"]


@pytest.mark.parametrize("order", [EXTRACTED_NODES, EXTRACTED_NODES[::-1]])
def test_loop_nodesets_one_for_each_net(order):
    # One node of each net: the break's end where it is one (no other piece of PGA), the net's own name
    # where it is a node, else its first piece; PG is a net apart from PGA although its name is a prefix.
    loop = load_bench("loop")
    nodes = {name: np.zeros(2) for name in order}
    assert loop.seeded(nodes, {"xdut.pga__b_3"}) == ["vout", "xdut.n1", "xdut.pg__x_1", "xdut.pga__b_3"]
    assert loop.seeded(nodes, set()) == ["vout", "xdut.n1", "xdut.pg__x_1", "xdut.pga__a_2"]


def test_sweep_lines_echo_vout_at_each_injections_operating_point():
    lines = probe.sweep_lines("1m", 20, 1.0, 1e10, dc_node="VOUT")
    sweeps = [k for k, line in enumerate(lines) if line.startswith("ac dec 20 1 1e+10")]
    echoes = [k for k, line in enumerate(lines) if line.startswith("echo")]
    assert len(sweeps) == 2 and len(echoes) == 2
    assert sweeps[0] < echoes[0] < sweeps[1] < echoes[1]
    assert lines[echoes[0]] == 'echo "vout_1m_voltage = $&dc_uv"'
    assert lines[echoes[1]] == 'echo "vout_1m_current = $&dc_uv"'
    assert not any(line.startswith("echo") for line in probe.sweep_lines("1m", 20, 1.0, 1e10))


@pytest.mark.parametrize("voltage, current, words", [
    (1.2e6 + 999.0, 1.2e6 - 999.0, None),     # 0.999 mV either way, inside the 1 mV
    (1.2e6 + 1001.0, 1.2e6, "before its voltage injection"),
    (1.2e6, 1.2e6 + 1001.0, "before its current injection"),
    (1.2e6, 1.2e6 - 1001.0, "before its current injection"),
    (1.2e6, None, "printed no vout_1m_current"),
])
def test_loop_dc_check_of_each_injection(voltage, current, words):
    loop = load_bench("loop")
    opened = {"vout_1m_voltage": voltage}
    if current is not None:
        opened["vout_1m_current"] = current
    if words is None:
        loop.check_dc("1m", opened, 1.2)
    else:
        with pytest.raises(probe.ProbeError, match=words):
            loop.check_dc("1m", opened, 1.2)
