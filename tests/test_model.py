import math

import numpy as np
import pytest
from scipy.integrate import quad

from pielo import fit, model
from pielo.model_bench import cell_kinds, check_block, cmfb_kinds, mismatch_corner, worst_error
from pielo.runfiles import MeasurementError

GM = 300e-6
TARGET_HZ = 25e6
BUTTERWORTH_Q = (1 / (2 * math.cos(math.pi / 8)), 1 / (2 * math.cos(3 * math.pi / 8)))
KT = model.BOLTZMANN * 300.15


def ideal_cell(gm=GM, **changes):
    values = dict(gm=gm, pole_hz=math.inf, c_in=0.0, g_in=0.0, c_out=0.0, g_out=0.0, c_rev=0.0)
    values.update(changes)
    return model.Cell(**values)


def biquad_capacitors(q, hz=TARGET_HZ, gm=GM):
    """C1 and C2 per side for omega0 = 2 Gm / sqrt(C1 C2) and Q = sqrt(C1 / C2)."""
    product = (2 * gm / (2 * np.pi * hz)) ** 2
    return math.sqrt(product) * q, math.sqrt(product) / q


# the low band's pins reached from the low-pass output through 1 mohm, with no load on them
SHORT = [("lpf", 1, "lo", 1, 1e-3), ("lpf", -1, "lo", -1, 1e-3)]


def ideal_bank(cells=None, sub_gain=1.0, sub_imbalance=1.0, resistors=SHORT):
    """Butterworth low-pass at 25 MHz and an all-pass of Q 0.765, unit cells, no parasitics."""
    capacitors = []
    for (n1, out), q in zip((("bq1.n1", "mid"), ("bq2.n1", "lpf")), BUTTERWORTH_Q):
        c1, c2 = biquad_capacitors(q)
        capacitors += [(n1, 1, None, 0, 2 * c1), (out, 1, None, 0, 2 * c2)]

    # all-pass: C1 from node 1 to the crossed input, node 2's whole capacitance fed from the input
    c1, c2 = biquad_capacitors(1 / 0.765)
    capacitors += [("ap.n1", 1, "in", -1, 2 * c1), ("ap", 1, "in", 1, 2 * c2)]
    capacitors += [("hi", 1, None, 0, 2e-18)]

    sub = model.Subtractor(gm_ap=GM, gm_lo=GM * sub_imbalance, pole_hz=math.inf, c_in=0.0, g_out=2 * GM / sub_gain, c_out=0.0)
    cells = cells or {name: ideal_cell() for name, *_ in model.bank_cells()}
    return model.Bank(cells=cells, c_cmfb=0.0, subtractor=sub, capacitors=capacitors, temperature_c=27.0,
                      resistors=list(resistors))


def biquad(frequency, q, hz=TARGET_HZ):
    s = 1j * frequency / hz
    return 1 / (s * s + s / q + 1)


# the gm-C equations

def test_low_band_is_the_two_biquads():
    frequency = np.logspace(6, 8, 41)
    expected = biquad(frequency, BUTTERWORTH_Q[0]) * biquad(frequency, BUTTERWORTH_Q[1])
    assert np.allclose(ideal_bank().low_band(frequency), expected, rtol=1e-9, atol=1e-12)


# where a fourth-order Butterworth is exactly 3.0 dB down, a hair under its 3.01 dB omega0
THREE_DB_HZ = TARGET_HZ * (10 ** 0.3 - 1) ** (1 / 8)


def test_butterworth_corner_is_omega0():
    frequency = np.logspace(6, np.log10(60e6), 2001)
    assert model.corner_frequency(ideal_bank(), frequency) == pytest.approx(THREE_DB_HZ, rel=2e-5)


def test_corner_scales_with_gm():
    frequency = np.logspace(6, np.log10(60e6), 2001)
    faster = ideal_bank(cells={name: ideal_cell(gm=1.1 * GM) for name, *_ in model.bank_cells()})
    assert model.corner_frequency(faster, frequency) == pytest.approx(1.1 * THREE_DB_HZ, rel=2e-5)


