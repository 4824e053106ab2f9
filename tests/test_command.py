import pytest

from pielo.command import BENCHES, deck_text, expand, supplied_cells
from pielo.runfiles import MeasurementError


class Where:
    header = "/runs/header.spice"
    netlist = "/runs/cells.spice"
    supplied = {"pielo_gm", "pielo_lp_bq1"}


def test_expand_inlines_the_project_includes():
    text = expand((BENCHES / "lp_corner.sp").read_text())
    assert "$ROOT" not in text
    assert ".subckt pielo_bank " in text
    assert ".subckt pielo_lp_bq1 " in text


@pytest.mark.parametrize("code, bits", [(0b1011, "code3=1 code2=0 code1=1 code0=1"),
                                        (0b0100, "code3=0 code2=1 code1=0 code0=0")])
def test_code_bits_in_msb_order(code, bits):
    text = deck_text(BENCHES / "lp_corner.sp", Where, code, 27.0, 1.8)
    assert f".param {bits}\n" in text
    assert text.count(".param code3=") == 1


def test_corner_lines_follow_the_header():
    text = deck_text(BENCHES / "thd.sp", Where, 0b1000, -40.0, 1.62)
    assert text.index(".include /runs/header.spice") < text.index(".temp -40.0") < text.index(".control")
    assert ".param vdd=1.62\n" in text


def test_deck_without_a_code_line_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* no code line\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="trim-code"):
        deck_text(deck, Where, 0b1000, 27.0, 1.8)


def test_supplied_cells_replace_the_project_copy():
    text = deck_text(BENCHES / "lp_corner.sp", Where, 0b1000, 27.0, 1.8)
    assert ".subckt pielo_lp_bq1 " not in text
    assert ".subckt pielo_lp_bq2 " in text
    assert "xbq1 " in text


def test_netlist_read_for_its_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt pielo_gm a b\nr1 a b 1k\n.ends\n.SUBCKT Pielo_LP_BQ1 a\n.ends\n")
    assert supplied_cells(netlist) == {"pielo_gm", "pielo_lp_bq1"}


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        supplied_cells(tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        supplied_cells(empty)
