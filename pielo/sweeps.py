"""Sweeps too long for CI, on transistors and on the model, and their Markdown records."""
import argparse
import datetime
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pielo.runfiles import MeasurementError, read_table

CODES = range(16)
AMPLITUDES_MVPP = (50, 100, 200, 300, 400)
TONE_HZ = 5e6
SPECTRUM_HZ = (1e6, 100e6)
SPECTRUM_POINTS_MHZ = (1, 2, 3, 5, 7, 10, 15, 20, 25, 30, 40, 50, 70, 100)
MODEL_DRAWS = 200
FAILURES = "failures.txt"
AMPLITUDE_LINE = re.compile(r"^\.param amp=\S+\s*$", re.M)
NOISE_LINE = re.compile(r"^noise v\(lop,lon\) vsp lin .*$", re.M)
SPECTRUM_POINTS = 991
EXTRACTED = re.compile(r"^\*\s+(\S+?),\s+extracted\b")
CELL_NOTE = re.compile(r"^\*\s+([a-z]\w*)\s*$")


@dataclass(frozen=True)
class Sweep:
    target: str
    bench: str
    table: str
    columns: tuple
    title: str


SWEEPS = {
    "trim": Sweep("trim-table", "trim_table", "trim_table.txt",
                  ("code", "transistors_mhz", "model_mhz", "error_pct"), "Trim table"),
    "thd": Sweep("thd-sweep", "thd_sweep", "thd_amplitude.txt",
                 ("amplitude_mvpp", "thd_dbc", "model_hd3_dbc"), "THD against amplitude"),
    "noise": Sweep("noise-spectrum", "noise_spectrum", "noise_spectrum.txt",
                   ("frequency", "transistors_vrthz", "model_vrthz"), "Low-band output noise spectrum"),
    "mismatch": Sweep("model-mismatch", "model_mismatch", "model_mismatch.txt",
                      ("draw", "residue_db", "sndr_db"), "Mismatch on the model"),
}


# Measurement
def run_points(points, measure, label=str):
    """measure(point) at each point; a MeasurementError there is a failure, and the rest still run."""
    results, failures = {}, []
    for point in points:
        try:
            results[point] = measure(point)
        except MeasurementError as error:
            failures.append(f"{label(point)}: {error}")
    return results, failures


def error_pct(model, transistors):
    if not transistors > 0:
        raise MeasurementError(f"transistors' fc is {transistors}, not positive")
    return 100 * (model - transistors) / transistors


