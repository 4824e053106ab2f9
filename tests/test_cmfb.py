"""Tian loop gain and phase margin on analytic loops."""
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pielo.cmfb import double_injection_loop_gain, phase_margin, ratio_loop_gain
from pielo.post import CM_LOOPS, post_cm_loops
from pielo.runfiles import MeasurementError


def grid(start=1e3, stop=1e10, per_decade=40):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


def poles_loop(gain, poles_hz):
    def loop(frequency):
        value = np.full(np.shape(frequency), gain, dtype=complex)
        for pole in poles_hz:
            value = value / (1 + 1j * np.asarray(frequency) / pole)
        return value
    return loop


def exact_margin(loop):
    crossover = brentq(lambda log_f: abs(loop(10 ** log_f)) - 1, 0, 12)
    return 180 + math.degrees(sum(-math.atan(10 ** crossover / pole) for pole in loop.poles))


def make_loop(gain, poles_hz):
    loop = poles_loop(gain, poles_hz)
    loop.poles = poles_hz
    return loop


def injections(loop_gain, frequency):
    """Tv and Ti at a break between a driver of 1 kohm and a load of 50 kohm || 0.2 pF."""
    ratio = 1e3 / (50e3 / (1 + 2j * math.pi * frequency * 50e3 * 0.2e-12))
    return loop_gain * (1 + ratio) + ratio, loop_gain * (1 + 1 / ratio) + 1 / ratio


TWO_POLE = make_loop(1e3, [1e4, 30e6])
THREE_POLE = make_loop(300.0, [1e5, 5e6, 60e6])


def test_double_injection_recovers_the_loop_gain():
    frequency = grid()
    loop_gain = TWO_POLE(frequency)
    assert np.allclose(double_injection_loop_gain(*injections(loop_gain, frequency)), loop_gain, rtol=1e-9)


@pytest.mark.parametrize("loop", [TWO_POLE, THREE_POLE], ids=["two_pole", "three_pole"])
def test_known_margin(loop):
    frequency = grid()
    expected = exact_margin(loop)
    margin, crossover = phase_margin(frequency, double_injection_loop_gain(*injections(loop(frequency), frequency)))
    assert margin == pytest.approx(expected, abs=0.3)
    assert abs(loop(crossover)) == pytest.approx(1, abs=0.02)


def test_margin_past_minus_180_unwraps():
    # Four poles take the phase through -180 before the crossover; the margin is negative.
    loop = make_loop(1e4, [1e3, 1e5, 2e5, 3e5])
    margin, _ = phase_margin(grid(), loop(grid()))
    assert margin == pytest.approx(exact_margin(loop), abs=0.3)
    assert margin < 0


def test_positive_feedback_fails():
    frequency = grid()
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin(frequency, double_injection_loop_gain(*injections(-TWO_POLE(frequency), frequency)))


def test_small_loop_fails():
    frequency = grid()
    with pytest.raises(MeasurementError, match="below 1"):
        phase_margin(frequency, make_loop(0.5, [1e4])(frequency))


def test_no_crossover_fails():
    frequency = grid(1e3, 1e6)
    with pytest.raises(MeasurementError, match="never falls through 1"):
        phase_margin(frequency, TWO_POLE(frequency))


# The loop deck copies each node's capacitors from the level files; these keep them in step.
ROOT = Path(__file__).resolve().parent.parent
LOOP_DECK = ROOT / "benches" / "cmfb_loop.sp"
LOOPS = {"bq1_n1", "bq1_n2", "bq2_n1", "bq2_n2", "ap_n1", "ap_n2", "sub", "vcm"}

COPIES = {
    "pielo_lp_bq1.spice": {
        "bq1_n1_mim": ["xc1p", "xc1n"], "bq1_n2_mim": ["xc2p", "xc2n"],
        "bq1_n1_wire": ["cw1p", "cw1n"], "bq1_n2_wire": ["cw2p", "cw2n"], "bq1_cmc_wire": ["cwc1", "cwc2"],
    },
    "pielo_lp_bq2.spice": {
        "bq2_n1_mim": ["xc1p", "xc1n"], "bq2_n2_mim": ["xc2p", "xc2n"],
        "bq2_n1_wire": ["cw1p", "cw1n"], "bq2_n2_wire": ["cw2p", "cw2n"], "bq2_cmc_wire": ["cwc1", "cwc2"],
    },
    "pielo_lpf.spice": {"lpf_mid_wire": ["cwmp", "cwmn"]},
    "pielo_ap.spice": {
        "ap_n1_mim": ["xc1p", "xc1n"], "ap_ff_mim": ["xcfp", "xcfn"],
        "ap_n1_wire": ["cw1p", "cw1n"], "ap_n2_wire": ["cw2p", "cw2n"], "ap_n2_shield_wire": ["cwfp", "cwfn"],
        "ap_cmc_wire": ["cwc1", "cwc2"],
    },
    "pielo_bank.spice": {
        "bank_nbias_wire": ["cwnb"], "bank_pcas_wire": ["cwpc"], "bank_ncas_wire": ["cwnc"],
        "bank_vcm_wire": ["cwvc"], "bank_ap_wire": ["cwap", "cwan"], "bank_lo_wire": ["cwlp", "cwln"],
        "bank_lo_int_wire": ["cwip", "cwin"], "bank_lo_res_l": ["xrlp", "xrln"],
        "bank_hi_wire": ["cwhp", "cwhn"], "bank_cmc_wire": ["cwcs"],
    },
}
FIXTURE_COPIES = {"source_leg": ["rsp", "rsn"], "sampler": ["cslp", "csln", "cshp", "cshn"]}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnuk])?", text.lower())
    assert match, f"not a SPICE number: {text}"
    return float(match.group(1)) * (1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1.0))


