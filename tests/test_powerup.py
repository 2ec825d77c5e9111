import os
import subprocess
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import powerup  # noqa: E402

SHORT = powerup.cases("short")


def log(peaks, count=None, ends=None, rows=SHORT):
    """A typed run.log of the deck: one line a case with its peak in mV."""
    lines = ["Circuit: powerup", f"powerup: {len(peaks) if count is None else count} cases"]
    for index, value in enumerate(peaks):
        row = rows[index]
        end = row["tstop"] if ends is None else ends[index]
        lines.append(f"powerup: case {index} order {row['order']} end {end:.6g} tstop {row['tstop']:.6g} "
                     f"peak_mv {value}")
    return "\n".join(lines) + "\n"


def test_short_form_has_the_cases_of_the_row():
    assert len(SHORT) == 19
    orders = [row["order"] for row in SHORT]
    for order in (123, 132, 213, 231, 312, 321):
        ramps = sorted(row["tr"] for row in SHORT if row["order"] == order and row["tloss"] == powerup.NEVER)
        ibias_first = str(order).index("2") < str(order).index("1")
        assert ramps == pytest.approx(sorted([10e-6, 1e-3] + ([30e-6, 100e-6] if ibias_first else [])))
    lost = [row for row in SHORT if row["tloss"] < powerup.NEVER]
    assert len(lost) == 1 and lost[0]["tloss"] > max(lost[0]["tv"] + lost[0]["tr"], lost[0]["tib"], lost[0]["tref"])
    assert all(row["cl"] == 100e-12 and row["il"] == 0 for row in SHORT)
    assert len(set(orders)) == 6


def test_every_case_ends_after_its_last_event():
    for row in powerup.cases("long"):
        events = [row["tv"] + row["tr"], row["tib"] + powerup.EDGE, row["tref"] + powerup.EDGE]
        if row["tloss"] < powerup.NEVER:
            events.append(row["tloss"] + powerup.LOSS + 2 * powerup.EDGE)
        if row["tdip"] < powerup.NEVER:
            assert row["tdip"] > max(events)
            events.append(row["tdip"] + 2 * row["edge"] + powerup.DIP)
        assert row["tstop"] >= max(events) + powerup.SETTLE - 1e-12


def test_long_form_adds_loads_and_the_dip():
    rows = powerup.cases("long")
    assert len(rows) == 4 * (19 + 2)
    assert {(row["cl"], row["il"]) for row in rows} == {(100e-12, 0.0), (10e-12, 0.0), (100e-12, 10e-6),
                                                         (10e-12, 10e-6)}
    assert sorted({row["edge"] for row in rows if row["tdip"] < powerup.NEVER}) == [1e-6, 10e-6]
    with pytest.raises(powerup.PowerupError, match="neither"):
        powerup.cases("medium")


def test_committed_deck_holds_the_short_form():
    # The deck's columns are the ones the script writes for the short form.
    assert (ROOT / "benches" / "powerup.sp").read_text() == powerup.deck("short")


@pytest.mark.parametrize("where", ["first", "last"])
def test_peak_is_the_highest_case(where):
    peaks = [1200.5] * 19
    peaks[0 if where == "first" else -1] = 1250.25
    peaks[9] = 1230.0
    value, worst = powerup.peak(log(peaks), SHORT)
    assert value == 1250.25 and worst == (0 if where == "first" else 18)


def test_run_that_stops_early_fails():
    ends = [row["tstop"] for row in SHORT]
    ends[18] = SHORT[18]["tstop"] / 2
    with pytest.raises(powerup.PowerupError, match="stopped"):
        powerup.peak(log([1200.0] * 19, ends=ends), SHORT)


def test_missing_cases_fail():
    with pytest.raises(powerup.PowerupError, match="no peak for case 18"):
        powerup.peak(log([1200.0] * 18, count=19), SHORT)
    with pytest.raises(powerup.PowerupError, match="ran 18 cases"):
        powerup.peak(log([1200.0] * 18), SHORT)
    with pytest.raises(powerup.PowerupError, match="no count"):
        powerup.peak("Circuit: powerup\n", SHORT)


@pytest.mark.parametrize("line, match", [
    ("powerup: case 3 order 213 end 0.0007 tstop 0.0007 peak_mv nan(ind)", "unparsed"),
    ("powerup: case 3 order 213 peak_mv 1200", "unparsed line"),
    ("powerup: case 3 order 999 end 0.1 tstop 0.1 peak_mv 1200", "not one of the form's cases"),
    ("powerup: case 40 order 123 end 0.1 tstop 0.1 peak_mv 1200", "not one of the form's cases"),
])
def test_garbled_lines_fail(line, match):
    with pytest.raises(powerup.PowerupError, match=match):
        powerup.peak(log([1200.0] * 19) + line + "\n", SHORT)


