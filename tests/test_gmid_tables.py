import os
import shlex
import shutil
import zipfile
from pathlib import Path

import numpy as np
import pytest
from conftest import CASES

from suwldosizer import cli, gmid, ngspice
from suwldosizer.gmid import sweep
from suwldosizer.gmid.plot import sheet

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
COMMITTED = CASES / "gmid"
# The command that made the committed test tables, as their generator field records it
SMALL = ["tables", "--kit", "ihp-sg13g2", "--devices", ",".join(DEVICES), "--out", "tests/cases/gmid",
         "--corners", "mos_tt,mos_ss", "--temps", "27", "--lengths", "1u", "--vsb", "0,0.6", "--vds", "0.6,1.2"]


def small_command(out: Path) -> list[str]:
    return [*SMALL[:SMALL.index("--out") + 1], str(out), *SMALL[SMALL.index("--out") + 2:]]


@pytest.fixture(scope="module")
def committed():
    return {device: gmid.load(COMMITTED / f"{device}.npz") for device in DEVICES}


def operating_point(device: str, corner: str, vgs: float, vds: float, vsb: float, folder: Path) -> dict:
    # Written apart from the sweep's deck: a PMOS gets negative gate and drain and its well above 0 V.
    sign = -1 if device == "sg13_hv_pmos" else 1
    deck = (CASES / "gmid_op.sp").read_text().format(corner=corner, temp=27, device=device, length="1u",
                                                     vd=sign * vds, vg=sign * vgs, vb=-sign * vsb)
    return ngspice.run(deck, folder, expect=("id", "gm", "gds"))


@pytest.mark.parametrize("device, vgs", [("sg13_hv_nmos", 0.9), ("sg13_hv_pmos", 1.0)])
@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss"])
def test_table_point_against_fresh_operating_point(committed, device, vgs, corner, tmp_path):
    table = committed[device]
    fresh = operating_point(device, corner, vgs, 1.2, 0.6, tmp_path)
    point = table.at_vgs(vgs, corner, 27.0, 1e-6, 1.2, 0.6)
    current = point.id_w * table.width
    assert current == pytest.approx(fresh["id"], rel=0.01)
    assert point.gm_id * current == pytest.approx(fresh["gm"], rel=0.01)
    assert point.gm_id * current / point.gm_gds == pytest.approx(fresh["gds"], rel=0.01)


@pytest.mark.parametrize("device, vgs", [("sg13_hv_nmos", 0.9), ("sg13_hv_pmos", 1.0)])
def test_the_point_tells_corners_and_vsb_apart(committed, device, vgs):
    # Without these gaps the comparison above would pass with swapped corners or a VSB of the wrong sign.
    table = committed[device]
    typical = table.at_vgs(vgs, "mos_tt", 27.0, 1e-6, 1.2, 0.6).id_w
    assert abs(table.at_vgs(vgs, "mos_ss", 27.0, 1e-6, 1.2, 0.6).id_w / typical - 1) > 0.05
    assert abs(table.at_vgs(vgs, "mos_tt", 27.0, 1e-6, 1.2, 0.0).id_w / typical - 1) > 0.05


def test_committed_tables_name_their_generator(committed):
    for table in committed.values():
        assert table.generator == shlex.join(["suwldosizer", *SMALL])
        assert table.kit_version.startswith("ihp-sg13g2 ")


def test_same_command_twice_gives_equal_arrays(tmp_path, committed):
    arrays = []
    for name in ("first", "second"):
        assert cli.main(small_command(tmp_path / name)) == 0
        with np.load(tmp_path / name / "sg13_hv_pmos.npz") as archive:
            arrays.append({key: archive[key] for key in archive.files if key != "generator"})
    assert arrays[0].keys() == arrays[1].keys()
    for key in arrays[0]:
        assert np.array_equal(arrays[0][key], arrays[1][key]), key
    assert not (tmp_path / "first" / "runs").exists()
    assert np.array_equal(arrays[0]["id"], committed["sg13_hv_pmos"].values["id"])


