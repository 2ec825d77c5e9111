import os
import subprocess
import sys

import pytest
from conftest import ROOT

from suwldosizer import oppoint


@pytest.mark.parametrize("op, ramp", [(1200.0, 1200.9), (1200.9, 1200.0), (1200.0, 1199.1), (1199.1, 1200.0)])
def test_ramp_within_a_millivolt(op, ramp):
    assert oppoint.check({"op_1m": op, "ramp_load": ramp, "ramp_vin": op}) == pytest.approx(0.9)
    assert oppoint.check({"op_1m": op, "ramp_load": op, "ramp_vin": ramp}) == pytest.approx(0.9)


@pytest.mark.parametrize("op, ramp", [(1200.0, 1201.1), (1201.1, 1200.0), (1200.0, 1198.9), (1198.9, 1200.0)])
def test_ramp_past_a_millivolt_fails(op, ramp):
    with pytest.raises(oppoint.OppointError, match="ramp of the load"):
        oppoint.check({"op_1m": op, "ramp_load": ramp, "ramp_vin": op})
    with pytest.raises(oppoint.OppointError, match="ramp of the vin"):
        oppoint.check({"op_1m": op, "ramp_load": op, "ramp_vin": ramp})


def test_worst_ramp_is_named_in_both_orders():
    with pytest.raises(oppoint.OppointError, match="ramp of the vin"):
        oppoint.check({"op_1m": 1200.0, "ramp_load": 1201.2, "ramp_vin": 1201.5})
    with pytest.raises(oppoint.OppointError, match="ramp of the load"):
        oppoint.check({"op_1m": 1200.0, "ramp_load": 1201.5, "ramp_vin": 1201.2})


@pytest.mark.parametrize("missing", ["op_1m", "ramp_load", "ramp_vin"])
def test_missing_result_fails(missing):
    figures = {"op_1m": 1200.0, "ramp_load": 1200.0, "ramp_vin": 1200.0}
    del figures[missing]
    with pytest.raises(oppoint.OppointError, match=missing):
        oppoint.check(figures)


@pytest.mark.parametrize("ramp", [1201.1, 1198.9])
def test_vin_ramp_left_out_after_a_failed_load_ramp_still_fails(ramp):
    with pytest.raises(oppoint.OppointError, match="ramp of the load"):
        oppoint.check({"op_1m": 1200.0, "ramp_load": ramp})


def test_vin_ramp_left_out_after_a_held_load_ramp_fails():
    with pytest.raises(oppoint.OppointError, match="no ramp_vin"):
        oppoint.check({"op_1m": 1200.0, "ramp_load": 1200.9})


@pytest.mark.parametrize("log, code", [("op_1m = 1200.1\nramp_load = 1200.2\nramp_vin = 1200.0\n", 0),
                                       ("op_1m = 1200.1\nramp_load = 1202.2\nramp_vin = 1200.0\n", 1),
                                       ("op_1m = 1200.1\nramp_vin = 1200.0\n", 1), (None, 1)])
def test_post_script(tmp_path, log, code):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "oppoint.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == code
    assert ("op_ramp_diff = " in result.stdout) == (code == 0)
