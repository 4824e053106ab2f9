"""Fits of the model's elements from block runs, and the node capacitors from the netlists."""
import re
from pathlib import Path

import numpy as np

from pielo.model import Cell, Subtractor, require_positive
from pielo.runfiles import MeasurementError, read_table

FIT_BAND_HZ = (5e6, 50e6)
SUB_BAND_HZ = (5e6, 2e9)
TONE_HZ = 5e6
SETTLE_S = 0.6e-6
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


def complex_columns(path, names):
    """A wrdata table whose columns come in NAME_re, NAME_im pairs, as complex arrays."""
    columns = ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = read_table(path, columns)
    result = {"frequency": table["frequency"]}
    for name in names:
        result[name] = table[f"{name}_re"] + 1j * table[f"{name}_im"]
    return result


def band(frequency, limits=FIT_BAND_HZ):
    inside = (frequency >= limits[0]) & (frequency <= limits[1])
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"fewer than 5 points between {limits[0]:g} and {limits[1]:g} Hz")
    return inside


def one_pole(frequency, response):
    """Least-squares g0 and pole of g0 / (1 + j f / pole) through a complex response.

    The response times (1 + j f a) equals g0, which is linear in g0 and a = 1 / pole.
    """
    rows = np.column_stack([np.ones_like(frequency), -1j * frequency * response])
    stacked = np.vstack([rows.real, rows.imag])
    target = np.concatenate([response.real, response.imag])
    (g0, a), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    require_positive("a transconductance", g0)
    # a lag gives a > 0; a lead or no phase at all leaves the pole far out
    pole = 1 / a if a > 0 else np.inf
    return g0, pole


def zero_two_poles(frequency, response):
    """g0, zero and two poles of g0 (1 + j f / zero) / ((1 + j f / p1) (1 + j f / p2)) through a
    complex response, with p1 the lower pole.

    A linear fit of the rational form g0 + c j f = response (1 + a1 j f + a2 (j f)^2) gives the
    start, and a least-squares fit of the relative error in the three frequencies finishes it.
    """
    from scipy.optimize import least_squares

    # frequencies in units of the top one, and the response in units of its first point
    top = float(frequency[-1])
    scale = abs(response[0]) if abs(response[0]) > 0 else 1.0
    x = 1j * frequency / top
    normal = response / scale
    rows = np.column_stack([np.ones_like(frequency), x, -x * normal, -x * x * normal])
    stacked = np.vstack([rows.real, rows.imag])
    target = np.concatenate([normal.real, normal.imag])
    (g0, c1, a1, a2), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    require_positive("a transconductance", g0 * scale)
    zero = g0 / c1 if c1 > 0 else 100.0
    discriminant = a1 * a1 - 4 * a2
    if a2 > 0 and discriminant > 0:
        poles = [2 / (a1 + sign * np.sqrt(discriminant)) for sign in (1, -1)]
    else:
        poles = [1 / a1 if a1 > 0 else 100.0, 100.0]
    start = np.log([g0, zero, min(poles), max(poles)])

    def error(logs):
        g, z, p1, p2 = np.exp(logs)
        model = g * (1 + x / z) / ((1 + x / p1) * (1 + x / p2))
        relative = model / normal - 1
        return np.concatenate([relative.real, relative.imag])

    g, z, p1, p2 = np.exp(least_squares(error, start, method="lm").x)
    return float(g * scale), float(z * top), float(min(p1, p2) * top), float(max(p1, p2) * top)


def shunt(frequency, admittance):
    """Conductance and capacitance of g + j w c, fitted through a complex admittance."""
    omega = 2 * np.pi * frequency
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega ** 2))
    return conductance, capacitance