def test_all_pass_has_unit_gain_and_low_band_delay():
    frequency = np.logspace(6, 8, 41)
    response = ideal_bank().responses(frequency)
    gain = np.abs(response["ap"] / response["in"])
    assert np.allclose(gain, 1.0, atol=1e-9)
    phase = np.unwrap(np.angle(response["ap"] / response["in"]))
    assert phase[-1] < -np.pi


def test_damping_cell_sets_q():
    # a weaker damping cell in the second biquad raises its Q: the response peaks above 0 dB
    cells = {name: ideal_cell() for name, *_ in model.bank_cells()}
    cells["bq2.xdamp"] = ideal_cell(gm=0.5 * GM)
    frequency = np.logspace(6, 8, 201)
    assert np.max(np.abs(ideal_bank(cells).low_band(frequency))) > 1.1
    assert np.max(np.abs(ideal_bank().low_band(frequency))) < 1.0 + 1e-6


def test_excess_phase_raises_the_corner():
    frequency = np.logspace(6, np.log10(60e6), 2001)
    lagging = ideal_bank(cells={name: ideal_cell(pole_hz=25e6 / math.tan(math.radians(1.0)))
                                for name, *_ in model.bank_cells()})
    assert model.corner_frequency(lagging, frequency) > 1.01 * TARGET_HZ


def test_residue_of_a_matched_bank_is_small_and_a_pair_imbalance_shows():
    # the two paths' equal delay at DC leaves about -66 dB; a gain error of the whole
    # subtractor does not add to it, but 20% more gain on the low-band pair gives -16 dB
    assert model.residue_db(ideal_bank()) < -60
    assert model.residue_db(ideal_bank(sub_gain=1.2)) < -60
    assert model.residue_db(ideal_bank(sub_imbalance=1.2)) == pytest.approx(20 * math.log10(0.2), abs=0.1)


# noise

def test_source_noise_integral():
    # Only the 50 ohm source is noisy. Its 4kT * 50 reaches the low band as the source's own
    # signal does, which the all-pass's input capacitance loads a little near 25 MHz.
    bank = ideal_bank()
    density = 4 * KT * 2 * model.SOURCE_OHM
    expected, _ = quad(lambda f: density * abs(bank.responses(np.array([f]))["lo"][0]) ** 2, 1e6, 25e6)
    assert model.integrated_noise(bank, points=2001) == pytest.approx(math.sqrt(expected), rel=1e-4)
    assert bank.output_noise(np.array([1e6]))[0] == pytest.approx(density, rel=1e-3)
    butterworth, _ = quad(lambda f: density / (1 + (f / TARGET_HZ) ** 8), 1e6, 25e6)
    assert model.integrated_noise(bank) == pytest.approx(math.sqrt(butterworth), rel=0.01)


def test_cell_noise_reaches_the_output():
    quiet = ideal_bank()
    cells = dict(quiet.cells)
    density = np.full(3, 1e-22)
    cells["bq2.xint"] = ideal_cell(noise_hz=np.array([1e6, 1e7, 1e8]), noise_a2=density)
    noisy = ideal_bank(cells)
    # at 1 MHz bq2's node 2 is nearly a bare capacitor on xint's current: |Z| = 1 / (w C2)
    _, c2 = biquad_capacitors(BUTTERWORTH_Q[1])
    added = noisy.output_noise(np.array([1e6]))[0] - quiet.output_noise(np.array([1e6]))[0]
    assert added == pytest.approx(1e-22 * (TARGET_HZ / 1e6) ** 2 / (2 * GM) ** 2, rel=0.05)
    assert c2 > 0


# third-order distortion

def test_cubic_from_two_amplitudes():
    g3, g5 = -0.02, 0.5
    amplitudes = (0.1, 0.2)
    firsts = [1.0 + 0j, 1.0 + 0j]
    thirds = [g3 * a ** 3 / 4 + 5 * g5 * a ** 5 / 16 for a in amplitudes]
    assert fit.cubic(amplitudes, thirds, firsts) == pytest.approx((g3, g5), rel=1e-9)


