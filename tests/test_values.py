import pytest
from conftest import CASES, SPEC, TABLES

from suwldosizer import cli, spec, units


def size_args(iload: str, out) -> list[str]:
    return ["size", str(SPEC), "--topology", "dual-ea", "--tables", str(TABLES), "--iload", iload, "--out", str(out)]


@pytest.mark.parametrize("text", ["2M", "2x", "2mm", "1.8.0", "", "2 m", "2mV", "m", "2e", "2MA"])
def test_bad_load_refused_with_option_named(text, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(size_args(text, tmp_path))
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert "--iload" in err
    assert repr(text) in err
    assert not (tmp_path / "design.json").exists()


def test_capital_m_asks_for_milli_or_meg(capsys, tmp_path):
    with pytest.raises(SystemExit):
        cli.main(size_args("2M", tmp_path))
    err = capsys.readouterr().err
    assert "ambiguous" in err
    assert "meg" in err


@pytest.mark.parametrize("text", ["2m", "2mA", "2e-3", "2000u", "2ma", "0.002A", "2e-6k"])
def test_spellings_of_two_milliamperes(text):
    args = cli.parser().parse_args(size_args(text, "x"))
    assert args.iload == pytest.approx(2e-3, rel=1e-12)


def test_voltage_with_unit():
    args = cli.parser().parse_args(["size", str(SPEC), "--topology", "dual-ea", "--vin", "1.8V", "3600mV",
                                    "--vout", "1.2v", "--iload", "2mA", "--vref", "600m", "--out", "x"])
    assert args.vin == pytest.approx([1.8, 3.6])
    assert args.vout == pytest.approx(1.2)
    assert args.vref == pytest.approx(0.6)


@pytest.mark.parametrize("text, value", [("10pF", 10e-12), ("1F", 1e-15), ("1meg", 1e6), ("1MEG", 1e6),
                                         ("-0.4", -0.4), (".5", 0.5), ("3", 3.0), (2.5, 2.5)])
def test_parse(text, value):
    assert units.parse(text, "F") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2A", "1.8Vx", "abc", None, True, "1.8 "])
def test_parse_refuses_and_names_the_key(text):
    with pytest.raises(units.QuantityError, match="^vout: "):
        units.parse(text, "V", name="vout")


@pytest.mark.parametrize("text", ["2M", "2x", "2mm", "1.8.0", ""])
def test_bad_load_in_the_specification_names_the_key(text, tmp_path):
    # The specification file reads its numbers through the same parser.
    path = tmp_path / "aon.toml"
    path.write_text((CASES / "specs" / "minimal.toml").read_text().replace('"2mA"', f'"{text}"'))
    with pytest.raises(spec.SpecError, match="iload") as error:
        spec.read(path)
    assert repr(text) in str(error.value)
