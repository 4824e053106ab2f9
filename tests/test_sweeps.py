"""Sweep tables and records from known inputs, with stand-ins for ngspice and the fitted model."""
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pielo import sweeps
from pielo.runfiles import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
ALIVE = "alive iref_ua 9.03 iref_nom_ua 9.03 vcm_mv 900 lo_cm_mv 901 hi_cm_mv 899 lo_2mhz_db -0.03\n"
CELLS_EXTRACTED = "* The cells of bench trim_table\n* pielo_lp_bq1, extracted by Magic\n.subckt pielo_lp_bq1 a\n" \
                  ".ends\n* pielo_gm\n.subckt pielo_gm a\n.ends\n* pielo_bias\n.subckt pielo_bias a\n.ends\n"
CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_trim"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[spec]]
name = "trim_model_error"
figure = "trim_table.model_error_pct"
unit = "%"
stretch = true
about = "worst model error"

[[spec]]
name = "thd_sweep"
figure = "thd_sweep.thd_dbc"
unit = "dBc"
stretch = true
about = "worst THD"

[[spec]]
name = "noise_spectrum"
figure = "noise_spectrum.vn_uvrms"
unit = "uVrms"
stretch = true
about = "noise"
"""


def where_in(folder):
    return SimpleNamespace(run_dir=Path(folder), temp=27.0, vdd=1.8, supplied={"pielo_lp_bq1"})


# Measurement
def test_error_is_signed_and_relative_to_transistors():
    assert sweeps.error_pct(26.0, 25.0) == pytest.approx(4.0)
    assert sweeps.error_pct(24.0, 25.0) == pytest.approx(-4.0)
    with pytest.raises(MeasurementError):
        sweeps.error_pct(24.0, 0.0)


@pytest.mark.parametrize("errors, expected", [
    ({0: -3.0, 1: 2.0}, (0, -3.0)),
    ({0: 2.0, 1: -3.0}, (1, -3.0)),
    ({0: 1.0, 1: 2.5}, (1, 2.5)),
    ({0: 2.5, 1: 1.0}, (0, 2.5)),
])
def test_worst_error_by_magnitude_in_both_orders(errors, expected):
    assert sweeps.worst_error(errors) == expected


@pytest.mark.parametrize("values, expected", [
    ({50: -60.0, 400: -30.0}, (400, -30.0)),
    ({50: -30.0, 400: -60.0}, (50, -30.0)),
])
def test_worst_distortion_is_the_highest_in_both_orders(values, expected):
    assert sweeps.worst_dbc(values) == expected


@pytest.mark.parametrize("values, expected", [
    ({1: 31.0, 2: 28.5}, (2, 28.5)),
    ({1: 28.5, 2: 31.0}, (1, 28.5)),
])
def test_lowest_sndr_in_both_orders(values, expected):
    assert sweeps.lowest(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        sweeps.worst_error({})
    with pytest.raises(MeasurementError):
        sweeps.worst_dbc({})
    with pytest.raises(MeasurementError):
        sweeps.lowest({})


def test_mismatch_summary_picks_the_highest_residue_and_the_lowest_sndr():
    run = SimpleNamespace(table={"residue_db": np.array([-50.0, -40.0, -45.0]),
                                 "sndr_db": np.array([30.0, 28.0, 29.0])})
    lines = sweeps.mismatch_lines(run)
    residue = [cell.strip() for cell in lines[2].split("|")[1:-1]]
    sndr = [cell.strip() for cell in lines[3].split("|")[1:-1]]
    assert residue[1:] == ["3", "-45.00", "5.00", "-50.00", "-40.00", "-40.00"]
    assert sndr[-1] == "28.00" and sndr[2] == "29.00"


def test_failed_point_is_listed_and_the_rest_run():
    def measure(point):
        if point == 3:
            raise MeasurementError("ngspice failed")
        return point * 2

    results, failures = sweeps.run_points(range(5), measure, lambda point: f"code {point:04b}")
    assert results == {0: 0, 1: 2, 2: 4, 4: 8}
    assert failures == ["code 0011: ngspice failed"]


def test_amplitude_sets_each_legs_peak_in_the_deck():
    text = (ROOT / "benches" / "thd.sp").read_text()
    deck = sweeps.amplitude_deck(text, 200)
    assert ".param amp=0.05\n" in deck
    assert ".param amp=0.1\n" in sweeps.amplitude_deck(text, 400)
    assert deck.replace(".param amp=0.05", "") == text.replace(".param amp=0.05", "")


def test_spectrum_sets_the_noise_sweep_in_the_deck():
    text = (ROOT / "benches" / "noise.sp").read_text()
    deck = sweeps.spectrum_deck(text)
    assert "noise v(lop,lon) vsp lin 991 1e+06 1e+08\n" in deck
    assert "lin 241 1e6 25e6" in text and "25e6" not in deck


@pytest.mark.parametrize("text", ["* noise\n.control\n.endc\n",
                                  "noise v(lop,lon) vsp lin 2 1e6 2e6\nnoise v(lop,lon) vsp lin 2 1e6 2e6\n"])
def test_noise_deck_without_one_noise_line_fails(text):
    with pytest.raises(MeasurementError):
        sweeps.spectrum_deck(text)


@pytest.mark.parametrize("text", ["* thd\n.param ftone=5e6\n", "* thd\n.param amp=1\n.param amp=2\n"])
def test_deck_without_one_amplitude_line_fails(text):
    with pytest.raises(MeasurementError):
        sweeps.amplitude_deck(text, 200)


class Bank:
    def __init__(self, ratio=0.01):
        self.ratio = ratio
        self.asked = []

    def hd3(self, amplitude, frequency):
        self.asked.append((amplitude, frequency))
        return self.ratio * (amplitude / 0.1) ** 2

    def output_noise(self, frequency, node):
        assert node == "lo"
        return np.full(len(frequency), (20e-9) ** 2)


def test_model_hd3_takes_the_differential_peak():
    bank = Bank()
    assert sweeps.model_hd3_dbc(bank, 200) == pytest.approx(-40.0)
    assert sweeps.model_hd3_dbc(bank, 400) == pytest.approx(-40.0 + 20 * math.log10(4))
    assert bank.asked[0] == (pytest.approx(0.1), 5e6)


def test_model_hd3_of_zero_fails():
    with pytest.raises(MeasurementError):
        sweeps.model_hd3_dbc(Bank(ratio=0.0), 200)


def test_spectrum_points_and_span():
    frequency = np.array([1e6, 2e6, 4e6])
    density = np.array([1.0, 3.0, 7.0])
    assert sweeps.spectrum_at(frequency, density, [1e6, 3e6, 4e6]) == pytest.approx([1.0, 5.0, 7.0])
    with pytest.raises(MeasurementError):
        sweeps.spectrum_at(frequency, density, [5e6])
    sweeps.check_span(np.linspace(1e6, 100e6, 11))
    with pytest.raises(MeasurementError):
        sweeps.check_span(np.linspace(1e6, 25e6, 11))


# Run folder files
def test_table_round_trip(tmp_path):
    sweep = sweeps.SWEEPS["trim"]
    sweeps.write_table(tmp_path / sweep.table, sweep.columns, [(0, 22.1, 22.0, -0.45), (1, 22.8, 22.9, 0.44)])
    table = sweeps.read_sweep_table(tmp_path / sweep.table, sweep)
    assert list(table["code"]) == [0, 1]
    assert list(table["error_pct"]) == pytest.approx([-0.45, 0.44])


@pytest.mark.parametrize("text", [
    "code transistors_mhz model_mhz error_pct\n0 22.1 22.0 oops\n",
    "code transistors_mhz model_mhz\n0 22.1 22.0\n",
    "code transistors_mhz model_mhz error_pct\n1 22.1 22.0 0.4\n0 22.8 22.9 0.4\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "trim_table.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        sweeps.read_sweep_table(path, sweeps.SWEEPS["trim"])


def test_missing_table_and_failures_file_fail(tmp_path):
    with pytest.raises(MeasurementError):
        sweeps.read_sweep_table(tmp_path / "trim_table.txt", sweeps.SWEEPS["trim"])
    with pytest.raises(MeasurementError):
        sweeps.read_failures(tmp_path)


def test_netlist_from_cell_notes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS_EXTRACTED)
    assert sweeps.netlist_of(path) == "first biquad extracted, the other blocks schematic"
    path.write_text(CELLS_EXTRACTED.replace(", extracted by Magic", ""))
    assert sweeps.netlist_of(path) == "schematic"
    path.write_text("* The cells of bench trim_table\n.subckt pielo_gm a\n.ends\n")
    with pytest.raises(MeasurementError):
        sweeps.netlist_of(path)
    with pytest.raises(MeasurementError):
        sweeps.netlist_of(tmp_path / "absent.spice")


# Sweep commands with stand-ins
@pytest.fixture
def trim_stand_ins(monkeypatch):
    from pielo import command, model, model_bench

    transistors = {code: 20e6 + code * 0.5e6 for code in range(16)}
    fitted = {**transistors, 5: transistors[5] * 1.03, 9: transistors[9] * 0.96}

    class Fitter:
        def __init__(self, where):
            pass

        def bank(self, code):
            return code

    monkeypatch.setattr(model_bench, "Fitter", Fitter)
    monkeypatch.setattr(model, "corner_frequency", lambda code, frequency: fitted[code])
    monkeypatch.setattr(command, "corner_frequency", lambda folder, where, code, temp, vdd: transistors[code])
    return transistors


def test_trim_table_and_its_figure(tmp_path, trim_stand_ins, capsys):
    assert sweeps.sweep_trim(where_in(tmp_path)) == 0
    table = sweeps.read_sweep_table(tmp_path / "trim_table.txt", sweeps.SWEEPS["trim"])
    assert list(table["code"]) == list(range(16))
    assert table["transistors_mhz"][9] == pytest.approx(24.5)
    assert table["error_pct"][5] == pytest.approx(3.0)
    assert table["error_pct"][9] == pytest.approx(-4.0)
    assert capsys.readouterr().out == "model_error_pct = 4\n"
    assert sweeps.read_failures(tmp_path) == []


def test_trim_with_a_failed_code_prints_no_figure(tmp_path, trim_stand_ins, monkeypatch, capsys):
    from pielo import command

    def broken(folder, where, code, temp, vdd):
        if code == 3:
            raise MeasurementError("ngspice failed (exit 1)")
        return trim_stand_ins[code]

    monkeypatch.setattr(command, "corner_frequency", broken)
    assert sweeps.sweep_trim(where_in(tmp_path)) == 1
    assert capsys.readouterr().out == ""
    assert sweeps.read_failures(tmp_path) == ["code 0011: ngspice failed (exit 1)"]
    assert 3 not in sweeps.read_sweep_table(tmp_path / "trim_table.txt", sweeps.SWEEPS["trim"])["code"]


def fake_run(name, write):
    def run_deck(deck, folder, where, code, temp, vdd, text=None):
        assert deck.name == name and code == 0b1000
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(ALIVE)
        write(folder, text)
        return folder
    return run_deck


def test_thd_sweep_reads_each_amplitude(tmp_path, monkeypatch, capsys):
    from pielo import command

    def write(folder, text):
        amp = float(text.split(".param amp=")[1].split()[0])
        time = np.arange(0, 3.2e-6 + 1e-12, 0.5e-9)
        omega = 2 * math.pi * 5e6
        # third harmonic growing with the square of the amplitude, -40 dBc at 200 mVpp
        third = 0.01 * (amp / 0.05) ** 2
        lo = 2 * amp * (np.sin(omega * time) + third * np.sin(3 * omega * time))
        rows = "\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, lo))
        (folder / "thd.txt").write_text(f"time lo\n{rows}\n")

    monkeypatch.setattr(command, "run_deck", fake_run("thd.sp", write))
    monkeypatch.setattr(sweeps, "fitted_bank", lambda where, code: Bank())
    assert sweeps.sweep_thd(where_in(tmp_path)) == 0
    table = sweeps.read_sweep_table(tmp_path / "thd_amplitude.txt", sweeps.SWEEPS["thd"])
    assert list(table["amplitude_mvpp"]) == [50, 100, 200, 300, 400]
    assert table["thd_dbc"][2] == pytest.approx(-40.0, abs=0.05)
    assert table["thd_dbc"][4] == pytest.approx(-40.0 + 20 * math.log10(4), abs=0.05)
    assert table["model_hd3_dbc"][0] == pytest.approx(-40.0 - 20 * math.log10(16))
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("thd_dbc = -27.9")
    assert out[1] == f"model_hd3_dbc = {-40.0 + 20 * math.log10(4):.6g}"


def test_noise_spectrum_and_integrals(tmp_path, monkeypatch, capsys):
    from pielo import command

    def write(folder, text):
        frequency = np.linspace(1e6, 100e6, 991)
        rows = "\n".join(f"{f:.6e} 1.0e-08" for f in frequency)
        (folder / "noise.txt").write_text(f"frequency onoise_spectrum\n{rows}\n")

    monkeypatch.setattr(command, "run_deck", fake_run("noise.sp", write))
    monkeypatch.setattr(sweeps, "fitted_bank", lambda where, code: Bank())
    assert sweeps.sweep_noise(where_in(tmp_path)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vn_uvrms"]) == pytest.approx(1e-8 * math.sqrt(24e6) * 1e6, rel=1e-5)
    assert float(figures["model_vn_uvrms"]) == pytest.approx(2e-8 * math.sqrt(24e6) * 1e6, rel=1e-5)
    table = sweeps.read_sweep_table(tmp_path / "noise_spectrum.txt", sweeps.SWEEPS["noise"])
    assert table["model_vrthz"][-1] == pytest.approx(20e-9)


def test_noise_spectrum_short_of_100_mhz_fails(tmp_path, monkeypatch):
    from pielo import command

    def write(folder, text):
        rows = "\n".join(f"{f:.6e} 1.0e-08" for f in np.linspace(1e6, 25e6, 241))
        (folder / "noise.txt").write_text(f"frequency onoise_spectrum\n{rows}\n")

    monkeypatch.setattr(command, "run_deck", fake_run("noise.sp", write))
    monkeypatch.setattr(sweeps, "fitted_bank", lambda where, code: Bank())
    with pytest.raises(MeasurementError, match="does not cover"):
        sweeps.sweep_noise(where_in(tmp_path))


# Record
@pytest.fixture
def results(tmp_path):
    (tmp_path / "sweeps.toml").write_text(CONFIG)
    spec = tmp_path / "out" / "spec"
    for corner in ("tt", "ss_trim"):
        folder = spec / "trim_table" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS_EXTRACTED)
        (folder / "failures.txt").write_text("")
        sweeps.write_table(folder / "trim_table.txt", sweeps.SWEEPS["trim"].columns,
                           [(8, 25.07, 24.86, -0.83), (9, 25.9, 25.8, -0.39)])
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "trim_model_error,tt,0.83,%,schematic\n"
                                     "trim_model_error,ss_trim,1.25,%,schematic\n")
    (tmp_path / "out.log").write_text("trim_table tt: model_error_pct=0.83\n")
    return tmp_path


def write_record(folder, name="trim", corners=("tt", "ss_trim"), plot=None):
    failures = sweeps.record(name, "sweeps.toml", "out", "out.log", list(corners), "doc/record.md", plot,
                             root=folder)
    return failures, (folder / "doc" / "record.md").read_text()


def test_record_of_a_clean_run(results, monkeypatch):
    monkeypatch.chdir(results)
    failures, text = write_record(results)
    assert failures == []
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `make trim-table`")
    assert "signoff sim -j 1 --out out sweeps.toml trim_table --corner tt,ss_trim" in text
    assert "| ss_trim | ss | 1.8 | 27 | high | first biquad extracted, the other blocks schematic |" in lines
    assert "| 1000 | 25.070 | 24.860 | -0.83 |" in lines
    assert "| trim_model_error | trim_table.model_error_pct | ss_trim | 1.25 | % | worst model error |" in lines
    assert lines[-1] == "None."


def test_record_lists_failed_runs(results, monkeypatch):
    monkeypatch.chdir(results)
    folder = results / "out" / "spec" / "trim_table" / "ss_trim"
    (folder / "failures.txt").write_text("code 0011: ngspice failed (exit 1); see run.log\n")
    (results / "out" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                         "trim_model_error,tt,0.83,%,schematic\n")
    (results / "out.log").write_text("row trim_model_error, not measured: 1 of 2 runs gave no value\n")
    failures, text = write_record(results)
    assert failures == ["ss_trim: code 0011: ngspice failed (exit 1); see run.log",
                        "ss_trim: no figure trim_table.model_error_pct recorded "
                        "(row trim_model_error, not measured: 1 of 2 runs gave no value)"]
    assert "- ss_trim: code 0011: ngspice failed (exit 1); see run.log" in text.splitlines()


@pytest.mark.parametrize("damage", ["table", "failures", "values", "cells"])
def test_record_of_missing_or_garbled_files_fails(results, monkeypatch, damage):
    monkeypatch.chdir(results)
    folder = results / "out" / "spec" / "trim_table" / "tt"
    if damage == "table":
        (folder / "trim_table.txt").write_text("code transistors_mhz model_mhz error_pct\n8 25.07 nan -0.83\n")
    elif damage == "failures":
        (folder / "failures.txt").unlink()
    elif damage == "values":
        (results / "out" / "spec" / "values.csv").write_text("row,value\n")
    else:
        (folder / "cells.spice").unlink()
    failures, text = write_record(results)
    assert failures
    assert "## Failed runs" in text and "None." not in text.split("## Failed runs")[1]


def test_record_of_an_unknown_corner_fails(results, monkeypatch):
    monkeypatch.chdir(results)
    failures, _ = write_record(results, corners=("tt", "ff_trim"))
    assert "sweeps.toml has no corner ff_trim" in failures


def test_thd_record_draws_its_plot(results, monkeypatch):
    monkeypatch.chdir(results)
    folder = results / "out" / "spec" / "thd_sweep" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS_EXTRACTED)
    (folder / "failures.txt").write_text("")
    sweeps.write_table(folder / "thd_amplitude.txt", sweeps.SWEEPS["thd"].columns,
                       [(50, -55.0, -60.1), (200, -43.0, -43.7), (400, -35.0, -31.6)])
    (results / "out" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nthd_sweep,tt,-35,dBc,schematic\n")
    failures, text = write_record(results, "thd", ("tt",), "doc/thd.png")
    assert failures == []
    assert "| 200 | -43.00 | -43.70 |" in text.splitlines()
    assert "HD3 alone" in text
    assert (results / "doc" / "thd.png").read_bytes()[:4] == b"\x89PNG"


def test_noise_record_samples_the_spectrum(results, monkeypatch):
    monkeypatch.chdir(results)
    folder = results / "out" / "spec" / "noise_spectrum" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS_EXTRACTED)
    (folder / "failures.txt").write_text("")
    frequency = np.linspace(1e6, 100e6, 991)
    sweeps.write_table(folder / "noise_spectrum.txt", sweeps.SWEEPS["noise"].columns,
                       np.column_stack([frequency, np.full(991, 50e-9), np.full(991, 100e-9)]))
    (results / "out" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                         "noise_spectrum,tt,244.9,uVrms,schematic\n")
    failures, text = write_record(results, "noise", ("tt",))
    assert failures == []
    assert "| 25 | 50.0 | 100.0 | +6.02 |" in text.splitlines()
    assert "| 100 | 50.0 | 100.0 | +6.02 |" in text.splitlines()
