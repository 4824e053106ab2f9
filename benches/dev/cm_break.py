"""Broken-loop check of cm_loops on the schematic bank: cm_break.py RUN_DIR.

RUN_DIR is a cm_loops run folder of the schematic bank (its run.sp and cells.spice). For each
loop, a copy of run.sp has that block's CMFB output broken by double injection, as cmfb_loop
breaks its copies, inside the whole bank; its margin is printed beside the figure that cm_loops
read from the same bank without the break. Runs in RUN_DIR/break_LOOP, one ngspice run a loop.
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pielo import cmfb
from pielo.runfiles import read_table

# loop: (block subckt, CMFB instance, cmc net, node over which the bank reaches it)
LOOPS = {
    "bq1_n1": ("pielo_lp_bq1", "xcm1", "cmc1", "xlpf.xbq1"),
    "bq1_n2": ("pielo_lp_bq1", "xcm2", "cmc2", "xlpf.xbq1"),
    "bq2_n1": ("pielo_lp_bq2", "xcm1", "cmc1", "xlpf.xbq2"),
    "bq2_n2": ("pielo_lp_bq2", "xcm2", "cmc2", "xlpf.xbq2"),
    "ap_n1": ("pielo_ap", "xcm1", "cmc1", "xap"),
    "ap_n2": ("pielo_ap", "xcm2", "cmc2", "xap"),
}

CONTROL = """.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 100e3 1e9
let tv = -v({driver})/v({load})
alterparam sw=1
reset
ac dec 40 100e3 1e9
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti = (1+i({probe}))/(-i({probe}))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.txt tv_re tv_im ti_re ti_im
.endc
.end
"""


def broken_deck(text, subckt, instance, cmc, path):
    """run.sp with the CMFB's output line of one block broken, and the double injection's control."""
    block = re.search(rf"^\.subckt {subckt} .*?^\.ends {subckt}\s*$", text, re.M | re.S)
    if not block:
        raise SystemExit(f"no subckt {subckt} in the run's deck")
    body = block.group(0)
    line = re.search(rf"^{instance} (.*)$", body, re.M)
    pins = line.group(1).split()
    if pins.count(cmc) != 1:
        raise SystemExit(f"{instance} of {subckt} does not drive {cmc} once")
    pins[pins.index(cmc)] = f"{cmc}_driver"
    probe = (f"{instance} {' '.join(pins)}\n"
             f"vbreak {cmc} {cmc}_driver dc 0 ac {{1-sw}}\n"
             f"ibreak 0 {cmc}_driver dc 0 ac {{sw}}")
    body = body.replace(line.group(0), probe)
    text = text.replace(block.group(0), body)
    driver, load = f"xdut.{path}.{cmc}_driver", f"xdut.{path}.{cmc}"
    text = text[:text.index(".control")] + ".param sw=0\n" + CONTROL.format(driver=driver, load=load, probe=f"v.xdut.{path}.vbreak")
    return text


def main(run_dir):
    run_dir = Path(run_dir)
    text = (run_dir / "run.sp").read_text()
    for name, (subckt, instance, cmc, path) in LOOPS.items():
        folder = run_dir / f"break_{name}"
        folder.mkdir(exist_ok=True)
        (folder / "cells.spice").write_text((run_dir / "cells.spice").read_text())
        (folder / "run.sp").write_text(broken_deck(text, subckt, instance, cmc, path))
        with open(folder / "run.log", "w") as log:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
        table = read_table(folder / "loop.txt", ("frequency", "tv_re", "tv_im", "ti_re", "ti_im"))
        loop_gain = cmfb.double_injection_loop_gain(table["tv_re"] + 1j * table["tv_im"],
                                                    table["ti_re"] + 1j * table["ti_im"])
        margin, crossover = cmfb.phase_margin(table["frequency"], loop_gain)
        print(f"{name}: broken in the bank {margin:.1f} deg at {crossover / 1e6:.4g} MHz")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.splitlines()[0])
    main(sys.argv[1])
