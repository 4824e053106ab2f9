from pathlib import Path

import numpy as np
import pytest

from pielo import trim_span
from pielo.runfiles import MeasurementError
from pielo.trim_span import read_span, span, write_span

CASES = Path(__file__).resolve().parent / "cases" / "trim_span"


def geometric(below, above):
    """fc in MHz rising by a fixed ratio below code 1000 and by another above it."""
    fc = [25.0]
    for _ in range(8):
        fc.insert(0, fc[0] / below)
    for _ in range(7):
        fc.append(fc[-1] * above)
    return np.array(fc)


# known tables
def test_geometric_steps_give_their_ratios():
    low, high, step, at = span(geometric(1.033, 1.052))
    assert low == pytest.approx(1.033 ** -8, rel=1e-9)
    assert high == pytest.approx(1.052 ** 7, rel=1e-9)
    assert step == pytest.approx(5.2, rel=1e-6)
    assert 8 <= at <= 14


def test_ratios_are_taken_against_code_1000():
    fc = geometric(1.04, 1.04) * 3.0
    low, high, _, _ = span(fc)
    assert low == pytest.approx(fc[0] / fc[8])
    assert high == pytest.approx(fc[15] / fc[8])
    assert low < 1 < high


@pytest.mark.parametrize("code", [0, 7, 14])
def test_largest_step_wherever_it_lies(code):
    fc = geometric(1.03, 1.03)
    fc[code + 1:] *= 1.025
    _, _, step, at = span(fc)
    assert at == code
    assert step == pytest.approx(100 * (1.03 * 1.025 - 1), rel=1e-6)


def test_series_ladder_run_misses_the_span():
    low, high, step, at = span(read_span(CASES / "series_tt.txt"))
    assert low == pytest.approx(0.77780, abs=1e-5)
    assert high == pytest.approx(1.34526, abs=1e-5)
    assert step == pytest.approx(5.1819, abs=1e-4)
    assert at == 0b1110


def test_branched_ladder_run_meets_the_span():
    low, high, step, at = span(read_span(CASES / "branched_tt.txt"))
    assert low == pytest.approx(0.74992, abs=1e-5)
    assert high == pytest.approx(1.42934, abs=1e-5)
    assert step == pytest.approx(5.2815, abs=1e-4)
    assert at == 0b1011


# tables the trim search cannot use
def test_falling_code_fails():
    with pytest.raises(MeasurementError, match="falls from code 0111"):
        span(read_span(CASES / "falling_tt.txt"))


def test_flat_step_fails():
    fc = geometric(1.04, 1.05)
    fc[3] = fc[2]
    with pytest.raises(MeasurementError, match="falls from code 0010"):
        span(fc)


@pytest.mark.parametrize("fc", [np.ones(15), np.ones(17)])
def test_wrong_number_of_codes_fails(fc):
    with pytest.raises(MeasurementError, match="trim codes in the table"):
        span(np.cumsum(fc))


@pytest.mark.parametrize("bad", [0.0, -1.0, np.nan])
def test_non_positive_fc_fails(bad):
    fc = geometric(1.04, 1.05)
    fc[0] = bad
    with pytest.raises(MeasurementError, match="not a positive number"):
        span(fc)


# the bench's table file
def test_table_round_trip(tmp_path):
    fc = geometric(1.035, 1.051)
    write_span(tmp_path / "trim_span.txt", fc)
    assert read_span(tmp_path / "trim_span.txt") == pytest.approx(fc, rel=1e-7)


def test_missing_code_fails():
    with pytest.raises(MeasurementError, match="not 0 to 15 in order"):
        read_span(CASES / "short_tt.txt")


def test_codes_out_of_order_fail(tmp_path):
    rows = (CASES / "branched_tt.txt").read_text().splitlines()
    rows[3], rows[4] = rows[4], rows[3]
    (tmp_path / "swapped.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError, match="not 0 to 15 in order"):
        read_span(tmp_path / "swapped.txt")


def test_garbled_table_fails():
    with pytest.raises(MeasurementError, match="line 7"):
        read_span(CASES / "garbled_tt.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_span(tmp_path / "trim_span.txt")


# the command outside signoff
def test_outside_signoff_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_span.main() == 1
    assert "ratio" not in capsys.readouterr().out


def test_failed_code_prints_no_figure(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pielo_gm a b\n.ends\n")
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    fc = dict(enumerate(geometric(1.035, 1.051) * 1e6))

    def measure(folder, where, code, temp, vdd):
        if code == 0b1101:
            raise MeasurementError(f"{folder}: ngspice failed (exit 1); see run.log")
        return fc[code]

    monkeypatch.setattr(trim_span, "corner_frequency", measure)
    assert trim_span.main() == 1
    captured = capsys.readouterr()
    assert "code_1101" in captured.err
    assert "=" not in captured.out


def test_bench_prints_its_three_figures(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pielo_gm a b\n.ends\n")
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.62"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    fc = read_span(CASES / "branched_tt.txt") * 1e6
    conditions = set()

    def measure(folder, where, code, temp, vdd):
        conditions.add((temp, vdd))
        return fc[code]

    monkeypatch.setattr(trim_span, "corner_frequency", measure)
    assert trim_span.main() == 0
    out = capsys.readouterr().out.split("\n")
    assert "low_ratio = 0.74992" in out
    assert "high_ratio = 1.42934" in out
    assert "step_pct = 5.28146" in out

    # every code runs at the trim conditions, whatever the corner's temperature and supply
    assert conditions == {(27.0, 1.8)}
    assert read_span(tmp_path / "trim_span.txt") == pytest.approx(fc / 1e6, rel=1e-7)