def tone_table(path, g1, g3, amplitudes):
    time = np.arange(0, 1.6e-6, 0.5e-9)
    rows = [time]
    for amplitude in amplitudes:
        drive = amplitude * np.sin(2 * np.pi * fit.TONE_HZ * time)
        # the table holds currents into the cell, the negative of its output
        rows.append(-(g1 * drive + g3 * drive ** 3))
    np.savetxt(path, np.column_stack(rows), header="time it1 it2", comments="")


def test_tone_cubic_recovers_a_known_cubic(tmp_path):
    tone_table(tmp_path / "gm_tran.txt", 6e-4, -2e-3, (0.1, 0.2))
    g1, g3, g5 = fit.tone_cubic(tmp_path / "gm_tran.txt", (0.1, 0.2))
    assert g3 == pytest.approx(-2e-3, rel=1e-3)
    assert abs(g5) < 1e-5
    # the fundamental at the first amplitude carries the cubic's compression
    assert g1 == pytest.approx(6e-4 + 0.75 * -2e-3 * 0.01, rel=1e-3)


def test_hd3_of_one_cubic_cell():
    # a cubic only in bq1's input cell: at 1 MHz bq1 and bq2 pass both tones nearly flat
    cells = {name: ideal_cell() for name, *_ in model.bank_cells()}
    cells["bq1.xin"] = ideal_cell(g3=-0.02)
    amplitude = 0.1
    hd3 = ideal_bank(cells).hd3(amplitude, 1e6)
    # xin's third-order current against its linear one, 2 Gm
    assert hd3 == pytest.approx(0.02 * amplitude ** 2 / 4 / (2 * GM), rel=0.05)


# the low band's output resistor and the subtractor's zero

def test_output_resistor_puts_its_pole_on_the_low_band():
    # 500 ohm a side into 0.5 pF on the pins: the pins follow the low-pass output through 1 / (1 + s R C)
    resistors = [("lpf", 1, "lo", 1, 500.0), ("lpf", -1, "lo", -1, 500.0)]
    bank = ideal_bank(resistors=resistors)
    bank.capacitors.append(("lo", 1, None, 0, 2 * 0.5e-12))
    frequency = np.array([10e6, 100e6, 600e6])
    response = bank.responses(frequency)
    expected = 1 / (1 + 2j * np.pi * frequency * 500 * 0.5e-12)
    assert np.allclose(response["lo"] / response["lpf"], expected, rtol=1e-9)


def test_output_resistor_noise():
    # with the input cells silent and the source shorted out by a huge capacitor on the pins'
    # far side, the pins carry the resistor's own 4kTR a side, twice that differential
    resistors = [("lpf", 1, "lo", 1, 1e3), ("lpf", -1, "lo", -1, 1e3)]
    bank = ideal_bank(resistors=resistors)
    bank.capacitors.append(("lpf", 1, None, 0, 2e-6))
    density = bank.output_noise(np.array([10e6]))[0]
    assert density == pytest.approx(2 * 4 * KT * 1e3, rel=1e-3)


def test_subtractor_lag_with_zero_and_poles():
    sub = model.Subtractor(gm_ap=1e-3, gm_lo=1e-3, pole_hz=500e6, c_in=0.0, g_out=1e-3, c_out=0.0,
                           zero_hz=200e6, pole2_hz=3e9)
    frequency = np.array([200e6])
    expected = (1 + 1j) / ((1 + 0.4j) * (1 + 1j / 15))
    assert sub.lag(frequency)[0] == pytest.approx(expected, rel=1e-12)
    plain = model.Subtractor(gm_ap=1e-3, gm_lo=1e-3, pole_hz=500e6, c_in=0.0, g_out=1e-3, c_out=0.0)
    assert plain.lag(frequency)[0] == pytest.approx(1 / (1 + 0.4j), rel=1e-12)