def instances(path):
    """Element name to (value or MIM side, MIM other side, or poly length) for every C, R, MIM and
    poly resistor line, and each MIM's count of units."""
    found = {}
    units = {}
    for line in path.read_text().lower().splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "crx":
            continue
        if tokens[0][0] == "x" and "sky130_fd_pr__res_high_po" in tokens:
            sizes = dict(token.split("=", 1) for token in tokens if "=" in token)
            found[tokens[0]] = (spice_number(sizes["l"]),)
            continue
        if tokens[0][0] == "x":
            if "sky130_fd_pr__cap_mim_m3_1" not in tokens:
                continue
            sizes = dict(token.split("=", 1) for token in tokens if "=" in token)
            found[tokens[0]] = (spice_number(sizes["w"]), spice_number(sizes["l"]))
            units[tokens[0]] = spice_number(sizes.get("m", "1"))
        else:
            found[tokens[0]] = (spice_number(tokens[3]),)
    return found, units


def deck_parameters():
    values = {}
    for line in LOOP_DECK.read_text().lower().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if not value.startswith("{"):
                    values[name] = spice_number(value)
    return values


@pytest.mark.parametrize("level", sorted(COPIES))
def test_loop_deck_capacitors_match_the_level_file(level):
    parameters = deck_parameters()
    found, units = instances(ROOT / "spice" / level)
    copied = {name for names in COPIES[level].values() for name in names}
    assert set(found) == copied, f"{level} has capacitors the loop deck does not copy, or lost some"
    for parameter, names in COPIES[level].items():
        for name in names:
            assert all(value == pytest.approx(parameters[parameter], rel=1e-9) for value in found[name]), \
                f"{parameter} = {parameters[parameter]:g} in the loop deck, {name} is {found[name]} in {level}"
            if name in units:
                count = parameters.get(parameter.replace("_mim", "_units"), 1.0)
                assert units[name] == count, f"{name} has m={units[name]:g} in {level}, the loop deck {count:g}"


def test_loop_deck_fixture_values_match():
    parameters = deck_parameters()
    found, _ = instances(ROOT / "benches" / "fixture.spice")
    for parameter, names in FIXTURE_COPIES.items():
        for name in names:
            assert found[name][0] == pytest.approx(parameters[parameter], rel=1e-9)


def test_loop_deck_writes_every_named_loop():
    configuration = tomllib.loads((ROOT / "signoff" / "pielo.toml").read_text())
    (bench,) = [bench for bench in configuration["bench"] if bench["name"] == "cmfb_loop"]
    named = set(re.search(r"--loops (\S+)", bench["post"]).group(1).split(","))
    written = set(re.findall(r"^wrdata loop_(\w+)\.txt", LOOP_DECK.read_text(), re.MULTILINE))
    assert named == written == LOOPS


# cm_loops: two injections, neither cutting the loop
CM_DECK = ROOT / "benches" / "cm_loops.sp"
ALIVE_LINE = "alive iref_ua 10.61 iref_nom_ua 10.6 vcm_mv 852.1 lo_cm_mv 851.7 hi_cm_mv 853.0"


def test_two_ratios_recover_the_loop_gain():
    frequency = grid()
    loop_gain = THREE_POLE(frequency)
    # node over cmc: the loads and the node, inverting; cmc over node: the CMFB
    forward = -2e-3 * 50e3 / (1 + 1j * frequency / 1e5)
    backward = loop_gain / -forward
    margin, _ = phase_margin(frequency, ratio_loop_gain(forward, backward))
    assert np.allclose(ratio_loop_gain(forward, backward), loop_gain, rtol=1e-9)
    assert margin == pytest.approx(exact_margin(THREE_POLE), abs=0.3)


def test_cm_deck_injects_every_loop_of_the_post():
    text = CM_DECK.read_text()
    loops = re.search(r"^set loops = \( (.*) \)$", text, re.M).group(1).split()
    assert tuple(loops) == CM_LOOPS
    injections = re.search(r"^set injs = \( (.*) \)$", text, re.M).group(1).split()
    sources = set(re.findall(r"^(i\S+) 0 \S+ dc 0 ac 0$", text, re.M))
    for name in injections:
        assert {name + "c", name + "p", name + "n"} <= sources
    for key in ("cmcs", "sideps", "sidens"):
        nets = re.search(rf"^set {key} = \( (.*) \)$", text, re.M).group(1).split()
        assert len(nets) == len(loops)
        for net in nets:
            assert re.search(rf"^i\S+ 0 {re.escape(net)} dc 0 ac 0$", text, re.M), net


def test_cm_post_reads_every_loop(tmp_path):
    frequency = grid(1e5, 1e9)
    loop_gain = TWO_POLE(frequency)
    forward = -np.ones_like(loop_gain) * 10
    for name in CM_LOOPS:
        for side, ratio in (("cmc", forward), ("node", loop_gain / 10)):
            rows = "\n".join(f"{f:.10e} {r.real:.10e} {r.imag:.10e}" for f, r in zip(frequency, ratio))
            (tmp_path / f"from_{side}_{name}.txt").write_text("frequency r_re r_im\n" + rows + "\n")
    (tmp_path / "run.log").write_text(ALIVE_LINE + "\n")
    figures = dict(post_cm_loops(tmp_path))
    assert figures["pm_deg"] == pytest.approx(exact_margin(TWO_POLE), abs=0.3)
    (tmp_path / "from_node_ap_n2.txt").unlink()
    with pytest.raises(MeasurementError, match="from_node_ap_n2.txt"):
        post_cm_loops(tmp_path)