def harmonics(time, current, settle=SETTLE_S, tone=TONE_HZ):
    """Fundamental and third-harmonic phasors of a tone over whole periods after settle."""
    periods = int((time[-1] - settle) * tone)
    if periods < 2:
        raise MeasurementError(f"transient ends at {time[-1]:g} s, less than two periods after {settle:g} s")
    start = time[-1] - periods / tone
    keep = time >= start
    t, x = time[keep], current[keep]
    phase = np.exp(-2j * np.pi * tone * t)
    first = 2 * np.trapezoid(x * phase, t) / (t[-1] - t[0])
    third = 2 * np.trapezoid(x * phase ** 3, t) / (t[-1] - t[0])
    return first, third


def cubic(amplitudes, thirds, firsts):
    """g3 and g5 of i = g1 v + g3 v^3 + g5 v^5 from the third harmonic at two amplitudes.

    The third harmonic of a tone of peak A is g3 A^3 / 4 + 5 g5 A^5 / 16, in phase with the
    fundamental cubed.
    """
    aligned = [float(np.real(third * (abs(first) / first) ** 3)) for third, first in zip(thirds, firsts)]
    matrix = np.array([[amplitude ** 3 / 4, 5 * amplitude ** 5 / 16] for amplitude in amplitudes])
    g3, g5 = np.linalg.solve(matrix, aligned)
    return float(g3), float(g5)


def noise_density(path):
    """A .noise table of a 1 V/A current sense, as (frequency, A^2/Hz)."""
    table = read_table(path, ("frequency", "onoise_spectrum"))
    return table["frequency"], table["onoise_spectrum"] ** 2


def tone_cubic(path, amplitudes):
    """g1, g3 and g5 of the differential current out of a cell, from its two-amplitude run."""
    table = read_table(path, ("time", "it1", "it2"))
    # the currents are read into the cell, so the cell's output current is their negative
    firsts, thirds = zip(*(harmonics(table["time"], -table[name]) for name in ("it1", "it2")))
    g3, g5 = cubic(amplitudes, thirds, firsts)
    g1 = abs(firsts[0]) / amplitudes[0]
    return g1, g3, g5


def fit_cell(folder, amplitudes):
    """A gm cell from model_gm's run folder; returns the Cell and the CMFB's input capacitance.

    The tables hold currents per volt of differential drive, which is half a volt on each side,
    so a half-circuit admittance is twice the table's value.
    """
    folder = Path(folder)
    table = complex_columns(folder / "gm_ac.txt", ("y11", "y21", "y12", "y22", "ycm"))
    inside = band(table["frequency"])
    frequency = table["frequency"][inside]
    gm, pole = one_pole(frequency, -table["y21"][inside])
    g_in, c_in = shunt(frequency, 2 * table["y11"][inside])
    g_out, c_out = shunt(frequency, 2 * table["y22"][inside])
    _, c_rev = shunt(frequency, -2 * table["y12"][inside])
    _, c_cmfb = shunt(frequency, 2 * table["ycm"][inside])
    noise_hz, noise_a2 = noise_density(folder / "gm_noise.txt")
    _, g3, g5 = tone_cubic(folder / "gm_tran.txt", amplitudes)
    cell = Cell(gm=gm, pole_hz=pole, c_in=c_in, g_in=g_in, c_out=c_out, g_out=g_out, c_rev=c_rev,
                noise_hz=noise_hz, noise_a2=noise_a2, g3=g3, g5=g5)
    return cell, require_positive("the CMFB's input capacitance", c_cmfb)


def fit_subtractor(folder, amplitudes):
    folder = Path(folder)
    table = complex_columns(folder / "sub_ac.txt", ("ya", "yoa", "yb", "yob", "yo"))
    wide = band(table["frequency"], SUB_BAND_HZ)
    gm_ap, zero, pole, pole2 = zero_two_poles(table["frequency"][wide], -table["yoa"][wide])
    gm_lo, *_ = zero_two_poles(table["frequency"][wide], table["yob"][wide])
    inside = band(table["frequency"])
    frequency = table["frequency"][inside]
    _, c_in = shunt(frequency, 2 * table["ya"][inside])
    g_out, c_out = shunt(frequency, 2 * table["yo"][inside])
    noise_hz, noise_a2 = noise_density(folder / "sub_noise.txt")
    _, g3, g5 = tone_cubic(folder / "sub_tran.txt", amplitudes)
    return Subtractor(gm_ap=gm_ap, gm_lo=gm_lo, pole_hz=pole, c_in=c_in, g_out=g_out, c_out=c_out,
                      noise_hz=noise_hz, noise_a2=noise_a2, g3=g3, g5=g5, zero_hz=zero, pole2_hz=pole2)


