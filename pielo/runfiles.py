"""Reading the tables and the alive line that a bench leaves in its run folder."""
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)

ALIVE_KEYS = ("iref_ua", "iref_nom_ua", "vcm_mv", "lo_cm_mv", "hi_cm_mv")
AC_KEY = "lo_2mhz_db"
IREF_RANGE = (0.7, 1.3)
CM_WINDOW_MV = 50.0
AC_GAIN_WINDOW_DB = 1.0

# The bias cell's reference current over the alive probe's current at tt, 27 C and 1.8 V
# (headroom bench, schematic netlist: 8.90881 uA over 12.9801 uA). It changes with the core.
PROBE_RATIO = 0.68634

# constant-gm law: reference current at tt, 27 C, and the resistor there
REFERENCE_UA = 9.03
REFERENCE_OHM = 17562.0
REFERENCE_KELVIN = 300.15
TEMPERATURE_EXPONENT = 0.9

# The probe's nominal is 0.85 to 1.17 of the law over the corners, crossings and mismatch
# samples of the whole run and the crossings of 2026-12-21; outside this range the probe itself
# is broken.
LAW_RANGE = (0.75, 1.33)


class MeasurementError(Exception):
    """A measurement that cannot give its figure."""


def parse_number(cell):
    if NUMBER.fullmatch(cell):
        return float(cell)
    if NOT_FINITE.fullmatch(cell):
        raise ValueError("NaN or infinite value")
    raise ValueError(f"non-numeric cell '{cell}'")


def read_table(path, columns):
    """Columns of a wrdata file (a line of vector names, then rows of numbers) by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0][1].split()
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name in '{lines[0][1].strip()}'")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)} (columns: {' '.join(names)})")

    rows = []
    for number, line in lines[1:]:
        cells = line.split()
        if len(cells) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(cells)} cells under {len(names)} column names")
        try:
            rows.append([parse_number(cell) for cell in cells])
        except ValueError as error:
            raise MeasurementError(f"{path}, line {number}: {error}") from None
    if not rows:
        raise MeasurementError(f"{path}: table has no rows")

    data = np.array(rows, dtype=float)
    return {name: data[:, names.index(name)] for name in columns}


def time_columns(path, table, time_name="time"):
    """The table with its time strictly increasing; repeated time points keep their last row."""
    time = table[time_name]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.nonzero(step < 0)[0][0]) + 3
        raise MeasurementError(f"{path}, line {row}: {time_name} goes backwards")
    keep = np.append(step > 0, True)
    if keep.sum() < 2:
        raise MeasurementError(f"{path}: fewer than two distinct {time_name} points")
    return {name: values[keep] for name, values in table.items()}


def sweep_columns(path, table, scale="frequency"):
    """The table with its frequency checked: positive and strictly increasing."""
    frequency = table[scale]
    if np.any(frequency <= 0):
        raise MeasurementError(f"{path}: {scale} not positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: {scale} not strictly increasing")
    return table


def read_alive(log_path, tag="alive"):
    """Every line of the log that starts with tag (an alive line), as dicts of name to value."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasurementError(f"{log_path}: file not found, so the bank's alive line cannot be checked")
    records = []
    for line in log_path.read_text(errors="replace").splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != tag:
            continue
        pairs = tokens[1:]
        if not pairs or len(pairs) % 2:
            raise MeasurementError(f"{log_path}: bad alive line '{line.strip()}' (names and values must pair)")
        record = {}
        for name, cell in zip(pairs[0::2], pairs[1::2]):
            if name in record:
                raise MeasurementError(f"{log_path}: bad alive line '{line.strip()}' ({name} twice)")
            try:
                record[name] = parse_number(cell)
            except ValueError as error:
                raise MeasurementError(f"{log_path}: bad alive line '{line.strip()}' ({name}: {error})") from None
        if "iref_nom_ua" not in record and "probe_ua" in record:
            lacking = [name for name in ("rpoly_ohm", "temp_c") if name not in record]
            if lacking:
                raise MeasurementError(f"{log_path}: {tag} line '{line.strip()}' has probe_ua but lacks "
                                       f"{', '.join(lacking)}, so the probe cannot be checked")
            record["iref_nom_ua"] = reference_nominal_ua(record["probe_ua"], record["rpoly_ohm"], record["temp_c"])
        records.append(record)
    if not records:
        raise MeasurementError(f"{log_path}: no {tag} line, so the bank cannot be shown alive")
    return records