def test_case_printed_twice_fails():
    text = log([1200.0] * 19)
    repeat = [line for line in text.splitlines() if "case 5 " in line][0]
    with pytest.raises(powerup.PowerupError, match="twice"):
        powerup.peak(text + repeat + "\n", SHORT)


def run_command(folder, env=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "powerup.py")], env={**environment, **(env or {})},
                          cwd=ROOT, capture_output=True, text=True)


def test_command_without_its_inputs_fails(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode != 0 and "SIGNOFF_NETLIST" in result.stderr
    result = run_command(tmp_path, {"SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                                    "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "none.spice" in result.stderr
    assert "vout_peak" not in result.stdout


ABORT = ("doAnalyses: TRAN:  Timestep too small; time = 8.76469e-05, timestep = 6.25e-19: trouble with node "
         "\"xdut.net_27_53_213_19\"\ntran simulation(s) aborted\n")


class Ngspice:
    """A test double of ngspice.launch: the deck on KLU gives its exit code and log, each case run alone its log."""

    def __init__(self, first, alone=None, code=0):
        self.first, self.alone, self.code, self.decks = first, alone or {}, code, []

    def __call__(self, text, folder):
        self.decks.append(text)
        if ".option klu" in text:
            return self.code, self.first
        index = int(text.split("let k = ")[1].split()[0])
        return 0, self.alone[index]


def stopped_log(index, peak_mv=1200.0):
    ends = [row["tstop"] for row in SHORT]
    ends[index] = 8.76469e-05
    return ABORT + log([peak_mv] * 19, ends=ends) + "Error: incomplete or empty netlist\nno simulations run!\n"


def alone_log(index, value, end=None):
    row = SHORT[index]
    end = row["tstop"] if end is None else end
    return (f"powerup: {index + 1} cases\npowerup: case {index} order {row['order']} end {end:.6g} "
            f"tstop {row['tstop']:.6g} peak_mv {value}\n")


TEXT = powerup.deck("short")


@pytest.mark.parametrize("index, value, worst", [(4, 1260.0, 4), (4, 1190.0, 0), (18, 1260.0, 18)])
def test_case_stopped_on_klu_runs_again_alone(tmp_path, index, value, worst):
    # ngspice exits with 1 where the last case stopped
    fake = Ngspice(stopped_log(index), {index: alone_log(index, value)}, code=int(index == 18))
    fake.first = fake.first.replace("peak_mv 1200.0", "peak_mv 1230.0", 1)
    found, case, notes = powerup.simulate(TEXT, tmp_path, SHORT, launch=fake)

    assert (found, case) == ((value, index) if worst == index else (1230.0, 0))
    assert notes == [f"case {index} stopped at 8.76469e-05 s on KLU and ran whole on the default solver"]
    again = fake.decks[1]
    assert ".option klu" not in again and f"let k = {index}\n" in again and f"let cases = {index + 1}\n" in again


def test_deck_that_klu_runs_whole_is_not_run_again(tmp_path):
    fake = Ngspice(log([1200.0 + index for index in range(19)]))
    assert powerup.simulate(TEXT, tmp_path, SHORT, launch=fake) == (1218.0, 18, [])
    assert len(fake.decks) == 1


@pytest.mark.parametrize("first, alone, code, match", [
    (stopped_log(4), {4: ABORT + alone_log(4, 300.0, end=9e-5)}, 0, "case 4 stopped .* and on the default solver"),
    (stopped_log(4), {4: alone_log(4, 1200.0, end=9e-5)}, 0, "case 4 run alone"),
    (stopped_log(4), {4: alone_log(5, 1200.0)}, 0, "case 4 run alone"),
    (ABORT + log([1200.0] * 19), {}, 0, "every case reached its end"),
    (log([1200.0] * 19) + "Error: incomplete or empty netlist\n", {}, 0, "every case reached its end"),
    (log([1200.0] * 19), {}, 1, "exit code 1"),
    ("Error: unknown subckt: xdut\n" + log([1200.0] * 19), {}, 0, "ngspice failed"),
    (log([1200.0] * 18), {}, 0, "ran 18 cases"),
])
def test_runs_that_do_not_end_whole_fail(tmp_path, first, alone, code, match):
    with pytest.raises(powerup.PowerupError, match=match):
        powerup.simulate(TEXT, tmp_path, SHORT, launch=Ngspice(first, alone, code))


def test_deck_without_klu_is_refused(tmp_path):
    with pytest.raises(powerup.PowerupError, match="KLU"):
        powerup.simulate(TEXT.replace(".option klu\n", ""), tmp_path, SHORT, launch=Ngspice(log([1200.0] * 19)))