# netlist capacitors

def parse_value(text):
    match = VALUE.match(text.strip())
    if not match:
        raise MeasurementError(f"cannot read '{text}' as a value")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def subckt_lines(text, name):
    """The element lines of one subcircuit, continuation lines joined, lower case."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends\b", joined, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return [line.lower() for line in match.group(1).splitlines() if line.strip() and line[0] not in "*."]


def parameters(words):
    return {key: value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def devices(lines, model):
    """(net, net, w, l, parameters) of every instance of a kit device in the lines."""
    found = []
    for line in lines:
        words = line.split()
        if words[0].startswith("x") and model in words:
            keys = parameters(words)
            found.append((words[1], words[2], parse_value(keys["w"]), parse_value(keys["l"]), keys))
    return found


def mim_units(lines):
    """(w, l, count) of every MIM instance in the lines, with m or mf multiplying."""
    return [(one, two, width, length, parse_value(keys.get("m", "1")) * parse_value(keys.get("mf", "1")))
            for one, two, width, length, keys in devices(lines, MIM)]


def resistor_units(lines):
    """(net, net, w, l) of every poly resistor instance in the lines."""
    return [(one, two, width, length) for one, two, width, length, _ in devices(lines, POLY)]


def resistors(lines, nets, unit_values):
    """Poly resistors on signal nets as (node, sign, node or None, sign, ohms), and their
    capacitance to the substrate, half at each end, as capacitors.

    unit_values maps (w, l) to (ohms, farads) from the block run.
    """
    found, capacitance = [], []
    for one, two, width, length in resistor_units(lines):
        a, b = nets.get(one), nets.get(two)
        if a is None and b is None:
            continue
        if (width, length) not in unit_values:
            raise MeasurementError(f"no block run gave the resistance of a {width:g} x {length:g} um poly resistor")
        ohms, farads = unit_values[(width, length)]
        if a is None:
            a, b = b, None
        found.append((a[0], a[1], *(b if b else (None, 0)), ohms))
        capacitance += [(end[0], end[1], None, 0, farads / 2) for end in (a, b) if end]
    return found, capacitance


def capacitors(lines, nets, unit_farads):
    """Capacitors of a subcircuit as (node, sign, node or None, sign, farads).

    nets maps a net to (node, sign); any other net is AC ground. unit_farads maps (w, l) of a
    MIM unit to its capacitance from the block run.
    """
    found = []

    def add(one, two, farads):
        a, b = nets.get(one), nets.get(two)
        if a is None and b is None:
            return
        if a is None:
            a, b = b, None
        found.append((a[0], a[1], *(b if b else (None, 0)), farads))

    for line in lines:
        words = line.split()
        if words[0].startswith("c") and len(words) >= 4:
            count = parse_value(parameters(words).get("m", "1"))
            add(words[1], words[2], parse_value(words[3]) * count)
    for one, two, width, length, count in mim_units(lines):
        if one not in nets and two not in nets:
            continue
        if (width, length) not in unit_farads:
            raise MeasurementError(f"no block run gave the capacitance of a {width:g} x {length:g} um MIM unit")
        add(one, two, unit_farads[(width, length)] * count)
    return found


def port_wiring(lines, ports):
    """Each port's estimated wire capacitance to vss in a leaf's schematic, mean of both sides."""
    found = {port: 0.0 for port in ports}
    for line in lines:
        words = line.split()
        if words[0].startswith("c") and words[2] == "vss" and words[1] in found:
            found[words[1]] += parse_value(words[3]) * parse_value(parameters(words).get("m", "1"))
    return found