@pytest.mark.parametrize("zero, pole, pole2", [(215e6, 540e6, 4e9), (300e6, 450e6, 2.5e9)])
def test_zero_two_poles_fit(zero, pole, pole2):
    frequency = np.logspace(np.log10(5e6), np.log10(2e9), 120)
    x = 1j * frequency
    response = 2.3e-3 * (1 + x / zero) / ((1 + x / pole) * (1 + x / pole2))
    g0, z, p1, p2 = fit.zero_two_poles(frequency, response)
    assert (g0, z, p1, p2) == pytest.approx((2.3e-3, zero, pole, pole2), rel=1e-4)


def test_zero_two_poles_fit_refuses_a_dead_pair():
    frequency = np.logspace(np.log10(5e6), np.log10(2e9), 40)
    with pytest.raises(MeasurementError, match="not a positive number"):
        fit.zero_two_poles(frequency, np.zeros(40, dtype=complex))


BANK_NETLIST = """* test
.subckt pielo_bank inp inn lop lon hip hin vcm
xrlp lpp lop vss sky130_fd_pr__res_high_po w=5.73 l=7.5
xrln lpn lon vss sky130_fd_pr__res_high_po w=5.73 l=7.5
xrb nbias vss vss sky130_fd_pr__res_high_po w=1.41 l=75.05
.ends pielo_bank
"""
BANK_NETS = {"lpp": ("lpf", 1), "lpn": ("lpf", -1), "lop": ("lo", 1), "lon": ("lo", -1)}


def test_resistors_from_a_netlist():
    lines = fit.subckt_lines(BANK_NETLIST, "pielo_bank")
    found, capacitance = fit.resistors(lines, BANK_NETS, {(5.73, 7.5): (498.0, 6e-15)})
    assert found == [("lpf", 1, "lo", 1, 498.0), ("lpf", -1, "lo", -1, 498.0)]
    assert sorted(capacitance) == sorted([("lpf", 1, None, 0, 3e-15), ("lo", 1, None, 0, 3e-15),
                                          ("lpf", -1, None, 0, 3e-15), ("lo", -1, None, 0, 3e-15)])


def test_unknown_resistor_size_fails():
    lines = fit.subckt_lines(BANK_NETLIST, "pielo_bank")
    with pytest.raises(MeasurementError, match="5.73 x 7.5"):
        fit.resistors(lines, BANK_NETS, {})


# fits of the block runs

def test_one_pole_fit():
    frequency = np.linspace(5e6, 50e6, 20)
    response = 3e-4 / (1 + 1j * frequency / 3e9)
    g0, pole = fit.one_pole(frequency, response)
    assert g0 == pytest.approx(3e-4, rel=1e-9)
    assert pole == pytest.approx(3e9, rel=1e-6)


def test_shunt_fit():
    frequency = np.linspace(5e6, 50e6, 20)
    g, c = fit.shunt(frequency, 1.3e-6 + 2j * np.pi * frequency * 46e-15)
    assert (g, c) == pytest.approx((1.3e-6, 46e-15), rel=1e-9)


def gm_tables(folder, broken=None):
    frequency = np.logspace(6, 8, 101)
    omega = 2 * np.pi * frequency
    values = {"y11": 1j * omega * 40e-15, "y21": -3e-4 / (1 + 1j * frequency / 3e9) + 0j,
              "y12": -1j * omega * 0.3e-15, "y22": 0.65e-6 + 1j * omega * 23e-15, "ycm": 1j * omega * 15e-15}
    columns = [frequency]
    names = ["frequency"]
    for name, value in values.items():
        columns += [value.real, value.imag]
        names += [f"{name}_re", f"{name}_im"]
    np.savetxt(folder / "gm_ac.txt", np.column_stack(columns), header=" ".join(names), comments="")
    np.savetxt(folder / "gm_noise.txt", np.column_stack([frequency, np.full(101, 1e-11)]),
               header="frequency onoise_spectrum", comments="")
    tone_table(folder / "gm_tran.txt", 6e-4, -2e-3, (0.1, 0.2))
    if broken:
        path = folder / broken
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace(lines[5].split()[1], "garbage", 1)
        path.write_text("\n".join(lines) + "\n")


