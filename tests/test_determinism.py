from conftest import ILOAD, VIN_MAX, VIN_MIN, VOUT, VREF

from suwldosizer import design
from suwldosizer.sizing import size_power_stage


def test_sizing_repeats_byte_for_byte(tmp_path):
    paths = []
    for name in ("first", "second"):
        folder = tmp_path / name
        result = size_power_stage(VIN_MIN, VIN_MAX, VOUT, ILOAD, VREF, folder / "sizing")
        paths.append(design.save(result, folder))
    assert paths[0].read_bytes() == paths[1].read_bytes()
