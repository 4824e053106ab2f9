"""Run-folder reader and alive-line checks."""
from pathlib import Path

import numpy as np
import pytest

from pielo.runfiles import (IREF_RANGE, PROBE_RATIO, MeasurementError, check_alive, constant_gm_ua, read_alive,
                             read_table, reference_nominal_ua, require_alive, time_columns)

CASES = Path(__file__).resolve().parent / "cases" / "alive"

GOOD_TABLE = """ time            vin             lo             
 0.00000000e+00  0.00000000e+00  1.11022302e-16 
 1.00000000e-09  6.28000000e-03  2.82658563e-09 
 2.00000000e-09  1.25000000e-02  8.47890880e-09 
"""

ALIVE = "alive iref_ua 10.61 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 851.7 hi_cm_mv 853.0"


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    table = read_table(write(tmp_path, GOOD_TABLE), ("lo", "time"))
    assert set(table) == {"lo", "time"}
    assert table["time"][1] == pytest.approx(1e-9)
    assert table["lo"][2] == pytest.approx(8.4789088e-09)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time vin lo\n", "no rows"),
    (" time vin\n 0 1\n", "missing column lo"),
    (" time vin lo\n 0 1 2\n 1e-9 1\n", "2 cells under 3"),
    (" time vin lo\n 0 1 2\n 1e-9 1 2 3\n", "4 cells under 3"),
    (" time vin lo\n 0 1 2\n 1e-9 x 2\n", "non-numeric"),
    (" time vin lo\n 0 1 2\n 1e-9 1,5 2\n", "non-numeric"),
    (" time vin lo\n 0 1 nan\n", "NaN"),
    (" time vin lo\n 0 1 -inf\n", "NaN or infinite"),
    (" 0 1 2\n 1 1 2\n", "missing column"),
    (" time vin lo lo\n 0 1 2 3\n", "repeated column"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(write(tmp_path, text), ("time", "vin", "lo"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_table(tmp_path / "split.txt", ("time",))


def test_time_going_backwards_fails(tmp_path):
    path = write(tmp_path, " time lo\n 0 1\n 2e-9 2\n 1e-9 3\n")
    with pytest.raises(MeasurementError, match="backwards"):
        time_columns(path, read_table(path, ("time", "lo")))


def test_repeated_time_point_keeps_last_row(tmp_path):
    path = write(tmp_path, " time lo\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    table = time_columns(path, read_table(path, ("time", "lo")))
    assert np.array_equal(table["time"], [0, 1e-9, 2e-9])
    assert np.array_equal(table["lo"], [1, 3, 4])


def test_alive_line_parsed_among_log_lines(tmp_path):
    log = write(tmp_path, f"Circuit: pielo split\nNo. of Data Rows : 59\n{ALIVE} lo_2mhz_db -0.05\nNote: done\n",
                "run.log")
    (record,) = read_alive(log)
    assert record["iref_ua"] == pytest.approx(10.61)
    assert record["lo_2mhz_db"] == pytest.approx(-0.05)
    check_alive(record, need_ac=True)


@pytest.mark.parametrize("line, message", [
    ("alive iref_ua 0 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 851.7 hi_cm_mv 853.0", "dead bank: iref"),
    ("alive iref_ua 14.2 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 851.7 hi_cm_mv 853.0", "dead bank: iref"),
    ("alive iref_ua 10.6 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 1790 hi_cm_mv 853.0", "dead bank: lo_cm_mv"),
    ("alive iref_ua 10.6 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 851.7 hi_cm_mv 790.0", "dead bank: hi_cm_mv"),
    (ALIVE + " lo_2mhz_db -6.2", "dead bank: low band gain"),
    ("alive iref_ua 10.6 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 851.7", "lacks hi_cm_mv"),
    ("alive iref_ua 10.6 iref_nom_ua 0 vcm_mv 852.1 lo_cm_mv 851.7 hi_cm_mv 853.0", "not positive"),
])
def test_dead_or_incomplete_alive_line_fails(tmp_path, line, message):
    write(tmp_path, line + "\n", "run.log")
    with pytest.raises(MeasurementError, match=message):
        require_alive(tmp_path)


def test_alive_checks_tolerance_edges():
    check_alive({"iref_ua": 7.0, "iref_nom_ua": 10.0, "vcm_mv": 850, "lo_cm_mv": 900, "hi_cm_mv": 800})
    with pytest.raises(MeasurementError):
        check_alive({"iref_ua": 6.9, "iref_nom_ua": 10.0, "vcm_mv": 850, "lo_cm_mv": 850, "hi_cm_mv": 850})
    with pytest.raises(MeasurementError):
        check_alive({"iref_ua": 10.0, "iref_nom_ua": 10.0, "vcm_mv": 850, "lo_cm_mv": 900.5, "hi_cm_mv": 850})


def test_ac_deck_needs_its_gain(tmp_path):
    write(tmp_path, ALIVE + "\n", "run.log")
    require_alive(tmp_path)
    with pytest.raises(MeasurementError, match="lacks lo_2mhz_db"):
        require_alive(tmp_path, need_ac=True)


@pytest.mark.parametrize("text, message", [
    ("Circuit: pielo\nNote: done\n", "no alive line"),
    ("alive iref_ua 10.6 iref_nom_ua\n", "must pair"),
    ("alive iref_ua ten iref_nom_ua 10.6\n", "non-numeric"),
    ("alive iref_ua nan iref_nom_ua 10.6\n", "NaN"),
    ("alive iref_ua 1 iref_ua 2\n", "twice"),
    ("alive\n", "must pair"),
])
def test_missing_or_unparsable_alive_line_fails(tmp_path, text, message):
    write(tmp_path, text, "run.log")
    with pytest.raises(MeasurementError, match=message):
        require_alive(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="run.log: file not found"):
        require_alive(tmp_path)


def test_every_alive_line_is_checked(tmp_path):
    write(tmp_path, ALIVE + "\n" + ALIVE.replace("iref_ua 10.61", "iref_ua 0.01") + "\n", "run.log")
    with pytest.raises(MeasurementError, match="dead bank"):
        require_alive(tmp_path)


def test_constant_gm_law():
    assert constant_gm_ua(17562.0, 27.0) == pytest.approx(9.03, rel=1e-9)
    assert constant_gm_ua(17562.0 / 1.15, 27.0) == pytest.approx(9.03 * 1.15 ** 2, rel=1e-9)
    assert constant_gm_ua(17562.0, 85.0) == pytest.approx(9.03 * (358.15 / 300.15) ** 0.9, rel=1e-9)
    assert constant_gm_ua(17562.0, -40.0) < 9.03 < constant_gm_ua(17562.0, 85.0)


def test_reference_nominal_is_the_probe_scaled():
    assert reference_nominal_ua(12.9801, 17562.4, 27.0) == pytest.approx(PROBE_RATIO * 12.9801, rel=1e-12)
    assert reference_nominal_ua(12.9801, 17562.4, 27.0) == pytest.approx(8.909, rel=1e-3)


@pytest.mark.parametrize("probe_ua, message", [
    (0.0, "not positive"),
    (-4.3, "not positive"),
    (1e-6, "probe is not working"),
    (3.2, "probe is not working"),
    (5.9, "probe is not working"),
])
def test_probe_out_of_the_law_fails(probe_ua, message):
    with pytest.raises(MeasurementError, match=message):
        reference_nominal_ua(probe_ua, 17562.4, 27.0)


def test_alive_line_with_the_probe(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("alive iref_ua 12.3 probe_ua 18.2 rpoly_ohm 15500 vcm_mv 908 lo_cm_mv 929 hi_cm_mv 930 temp_c 85\n")
    [record] = read_alive(log)
    assert record["iref_nom_ua"] == pytest.approx(reference_nominal_ua(18.2, 15500, 85), rel=1e-12)
    check_alive(record)
    log.write_text("alive iref_ua 0.01 probe_ua 18.2 rpoly_ohm 15500 vcm_mv 908 lo_cm_mv 929 hi_cm_mv 930 temp_c 85\n")
    with pytest.raises(MeasurementError, match="dead bank: iref"):
        check_alive(read_alive(log)[0])


def test_alive_line_without_the_probe_fails(tmp_path):
    write(tmp_path, "alive iref_ua 12.3 rpoly_ohm 15500 vcm_mv 908 lo_cm_mv 929 hi_cm_mv 930 temp_c 85\n", "run.log")
    with pytest.raises(MeasurementError, match="lacks probe_ua"):
        require_alive(tmp_path)


@pytest.mark.parametrize("line, message", [
    ("alive iref_ua 9 probe_ua 4.3 vcm_mv 870 lo_cm_mv 870 hi_cm_mv 870 temp_c 27", "lacks rpoly_ohm"),
    ("alive iref_ua 9 probe_ua 4.3 rpoly_ohm 17562 vcm_mv 870 lo_cm_mv 870 hi_cm_mv 870", "lacks temp_c"),
])
def test_probe_without_the_law_fails(tmp_path, line, message):
    write(tmp_path, line + "\n", "run.log")
    with pytest.raises(MeasurementError, match=message):
        require_alive(tmp_path)


def test_alive_line_with_a_bad_resistor_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("alive iref_ua 9 probe_ua 4.3 rpoly_ohm -1 vcm_mv 870 lo_cm_mv 870 hi_cm_mv 870 temp_c 27\n")
    with pytest.raises(MeasurementError, match="rpoly_ohm"):
        read_alive(log)


def test_dead_bank_with_a_dead_probe_fails(tmp_path):
    write(tmp_path, "alive iref_ua 1e-9 probe_ua 5e-10 rpoly_ohm 17562 vcm_mv 870 lo_cm_mv 870 hi_cm_mv 870 temp_c 27\n",
          "run.log")
    with pytest.raises(MeasurementError, match="probe is not working"):
        require_alive(tmp_path)


def test_live_bank_at_a_crossing_passes():
    # the widest sample of the crossings run; the constant-gm law alone reads it 28% high
    [record] = read_alive(CASES / "live_ff_highrc_cold_sample_3.txt")
    law = constant_gm_ua(record["rpoly_ohm"], record["temp_c"])
    assert record["iref_ua"] / law == pytest.approx(1.279, abs=1e-3)
    check_alive(record, need_ac=True)
    assert record["iref_ua"] / record["iref_nom_ua"] == pytest.approx(1.150, abs=1e-3)


def test_powered_down_bank_at_a_crossing_fails():
    [record] = read_alive(CASES / "dead_ff_highrc_cold_pd_high.txt")
    with pytest.raises(MeasurementError, match="dead bank: iref"):
        check_alive(record, need_ac=True)
