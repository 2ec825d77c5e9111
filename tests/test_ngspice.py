import pytest
from conftest import deck

from suwldosizer import ngspice


def test_garbled_deck_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck("garbled.sp"), tmp_path)


def test_missing_figure_named(tmp_path):
    with pytest.raises(ngspice.NgspiceError) as error:
        ngspice.run(deck("no_figure.sp"), tmp_path, expect=("vmid", "imid"))
    assert "imid" in str(error.value)
    assert "vmid" not in str(error.value)


def test_parse_figures():
    text = "\n".join([
        "Circuit: divider",
        "vmid = 5.000000e-01",
        "  itop=-1.25E-6  ",
        "gain = .5",
        "v(mid) = 0.5",
        "vout = 1.2 V",
        "No. of Data Rows : 1",
        "note = see above",
    ])
    assert ngspice.parse_figures(text) == {"vmid": 0.5, "itop": -1.25e-6, "gain": 0.5}


@pytest.mark.parametrize("corners", [{"mos": "mos_xx"}, {"res": "res_xx"}, {"cap": "cap_xx"}, {"mos": "res_typ"}])
def test_unknown_corner_raises(corners):
    with pytest.raises(ngspice.NgspiceError, match="unknown corner"):
        ngspice.model_lines(**corners)


def test_operating_point_that_cannot_be_found_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck("op_fails.sp"), tmp_path, expect=("v(a)",))


def test_ascii_raw_of_a_divider_sweep(tmp_path):
    # Hand calculation: mid = 3/4 of top, and the source carries top / 4 kOhm, into its + node (negative).
    ngspice.run(deck("divider_sweep_raw.sp"), tmp_path)
    names, points = ngspice.read_ascii_raw(tmp_path / "sweep.raw")
    assert names[0] == "v(v-sweep)"
    assert len(points) == 5
    column = {name: [point[k] for point in points] for k, name in enumerate(names)}
    assert column["v(v-sweep)"] == pytest.approx([0, 0.5, 1.0, 1.5, 2.0])
    assert column["v(mid)"] == pytest.approx([0, 0.375, 0.75, 1.125, 1.5])
    assert column["i(v1)"] == pytest.approx([0, -0.125e-3, -0.25e-3, -0.375e-3, -0.5e-3])


RAW = """Title: two points
Plotname: DC transfer characteristic
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(mid)\tvoltage
Values:
 0\t0.0
\t0.0
 1\t1.0
\t0.75
"""


def test_ascii_raw_read_by_hand(tmp_path):
    (tmp_path / "a.raw").write_text(RAW)
    assert ngspice.read_ascii_raw(tmp_path / "a.raw") == (["v(v-sweep)", "v(mid)"], [[0.0, 0.0], [1.0, 0.75]])


@pytest.mark.parametrize("text, words", [
    (RAW.replace("\t0.75\n", ""), "numbers for 2 points"),
    (RAW.replace("0.75", "nan?x"), "no number"),
    (RAW.replace("Values:\n", ""), "no Variables, Values"),
    (RAW.replace(" 1\t1.0", " 2\t1.0"), "numbered 2"),
    (RAW.replace("\t1\tv(mid)\tvoltage", "\tv(mid)"), "unparsed variable line"),
    (RAW.replace("Flags: real", "Flags: complex"), "complex"),
])
def test_garbled_ascii_raw_fails(tmp_path, text, words):
    (tmp_path / "a.raw").write_text(text)
    with pytest.raises(ngspice.NgspiceError, match=words):
        ngspice.read_ascii_raw(tmp_path / "a.raw")


def test_missing_ascii_raw_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="does not exist"):
        ngspice.read_ascii_raw(tmp_path / "none.raw")