def test_fit_cell_in_half_circuit_units(tmp_path):
    gm_tables(tmp_path)
    cell, c_cmfb = fit.fit_cell(tmp_path, (0.1, 0.2))
    assert cell.gm == pytest.approx(3e-4, rel=1e-6)
    assert cell.pole_hz == pytest.approx(3e9, rel=1e-4)
    assert cell.c_in == pytest.approx(80e-15, rel=1e-9)
    assert cell.c_out == pytest.approx(46e-15, rel=1e-9)
    assert cell.g_out == pytest.approx(1.3e-6, rel=1e-9)
    assert cell.c_rev == pytest.approx(0.6e-15, rel=1e-9)
    assert c_cmfb == pytest.approx(30e-15, rel=1e-9)
    assert cell.noise(np.array([1e7]))[0] == pytest.approx(1e-22, rel=1e-9)


@pytest.mark.parametrize("missing", ["gm_ac.txt", "gm_noise.txt", "gm_tran.txt"])
def test_fit_cell_missing_file_fails(tmp_path, missing):
    gm_tables(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasurementError, match="file not found"):
        fit.fit_cell(tmp_path, (0.1, 0.2))


@pytest.mark.parametrize("broken", ["gm_ac.txt", "gm_noise.txt", "gm_tran.txt"])
def test_fit_cell_garbled_file_fails(tmp_path, broken):
    gm_tables(tmp_path, broken=broken)
    with pytest.raises(MeasurementError, match="non-numeric"):
        fit.fit_cell(tmp_path, (0.1, 0.2))


def test_fit_cell_refuses_a_dead_cell(tmp_path):
    gm_tables(tmp_path)
    path = tmp_path / "gm_ac.txt"
    table = np.loadtxt(path, skiprows=1)
    table[:, 3:5] = 0.0
    np.savetxt(path, table, header=path.read_text().splitlines()[0], comments="")
    with pytest.raises(MeasurementError, match="not a positive number"):
        fit.fit_cell(tmp_path, (0.1, 0.2))


# node capacitors from a netlist

NETLIST = """* test
.subckt pielo_lp_bq1 vdd vss inp inn outp outn vcm
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92 m=4
X3 n1n vss sky130_fd_pr__cap_mim_m3_1 l=14.92 w=14.92
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=20.53 w=20.53
Cw1 n1p n1n 2f
Cw2 cmc1 outp 1.5e-15
cw3 vss vdd 100f
.ends pielo_lp_bq1
"""
NETS = {"n1p": ("bq1.n1", 1), "n1n": ("bq1.n1", -1), "outp": ("mid", 1), "outn": ("mid", -1)}


def test_capacitors_from_a_netlist():
    lines = fit.subckt_lines(NETLIST, "pielo_lp_bq1")
    found = fit.capacitors(lines, NETS, {(14.92, 14.92): 0.5e-12})
    assert ("bq1.n1", 1, None, 0, pytest.approx(2e-12)) in found
    assert ("bq1.n1", -1, None, 0, pytest.approx(0.5e-12)) in found
    assert ("bq1.n1", 1, "bq1.n1", -1, pytest.approx(2e-15)) in found
    assert ("mid", 1, None, 0, pytest.approx(1.5e-15)) in found
    assert len(found) == 4


def test_coupling_between_the_sides_counts_twice():
    bank = ideal_bank()
    frequency = np.array([1e7])
    base = bank.admittance(frequency)
    coupled = model.Bank(cells=bank.cells, c_cmfb=0.0, subtractor=bank.subtractor,
                         capacitors=bank.capacitors + [("mid", 1, "mid", -1, 1e-12), ("mid", 1, "mid", -1, 1e-12)])
    index = model.NODES.index("mid")
    added = coupled.admittance(frequency)[index, index, 0] - base[index, index, 0]
    assert added == pytest.approx(2j * np.pi * 1e7 * 4e-12)


