"""Crossings table from a known set of signoff sim folders."""
import shutil
from pathlib import Path

import pytest

from pielo.crossings import ResultsError, collect, load_configuration, main, run_lines

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CORNERS = "ff_hot_lowv ss_lowrc_hot"
BENCHES = "residue wakeup supply thd headroom"


@pytest.fixture
def cases(tmp_path, monkeypatch):
    """A writable copy of the known results, as the working folder."""
    shutil.copytree(CASES, tmp_path / "cases")
    monkeypatch.chdir(tmp_path / "cases")
    return tmp_path / "cases"


def table(cases, corners=CORNERS, benches=BENCHES):
    code = main(["--root", str(cases), "--config", "signoff/crossed.toml", "--results", "results",
                 "--corners", corners, "--benches", benches, "--out", "crossings.md"])
    return code, (cases / "crossings.md").read_text()


def rows(cases):
    return load_configuration(cases / "signoff" / "crossed.toml", cases)[1]


def lines_of(cases, corner, bench):
    return run_lines(cases / "results" / corner / bench, cases / "results" / corner / f"{bench}.out",
                     corner, bench, rows(cases))


# Known table
def test_known_results_give_known_table(cases):
    code, text = table(cases)
    assert text == (CASES / "expected.md").read_text()
    assert code == 1


def test_configuration_adds_up_includes(cases):
    corners, found = load_configuration(cases / "signoff" / "crossed.toml", cases)
    assert [corner["name"] for corner in corners] == ["tt", "ff_hot_lowv", "ss_lowrc_hot"]
    assert [row.name for row in found] == ["residue", "residue_mismatch", "wakeup", "wakeup_fast",
                                           "supply_current", "thd"]


def test_single_value_and_worst_of_samples(cases):
    residue, mismatch = lines_of(cases, "ss_lowrc_hot", "residue")
    assert (residue.row, residue.figure, residue.value, residue.unit) == ("residue", "residue_db", "-35.5", "dB")
    assert mismatch.value == "-29.875 (worst of 3)"
    assert mismatch.limit == "at most -20"
    assert mismatch.status == "met on the schematic"


def test_every_met_and_a_stretch_row_exit_zero(cases):
    code, text = table(cases, "ff_hot_lowv", "residue wakeup")
    assert code == 0
    assert "met on the schematic (stretch)" in text


def test_missed_row_of_every_corner_exits_one(cases, capsys):
    code, _ = table(cases, "ss_lowrc_hot", "wakeup")
    assert code == 1
    assert "ss_lowrc_hot wakeup: wakeup missed on the schematic, 1204.5 ns (at most 1000)" in capsys.readouterr().err


def test_stretch_miss_alone_exits_zero(cases):
    summary = cases / "results" / "ss_lowrc_hot" / "wakeup" / "spec" / "table.md"
    summary.write_text(summary.read_text().replace("| 1204.5 | 1204.5 | missed on the schematic |",
                                                 "| 1204.5 | 1204.5 | met on the schematic |"))
    code, text = table(cases, "ss_lowrc_hot", "wakeup")
    assert code == 0
    assert "missed on the schematic (stretch)" in text


def test_miss_of_a_row_set_at_other_corners_is_shown_and_does_not_fail(cases):
    [supply] = lines_of(cases, "ff_hot_lowv", "supply")
    assert supply.status == "missed on the schematic"
    assert supply.holds_at == "tt"
    assert not supply.binding
    assert table(cases, "ff_hot_lowv", "supply")[0] == 0


# Runs that gave no figure
def test_not_measured_is_failed_with_the_reason(cases, capsys):
    [thd] = lines_of(cases, "ff_hot_lowv", "thd")
    assert thd.failed
    assert thd.status.startswith("failed: not measured (1 of 1 runs gave no value")
    code, text = table(cases, "ff_hot_lowv", "thd")
    assert code == 1
    assert "failed: not measured" in text


def test_bench_that_signoff_does_not_know_is_failed(cases):
    code, text = table(cases, "ff_hot_lowv", "headroom")
    assert code == 1
    assert "| ff_hot_lowv | headroom |" in text
    assert "failed: no results; signoff sim said 'SIGNOFF ERROR: there is no bench headroom" in text


def test_bench_that_never_ran_is_failed(cases):
    shutil.rmtree(cases / "results" / "ss_lowrc_hot" / "thd")
    (cases / "results" / "ss_lowrc_hot" / "thd.out").unlink()
    lines, problems = collect(cases / "results", ["ss_lowrc_hot"], ["thd"], rows(cases))
    assert [line.status for line in lines] == [
        f"failed: {cases / 'results' / 'ss_lowrc_hot' / 'thd' / 'spec' / 'values.csv'}: file not found "
        f"(see {cases / 'results' / 'ss_lowrc_hot' / 'thd.out'})"]
    assert len(problems) == 1


