"""Mismatch of a device with m= against the same units drawn one by one, under the kit's mismatch.

Run from the repository root: python3 benches/dev/mult_mismatch.py [SEEDS]
Each seed is one ngspice run at tt, 27 C, in its own folder under build/dev/mult_mismatch.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
OUT = Path("build/dev/mult_mismatch")
UNITS = 10
UNIT = "sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=1"

HEADER = f"""* m= against separate units
.param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/corners/tt.spice
.temp 27
"""


def deck(seed):
    lines = [HEADER, f".option seed={seed}", "vvdd vdd 0 1.8", "vpg pg 0 1.2"]

    # one device of m=10, ten units, one unit; each drain on its own 0.6 V source
    lines += ["vmult dm 0 0.6", f"xmult dm pg vdd vdd {UNIT} mult={UNITS} m={UNITS}"]
    lines += ["vsplit ds 0 0.6"] + [f"xunit{k} ds pg vdd vdd {UNIT} mult=1 m=1" for k in range(UNITS)]
    lines += ["vone d1 0 0.6", f"xone d1 pg vdd vdd {UNIT} mult=1 m=1"]
    lines += [".control", "op", "print i(vmult) i(vsplit) i(vone)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(seed):
    folder = OUT / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(seed))
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, check=True).stdout
    values = {name: float(value) for name, value in re.findall(r"i\((\w+)\) = (\S+)", log)}
    return [values["vmult"], values["vsplit"], values["vone"]]


def main():
    seeds = int(sys.argv[1]) if len(sys.argv) > 1 else 40
    currents = np.array([run(seed) for seed in range(1, seeds + 1)])
    sigma = 100 * currents.std(axis=0, ddof=1) / np.abs(currents.mean(axis=0))
    print(f"{seeds} seeds, pfet_01v8_lvt W=12 L=1 at 1.2 V gate, relative sigma of the drain current:")
    print(f"  one device of m={UNITS}: {sigma[0]:.2f}%")
    print(f"  {UNITS} separate units: {sigma[1]:.2f}%")
    print(f"  one unit: {sigma[2]:.2f}% (over sqrt({UNITS}): {sigma[2] / np.sqrt(UNITS):.2f}%)")


if __name__ == "__main__":
    main()
