import tomllib
from pathlib import Path

import pytest

from pielo import headroom
from pielo.headroom import DECK, EXCLUDED, Device, judged, probe_deck, read_margins, smallest, walk
from pielo.runfiles import MeasurementError

CASE = Path(__file__).parent / "cases" / "headroom_bank.spice"
CASE_DEVICES = [
    ("xdut.xbias.xmh", "pielo_bias", "xmh", "sky130_fd_pr__pfet_01v8"),
    ("xdut.xbias.xref", "pielo_bias", "xref", "sky130_fd_pr__nfet_01v8"),
    *[(f"xdut.xlpf.{gm}.{name}", "pielo_gm", name, f"sky130_fd_pr__{model}")
      for gm in ("xin", "xout")
      for name, model in (("xm1", "nfet_01v8_lvt"), ("xm2", "nfet_01v8_lvt"), ("xt", "nfet_01v8"),
                          ("xs0", "nfet_01v8"), ("xp1", "pfet_01v8_lvt"))],
]
CASE_EXCLUDED = {"pielo_gm": {"xs0": "trim switch"}, "pielo_bias": {"xmh": "power switch"}}

TRIODE = Device("xdut.xlpf.xin.xs0", "pielo_gm", "xs0", "sky130_fd_pr__nfet_01v8")
TAIL = Device("xdut.xlpf.xin.xt", "pielo_gm", "xt", "sky130_fd_pr__nfet_01v8")
LOAD = Device("xdut.xlpf.xin.xp1", "pielo_gm", "xp1", "sky130_fd_pr__pfet_01v8_lvt")


def case_devices(text=None):
    return walk(CASE.read_text() if text is None else text)


def write_log(folder, lines):
    path = folder / "run.log"
    path.write_text("Circuit: * headroom\n" + "".join(line + "\n" for line in lines))
    return path


# hierarchy walk
def test_walk_finds_every_kit_mosfet_with_its_path():
    found = [(device.path, device.cell, device.name, device.model) for device in case_devices()]
    assert found == CASE_DEVICES


def test_device_vector_names_the_bsim_device_inside_the_kit_subckt():
    device = case_devices()[2]
    assert device.vector("vds") == "@m.xdut.xlpf.xin.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]"


def test_exclusions_leave_the_saturated_devices():
    kept = [device.path for device in judged(case_devices(), CASE_EXCLUDED)]
    assert kept == [path for path, _, name, _ in CASE_DEVICES if name not in ("xs0", "xmh")]


def test_undefined_subckt_fails():
    with pytest.raises(MeasurementError, match="pielo_lpf is not defined"):
        case_devices(CASE.read_text().replace(".subckt pielo_lpf", ".subckt pielo_lpf_old"))


def test_mosfet_flavour_not_judged_fails():
    text = CASE.read_text().replace("XT s nbias vss vss sky130_fd_pr__nfet_01v8 ",
                                    "XT s nbias vss vss sky130_fd_pr__nfet_01v8_hvt ")
    with pytest.raises(MeasurementError, match="nfet_01v8_hvt is a MOSFET"):
        case_devices(text)


def test_bank_without_its_top_instance_fails():
    with pytest.raises(MeasurementError, match="xdut"):
        case_devices(CASE.read_text().replace("xdut inp", "xbank inp"))


# exclusion table
def test_excluded_name_absent_from_the_netlist_fails():
    table = {"pielo_gm": {"xs0": "trim switch", "xs9": "trim switch"}}
    with pytest.raises(MeasurementError, match="pielo_gm xs9"):
        judged(case_devices(), table)


def test_exclusions_of_a_cell_the_netlist_lacks_wait_for_it():
    # the case bank has no subtractor
    table = {"pielo_gm": {"xs0": "trim switch"}, "pielo_sub": {"xmpu": "power-down pull-up"}}
    kept = judged(case_devices(), table)
    assert kept and all(device.cell != "pielo_sub" for device in kept)


def test_excluded_name_that_is_not_a_mosfet_fails():
    with pytest.raises(MeasurementError, match="pielo_gm xrf"):
        judged(case_devices(), {"pielo_gm": {"xrf": "degeneration resistor"}})


def test_every_exclusion_has_a_one_line_reason():
    for names in EXCLUDED.values():
        for name, reason in names.items():
            assert name == name.lower() and reason.strip() and "\n" not in reason


# deck
def test_probe_lines_go_before_the_decks_endc():
    text = probe_deck(DECK.read_text(), [TAIL, LOAD])
    body = text[text.index("echo \"alive"):]
    assert body.index("let vds_0 = @m.xdut.xlpf.xin.xt.msky130_fd_pr__nfet_01v8[vds]") < body.index(".endc")
    assert 'echo "device xdut.xlpf.xin.xp1 vds $&vds_1 vdsat $&vdsat_1"' in body
    assert text.count(".endc") == 1


