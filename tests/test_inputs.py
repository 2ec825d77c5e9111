import pytest
from conftest import ILOAD, VIN_MAX, VIN_MIN, VOUT, VREF

from suwldosizer.sizing.power_stage import MIN_DROPOUT, SizingError, check_inputs, size_power_stage


def test_vout_at_dropout_limit_accepted():
    check_inputs(VIN_MIN, VIN_MAX, VIN_MIN - MIN_DROPOUT, ILOAD, VREF)


def test_vout_past_dropout_limit_refused(tmp_path):
    vout = VIN_MIN - MIN_DROPOUT + 1e-3
    with pytest.raises(SizingError, match="dropout"):
        check_inputs(VIN_MIN, VIN_MAX, vout, ILOAD, VREF)
    with pytest.raises(SizingError, match="dropout"):
        size_power_stage(VIN_MIN, VIN_MAX, vout, ILOAD, VREF, tmp_path)


def test_zero_load_refused(tmp_path):
    with pytest.raises(SizingError):
        check_inputs(VIN_MIN, VIN_MAX, VOUT, 0.0, VREF)
    with pytest.raises(SizingError):
        size_power_stage(VIN_MIN, VIN_MAX, VOUT, 0.0, VREF, tmp_path)


def test_tiny_load_accepted():
    check_inputs(VIN_MIN, VIN_MAX, VOUT, 1e-12, VREF)


def test_vin_range_reversed_refused(tmp_path):
    with pytest.raises(SizingError):
        check_inputs(VIN_MAX, VIN_MIN, VOUT, ILOAD, VREF)
    with pytest.raises(SizingError):
        size_power_stage(VIN_MAX, VIN_MIN, VOUT, ILOAD, VREF, tmp_path)


def test_vin_range_single_point_accepted():
    check_inputs(VIN_MIN, VIN_MIN, VOUT, ILOAD, VREF)


def test_vref_equal_to_vout_refused(tmp_path):
    with pytest.raises(SizingError):
        check_inputs(VIN_MIN, VIN_MAX, VOUT, ILOAD, VOUT)
    with pytest.raises(SizingError):
        size_power_stage(VIN_MIN, VIN_MAX, VOUT, ILOAD, VOUT, tmp_path)
