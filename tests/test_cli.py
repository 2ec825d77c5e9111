from conftest import ILOAD, VIN_MAX, VIN_MIN, VOUT, VREF

from suwldosizer import cli


def test_unknown_kit_lists_supported(tmp_path, capsys):
    code = cli.main(["size", "--stage", "power", "--kit", "nokit", "--vin", str(VIN_MIN), str(VIN_MAX),
                     "--vout", str(VOUT), "--iload", str(ILOAD), "--vref", str(VREF), "--out", str(tmp_path)])
    assert code == 2
    err = capsys.readouterr().err
    assert "nokit" in err
    assert "supported" in err
    assert "ihp-sg13g2" in err
    assert not (tmp_path / "design.json").exists()