def test_bench_that_no_row_judges_is_failed(cases):
    shutil.copytree(cases / "results" / "ss_lowrc_hot" / "thd", cases / "results" / "ss_lowrc_hot" / "split")
    with pytest.raises(ResultsError, match="no row of the configuration judges a figure of bench split"):
        lines_of(cases, "ss_lowrc_hot", "split")


# Garbled files
@pytest.mark.parametrize("name, old, new, message", [
    ("values.csv", "row,where,value,unit,netlist", "row,value,where,unit,netlist", "first line is not"),
    ("values.csv", "-35.5,dB", "-35.5x,dB", r"line 2: value '-35.5x' is not a number"),
    ("values.csv", "-35.5,dB", "nan,dB", "line 2: value 'nan' is not finite"),
    ("values.csv", "-35.5,dB,schematic", "-35.5,dB", "line 2: 4 cells, 5 expected"),
    ("values.csv", "residue,ss_lowrc_hot,", "residue,ff_hot_lowv,", "is at 'ff_hot_lowv', not at ss_lowrc_hot"),
    ("values.csv", "residue,ss_lowrc_hot,", "thd,ss_lowrc_hot,", "row thd is not judged on bench residue"),
    ("table.md", "| Row | Limit |", "| Name | Limit |", "no table headed"),
    ("table.md", "| Low-band residue at 2 MHz |", "| Residue |", "no line for row residue "),
    ("table.md", "-35.5 | met on the schematic", "-35.5 | passed", "row residue has status 'passed'"),
    ("table.md", "| -35.5 | dB |", "| -35.5 dB |", "line 3: 7 cells, 8 expected"),
])
def test_garbled_results_fail_clearly(cases, name, old, new, message):
    path = cases / "results" / "ss_lowrc_hot" / "residue" / "spec" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ResultsError, match=message):
        lines_of(cases, "ss_lowrc_hot", "residue")
    code, table_text = table(cases, "ss_lowrc_hot", "residue")
    assert code == 1
    assert "| ss_lowrc_hot | residue |" in table_text and "failed: " in table_text


def test_row_crossed_by_an_at_key_reads_every_value(cases):
    path = cases / "results" / "ss_lowrc_hot" / "supply" / "spec" / "values.csv"
    value_line = path.read_text().splitlines()[1]
    first = value_line.replace(",ss_lowrc_hot,", ",ss_lowrc_hot vdd=1.62,")
    second = value_line.replace(",ss_lowrc_hot,", ",ss_lowrc_hot vdd=1.98,")
    path.write_text(f"row,where,value,unit,netlist\n{first}\n{second}\n")
    [line] = lines_of(cases, "ss_lowrc_hot", "supply")
    assert line.value.endswith("(worst of 2)")


def test_crossed_value_of_another_corner_fails(cases):
    path = cases / "results" / "ss_lowrc_hot" / "supply" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",ss_lowrc_hot,", ",ff_hot_lowv vdd=1.62,"))
    with pytest.raises(ResultsError, match="is at 'ff_hot_lowv vdd=1.62', not at ss_lowrc_hot"):
        lines_of(cases, "ss_lowrc_hot", "supply")


def test_met_row_without_a_value_fails(cases):
    path = cases / "results" / "ss_lowrc_hot" / "supply" / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ResultsError, match="no value for row supply_current, which table.md marks 'met"):
        lines_of(cases, "ss_lowrc_hot", "supply")


def test_empty_values_file_fails(cases):
    (cases / "results" / "ss_lowrc_hot" / "supply" / "spec" / "values.csv").write_text("")
    with pytest.raises(ResultsError, match="first line is not"):
        lines_of(cases, "ss_lowrc_hot", "supply")


def test_unknown_corner_fails(cases, capsys):
    code = main(["--root", str(cases), "--config", "signoff/crossed.toml", "--results", "results",
                 "--corners", "nocorner", "--benches", "residue", "--out", "crossings.md"])
    assert code == 1
    assert "has no corner nocorner" in capsys.readouterr().err


def test_missing_configuration_fails(cases, capsys):
    code = main(["--root", str(cases), "--config", "signoff/absent.toml", "--results", "results",
                 "--corners", "ff_hot_lowv", "--benches", "residue", "--out", "crossings.md"])
    assert code == 1
    assert "configuration not found" in capsys.readouterr().err