def test_unknown_mim_size_fails():
    lines = fit.subckt_lines(NETLIST, "pielo_lp_bq1")
    with pytest.raises(MeasurementError, match="14.92 x 14.92"):
        fit.capacitors(lines, NETS, {})


@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("1.6654e-16", 1.6654e-16), ("4.93p", 4.93e-12),
                                         ("2meg", 2e6), ("3", 3.0)])
def test_parse_value(text, value):
    assert fit.parse_value(text) == pytest.approx(value)


def test_parse_value_garbled():
    with pytest.raises(MeasurementError):
        fit.parse_value("twenty")


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError, match="no subcircuit pielo_ap"):
        fit.subckt_lines(NETLIST, "pielo_ap")


# worst picks

@pytest.mark.parametrize("pairs", [[(24.0e6, 25.0e6), (25.0e6, 25.1e6)], [(25.0e6, 25.1e6), (24.0e6, 25.0e6)]])
def test_worst_error_either_order(pairs):
    assert worst_error(pairs) == pytest.approx(4.0)


def test_worst_residue_picks_the_highest_draw():
    bank = ideal_bank()
    spread = model.Spread(gm=0.01, sub=0.01, mim={})
    worst, figures = model.worst_residue_db(bank, spread, 8, seed=3)
    assert worst == max(figures)
    assert len(set(figures)) == 8
    assert model.worst_residue_db(bank, spread, 8, seed=3)[1] == figures


# recombined chirp

def test_ideal_bank_recombines_the_chirp():
    sndr, gain, delay = model.chirp_sndr(ideal_bank(), model.Spread(gm=0.0, sub=0.0, mim={}), seed=1)
    assert gain == pytest.approx(1.0, abs=1e-3)
    assert abs(delay) < 0.1e-9
    assert sndr > 60


def test_subtractor_gain_error_limits_the_sndr():
    sndr, _, _ = model.chirp_sndr(ideal_bank(sub_gain=0.9), model.Spread(gm=0.0, sub=0.0, mim={}), seed=1)
    assert 15 < sndr < 30


# block runs

def block_log(folder, iref_ua=8.9, imbalance_ua=0.4):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(
        f"block iref_ua {iref_ua} probe_ua 12.98 rpoly_ohm 17562.4 temp_c 27 vcm_mv 913 imbalance_ua {imbalance_ua}\n")
    return folder


def test_live_block_passes(tmp_path):
    check_block(block_log(tmp_path))


@pytest.mark.parametrize("changes, message", [({"iref_ua": 2.0}, "of nominal"), ({"imbalance_ua": -25.0}, "CMFB")])
def test_dead_block_fails(tmp_path, changes, message):
    with pytest.raises(MeasurementError, match=message):
        check_block(block_log(tmp_path, **changes))


def test_block_without_its_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("alive iref_ua 8.9\n")
    with pytest.raises(MeasurementError, match="no block line"):
        check_block(tmp_path)


class FakeCorner:
    def __init__(self, header):
        self.header = str(header)


def test_mismatch_header_switches_the_kit_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    drawn = mismatch_corner(FakeCorner(header), tmp_path / "spread")
    text = open(drawn.header).read()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=1" in text
    assert FakeCorner(header).header != drawn.header


def test_mismatch_header_without_the_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(MeasurementError, match="MC_MM_SWITCH"):
        mismatch_corner(FakeCorner(header), tmp_path / "spread")


def test_block_line_without_its_figures_fails(tmp_path):
    (tmp_path / "run.log").write_text("block iref_ua 8.9 probe_ua 12.98 rpoly_ohm 17562.4 temp_c 27\n")
    with pytest.raises(MeasurementError, match="lacks imbalance_ua"):
        check_block(tmp_path)


