"""The drawn gm cells' poly strips against their schematics.

signoff's LVS matches the devices but not a resistor's length, so a strip drawn from a stale
size list would pass it; each cell's size list in layout/ must give its schematic's lengths.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SERIES = ("R3", "R2", "R1", "R0", "RB")
BRANCH = ("G2", "G1", "G0A")


def schematic_lengths(cell):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    found = dict(re.findall(r"\{name=(\w+)\b[^}]*?\bL=([\d.]+)[^}]*model=res_high_po", text))
    found.update(re.findall(r"\{name=(\w+)\b[^}]*?\bL=([\d.]+)[^}]*res_high_po_0p69", text))
    return {name: float(length) for name, length in found.items()}


def tcl_list(text, key):
    match = re.search(rf"^\s*{key}\s+(\{{[^}}]*\}}|\S+)", text, re.M)
    return None if match is None else [float(value) for value in match.group(1).strip("{}").split()]


def drawn_sizes(cell):
    unit = (ROOT / "layout" / "pielo_gm.tcl").read_text()
    unit = unit[unit.index("set pielo_gm_sizes {"):]
    sizes = {key: tcl_list(unit, key) for key in ("ladder", "branch", "rs_l")}
    if cell != "pielo_gm":
        own = (ROOT / "layout" / f"{cell}.tcl").read_text()
        for key in sizes:
            value = tcl_list(own, key)
            if value is not None:
                sizes[key] = value
    return sizes


@pytest.mark.parametrize("cell", ["pielo_gm", "pielo_gm_lean", "pielo_gm_lin"])
def test_drawn_strips_are_the_schematic_lengths(cell):
    lengths = schematic_lengths(cell)
    sizes = drawn_sizes(cell)
    assert sizes["ladder"] == pytest.approx([lengths[name] for name in SERIES], abs=1e-9)
    assert sizes["branch"] == pytest.approx([lengths[name] for name in BRANCH], abs=1e-9)
    assert lengths["G0B"] == pytest.approx(lengths["G0A"], abs=1e-9)
    assert sizes["rs_l"] == pytest.approx([lengths["RS1"]], abs=1e-9)
    assert lengths["RS2"] == pytest.approx(lengths["RS1"], abs=1e-9)
