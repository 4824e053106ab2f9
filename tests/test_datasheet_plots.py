"""Datasheet plots from small run folders written here."""
import math

import matplotlib.image
import numpy as np
import pytest

from pielo import datasheet_plots
from pielo.runfiles import MeasurementError

ALIVE = "alive iref_ua 9.03 iref_nom_ua 9.03 vcm_mv 913.0 lo_cm_mv 912.0 hi_cm_mv 914.0"
CELLS = "* The cells of bench wakeup\n* pielo_lp_bq1, extracted by Magic\n.subckt pielo_lp_bq1 vdd vss\n.ends\n"
RELEASE = 100e-9
TAU = 50e-9
FINAL_CM = 0.9


def wakeup_run(tmp_path):
    """Outputs that rise to a 0.9 V common mode with a 50 ns time constant after pd falls at 100 ns."""
    folder = tmp_path / "tt"
    folder.mkdir(parents=True)
    time = np.arange(0, 1.2e-6 + 0.25e-9, 0.5e-9)
    pd = 1.8 * np.clip((RELEASE + 0.5e-9 - time) / 1e-9, 0, 1)
    common = np.where(time > RELEASE, FINAL_CM * (1 - np.exp(-(time - RELEASE) / TAU)), 0.0)
    rows = np.column_stack([time, pd, common, common, common, common])
    np.savetxt(folder / "wakeup.txt", rows, header="time pd lop lon hip hin", comments="", fmt="%.10e")
    (folder / "run.log").write_text(ALIVE + "\n")
    (folder / "post.log").write_text("t_wake_ns = 230.3\n")
    (folder / "cells.spice").write_text(CELLS)
    return folder


def model_run(tmp_path):
    folder = tmp_path / "tt"
    (folder / "bank_1000").mkdir(parents=True)
    frequency = np.logspace(6, 8, 21)
    lo = 1 / np.sqrt(1 + (frequency / 25e6) ** 8)
    hi = np.sqrt(1 - lo ** 2) + 1e-3
    rows = np.column_stack([frequency, np.full_like(frequency, 2.0), 2 * lo, 2 * hi])
    np.savetxt(folder / "bank_1000" / "lp_ac.txt", rows, header="frequency vin_mag lo_mag hi_mag", comments="",
               fmt="%.10e")
    (folder / "bank_1000" / "run.log").write_text(ALIVE + " lo_2mhz_db 0.0\n")
    rows = np.column_stack([frequency, lo, hi, np.ones_like(frequency)])
    np.savetxt(folder / "model_ac.txt", rows, header="frequency lo_mag hi_mag ap_mag", comments="", fmt="%.6e")
    (folder / "cells.spice").write_text(CELLS)
    (folder / "command.log").write_text("fc_error_pct = 0\n")
    return folder


def test_wakeup_plot(tmp_path):
    png = tmp_path / "wakeup_tt.png"
    t_wake_ns = datasheet_plots.plot_wakeup(datasheet_plots.load_wakeup(wakeup_run(tmp_path)), png)
    assert t_wake_ns == pytest.approx(TAU * math.log(100) * 1e9, abs=0.5)
    assert matplotlib.image.imread(png).shape[:2] == (500, 800)


def test_bands_gain_is_relative_to_the_input(tmp_path):
    bands = datasheet_plots.load_bands(model_run(tmp_path))
    assert bands.lo_db[0] == pytest.approx(0.0, abs=1e-6)
    assert bands.lo_db == pytest.approx(bands.model_lo_db, abs=1e-4)
    assert bands.netlist == "first biquad extracted, the rest schematic"


def test_drawn_blocks_extracted(tmp_path):
    run = datasheet_plots.Run(model_run(tmp_path))
    cells = run.folder / "cells.spice"
    cells.write_text(CELLS + "* pielo_lp_bq2, extracted by Magic\n.subckt pielo_lp_bq2 vdd vss\n.ends\n")
    assert run.netlist() == "first biquad and second biquad extracted, the rest schematic"
    cells.write_text(cells.read_text() + "* pielo_ap, extracted by Magic\n.subckt pielo_ap vdd vss\n.ends\n")
    assert run.netlist() == "three blocks extracted, the rest schematic"


def test_missing_file_fails(tmp_path):
    folder = model_run(tmp_path)
    (folder / "model_ac.txt").unlink()
    with pytest.raises(MeasurementError, match="model_ac.txt: file not found"):
        datasheet_plots.load_bands(folder)


def test_garbled_table_fails(tmp_path):
    folder = model_run(tmp_path)
    path = folder / "bank_1000" / "lp_ac.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+06", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 6: non-numeric"):
        datasheet_plots.load_bands(folder)


def test_unfinished_run_fails(tmp_path):
    folder = model_run(tmp_path)
    (folder / "command.log").write_text("code 1000: 25.073 MHz at 27 C, 1.8 V\n")
    with pytest.raises(MeasurementError, match="did not finish"):
        datasheet_plots.load_bands(folder)


def test_dead_bank_fails(tmp_path):
    folder = wakeup_run(tmp_path)
    (folder / "run.log").write_text(ALIVE.replace("iref_ua 9.03", "iref_ua 0.1") + "\n")
    with pytest.raises(MeasurementError, match="dead bank"):
        datasheet_plots.load_wakeup(folder)


def test_command_writes_nothing_on_a_missing_run(tmp_path, capsys):
    model = model_run(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    status = datasheet_plots.main(["--model", str(model), "--noise", str(tmp_path / "absent" / "tt"),
                                   "--wakeup", str(wakeup_run(tmp_path / "wakeup")), "--out", str(out)])
    assert status == 1
    assert "absent/tt/command.log: file not found" in capsys.readouterr().err
    assert not list(out.iterdir())
