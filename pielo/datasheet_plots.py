"""The datasheet's plots from the model, noise and wakeup benches' run folders."""
import argparse
import datetime
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

from pielo import wakeup
from pielo.noise import integrated_noise
from pielo.runfiles import MeasurementError, read_table, require_alive, sweep_columns, time_columns

NOMINAL = "1000"
BAND_HZ = (1e6, 100e6)
NOISE_HZ = (1e6, 25e6)
FIGURE_INCHES = (8, 5)
DPI = 100
LINE = 0.8
GRID = 0.3
CORNER_COLOURS = {"tt": "tab:green", "ss_hot": "tab:blue", "ff_cold": "tab:red"}
OTHER_COLOURS = ("tab:purple", "tab:orange", "tab:brown", "tab:gray")
EXTRACTED_MARKS = {"first biquad": "* pielo_lp_bq1, extracted by magic",
                   "second biquad": "* pielo_lp_bq2, extracted by magic",
                   "all-pass": "* pielo_ap, extracted by magic"}
WAKE_VIEW_S = (-100e-9, 400e-9)
FREQUENCY_TICKS_MHZ = (1, 2, 5, 10, 20, 50, 100)


@dataclass
class Run:
    """A bench's run folder at one corner, as signoff leaves it (.../spec/BENCH/CORNER)."""
    folder: Path

    @property
    def corner(self):
        return self.folder.name

    def netlist(self):
        """Which netlist of the bank the run simulated, from signoff's cells.spice."""
        path = self.folder / "cells.spice"
        if not path.is_file():
            raise MeasurementError(f"{path}: file not found, so the run's netlist is unknown")
        lines = [line.strip().lower() for line in path.read_text(errors="replace").splitlines()]
        drawn = [block for block, mark in EXTRACTED_MARKS.items() if mark in lines]
        if len(drawn) == len(EXTRACTED_MARKS):
            return "three blocks extracted, the rest schematic"
        if drawn:
            return f"{' and '.join(drawn)} extracted, the rest schematic"
        if any(line.startswith(".subckt pielo_lp_bq1 ") for line in lines):
            return "schematic"
        raise MeasurementError(f"{path}: no pielo_lp_bq1 subcircuit, so the run's netlist is unknown")


def require_finished(run, log_name, figure):
    """The bench's figure line in its log, which it prints only once every step has run."""
    path = run.folder / log_name
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found, so the run cannot be shown to have finished")
    if not re.search(rf"^{figure} = \S+\s*$", path.read_text(errors="replace"), re.M):
        raise MeasurementError(f"{path}: no '{figure} = number' line, so the bench did not finish")


def run_date(paths):
    days = sorted({datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()
                   for path in paths})
    return days[0] if len(days) == 1 else f"{days[0]} to {days[-1]}"


def covers(path, frequency, band):
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"{path}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                               f"{low:.4g} to {high:.4g} Hz")


def sweep_table(path, columns, band):
    table = sweep_columns(path, read_table(path, ("frequency",) + columns))
    covers(path, table["frequency"], band)
    return table


def magnitude_db(path, magnitude, reference=1.0):
    if np.any(np.asarray(reference) <= 0) or np.any(magnitude <= 0):
        raise MeasurementError(f"{path}: zero or negative magnitude in the sweep")
    return 20 * np.log10(magnitude / reference)


# Loading

@dataclass
class Bands:
    run: Run
    frequency: np.ndarray
    lo_db: np.ndarray
    hi_db: np.ndarray
    model_frequency: np.ndarray
    model_lo_db: np.ndarray
    model_hi_db: np.ndarray
    netlist: str
    files: tuple


def load_bands(folder):
    run = Run(Path(folder))
    require_finished(run, "command.log", "fc_error_pct")
    path = run.folder / f"bank_{NOMINAL}" / "lp_ac.txt"
    table = sweep_table(path, ("vin_mag", "lo_mag", "hi_mag"), BAND_HZ)
    require_alive(path.parent, need_ac=True)
    model_path = run.folder / "model_ac.txt"
    model = sweep_table(model_path, ("lo_mag", "hi_mag"), BAND_HZ)
    return Bands(run, table["frequency"],
                 magnitude_db(path, table["lo_mag"], table["vin_mag"]),
                 magnitude_db(path, table["hi_mag"], table["vin_mag"]),
                 model["frequency"],
                 magnitude_db(model_path, model["lo_mag"]),
                 magnitude_db(model_path, model["hi_mag"]),
                 run.netlist(), (path, model_path))


@dataclass
class Noise:
    run: Run
    frequency: np.ndarray
    density: np.ndarray
    model_frequency: np.ndarray
    model_density: np.ndarray
    netlist: str
    files: tuple


