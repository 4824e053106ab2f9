"""Trim span: the low band's corner at every code, at the trim conditions (27 C, 1.8 V)."""
import sys
from pathlib import Path

import numpy as np

from pielo.command import NOMINAL_CODE, TRIM_TEMP, TRIM_VDD, Corner, corner_frequency
from pielo.post import note
from pielo.runfiles import MeasurementError, read_table

CODES = tuple(range(16))
TABLE = "trim_span.txt"
COLUMNS = ("code", "fc_mhz")


def span(fc_mhz):
    """Figures of a table of fc in code order: fc(0000) and fc(1111) over fc(1000), the largest
    step between adjacent codes in percent, and the lower code of that step.

    fc must rise with code, since the trim search bisects on it.
    """
    fc = np.asarray(fc_mhz, dtype=float)
    if fc.shape != (len(CODES),):
        raise MeasurementError(f"{fc.size} trim codes in the table, not {len(CODES)}")
    if not np.all(np.isfinite(fc)) or np.any(fc <= 0):
        raise MeasurementError("an fc in the table is not a positive number")

    steps = 100 * (fc[1:] / fc[:-1] - 1)
    falling = np.nonzero(steps <= 0)[0]
    if falling.size:
        code = int(falling[0])
        raise MeasurementError(f"fc falls from code {code:04b} ({fc[code]:.3f} MHz) to {code + 1:04b} "
                               f"({fc[code + 1]:.3f} MHz), so the trim search cannot bisect")
    largest = int(np.argmax(steps))
    return fc[0] / fc[NOMINAL_CODE], fc[-1] / fc[NOMINAL_CODE], float(steps[largest]), largest


def read_span(path):
    """fc in MHz by code from the bench's table, which must hold each code once, in order."""
    table = read_table(path, COLUMNS)
    codes = table["code"]
    if codes.size != len(CODES) or np.any(codes != np.arange(len(CODES))):
        raise MeasurementError(f"{path}: codes {' '.join(f'{code:g}' for code in codes)}, not 0 to 15 in order")
    return table["fc_mhz"]


def write_span(path, fc_mhz):
    rows = [f"{code} {fc:.8g}" for code, fc in zip(CODES, fc_mhz)]
    Path(path).write_text(" ".join(COLUMNS) + "\n" + "\n".join(rows) + "\n")


def main():
    try:
        where = Corner()
        fc_mhz = [corner_frequency(where.run_dir / f"code_{code:04b}", where, code, TRIM_TEMP, TRIM_VDD) / 1e6
                  for code in CODES]
        write_span(where.run_dir / TABLE, fc_mhz)
        fc_mhz = read_span(where.run_dir / TABLE)
        for code, fc in zip(CODES, fc_mhz):
            step = f", step {100 * (fc / fc_mhz[code - 1] - 1):+.2f}%" if code else ""
            note(f"code {code:04b}: {fc:.3f} MHz, {fc / fc_mhz[NOMINAL_CODE]:.4f} of code 1000{step}")
        low, high, step, at = span(fc_mhz)
    except MeasurementError as error:
        note(f"trim_span: {error}")
        return 1

    note(f"largest step {step:.2f}% from code {at:04b} to {at + 1:04b}")
    print(f"low_ratio = {low:.6g}")
    print(f"high_ratio = {high:.6g}")
    print(f"step_pct = {step:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