def reference_nominal_ua(probe_ua, rpoly_ohm, temp_c):
    """The reference current a live bias cell gives in this run, in uA.

    probe_ua is the alive probe's current (benches/alive_probe.spice), a wide copy of the cell's
    constant-gm core with ideal mirrors in the same run, so it carries the run's device corner,
    poly and temperature, and PROBE_RATIO turns it into the cell's reference current. Over the
    five corners and seven crossings, each also at 1.62 and 1.98 V, a live cell without mismatch
    gives 0.976 to 1.017 of this (headroom bench, 2026-12-21), where the constant-gm law alone
    gives 0.88 to 1.13. The law still bounds the probe, so that a broken probe can't pass a dead
    bank.
    """
    if probe_ua <= 0:
        raise MeasurementError(f"alive line has probe_ua {probe_ua:g}, not positive")
    nominal = PROBE_RATIO * probe_ua
    law = constant_gm_ua(rpoly_ohm, temp_c)
    if not LAW_RANGE[0] <= nominal / law <= LAW_RANGE[1]:
        raise MeasurementError(
            f"alive probe gives a nominal of {nominal:g} uA, {100 * nominal / law:.0f}% of the constant-gm "
            f"law's {law:g} uA (75 to 133% needed), so the probe is not working")
    return nominal


def constant_gm_ua(rpoly_ohm, temp_c):
    """The constant-gm reference current for the run's poly and temperature, in uA.

    The beta multiplier sets gm*R, so the current goes as 1/R^2 of the poly. The mobility adds
    about T^0.9 (the bias cell at tt gives 0.810 at -40 C and 1.186 at 85 C of its 27 C value
    in I*R^2). rpoly_ohm is a strip of the cell's poly (R1's old length) measured in the same run. The law
    knows nothing of the device corner.
    """
    if rpoly_ohm <= 0:
        raise MeasurementError(f"alive line has rpoly_ohm {rpoly_ohm:g}, not positive")
    return (REFERENCE_UA * (REFERENCE_OHM / rpoly_ohm) ** 2
            * ((temp_c + 273.15) / REFERENCE_KELVIN) ** TEMPERATURE_EXPONENT)


def check_alive(record, need_ac=False):
    """Raises unless the record shows a live bank."""
    missing = [key for key in ALIVE_KEYS if key not in record]
    missing = ["probe_ua" if key == "iref_nom_ua" else key for key in missing]
    if missing:
        raise MeasurementError(f"alive line lacks {', '.join(missing)}")
    if record["iref_nom_ua"] <= 0:
        raise MeasurementError(f"alive line has iref_nom_ua {record['iref_nom_ua']:g}, not positive")

    ratio = record["iref_ua"] / record["iref_nom_ua"]
    if not IREF_RANGE[0] <= ratio <= IREF_RANGE[1]:
        raise MeasurementError(
            f"dead bank: iref {record['iref_ua']:g} uA is {100 * ratio:.0f}% of nominal "
            f"{record['iref_nom_ua']:g} uA (70 to 130% needed)")
    for key in ("lo_cm_mv", "hi_cm_mv"):
        offset = record[key] - record["vcm_mv"]
        if abs(offset) > CM_WINDOW_MV:
            raise MeasurementError(
                f"dead bank: {key} {record[key]:g} mV is {offset:+.1f} mV from vcm {record['vcm_mv']:g} mV "
                f"(within 50 mV needed)")

    if AC_KEY in record:
        if abs(record[AC_KEY]) > AC_GAIN_WINDOW_DB:
            raise MeasurementError(
                f"dead bank: low band gain at 2 MHz is {record[AC_KEY]:g} dB (within 1 dB needed)")
    elif need_ac:
        raise MeasurementError(f"alive line of an AC deck lacks {AC_KEY}")


def require_alive(run_dir, need_ac=False):
    """Checks every alive line in run.log."""
    records = read_alive(Path(run_dir) / "run.log")
    for record in records:
        check_alive(record, need_ac)
    return records