def load_noise(folder, model_folder):
    run = Run(Path(folder))
    require_finished(run, "command.log", "vn_uvrms")
    path = run.folder / f"noise_{NOMINAL}" / "noise.txt"
    table = sweep_table(path, ("onoise_spectrum",), NOISE_HZ)
    require_alive(path.parent)
    model_path = Path(model_folder) / "model_noise.txt"
    model = sweep_table(model_path, ("lo_vrthz",), BAND_HZ)
    for where, density in ((path, table["onoise_spectrum"]), (model_path, model["lo_vrthz"])):
        if np.any(density < 0):
            raise MeasurementError(f"{where}: negative noise density")
    return Noise(run, table["frequency"], table["onoise_spectrum"], model["frequency"], model["lo_vrthz"],
                 run.netlist(), (path, model_path))


@dataclass
class WakeRecord:
    run: Run
    columns: dict
    wake: wakeup.Wake
    netlist: str
    files: tuple


def load_wakeup(folder):
    run = Run(Path(folder))
    require_finished(run, "post.log", "t_wake_ns")
    path = run.folder / "wakeup.txt"
    columns = time_columns(path, read_table(path, ("time", "pd", "lop", "lon", "hip", "hin")))
    require_alive(run.folder)
    try:
        wake = wakeup.wake_time(*(columns[name] for name in ("time", "pd", "lop", "lon", "hip", "hin")))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return WakeRecord(run, columns, wake, run.netlist(), (path,))


# Drawing

def corner_colour(corner, index):
    return CORNER_COLOURS.get(corner, OTHER_COLOURS[index % len(OTHER_COLOURS)])


def netlist_words(records):
    labels = {record.netlist for record in records}
    if len(labels) == 1:
        return labels.pop()
    return ", ".join(f"{record.run.corner} {record.netlist}" for record in records)


def frequency_axis(axis):
    axis.set_xscale("log")
    axis.set_xlim(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6)
    axis.xaxis.set_major_locator(FixedLocator(FREQUENCY_TICKS_MHZ))
    axis.xaxis.set_major_formatter(ScalarFormatter())
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (MHz)")


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=FIGURE_INCHES, dpi=DPI, squeeze=False)
    return figure, [axis for (axis,) in axes]


def save(figure, png_path, command):
    figure.tight_layout()
    figure.savefig(png_path, metadata={"Description": f"generated by {command}"})
    plt.close(figure)


def plot_bands(records, png_path, command="python3 -m pielo.datasheet_plots"):
    figure, (axis,) = new_figure()
    for index, record in enumerate(records):
        colour = corner_colour(record.run.corner, index)
        axis.plot(record.frequency / 1e6, record.lo_db, color=colour, linewidth=LINE, label=record.run.corner)
        axis.plot(record.frequency / 1e6, record.hi_db, color=colour, linewidth=LINE)
        axis.plot(record.model_frequency / 1e6, record.model_lo_db, color=colour, linewidth=LINE, linestyle="--")
        axis.plot(record.model_frequency / 1e6, record.model_hi_db, color=colour, linewidth=LINE, linestyle="--")
    axis.plot([], [], color="black", linewidth=LINE, label="transistors")
    axis.plot([], [], color="black", linewidth=LINE, linestyle="--", label="model")

    frequency_axis(axis)
    axis.set_ylim(-60, 5)
    axis.set_ylabel("gain from the input pins (dB)")
    axis.grid(True, which="both", linewidth=GRID)
    axis.legend(loc="center left", fontsize=8)
    date = run_date([path for record in records for path in record.files])
    axis.set_title(f"Low band (falling) and high band (rising) at code {NOMINAL}, before trim; model bench, {date}\n"
                   f"transistors: {netlist_words(records)}", fontsize=9)
    save(figure, png_path, command)


def plot_noise(record, png_path, command="python3 -m pielo.datasheet_plots"):
    transistors_uv = integrated_noise(record.frequency, record.density, NOISE_HZ) * 1e6
    model_uv = integrated_noise(record.model_frequency, record.model_density, NOISE_HZ) * 1e6

    figure, (axis,) = new_figure()
    axis.plot(record.frequency / 1e6, record.density * 1e9, color="tab:blue", linewidth=LINE,
              label=f"transistors, {transistors_uv:.1f} uVrms over 1 to 25 MHz")
    axis.plot(record.model_frequency / 1e6, record.model_density * 1e9, color="tab:blue", linewidth=LINE,
              linestyle="--", label=f"model, {model_uv:.1f} uVrms over 1 to 25 MHz")
    frequency_axis(axis)
    axis.set_ylim(bottom=0)
    axis.set_ylabel("low-band output noise (nV/rtHz, differential)")
    axis.grid(True, which="both", linewidth=GRID)
    axis.legend(loc="lower left", fontsize=8)
    date = run_date(record.files)
    axis.set_title(f"Low-band output noise at {record.run.corner}, code {NOMINAL}, from .noise; "
                   f"noise and model benches, {date}\ntransistors: {record.netlist}", fontsize=9)
    save(figure, png_path, command)
    return transistors_uv, model_uv


