import shutil

import pytest
from conftest import deck

from suwldosizer import ngspice


@pytest.fixture(scope="module")
def capacitance(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cap_ac")
    for name in ("cap_cc", "cap_out", "cap_cp"):
        shutil.copy(built.folder / f"{name}.spice", folder / f"{name}.spice")
    figures = ngspice.run(deck("cap_ac.sp"), folder, expect=("c_cc", "c_out", "c_cp"))
    return {"cap_cc": figures["c_cc"], "cap_out": figures["c_out"], "cap_cp": figures["c_cp"]}


@pytest.mark.parametrize("name", ["cap_cc", "cap_out", "cap_cp"])
def test_capacitance_at_1mhz(built, capacitance, name):
    value = built.design[name]["value"]
    assert abs(value / built.design[name]["target"] - 1) < 0.02
    assert abs(capacitance[name] / value - 1) < 0.02, f"{name} simulates to {capacitance[name]} F, design {value} F"