def worst_error(errors):
    """(key, error) with the largest magnitude among signed errors by key."""
    if not errors:
        raise MeasurementError("no error to pick the worst from")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def worst_dbc(values):
    """(key, value) of the highest distortion in dBc."""
    if not values:
        raise MeasurementError("no distortion figure to pick the worst from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def lowest(values):
    """(key, value) of the lowest figure, such as the worst SNDR."""
    if not values:
        raise MeasurementError("no figure to pick the lowest from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def amplitude_deck(text, mvpp):
    """The THD deck's text with each leg's peak set for mvpp differential peak-to-peak."""
    if not mvpp > 0:
        raise MeasurementError(f"amplitude {mvpp} mVpp is not positive")
    body, count = AMPLITUDE_LINE.subn(f".param amp={mvpp / 4000:.6g}", text)
    if count != 1:
        raise MeasurementError(f"the THD deck has {count} '.param amp=' lines, not one")
    return body


def spectrum_deck(text, span=SPECTRUM_HZ, points=SPECTRUM_POINTS):
    """The noise deck's text with its .noise line swept over span."""
    body, count = NOISE_LINE.subn(f"noise v(lop,lon) vsp lin {points} {span[0]:g} {span[1]:g}", text)
    if count != 1:
        raise MeasurementError(f"the noise deck has {count} '.noise' lines on v(lop,lon), not one")
    return body


def model_hd3_dbc(bank, mvpp, tone_hz=TONE_HZ):
    """The model's HD3 for a tone of mvpp differential peak-to-peak at the input pins."""
    ratio = bank.hd3(mvpp / 2000, tone_hz)
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"model HD3 at {mvpp} mVpp is {ratio}, not a positive number")
    return 20 * math.log10(ratio)


def check_span(frequency, span=SPECTRUM_HZ):
    low, high = span
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(
            f"spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")


def spectrum_at(frequency, density, points_hz):
    """Density at each point, interpolated on linear frequency; every point must lie in the sweep."""
    points_hz = np.asarray(points_hz, dtype=float)
    outside = (points_hz < frequency[0] * (1 - 1e-9)) | (points_hz > frequency[-1] * (1 + 1e-9))
    if np.any(outside):
        raise MeasurementError(f"{points_hz[outside][0]:.4g} Hz lies outside the spectrum "
                               f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return np.interp(points_hz, frequency, density)


# Run folder files
def write_table(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.8g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_failures(folder, failures):
    Path(folder, FAILURES).write_text("".join(f"{line}\n" for line in failures))


def read_failures(folder):
    path = Path(folder) / FAILURES
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found, so the sweep did not finish")
    return [line.strip() for line in path.read_text().splitlines() if line.strip()]


def read_sweep_table(path, sweep):
    """The sweep's table, with its first column strictly increasing."""
    table = read_table(path, sweep.columns)
    if np.any(np.diff(table[sweep.columns[0]]) <= 0):
        raise MeasurementError(f"{path}: {sweep.columns[0]} not strictly increasing")
    return table


# Sweep commands
def run_table(where, name, points, measure, label):
    """measure at every point, then the sweep's table of the points that gave a row."""
    results, failures = run_points(points, measure, label)
    write_table(where.run_dir / SWEEPS[name].table, SWEEPS[name].columns,
                [(point, *results[point]) for point in sorted(results)])
    return results, failures


def finish(where, failures, figures):
    from pielo.post import note

    write_failures(where.run_dir, failures)
    for line in failures:
        note(f"failed: {line}")
    if failures:
        note(f"{len(failures)} failed runs, so no figure is printed")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def fitted_bank(where, code):
    from pielo.model_bench import Fitter

    return Fitter(where).bank(code)


def sweep_trim(where):
    from pielo import command, model
    from pielo.model_bench import SWEEP_HZ, Fitter
    from pielo.post import note

    fitter = Fitter(where)

    def measure(code):
        transistors = command.corner_frequency(where.run_dir / f"bank_{code:04b}", where, code, where.temp,
                                               where.vdd)
        fitted = model.corner_frequency(fitter.bank(code), SWEEP_HZ)
        error = error_pct(fitted, transistors)
        note(f"code {code:04b}: transistors {transistors / 1e6:.3f} MHz, model {fitted / 1e6:.3f} MHz, "
             f"error {error:+.2f}%")
        return transistors / 1e6, fitted / 1e6, error

    results, failures = run_table(where, "trim", CODES, measure, lambda code: f"code {code:04b}")
    figures = []
    if results:
        code, error = worst_error({code: row[2] for code, row in results.items()})
        note(f"worst model error {error:+.2f}% at code {code:04b}")
        figures.append(("model_error_pct", abs(error)))
    return finish(where, failures, figures)


def sweep_thd(where):
    from pielo import post
    from pielo.command import BENCHES, NOMINAL_CODE, run_deck
    from pielo.post import note

    deck = BENCHES / "thd.sp"
    bank = fitted_bank(where, NOMINAL_CODE)

    def measure(mvpp):
        folder = run_deck(deck, where.run_dir / f"thd_{mvpp:03d}mvpp", where, NOMINAL_CODE, where.temp, where.vdd,
                          amplitude_deck(deck.read_text(), mvpp))
        [(_, thd)] = post.post_thd(folder)
        hd3 = model_hd3_dbc(bank, mvpp)
        note(f"{mvpp} mVpp: transistors THD {thd:.2f} dBc, model HD3 {hd3:.2f} dBc")
        return thd, hd3

    results, failures = run_table(where, "thd", AMPLITUDES_MVPP, measure, lambda mvpp: f"{mvpp} mVpp")
    figures = []
    if results:
        _, thd = worst_dbc({mvpp: row[0] for mvpp, row in results.items()})
        _, hd3 = worst_dbc({mvpp: row[1] for mvpp, row in results.items()})
        figures += [("thd_dbc", thd), ("model_hd3_dbc", hd3)]
    return finish(where, failures, figures)


def sweep_noise(where):
    from pielo import noise
    from pielo.command import BENCHES, NOMINAL_CODE, run_deck
    from pielo.post import note, sweep
    from pielo.runfiles import require_alive

    bank = fitted_bank(where, NOMINAL_CODE)
    deck = BENCHES / "noise.sp"
    folder = run_deck(deck, where.run_dir / "noise_1000", where, NOMINAL_CODE, where.temp, where.vdd,
                      spectrum_deck(deck.read_text()))
    table = sweep(folder, "noise.txt", ("onoise_spectrum",))
    require_alive(folder)
    frequency, transistors = table["frequency"], table["onoise_spectrum"]
    check_span(frequency)

    fitted = np.sqrt(bank.output_noise(frequency, "lo"))
    write_table(where.run_dir / SWEEPS["noise"].table, SWEEPS["noise"].columns,
                np.column_stack([frequency, transistors, fitted]))
    vn = noise.integrated_noise(frequency, transistors) * 1e6
    vn_model = noise.integrated_noise(frequency, fitted) * 1e6
    note(f"1 to 25 MHz: transistors {vn:.1f} uVrms, model {vn_model:.1f} uVrms")
    return finish(where, [], [("vn_uvrms", vn), ("model_vn_uvrms", vn_model)])


def sweep_mismatch(where):
    from pielo import model
    from pielo.command import NOMINAL_CODE
    from pielo.model_bench import Fitter
    from pielo.post import note

    fitter = Fitter(where)
    bank = fitter.bank(NOMINAL_CODE)
    spread = fitter.spread(NOMINAL_CODE)

    # Draw k takes seed k; its residue and its chirp share the same mismatch draw.
    def measure(seed):
        residue = model.residue_db(model.mismatched(bank, spread, np.random.default_rng(seed)))
        sndr, _, _ = model.chirp_sndr(bank, spread, seed)
        return residue, sndr

    results, failures = run_table(where, "mismatch", range(1, MODEL_DRAWS + 1), measure,
                                  lambda seed: f"draw {seed}")
    figures = []
    if results:
        seed, residue = worst_dbc({seed: row[0] for seed, row in results.items()})
        note(f"worst residue {residue:.2f} dB (draw {seed})")
        seed, sndr = lowest({seed: row[1] for seed, row in results.items()})
        note(f"lowest SNDR {sndr:.2f} dB (draw {seed})")
        figures += [("residue_db", residue), ("sndr_db", sndr)]
    return finish(where, failures, figures)


COMMANDS = {"trim": sweep_trim, "thd": sweep_thd, "noise": sweep_noise, "mismatch": sweep_mismatch}


def run_sweep(name):
    from pielo.command import Corner
    from pielo.post import note

    where = None
    try:
        where = Corner()
        return COMMANDS[name](where)
    except MeasurementError as error:
        note(f"{name}: {error}")
        if where is not None:
            write_failures(where.run_dir, [f"{name}: {error}"])
        return 1


# Record
@dataclass
class Run:
    corner: dict
    netlist: str = ""
    table: dict = None


def configuration(path, root):
    from pielo.crossings import ResultsError, load_configuration

    try:
        return load_configuration(path, root)
    except ResultsError as error:
        raise MeasurementError(str(error)) from None


def recorded_values(path):
    from pielo.crossings import ResultsError, read_values

    try:
        return read_values(path)
    except ResultsError as error:
        raise MeasurementError(str(error)) from None


def log_line(log, start):
    from pielo.crossings import output_line

    return output_line(log, start)


def netlist_of(path):
    """Which cells signoff supplied extracted and which as schematics, from its cells file's notes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    extracted, schematic = [], []
    for line in path.read_text(errors="replace").splitlines()[1:]:
        if match := EXTRACTED.match(line):
            extracted.append(match.group(1))
        elif match := CELL_NOTE.match(line):
            schematic.append(match.group(1))
    if not extracted and not schematic:
        raise MeasurementError(f"{path}: no cell notes to tell extracted from schematic")
    if extracted == ["pielo_lp_bq1"]:
        return "first biquad extracted, the other blocks schematic"
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, {', '.join(schematic) or 'nothing'} schematic"


def run_date(log):
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: file not found, so the run's date is unknown")
    return datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).date().isoformat()


def cells(values):
    return "| " + " | ".join(str(value).replace("|", "\\|") for value in values) + " |"


def table_lines(header, rows):
    return [cells(header), cells(["---"] * len(header))] + [cells(row) for row in rows]


def trim_lines(run):
    table = run.table
    rows = [[f"{int(code):04b}", f"{fc:.3f}", f"{fitted:.3f}", f"{error:+.2f}"]
            for code, fc, fitted, error in zip(*(table[name] for name in SWEEPS["trim"].columns))]
    return table_lines(["Code", "Transistors (MHz)", "Model (MHz)", "Error (%)"], rows)


def thd_lines(run):
    table = run.table
    rows = [[f"{mvpp:g}", f"{thd:.2f}", f"{hd3:.2f}"]
            for mvpp, thd, hd3 in zip(*(table[name] for name in SWEEPS["thd"].columns))]
    return table_lines(["Amplitude (mVpp)", "Transistors, THD (dBc)", "Model, HD3 (dBc)"], rows)


def noise_lines(run):
    table = run.table
    points = np.array(SPECTRUM_POINTS_MHZ, dtype=float) * 1e6
    transistors = spectrum_at(table["frequency"], table["transistors_vrthz"], points)
    fitted = spectrum_at(table["frequency"], table["model_vrthz"], points)
    if np.any(transistors <= 0) or np.any(fitted <= 0):
        raise MeasurementError("a noise density in the spectrum is not positive")
    rows = [[f"{point / 1e6:g}", f"{one * 1e9:.1f}", f"{two * 1e9:.1f}", f"{20 * math.log10(two / one):+.2f}"]
            for point, one, two in zip(points, transistors, fitted)]
    return table_lines(["Frequency (MHz)", "Transistors (nV/rtHz)", "Model (nV/rtHz)", "Model against transistors (dB)"],
                       rows)


def mismatch_lines(run):
    table = run.table
    rows = []
    for name, label in (("residue_db", "Residue at 2 MHz (dB)"), ("sndr_db", "Recombined chirp SNDR (dB)")):
        values = np.asarray(table[name])
        worst = np.max(values) if name == "residue_db" else np.min(values)
        rows.append([label, f"{len(values)}", f"{np.mean(values):.2f}", f"{np.std(values, ddof=1):.2f}",
                     f"{np.min(values):.2f}", f"{np.max(values):.2f}", f"{worst:.2f}"])
    return table_lines(["Figure", "Draws", "Mean", "Sigma", "Least", "Greatest", "Worst"], rows)


SECTIONS = {"trim": trim_lines, "thd": thd_lines, "noise": noise_lines, "mismatch": mismatch_lines}
INTRODUCTIONS = {
    "trim": "Each trim code is run at its corner on the whole bank's transistors (the lp_corner deck) and on "
            "the model fitted from the block runs at the same corner and code. fc is the low band's -3 dB "
            "corner against the input pins, and the error is (model - transistors) / transistors.",
    "thd": "A 5 MHz tone drives the bank at nominal code 1000 through the 50 ohm differential source, at each "
           "amplitude (differential peak-to-peak at the source, which the input pins see within 0.2% at 5 MHz). "
           "The transistors give THD of harmonics 2 to 9 "
           "over the last 10 periods of a 3.2 us run. The model gives HD3 alone, the third harmonic against "
           "the fundamental from each cell's fitted cubic, so it leaves out the even and higher harmonics "
           "that the transistors count.",
    "mismatch": "The model at nominal code 1000, fitted from the block runs at the corner, with 200 seeded "
                "draws of its mismatch error: every gm cell's Gm, the subtractor's pair difference and every "
                "node's MIM capacitance, each from its spread in the block runs with the kit's mismatch on. "
                "Each draw gives the high band against the input at 2 MHz (the residue row's figure) and the "
                "SNDR of the recombined 100 mVpp chirp with that draw's noise (model_sndr's figure).",
    "noise": "The low band's differential output noise density at nominal code 1000, from .noise on the whole "
             "bank from 1 to 100 MHz (the noise deck, swept to 100 MHz), against the model's density on the same points. The "
             "table samples the spectrum, and the whole of it is in the run folder.",
}


def plot_thd(run, label, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = run.table
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.plot(table["amplitude_mvpp"], table["thd_dbc"], "o-", color="tab:blue", label="Transistors, THD")
    axes.plot(table["amplitude_mvpp"], table["model_hd3_dbc"], "--", color="tab:orange", label="Model, HD3")
    axes.set_xlabel("Amplitude (mVpp differential)")
    axes.set_ylabel("THD, HD3 (dBc)")
    axes.set_title(label, fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def record(name, config, results, log, corner_names, out, plot=None, root="."):
    """Writes the sweep's Markdown record, failures included; returns the list of failures."""
    sweep = SWEEPS[name]
    results, log = Path(results), Path(log)
    failures = []

    def failed(text):
        if text not in failures:
            failures.append(text)

    corners, rows = configuration(Path(root) / config, root)
    known = {corner.get("name"): corner for corner in corners}
    rows = [row for row in rows if row.bench == sweep.bench]
    if not rows:
        failed(f"{config} has no row on bench {sweep.bench}")

    try:
        date = run_date(log)
    except MeasurementError as error:
        date = "unknown"
        failed(str(error))

    values = []
    try:
        values = recorded_values(results / "spec" / "values.csv")
    except MeasurementError as error:
        failed(str(error))

    runs = {}
    for corner in corner_names:
        if corner not in known:
            failed(f"{config} has no corner {corner}")
            continue
        run = runs[corner] = Run(known[corner])
        folder = results / "spec" / sweep.bench / corner
        try:
            run.netlist = netlist_of(folder / "cells.spice")
        except MeasurementError as error:
            run.netlist = "unknown"
            failed(f"{corner}: {error}")
        try:
            for line in read_failures(folder):
                failed(f"{corner}: {line}")
        except MeasurementError as error:
            failed(f"{corner}: {error}")
        try:
            run.table = read_sweep_table(folder / sweep.table, sweep)
        except MeasurementError as error:
            failed(f"{corner}: {error}")

        for row in rows:
            if not any(value["row"] == row.name and value["where"] == corner for value in values):
                reason = log_line(log, f"row {row.name}, not measured: ")
                failed(f"{corner}: no figure {row.figure} recorded" + (f" ({reason})" if reason else ""))

    command = (f"signoff sim -j 1 --out {results} {config} {sweep.bench} --corner {','.join(corner_names)}")
    text = [
        f"Generated by `make {sweep.target}` (signoff sim, then `python3 -m pielo.sweeps record {name}`); "
        "do not edit.",
        "",
        f"# {sweep.title}",
        "",
        f"Run on {date} by `{command}`. {INTRODUCTIONS[name]}",
        "",
        *table_lines(["Corner", "Process", "Supply (V)", "Temperature (C)", "R and C", "Netlist"],
                     [[corner, run.corner.get("process", ""), run.corner.get("vdd", ""),
                       run.corner.get("temp", ""), run.corner.get("res", "typical"), run.netlist]
                      for corner, run in runs.items()]),
    ]

    for corner, run in runs.items():
        if run.table is None:
            continue
        try:
            lines = SECTIONS[name](run)
        except MeasurementError as error:
            failed(f"{corner}: {error}")
            continue
        text += ["", f"## {corner}" if len(runs) > 1 else "## Results", "", *lines]

    text += ["", "## Recorded figures", ""]
    figures = [[value["row"], row.figure, value["where"], f"{value['value']:.6g}", value["unit"], row.about]
               for row in rows for value in values if value["row"] == row.name]
    text += table_lines(["Row", "Figure", "Corner", "Value", "Unit", "About"], figures) if figures else \
        ["No figure was recorded."]

    if plot and name == "thd":
        drawn = [(corner, run) for corner, run in runs.items() if run.table is not None]
        if drawn:
            corner, run = drawn[0]
            plot_thd(run, f"thd_sweep at {corner}, code 1000, 5 MHz tone, {date}\n{run.netlist}", Path(root) / plot)
            text += ["", f"The plot `{plot}` draws the table above."]
        else:
            failed(f"no table to draw {plot} from")

    text += ["", "## Failed runs", ""]
    text += [f"- {line}" for line in failures] if failures else ["None."]
    out = Path(root) / out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pielo.sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in COMMANDS:
        commands.add_parser(name, help=f"the {SWEEPS[name].title.lower()}, as a signoff command bench")
    writer = commands.add_parser("record", help="the Markdown record of one sweep's signoff sim folder")
    writer.add_argument("sweep", choices=list(SWEEPS))
    writer.add_argument("--config", required=True, help="configuration the sim used")
    writer.add_argument("--results", required=True, help="the sim's --out folder")
    writer.add_argument("--log", required=True, help="what the sim printed")
    writer.add_argument("--corners", required=True, help="corner names, with commas between them")
    writer.add_argument("--out", required=True, help="Markdown file to write")
    writer.add_argument("--plot", help="PNG of THD against amplitude (thd only)")
    args = parser.parse_args(argv)

    if args.command != "record":
        return run_sweep(args.command)

    try:
        failures = record(args.sweep, args.config, args.results, args.log, args.corners.replace(",", " ").split(),
                          args.out, args.plot)
    except MeasurementError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    for line in failures:
        print(f"sweeps: failed: {line}", file=sys.stderr)
    print(f"sweeps: wrote {args.out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