def plot_wakeup(record, png_path, command="python3 -m pielo.datasheet_plots"):
    columns, wake = record.columns, record.wake
    since_ns = (columns["time"] - wake.release_s) * 1e9
    bands = (("low band", "lop", "lon", wake.final_cm_lo_v, "tab:blue"),
             ("high band", "hip", "hin", wake.final_cm_hi_v, "tab:red"))
    t_wake_ns = wake.t_wake_s * 1e9
    view_ns = (WAKE_VIEW_S[0] * 1e9, min(since_ns[-1], max(WAKE_VIEW_S[1] * 1e9, 2 * t_wake_ns)))

    figure, (cm_axis, offset_axis) = new_figure(rows=2)
    for name, plus, minus, final, colour in bands:
        common = (columns[plus] + columns[minus]) / 2
        cm_axis.plot(since_ns, common * 1e3, color=colour, linewidth=LINE, label=f"{name} common mode")
        cm_axis.axhspan((final - wakeup.CM_TOLERANCE * abs(final)) * 1e3,
                        (final + wakeup.CM_TOLERANCE * abs(final)) * 1e3, color=colour, alpha=0.15, linewidth=0)
        offset_axis.plot(since_ns, (columns[plus] - columns[minus]) * 1e3, color=colour, linewidth=LINE,
                         label=f"{name} offset ({plus} - {minus})")
    offset_axis.axhspan(-wakeup.OFFSET_TOLERANCE_V * 1e3, wakeup.OFFSET_TOLERANCE_V * 1e3, color="gray", alpha=0.2,
                        linewidth=0)

    for axis in (cm_axis, offset_axis):
        axis.axvline(0, color="black", linewidth=LINE, linestyle=":")
        axis.axvline(t_wake_ns, color="black", linewidth=LINE, linestyle="--")
        axis.grid(True, linewidth=GRID)
        axis.legend(loc="upper right", fontsize=8)
    cm_axis.set_xlim(*view_ns)
    cm_axis.set_ylabel("common mode (mV)")
    offset_axis.set_ylabel("offset (mV)")
    offset_axis.set_xlabel("time from pd release (ns)")
    offset_axis.annotate(f"awake at {t_wake_ns:.1f} ns ({wake.limiting} last)", xy=(t_wake_ns, 0),
                         xytext=(6, -30), textcoords="offset points", fontsize=8)
    cm_axis.annotate("power-down: pins held at vss", xy=(view_ns[0], 0), xytext=(4, 6), textcoords="offset points",
                     fontsize=8)
    date = run_date(record.files)
    cm_axis.set_title(f"Wake-up at {record.run.corner} from pd release, input at rest, code {NOMINAL}; wakeup bench, "
                      f"{date}\ntransistors: {record.netlist}; shaded: 1% of final common mode, 2 mV offset",
                      fontsize=9)
    save(figure, png_path, command)
    return t_wake_ns


# Command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m pielo.datasheet_plots",
                                     description="Datasheet plots from signoff run folders (.../spec/BENCH/CORNER).")
    parser.add_argument("--model", nargs="+", required=True, type=Path, metavar="RUN",
                        help="model bench run folders, one a corner")
    parser.add_argument("--noise", required=True, type=Path, metavar="RUN", help="noise bench run folder")
    parser.add_argument("--wakeup", required=True, type=Path, metavar="RUN", help="wakeup bench run folder")
    parser.add_argument("--out", default=Path("doc"), type=Path, help="folder for the PNGs (default doc)")
    args = parser.parse_args(argv)
    command = "python3 -m pielo.datasheet_plots " + " ".join(shlex.quote(word) for word in argv)

    # Everything is read before anything is drawn, so that a bad input leaves no plot behind.
    try:
        corners = [folder.name for folder in args.model]
        if len(set(corners)) != len(corners):
            raise MeasurementError(f"model run folders repeat a corner: {' '.join(corners)}")
        bands = [load_bands(folder) for folder in args.model]
        noise_corner = args.noise.name
        if noise_corner not in corners:
            raise MeasurementError(f"no model run folder at the noise run's corner {noise_corner} "
                                   f"(model corners: {' '.join(corners)})")
        noise = load_noise(args.noise, args.model[corners.index(noise_corner)])
        wake = load_wakeup(args.wakeup)
        if not args.out.is_dir():
            raise MeasurementError(f"{args.out}: no such folder")

        plot_bands(bands, args.out / "bands.png", command)
        transistors_uv, model_uv = plot_noise(noise, args.out / f"noise_{noise.run.corner}.png", command)
        t_wake_ns = plot_wakeup(wake, args.out / f"wakeup_{wake.run.corner}.png", command)
    except MeasurementError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    print(f"bands: {', '.join(record.run.corner for record in bands)} -> {args.out / 'bands.png'}")
    print(f"noise at {noise.run.corner}: transistors {transistors_uv:.1f} uVrms, model {model_uv:.1f} uVrms "
          f"(1 to 25 MHz)")
    print(f"wake-up at {wake.run.corner}: {t_wake_ns:.1f} ns, {wake.wake.limiting} last")
    return 0


if __name__ == "__main__":
    sys.exit(main())