# worst device
@pytest.mark.parametrize("order", [(TAIL, LOAD, TRIODE), (TRIODE, LOAD, TAIL)])
def test_worst_is_picked_in_either_order(tmp_path, order):
    values = {TAIL: "0.45 0.2", LOAD: "-0.35 -0.21", TRIODE: "0.02 0.11"}
    lines = [f"device {device.path} vds {values[device].split()[0]} vdsat {values[device].split()[1]}"
             for device in order]
    ranked = smallest(read_margins(write_log(tmp_path, lines), list(order)))
    assert [margin.device for margin in ranked] == [TRIODE, LOAD, TAIL]
    assert ranked[0].headroom == pytest.approx(-0.09)
    assert ranked[1].headroom == pytest.approx(0.14)


def test_negative_headroom_prints_negative(monkeypatch, capsys, tmp_path):
    log = write_log(tmp_path, [f"device {TRIODE.path} vds 0.02 vdsat 0.11",
                               f"device {TAIL.path} vds 0.45 vdsat 0.2"])
    ranked = smallest(read_margins(log, [TRIODE, TAIL]))
    monkeypatch.setattr(headroom, "Corner", lambda: None)
    monkeypatch.setattr(headroom, "measure", lambda where: ranked)
    assert headroom.main() == 0
    captured = capsys.readouterr()
    assert captured.out == "headroom_mv = -90\n"
    assert "xdut.xlpf.xin.xs0" in captured.err


# logs that cannot give the figure
def test_device_without_a_value_fails(tmp_path):
    log = write_log(tmp_path, [f"device {TAIL.path} vds 0.45 vdsat 0.2"])
    with pytest.raises(MeasurementError, match="no value for xdut.xlpf.xin.xp1"):
        read_margins(log, [TAIL, LOAD])


def test_empty_value_from_a_failed_let_fails(tmp_path):
    log = write_log(tmp_path, [f"device {TAIL.path} vds 0.45 vdsat 0.2", f"device {LOAD.path} vds  vdsat "])
    with pytest.raises(MeasurementError, match="bad device line"):
        read_margins(log, [TAIL, LOAD])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_margins(tmp_path / "run.log", [TAIL])


@pytest.mark.parametrize("line, message", [
    (f"device {TAIL.path} vds 0.45 vdsat nan", "NaN"),
    (f"device {TAIL.path} vds 0.45 vdsat 0.2x", "non-numeric"),
    (f"device {TAIL.path} vds 0.45", "bad device line"),
    (f"device {TAIL.path} vdsat 0.2 vds 0.45", "bad device line"),
    ("device xdut.xlpf.xin.xq vds 0.45 vdsat 0.2", "did not find"),
])
def test_garbled_log_fails(tmp_path, line, message):
    with pytest.raises(MeasurementError, match=message):
        read_margins(write_log(tmp_path, [line]), [TAIL])


def test_device_printed_twice_fails(tmp_path):
    line = f"device {TAIL.path} vds 0.45 vdsat 0.2"
    with pytest.raises(MeasurementError, match="printed twice"):
        read_margins(write_log(tmp_path, [line, line]), [TAIL])


def test_outside_signoff_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert headroom.main() == 1
    assert "headroom_mv" not in capsys.readouterr().out


# extracted biquad, devices numbered by Magic
DRAWN = Path(__file__).parent / "cases" / "headroom_drawn.spice"


def test_drawn_cell_excludes_by_kind_and_drops_dummies():
    kept = [device.path for device in judged(walk(DRAWN.read_text()), {"pielo_bias": {"xmh": "power switch"}})]
    assert kept == ["xdut.xbias.xref", "xdut.xbq1.x2", "xdut.xbq1.x4"]


def test_drawn_kind_absent_from_the_extraction_fails():
    text = DRAWN.read_text().replace(" w=10 l=8", " w=10 l=7.5")
    with pytest.raises(MeasurementError, match="pielo_lp_bq1 nfet_01v8_lvt l=8"):
        judged(walk(text), {"pielo_bias": {"xmh": "power switch"}})


def test_drawn_kinds_wait_for_the_extraction():
    kept = judged(case_devices(), CASE_EXCLUDED)
    assert all(device.cell != "pielo_lp_bq1" for device in kept)


def test_every_drawn_block_of_the_bank_has_its_kinds():
    configuration = tomllib.loads((Path(__file__).parent.parent / "signoff" / "pielo.toml").read_text())
    drawn = {cell["name"] for cell in configuration["cell"] if "layout" in cell}
    assert drawn and drawn <= set(headroom.EXCLUDED_DRAWN)
