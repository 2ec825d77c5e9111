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