def test_linear_copy_drops_noise_and_cubics():
    noisy = ideal_cell(g3=-1e-3, g5=-1e-2, noise_hz=np.array([1e6, 1e8]), noise_a2=np.array([1e-22, 1e-22]))
    bank = ideal_bank(cells={name: noisy for name, *_ in model.bank_cells()})
    quiet = model.linear(bank)
    assert all(cell.g3 == 0 and cell.g5 == 0 and cell.noise_hz is None for cell in quiet.cells.values())
    assert quiet.cells["bq1.xin"].gm == GM
    assert bank.cells["bq1.xin"].g3 == -1e-3
    assert np.all(quiet.output_noise(np.array([1e6, 1e7])) < bank.output_noise(np.array([1e6, 1e7])))


def test_group_delays_at_low_frequency_match():
    # tau(0) of the two biquads, (1/Q1 + 1/Q2) / omega0, against the all-pass's 2 / (Q omega0)
    omega0 = 2 * np.pi * TARGET_HZ
    bank = ideal_bank()
    low = model.group_delay(bank, "lo", np.array([0.1e6]))[0]
    allpass = model.group_delay(bank, "ap", np.array([0.1e6]))[0]
    assert low == pytest.approx((1 / BUTTERWORTH_Q[0] + 1 / BUTTERWORTH_Q[1]) / omega0, rel=1e-3)
    assert allpass == pytest.approx(2 / (0.765 * omega0), rel=1e-3)
    assert low == pytest.approx(16.6e-9, rel=0.01)


# which cell each instance is

def block_lines(ap_text):
    biquad = ["xin vdd vss inp inn n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm",
              "xcm1 vdd vss n1p n1n vcm cmc1 nbias pcas pielo_cmfb"]
    return {"pielo_lp_bq1": [], "pielo_lp_bq2": biquad, "pielo_ap": ap_text.lower().splitlines()}


AP_LINES = """xin vdd vss inp inn n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xfb vdd vss outn outp n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm_lean
xcm1 vdd vss n1p n1n vcm cmc1 nbias pcas pielo_cmfb
xint vdd vss n1p n1n outp outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm_lean
xdamp vdd vss outn outp outp outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm_lean
xcm2 vdd vss outp outn vcm cmc2 nbias pcas pielo_cmfb_lean
xc1p n1p inn sky130_fd_pr__cap_mim_m3_1 w=50.13 l=50.13"""


def test_cell_kinds_from_the_netlists():
    kinds = cell_kinds(block_lines(AP_LINES))
    assert {name for name, kind in kinds.items() if kind == "pielo_gm_lean"} == {"ap.xfb", "ap.xint", "ap.xdamp"}
    # the flat extracted biquad names no cell, so its own SPICE gives them
    assert kinds["bq1.xin"] == kinds["bq2.xin"] == kinds["ap.xin"] == "pielo_gm"
    assert cmfb_kinds(block_lines(AP_LINES)) == {"bq1.n1": "pielo_gm", "mid": "pielo_gm", "bq2.n1": "pielo_gm",
                                                  "lpf": "pielo_gm", "ap.n1": "pielo_gm", "ap": "pielo_gm_lean"}


def test_extracted_all_pass_takes_its_cells_from_its_spice():
    lines = block_lines(AP_LINES)
    lines["pielo_ap"] = ["x0 outp pcas net_7 vdd sky130_fd_pr__pfet_01v8_lvt w=8.58 l=0.5"]
    kinds = cell_kinds(lines)
    assert kinds["ap.xin"] == kinds["ap.xint"] == "pielo_gm_lin"
    assert kinds["ap.xfb"] == kinds["ap.xdamp"] == "pielo_gm_lean"
    assert cmfb_kinds(lines)["ap"] == "pielo_gm_lean"


def test_unknown_cell_kind_fails():
    with pytest.raises(MeasurementError, match="ap.xint is a pielo_gm_fast"):
        cell_kinds(block_lines(AP_LINES.replace("outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm_lean\nxdamp",
                                                "outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm_fast\nxdamp")))


def test_unknown_cmfb_kind_fails():
    with pytest.raises(MeasurementError, match="the CMFB on ap is a pielo_cmfb_fast"):
        cmfb_kinds(block_lines(AP_LINES.replace("pielo_cmfb_lean", "pielo_cmfb_fast")))
