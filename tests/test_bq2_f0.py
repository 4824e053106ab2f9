import math

import numpy as np
import pytest

from pielo import block_f0
from pielo.runfiles import MeasurementError

FREQUENCY = np.logspace(6, 8, 401)
ALIVE = "alive iref_ua 10.61 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 851.7 hi_cm_mv 853.0"


def second_biquad(f0, q=1.307, lag_pole=None):
    s = 2j * math.pi * FREQUENCY
    w0 = 2 * math.pi * f0
    response = w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    if lag_pole:
        response /= 1 + s / (2 * math.pi * lag_pole)
    return response


def write_run(folder, response, gain_db=-0.02, sweep=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"{ALIVE} lo_2mhz_db {gain_db}\n")
    if sweep:
        with open(folder / "bq2_ac.txt", "w") as handle:
            handle.write(" frequency h_re h_im\n")
            for f, h in zip(FREQUENCY, response):
                handle.write(f" {f:.8e} {h.real:.8e} {h.imag:.8e}\n")


def measure(tmp_path, monkeypatch, **run):
    def fake_deck(deck, folder, where, code, temp, vdd):
        assert deck.name == "bq2_f0.sp"
        write_run(folder, **run)
        return folder

    monkeypatch.setattr(block_f0, "run_deck", fake_deck)
    return block_f0.pole_frequency("bq2_f0", tmp_path / "run", None, 0b1000, 27.0, 1.8)


# the sweep read back as the bench writes it
@pytest.mark.parametrize("f0", [22.5e6, 25e6, 27.5e6])
def test_pole_read_from_the_sweep(tmp_path, monkeypatch, f0):
    assert measure(tmp_path, monkeypatch, response=second_biquad(f0)) == pytest.approx(f0, rel=2e-3)


def test_excess_lag_moves_the_crossing_down(tmp_path, monkeypatch):
    # A pole at 500 MHz lags 2.9 degrees at 25 MHz, and with a Q of 1.307 the phase turns about
    # 150 degrees per neper there, so the crossing comes 1.9% early
    response = second_biquad(25e6, lag_pole=500e6)
    assert measure(tmp_path, monkeypatch, response=response) == pytest.approx(25e6 * 0.981, rel=2e-3)


# runs that give no figure
def test_dead_bank_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="low band gain at 2 MHz"):
        measure(tmp_path, monkeypatch, response=second_biquad(25e6), gain_db=-12.0)


def test_missing_sweep_file_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="bq2_ac.txt"):
        measure(tmp_path, monkeypatch, response=None, sweep=False)
