from conftest import SPEC

from suwldosizer import design, spec
from suwldosizer.sizing import size_dual_ea


def test_sizing_repeats_byte_for_byte(tmp_path, tables):
    paths = []
    for name in ("first", "second"):
        paths.append(design.save(size_dual_ea(spec.read(SPEC), tables), tmp_path / name))
    assert paths[0].read_bytes() == paths[1].read_bytes()
