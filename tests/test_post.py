"""The post command on whole run folders."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from pielo.post import BENCHES, CM_LOOPS, main

ROOT = Path(__file__).resolve().parent.parent
ALIVE = "alive iref_ua 10.61 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 851.7 hi_cm_mv 853.0"
AC_ALIVE = ALIVE + " lo_2mhz_db -0.05"
DEAD = "alive iref_ua 0 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 3.2 hi_cm_mv 2.9"
OMEGA = 2 * math.pi * 25e6


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            handle.write(" " + "".join(f"{value:<16.8e}" for value in row) + "\n")


def log_grid(start, stop, per_decade):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


def all_pass(frequency):
    s = 2j * math.pi * frequency
    q = 0.765
    return (s * s - s * OMEGA / q + OMEGA ** 2) / (s * s + s * OMEGA / q + OMEGA ** 2)


def butterworth(frequency):
    numerator, denominator = signal.butter(4, OMEGA, analog=True)
    return signal.freqs(numerator, denominator, 2 * math.pi * frequency)[1]


@pytest.fixture(scope="module")
def chirp_bank():
    time = np.arange(0, 2e-6 + 0.05e-9, 0.1e-9)
    vin = 0.1 * np.sin(2 * math.pi * (1e6 * time + 0.5 * 99e6 / 2e-6 * time ** 2))
    lo = signal.lsim(signal.butter(4, OMEGA, analog=True), vin, time)[1]
    ap = signal.lsim(([1, -OMEGA / 0.765, OMEGA ** 2], [1, OMEGA / 0.765, OMEGA ** 2]), vin, time)[1]
    return {"time": time, "vin": vin, "ap": ap, "lo": lo, "hi": ap - lo}


def loop_injections(gain, poles_hz, frequency):
    loop_gain = np.full(frequency.size, gain, dtype=complex)
    for pole in poles_hz:
        loop_gain /= 1 + 1j * frequency / pole
    # Middlebrook's injections at a break between a 1 kohm driver and a 50 kohm || 0.2 pF load
    ratio = 1e3 / (50e3 / (1 + 2j * math.pi * frequency * 50e3 * 0.2e-12))
    columns = {"frequency": frequency}
    for name, value in (("tv", loop_gain * (1 + ratio) + ratio), ("ti", loop_gain * (1 + 1 / ratio) + 1 / ratio)):
        columns[f"{name}_re"] = value.real
        columns[f"{name}_im"] = value.imag
    return columns


TWO_POLE_MARGIN = 72.436
THREE_POLE_MARGIN = 12.784


def write_bench(bench, folder, chirp_bank):
    """Writes a live run of the bench; returns its main file, figure and expected value."""
    folder.mkdir(parents=True, exist_ok=True)
    alive = AC_ALIVE if bench in ("residue", "lp_corner_fc") else ALIVE
    (folder / "run.log").write_text(f"Circuit: {bench}\n{alive}\n")

    if bench == "split":
        write_table(folder / "split.txt", chirp_bank)
        return "split.txt", "split_error_db", (-44.0, -40.0)

    if bench == "residue":
        frequency = log_grid(1e5, 1e9, 7)
        write_table(folder / "residue.txt", {"frequency": frequency, "vin_mag": np.ones(frequency.size),
                                             "hi_mag": np.abs(1.03 * all_pass(frequency) - butterworth(frequency))})
        expected = 20 * math.log10(abs(1.03 * all_pass(np.array([2e6])) - butterworth(np.array([2e6])))[0])
        return "residue.txt", "residue_db", expected

    if bench == "lp_corner_fc":
        frequency = log_grid(1e5, 1e9, 50)
        write_table(folder / "lp_ac.txt", {"frequency": frequency, "vin_mag": np.full(frequency.size, 0.5),
                                           "lo_mag": 0.5 * np.abs(butterworth(frequency))})
        return "lp_ac.txt", "fc_mhz", 25 * (10 ** 0.3 - 1) ** (1 / 8)

    if bench == "thd":
        time = np.linspace(0, 3e-6, 6001)
        omega = 2 * math.pi * 5e6
        lo = 0.1 * np.sin(omega * time) + 0.001 * np.sin(2 * omega * time) + 0.002 * np.sin(3 * omega * time)
        write_table(folder / "thd.txt", {"time": time, "lo": lo})
        return "thd.txt", "thd_dbc", 10 * math.log10(5e-4)

    if bench == "noise":
        frequency = log_grid(1e5, 1e9, 10)
        write_table(folder / "noise.txt", {"frequency": frequency, "onoise_spectrum": np.full(frequency.size, 50e-9)})
        return "noise.txt", "vn_uvrms", 50e-9 * math.sqrt(24e6) * 1e6

    if bench == "wakeup":
        time = np.arange(0, 1.5e-6 + 0.25e-9, 0.5e-9)
        after = np.clip(time - 100e-9, 0, None)
        cm = np.where(time > 100e-9, 0.85 * (1 - np.exp(-after / 50e-9)), 0.0)
        offset = np.where(time > 100e-9, 20e-3 * np.exp(-after / 20e-9), 0.0)
        pd = 1.8 * np.clip((100.5e-9 - time) / 1e-9, 0, 1)
        write_table(folder / "wakeup.txt", {"time": time, "pd": pd, "lop": cm + offset, "lon": cm,
                                            "hip": cm, "hin": cm - offset})
        return "wakeup.txt", "t_wake_ns", 50 * math.log(100)

    if bench == "supply":
        time = np.linspace(0, 2e-6, 2001)
        write_table(folder / "supply.txt", {"time": time, "idd": np.where(time < 0.5e-6, 9e-3, 3.1e-3)})
        return "supply.txt", "idd_ma", 3.1

    if bench == "pd_current":
        time = np.arange(0, 3e-6 + 0.5e-9, 1e-9)
        pd = 1.98 * np.clip((time - 1e-6) / 1e-9, 0, 1)
        idd = np.where(time < 1e-6, 3e-3, 0.4e-6 + 3e-3 * np.exp(-(time - 1e-6) / 50e-9))
        write_table(folder / "pd_current.txt", {"time": time, "pd": pd, "idd": idd})
        return "pd_current.txt", "idd_ua", 0.4

    if bench == "cmfb_loop":
        frequency = log_grid(1e3, 1e10, 40)
        write_table(folder / "loop_bq1_n1.txt", loop_injections(1e3, [1e4, 30e6], frequency))
        write_table(folder / "loop_sub.txt", loop_injections(300.0, [1e5, 5e6, 60e6], frequency))
        return "loop_sub.txt", "pm_deg", THREE_POLE_MARGIN

    if bench == "cm_loops":
        frequency = log_grid(1e5, 1e9, 40)
        loop_gain = 1e3 / (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 30e6)
        forward = -20.0 / (1 + 1j * frequency / 2e5)
        for name in CM_LOOPS:
            for side, ratio in (("cmc", forward), ("node", loop_gain / -forward)):
                write_table(folder / f"from_{side}_{name}.txt",
                            {"frequency": frequency, "r_re": ratio.real, "r_im": ratio.imag})
        return "from_node_ap_n2.txt", "pm_deg", TWO_POLE_MARGIN

    if bench == "bias_start":
        time = np.arange(0, 15e-6 + 0.5e-9, 1e-9)
        vdd = 1.8 * np.clip(time / 10e-6, 0, 1)
        after = np.clip(time - 10.3e-6, 0, None)
        iref = np.where(time > 10.3e-6, 10.6e-6 * (1 - np.exp(-after / 50e-9)), 0.0)
        write_table(folder / "bias_start.txt", {"time": time, "vdd": vdd, "iref": iref})
        sweep = np.linspace(0, 1.98, 100)
        write_table(folder / "bias_dc.txt", {"vdd": sweep, "iref": 10.6e-6 * np.clip(sweep, 0, 1)})
        return "bias_start.txt", "t_start_ns", 800 + 50 * math.log(50)

    raise AssertionError(bench)


def run(bench, folder, capsys):
    code = main([bench, "--dir", str(folder)])
    captured = capsys.readouterr()
    figures = [line for line in captured.out.splitlines() if "=" in line]
    return code, figures, captured.err


def figure_value(figures, name):
    values = dict((part.strip() for part in line.split("=")) for line in figures)
    assert len(values) == len(figures)
    return float(values[name])


@pytest.mark.parametrize("bench", list(BENCHES))
def test_live_run_prints_its_figure(bench, tmp_path, chirp_bank, capsys):
    _, name, expected = write_bench(bench, tmp_path, chirp_bank)
    code, figures, err = run(bench, tmp_path, capsys)
    assert code == 0, err
    value = figure_value(figures, name)
    if isinstance(expected, tuple):
        assert expected[0] < value < expected[1]
    else:
        assert value == pytest.approx(expected, rel=2e-3, abs=0.02)


@pytest.mark.parametrize("bench", list(BENCHES))
def test_dead_bank_fails(bench, tmp_path, chirp_bank, capsys):
    write_bench(bench, tmp_path, chirp_bank)
    (tmp_path / "run.log").write_text(DEAD + "\n")
    code, figures, err = run(bench, tmp_path, capsys)
    assert code != 0
    assert figures == []
    assert "dead bank" in err
    assert len(err.strip().splitlines()) == 1


@pytest.mark.parametrize("bench", list(BENCHES))
def test_missing_alive_line_fails(bench, tmp_path, chirp_bank, capsys):
    write_bench(bench, tmp_path, chirp_bank)
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    code, figures, err = run(bench, tmp_path, capsys)
    assert code != 0 and figures == []
    assert "no alive line" in err


@pytest.mark.parametrize("bench", list(BENCHES))
def test_missing_file_fails(bench, tmp_path, chirp_bank, capsys):
    main_file, _, _ = write_bench(bench, tmp_path, chirp_bank)
    for path in tmp_path.glob("loop_*.txt") if bench == "cmfb_loop" else [tmp_path / main_file]:
        path.unlink()
    code, figures, err = run(bench, tmp_path, capsys)
    assert code != 0 and figures == []
    assert "file not found" in err or "no loop_*.txt" in err


def test_named_loop_missing_fails(tmp_path, chirp_bank, capsys):
    write_bench("cmfb_loop", tmp_path, chirp_bank)
    assert main(["cmfb_loop", "--dir", str(tmp_path), "--loops", "bq1_n1,sub"]) == 0
    capsys.readouterr()
    (tmp_path / "loop_sub.txt").unlink()
    assert main(["cmfb_loop", "--dir", str(tmp_path)]) == 0
    capsys.readouterr()
    code = main(["cmfb_loop", "--dir", str(tmp_path), "--loops", "bq1_n1,sub"])
    captured = capsys.readouterr()
    assert code != 0 and "=" not in captured.out
    assert "loop_sub.txt: file not found" in captured.err


@pytest.mark.parametrize("damage", ["word", "short_row", "nan", "no_rows", "renamed_column"])
@pytest.mark.parametrize("bench", list(BENCHES))
def test_garbled_file_fails(bench, damage, tmp_path, chirp_bank, capsys):
    main_file, _, _ = write_bench(bench, tmp_path, chirp_bank)
    path = tmp_path / main_file
    lines = path.read_text().splitlines()
    cells = lines[5].split()
    if damage == "word":
        cells[1] = "1.0e-3x"
        lines[5] = " ".join(cells)
    elif damage == "short_row":
        lines[5] = " ".join(cells[:-1])
    elif damage == "nan":
        cells[-1] = "nan"
        lines[5] = " ".join(cells)
    elif damage == "no_rows":
        lines = lines[:1]
    else:
        names = lines[0].split()
        lines[0] = " ".join(names[:-1] + ["v(out)"])
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = run(bench, tmp_path, capsys)
    assert code != 0 and figures == []
    assert main_file in err
    assert len(err.strip().splitlines()) == 1


def test_swapped_bands_give_a_large_split_error(tmp_path, chirp_bank, capsys):
    swapped = dict(chirp_bank, lo=chirp_bank["hi"], hi=chirp_bank["lo"])
    write_bench("split", tmp_path, chirp_bank)
    write_table(tmp_path / "split.txt", swapped)
    code, figures, _ = run("split", tmp_path, capsys)
    assert code == 0
    assert figure_value(figures, "split_error_db") > -3


def test_lost_high_band_prints_no_split_figure(tmp_path, chirp_bank, capsys):
    lost = dict(chirp_bank, ap=chirp_bank["lo"], hi=1e-6 * np.sin(2 * math.pi * 3e6 * chirp_bank["time"]))
    write_bench("split", tmp_path, chirp_bank)
    write_table(tmp_path / "split.txt", lost)
    code, figures, err = run("split", tmp_path, capsys)
    assert code != 0 and figures == []
    assert "all-pass" in err.splitlines()[-1]


def test_split_diagnostics_carry_no_figure(tmp_path, chirp_bank, capsys):
    write_bench("split", tmp_path, chirp_bank)
    code, figures, err = run("split", tmp_path, capsys)
    assert code == 0 and len(figures) == 3
    assert len(err.strip().splitlines()) == 4
    assert "=" not in err


@pytest.mark.parametrize("order", ["as_written", "swapped"])
def test_worst_loop_in_either_order(order, tmp_path, chirp_bank, capsys):
    write_bench("cmfb_loop", tmp_path, chirp_bank)
    if order == "swapped":
        first, second = tmp_path / "loop_bq1_n1.txt", tmp_path / "loop_sub.txt"
        first_text, second_text = first.read_text(), second.read_text()
        first.write_text(second_text)
        second.write_text(first_text)
    code, figures, err = run("cmfb_loop", tmp_path, capsys)
    assert code == 0
    assert figure_value(figures, "pm_deg") == pytest.approx(THREE_POLE_MARGIN, abs=0.3)
    margins = {line.split(":")[0]: line for line in err.splitlines()}
    assert set(margins) == {"bq1_n1", "sub", "worst loop"}
    assert "=" not in err
    assert f"{TWO_POLE_MARGIN:.1f} deg" in (margins["sub"] if order == "swapped" else margins["bq1_n1"])
    assert margins["worst loop"].startswith("worst loop: " + ("bq1_n1" if order == "swapped" else "sub"))


SEVEN_LOOPS = ["bq1_n1", "bq1_n2", "bq2_n1", "bq2_n2", "ap_n1", "ap_n2", "sub"]


@pytest.mark.parametrize("worst", ["ap_n1", "sub"], ids=["first_file", "last_file"])
def test_seven_loops_name_the_worst(worst, tmp_path, chirp_bank, capsys):
    write_bench("cmfb_loop", tmp_path, chirp_bank)
    frequency = log_grid(1e3, 1e10, 40)
    for name in SEVEN_LOOPS:
        poles = [1e5, 5e6, 60e6] if name == worst else [1e4, 30e6]
        write_table(tmp_path / f"loop_{name}.txt", loop_injections(300.0 if name == worst else 1e3, poles, frequency))
    code = main(["cmfb_loop", "--dir", str(tmp_path), "--loops", ",".join(SEVEN_LOOPS)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert figure_value([line for line in captured.out.splitlines() if "=" in line], "pm_deg") == pytest.approx(
        THREE_POLE_MARGIN, abs=0.3)
    notes = {line.split(":")[0]: line for line in captured.err.splitlines()}
    assert set(notes) == set(SEVEN_LOOPS) | {"worst loop"}
    for name in SEVEN_LOOPS:
        assert " MHz" in notes[name]
        expected = THREE_POLE_MARGIN if name == worst else TWO_POLE_MARGIN
        assert f"phase margin {expected:.1f} deg" in notes[name]
    assert notes["worst loop"] == f"worst loop: {worst}, {THREE_POLE_MARGIN:.1f} deg"


def test_one_of_seven_loops_missing_fails(tmp_path, chirp_bank, capsys):
    write_bench("cmfb_loop", tmp_path, chirp_bank)
    frequency = log_grid(1e3, 1e10, 40)
    for name in SEVEN_LOOPS:
        write_table(tmp_path / f"loop_{name}.txt", loop_injections(1e3, [1e4, 30e6], frequency))
    (tmp_path / "loop_ap_n2.txt").unlink()
    code = main(["cmfb_loop", "--dir", str(tmp_path), "--loops", ",".join(SEVEN_LOOPS)])
    captured = capsys.readouterr()
    assert code != 0 and "=" not in captured.out
    assert "loop_ap_n2.txt: file not found" in captured.err


def test_failing_loop_names_its_file(tmp_path, chirp_bank, capsys):
    write_bench("cmfb_loop", tmp_path, chirp_bank)
    frequency = log_grid(1e3, 1e10, 40)
    write_table(tmp_path / "loop_bq2_n1.txt", loop_injections(0.5, [1e4], frequency))
    code, figures, err = run("cmfb_loop", tmp_path, capsys)
    assert code != 0 and figures == []
    assert "loop_bq2_n1.txt" in err


@pytest.mark.parametrize("scale", [1, -1])
def test_supply_sign(scale, tmp_path, chirp_bank, capsys):
    write_bench("supply", tmp_path, chirp_bank)
    time = np.linspace(0, 2e-6, 2001)
    write_table(tmp_path / "supply.txt", {"time": time, "idd": np.full(time.size, scale * 3.1e-3)})
    code, figures, err = run("supply", tmp_path, capsys)
    if scale > 0:
        assert code == 0 and figure_value(figures, "idd_ma") == pytest.approx(3.1)
    else:
        assert code != 0 and figures == [] and "not positive" in err


def test_settled_bias_start_prints_zero(tmp_path, chirp_bank, capsys):
    write_bench("bias_start", tmp_path, chirp_bank)
    time = np.arange(0, 15e-6 + 0.5e-9, 1e-9)
    vdd = 1.8 * np.clip(time / 10e-6, 0, 1)
    write_table(tmp_path / "bias_start.txt", {"time": time, "vdd": vdd, "iref": 10.6e-6 * np.clip(vdd, 0, 1)})
    code, figures, _ = run("bias_start", tmp_path, capsys)
    assert code == 0 and figure_value(figures, "t_start_ns") == 0


def test_dead_bias_start_fails(tmp_path, chirp_bank, capsys):
    write_bench("bias_start", tmp_path, chirp_bank)
    time = np.arange(0, 15e-6 + 0.5e-9, 1e-9)
    write_table(tmp_path / "bias_start.txt", {"time": time, "vdd": 1.8 * np.clip(time / 10e-6, 0, 1),
                                              "iref": np.full(time.size, 1e-13)})
    code, figures, err = run("bias_start", tmp_path, capsys)
    assert code != 0 and figures == [] and "dead start" in err


def test_zero_current_dc_state_fails(tmp_path, chirp_bank, capsys):
    write_bench("bias_start", tmp_path, chirp_bank)
    sweep = np.linspace(0, 1.98, 100)
    write_table(tmp_path / "bias_dc.txt", {"vdd": sweep, "iref": np.full(sweep.size, 2e-12)})
    code, figures, err = run("bias_start", tmp_path, capsys)
    assert code != 0 and figures == [] and "zero-current state" in err


def test_missing_dc_sweep_fails(tmp_path, chirp_bank, capsys):
    write_bench("bias_start", tmp_path, chirp_bank)
    (tmp_path / "bias_dc.txt").unlink()
    code, figures, err = run("bias_start", tmp_path, capsys)
    assert code != 0 and figures == [] and "bias_dc.txt: file not found" in err


def command(arguments, environment):
    return subprocess.run([sys.executable, "-m", "pielo.post", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_module_command_reads_signoff_dir(tmp_path, chirp_bank):
    write_bench("residue", tmp_path, chirp_bank)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = command(["residue"], environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("residue_db = -30.")


def test_module_command_failures(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = command(["residue"], environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and result.stdout == ""
    result = command(["residue", "--dir", str(tmp_path / "nowhere")], environment)
    assert result.returncode != 0 and "not found" in result.stderr and result.stdout == ""
    result = command(["nobench", "--dir", str(tmp_path)], environment)
    assert result.returncode != 0 and result.stdout == ""


def test_split_prints_the_sum_and_all_pass_figures(tmp_path, chirp_bank, capsys):
    from pielo import split

    write_bench("split", tmp_path, chirp_bank)
    bank = chirp_bank
    low = 1.1 * bank["lo"]
    write_table(tmp_path / "split.txt", dict(bank, lo=low))
    code, figures, err = run("split", tmp_path, capsys)
    assert code == 0, err
    assert sorted(line.split("=")[0].strip() for line in figures) == ["ap_error_db", "split_error_db", "sum_error_db"]
    result = split.measure(bank["time"], bank["vin"], bank["ap"], low, bank["hi"])
    assert figure_value(figures, "sum_error_db") == pytest.approx(result.sum_db, abs=1e-3)
    assert -35 < result.sum_db < -20
    assert figure_value(figures, "ap_error_db") == pytest.approx(abs(result.ap_worst_db), abs=1e-3)
    assert figure_value(figures, "ap_error_db") >= 0