def test_twenty_millivolt_grid_against_five(tmp_path, committed):
    # ID/W at fixed gm/ID from the table's VGS step against a 5 mV sweep of the same device
    worst = 0.0
    for device in DEVICES:
        grid = sweep.Grid(corners=("mos_tt",), temps=(27.0,), lengths=(1e-6,), vsb=(0.0,), vds=(0.6,),
                          vgs_step=0.005)
        fine = gmid.load(sweep.build([device], tmp_path / device, grid, jobs=1, progress_stream=None)[0])
        for gm_id in (5.0, 10.0, 15.0, 20.0):
            coarse = committed[device].at_gm_id(gm_id, "mos_tt", 27.0, 1e-6, 0.6, 0.0).id_w
            reference = fine.at_gm_id(gm_id, "mos_tt", 27.0, 1e-6, 0.6, 0.0).id_w
            worst = max(worst, abs(coarse / reference - 1))
    assert worst < 0.01


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="does not exist"):
        gmid.load(tmp_path / "sg13_hv_nmos.npz")


def truncated(path: Path) -> None:
    data = (COMMITTED / "sg13_hv_nmos.npz").read_bytes()
    path.write_bytes(data[: len(data) // 2])


def text(path: Path) -> None:
    path.write_text("vgs id gm\n0 0 0\n")


def key_missing(path: Path) -> None:
    with zipfile.ZipFile(COMMITTED / "sg13_hv_nmos.npz") as source, zipfile.ZipFile(path, "w") as target:
        for item in source.infolist():
            if item.filename != "gds.npy":
                target.writestr(item, source.read(item.filename))


@pytest.mark.parametrize("spoil", [truncated, text, key_missing], ids=lambda spoil: spoil.__name__)
def test_garbled_table(tmp_path, spoil):
    path = tmp_path / "sg13_hv_nmos.npz"
    spoil(path)
    with pytest.raises(gmid.TableError) as error:
        gmid.load(path)
    assert str(path) in str(error.value)
    if spoil is key_missing:
        assert "gds" in str(error.value)


def test_unknown_kit(tmp_path, capsys):
    command = small_command(tmp_path)
    command[command.index("--kit") + 1] = "nokit"
    assert cli.main(command) == 2
    assert "nokit" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.npz"))


def test_unknown_device(tmp_path, capsys):
    command = small_command(tmp_path)
    command[command.index("--devices") + 1] = "sg13_hv_nmos,sg13_lv_nmosx"
    assert cli.main(command) == 2
    assert "sg13_lv_nmosx" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.npz"))


def test_ngspice_failing_part_way_leaves_no_table(tmp_path, monkeypatch, capsys):
    # An older table in the folder must go too, so that no table older than the command is left.
    shutil.copy(COMMITTED / "sg13_hv_nmos.npz", tmp_path / "sg13_hv_nmos.npz")
    monkeypatch.setenv("REAL_NGSPICE", shutil.which("ngspice"))
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{os.environ['PATH']}")
    assert cli.main([*small_command(tmp_path), "--jobs", "1"]) == 2
    err = capsys.readouterr().err
    assert "mos_ss" in err
    assert "test double" in err
    assert not list(tmp_path.glob("*.npz")) and not list(tmp_path.glob("*.partial"))


def test_short_sweep_output_fails(tmp_path):
    grid = sweep.Grid(corners=("mos_tt",), temps=(27.0,), lengths=(1e-6,), vsb=(0.0,), vds=(0.6, 1.2))
    run = sweep.Run("sg13_hv_nmos", "mos_tt", 27.0, 1e-6, tmp_path)
    row = " ".join(["0.0"] * 9)
    (tmp_path / "sweep.txt").write_text("\n".join([row] * (len(grid.vgs()) * 2 - 1)) + "\n")
    with pytest.raises(gmid.TableError, match="rows"):
        sweep.read_run(run, grid)


def test_grid_outside_the_model_is_refused(tmp_path):
    with pytest.raises(gmid.TableError, match="axis l"):
        sweep.build(["sg13_hv_nmos"], tmp_path, sweep.Grid(lengths=(0.4e-6,)))


def test_sheet(committed, tmp_path):
    path = sheet(committed["sg13_hv_nmos"], tmp_path / "sg13_hv_nmos.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
