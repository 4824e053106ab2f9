"""The bank by the gm-C equations, from fitted cells and the netlists' node capacitors."""
from dataclasses import dataclass, field, replace

import numpy as np

from pielo.runfiles import MeasurementError

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 25.0
SAMPLER_F = 500e-15


# Everything is differential and written for the half circuit: a node's voltage u is half of
# its differential voltage, and a current is the one into the positive side. A cell of
# transconductance Gm (current into each output per volt of differential input) is then a
# two-port with y21 = -2 Gm.
@dataclass(frozen=True)
class Cell:
    """A transconductor, fitted: Gm with one excess-phase pole, and its port admittances per side."""
    gm: float
    pole_hz: float
    c_in: float
    g_in: float
    c_out: float
    g_out: float
    c_rev: float
    noise_hz: np.ndarray = field(default=None, compare=False)
    noise_a2: np.ndarray = field(default=None, compare=False)
    g3: float = 0.0
    g5: float = 0.0

    def transconductance(self, frequency):
        return self.gm / (1 + 1j * frequency / self.pole_hz)

    def y(self, frequency):
        """Half-circuit y matrix [[y11, y12], [y21, y22]], shape (2, 2, len(frequency))."""
        s = 2j * np.pi * frequency
        return np.array([
            [self.g_in + s * self.c_in, -s * self.c_rev],
            [-2 * self.transconductance(frequency), self.g_out + s * self.c_out],
        ])

    def noise(self, frequency):
        return interpolated_noise(self, frequency)

    def scaled(self, gm_ratio):
        return replace(self, gm=self.gm * gm_ratio, g3=self.g3 * gm_ratio, g5=self.g5 * gm_ratio)


@dataclass(frozen=True)
class Subtractor:
    """The dual-pair subtractor: each pair's Gm, its input capacitance, and the loaded output.

    Each pair's Gm has the zero of the MIM across its degeneration, the pole that the zero
    leaves at (1 + gm Rs/2) times its frequency, and one excess-phase pole.
    """
    gm_ap: float
    gm_lo: float
    pole_hz: float
    c_in: float
    g_out: float
    c_out: float
    noise_hz: np.ndarray = field(default=None, compare=False)
    noise_a2: np.ndarray = field(default=None, compare=False)
    g3: float = 0.0
    g5: float = 0.0
    zero_hz: float = np.inf
    pole2_hz: float = np.inf

    def lag(self, frequency):
        return (1 + 1j * frequency / self.zero_hz) / ((1 + 1j * frequency / self.pole_hz)
                                                      * (1 + 1j * frequency / self.pole2_hz))

    def noise(self, frequency):
        return interpolated_noise(self, frequency)


def interpolated_noise(block, frequency):
    """A block's short-circuit output noise, A^2/Hz of the differential current (ip - in)."""
    if block.noise_hz is None:
        return np.zeros_like(frequency)
    return np.interp(np.log(frequency), np.log(block.noise_hz), block.noise_a2)


# node names of the bank: "lpf" is the low-pass output, "lo" the low band's pins behind
# their series resistors
NODES = ("in", "bq1.n1", "mid", "bq2.n1", "lpf", "lo", "ap.n1", "ap", "hi")

# Each cell: (name, input node, input sign, output node, output sign). A sign of -1 is a
# crossed pair, as in the SPICE (xfb takes outn outp, xdamp takes n1n n1p).
BIQUAD_CELLS = (("xin", "{in}", 1, "{n1}", 1),
                ("xfb", "{out}", -1, "{n1}", 1),
                ("xdamp", "{n1}", -1, "{n1}", 1),
                ("xint", "{n1}", 1, "{out}", 1))
ALLPASS_CELLS = (("xin", "in", 1, "ap.n1", 1),
                 ("xfb", "ap", -1, "ap.n1", 1),
                 ("xint", "ap.n1", 1, "ap", 1),
                 ("xdamp", "ap", -1, "ap", 1))
CMFB_NODES = ("bq1.n1", "mid", "bq2.n1", "lpf", "ap.n1", "ap", "hi")


def bank_cells():
    """(instance, input, sign, output, sign) for the bank's twelve gm cells."""
    cells = []
    for block, (source, n1, out) in (("bq1", ("in", "bq1.n1", "mid")), ("bq2", ("mid", "bq2.n1", "lpf"))):
        for name, a, sa, b, sb in BIQUAD_CELLS:
            cells.append((f"{block}.{name}", a.format(**{"in": source, "n1": n1, "out": out}), sa,
                          b.format(**{"in": source, "n1": n1, "out": out}), sb))
    cells += [(f"ap.{name}", a, sa, b, sb) for name, a, sa, b, sb in ALLPASS_CELLS]
    return cells


@dataclass
class Bank:
    """The bank's parts: a Cell per gm instance, the CMFB's input capacitance (with the nodes
    whose CMFB differs in c_cmfb_at), the subtractor, the capacitors between nodes (node, sign,
    node or None for ground, sign, farads), and the resistors the same way in ohms."""
    cells: dict
    c_cmfb: float
    subtractor: Subtractor
    capacitors: list
    temperature_c: float = 27.0
    resistors: list = field(default_factory=list)
    c_cmfb_at: dict = field(default_factory=dict)

    def admittance(self, frequency):
        """Half-circuit nodal matrix, shape (nodes, nodes, frequencies), with the source's 25 ohm."""
        index = {name: number for number, name in enumerate(NODES)}
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        y = np.zeros((len(NODES), len(NODES), len(frequency)), dtype=complex)

        # cells: each port's current enters its node with the port's sign
        for name, a, sa, b, sb in bank_cells():
            two_port = self.cells[name].y(frequency)
            i, j = index[a], index[b]
            y[i, i] += two_port[0, 0]
            y[i, j] += sa * sb * two_port[0, 1]
            y[j, i] += sa * sb * two_port[1, 0]
            y[j, j] += two_port[1, 1]

        # CMFB inputs, one CMFB a node
        for node in CMFB_NODES:
            y[index[node], index[node]] += s * self.c_cmfb_at.get(node, self.c_cmfb)

        # subtractor: hi = gm_ap * ap - gm_lo * lpf, into its loaded output
        sub = self.subtractor
        lag = sub.lag(frequency)
        hi, ap, lo = index["hi"], index["ap"], index["lpf"]
        y[hi, ap] += -2 * sub.gm_ap * lag
        y[hi, lo] += 2 * sub.gm_lo * lag
        y[hi, hi] += sub.g_out + s * sub.c_out
        y[ap, ap] += s * sub.c_in
        y[lo, lo] += s * sub.c_in

        # Capacitors and resistors come from the netlists, one element for each side, so each
        # counts half.
        elements = [(a, sa, b, sb, s * farads) for a, sa, b, sb, farads in self.capacitors]
        elements += [(a, sa, b, sb, np.full(len(frequency), 1 / ohms)) for a, sa, b, sb, ohms in self.resistors]
        for a, sa, b, sb, admittance in elements:
            i = index[a]
            y[i, i] += 0.5 * admittance
            if b is None:
                continue
            j = index[b]
            y[j, j] += 0.5 * admittance
            y[i, j] -= 0.5 * admittance * sa * sb
            y[j, i] -= 0.5 * admittance * sa * sb

        y[index["in"], index["in"]] += 1 / SOURCE_OHM
        return y

    def impedance(self, frequency):
        """Inverse of the nodal matrix at each frequency, shape (nodes, nodes, frequencies)."""
        y = self.admittance(frequency)
        return np.moveaxis(np.linalg.inv(np.moveaxis(y, 2, 0)), 0, 2)

    def responses(self, frequency):
        """Each node's voltage per volt of the source ahead of the 25 ohm legs, by name."""
        z = self.impedance(frequency)
        drive = 1 / SOURCE_OHM
        return {name: z[number, 0] * drive for number, name in enumerate(NODES)}

    def low_band(self, frequency):
        """Low band against the bank's input pins, as the lp_corner bench measures it."""
        response = self.responses(frequency)
        return response["lo"] / response["in"]

    def output_noise(self, frequency, node="lo"):
        """Differential output noise density at node, V^2/Hz, from every cell and the source."""
        z = self.impedance(frequency)
        index = {name: number for number, name in enumerate(NODES)}
        out = index[node]
        total = np.zeros(len(frequency))
        for name, _, _, b, _ in bank_cells():
            total += np.abs(z[out, index[b]]) ** 2 * self.cells[name].noise(frequency)
        total += np.abs(z[out, index["hi"]]) ** 2 * self.subtractor.noise(frequency)

        # 25 ohm a leg: a current 4kT/R into each side, differential (ip - in) twice that
        kelvin = self.temperature_c + 273.15
        total += np.abs(z[out, index["in"]]) ** 2 * 2 * 4 * BOLTZMANN * kelvin / SOURCE_OHM

        # poly resistors, each element one side
        for a, sa, b, sb, ohms in self.resistors:
            across = z[out, index[a]] - (sa * sb * z[out, index[b]] if b is not None else 0)
            total += np.abs(across) ** 2 * 4 * BOLTZMANN * kelvin / ohms
        return total

    def hd3(self, amplitude, frequency):
        """Third harmonic against the fundamental at the low band, for a tone of the given
        differential peak at the input pins, from each cell's cubic (first-order Volterra)."""
        index = {name: number for number, name in enumerate(NODES)}
        z1 = self.impedance(np.array([frequency]))[:, :, 0]
        z3 = self.impedance(np.array([3 * frequency]))[:, :, 0]
        # half-circuit node voltages for a source giving `amplitude` across the input pins
        node_1 = z1[:, 0] / SOURCE_OHM
        node_1 = node_1 * (amplitude / 2) / abs(node_1[index["in"]])

        harmonic = 0j
        for name, a, sa, b, sb in bank_cells():
            cell = self.cells[name]
            drive = 2 * sa * node_1[index[a]]
            # differential current (ip - in) at 3f; the injected half-circuit current is half
            current = (cell.g3 / 4 * abs(drive) ** 2 + 5 * cell.g5 / 16 * abs(drive) ** 4) * drive ** 3 / abs(drive) ** 2
            harmonic += z3[index["lo"], index[b]] * sb * current / 2
        return abs(harmonic) / abs(node_1[index["lo"]])


def group_delay(bank, node, frequency, step=1e-3):
    """Group delay of a node's response against the input pins, in seconds, by a central difference."""
    frequency = np.asarray(frequency, dtype=float)
    phases = []
    for scale in (1 - step, 1 + step):
        response = bank.responses(frequency * scale)
        phases.append(np.angle(response[node] / response["in"]))
    turned = np.angle(np.exp(1j * (phases[1] - phases[0])))
    return -turned / (2 * np.pi * frequency * 2 * step)


def corner_frequency(bank, frequency):
    """The model's low-band -3 dB corner on a frequency grid, in Hz, measured as lp_corner measures it."""
    from pielo import corner

    response = bank.low_band(frequency)
    return corner.corner_frequency(frequency, np.ones_like(frequency), np.abs(response))


def integrated_noise(bank, low_hz=1e6, high_hz=25e6, points=241):
    frequency = np.linspace(low_hz, high_hz, points)
    density = bank.output_noise(frequency)
    return float(np.sqrt(np.trapezoid(density, frequency)))


def require_positive(name, value):
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"model: {name} is {value}, not a positive number")
    return value


# mismatch

@dataclass(frozen=True)
class Spread:
    """Relative one-sigma spreads: one cell's Gm, the subtractor's pair difference, and each
    node's capacitance per side as (farads, sigma of the mean of both sides)."""
    gm: float
    sub: float
    mim: dict


def mismatched(bank, spread, rng):
    """A copy of the bank with one draw of every cell's Gm, the subtractor and the node MIMs."""
    cells = {name: cell.scaled(1 + spread.gm * rng.standard_normal()) for name, cell in bank.cells.items()}
    sub = bank.subtractor
    subtractor = replace(sub, gm_lo=sub.gm_lo * (1 + spread.sub * rng.standard_normal()))
    extra = [(node, 1, None, 0, 2 * farads * sigma * rng.standard_normal())
             for node, (farads, sigma) in sorted(spread.mim.items())]
    return replace(bank, cells=cells, subtractor=subtractor, capacitors=bank.capacitors + extra)


def without(bank, noise=False, cubics=False):
    """A copy of the bank without its cells' noise, or their cubics, or both."""
    quiet = {}
    if noise:
        quiet.update(noise_hz=None, noise_a2=None)
    if cubics:
        quiet.update(g3=0.0, g5=0.0)
    return replace(bank, cells={name: replace(cell, **quiet) for name, cell in bank.cells.items()},
                   subtractor=replace(bank.subtractor, **quiet))


def linear(bank):
    """A copy of the bank without noise or cubics."""
    return without(bank, noise=True, cubics=True)


def residue_db(bank, frequency=2e6):
    """High band against the input pins at one frequency, in dB."""
    response = bank.responses(np.array([frequency]))
    return float(20 * np.log10(abs(response["hi"][0] / response["in"][0])))


def worst_residue_db(bank, spread, samples, seed):
    """Worst residue over seeded mismatch draws of the model, with every draw's figure."""
    rng = np.random.default_rng(seed)
    figures = [residue_db(mismatched(bank, spread, rng)) for _ in range(samples)]
    return max(figures), figures


# recombined chirp

CHIRP_HZ = (1e6, 100e6)
CHIRP_S = 2e-6
RECORD_S = 4e-6
STEP_S = 0.5e-9
SKIP_S = 100e-9
SNDR_BAND_HZ = (1e6, 100e6)
SNDR_DELAY_S = (-5e-9, 5e-9)
SNDR_GAIN = (0.5, 2.0)


def chirp(time, peak):
    """Linear chirp from zero phase, as the split bench drives it, zero after its end."""
    sweep = (CHIRP_HZ[1] - CHIRP_HZ[0]) / CHIRP_S
    wave = peak * np.sin(2 * np.pi * (CHIRP_HZ[0] * time + sweep * time ** 2 / 2))
    return np.where(time < CHIRP_S, wave, 0.0)


def recombined(bank, source, rng=None):
    """Both bands and their sum for a source waveform (differential volts ahead of the 25 ohm legs).

    With rng, each cell adds a seeded draw of its noise, and every cell adds its cubic
    (first-order Volterra: each cell's third-order current from its linear input, carried by
    the same impedances as its signal).
    """
    count = len(source)
    frequency = np.fft.rfftfreq(count, STEP_S)
    frequency[0] = frequency[1] / 100
    z = bank.impedance(frequency)
    index = {name: number for number, name in enumerate(NODES)}

    # differential node voltages
    spectrum = np.fft.rfft(source)
    nodes = {name: np.fft.irfft(z[number, 0] * spectrum / SOURCE_OHM, count) for name, number in index.items()}

    # third-order currents, as (node, half-circuit injection spectrum)
    injected = []
    for name, a, sa, b, sb in bank_cells():
        cell = bank.cells[name]
        drive = sa * nodes[a]
        injected.append((b, np.fft.rfft(sb * (cell.g3 * drive ** 3 + cell.g5 * drive ** 5) / 2)))
    sub = bank.subtractor
    pairs = sub.g3 * (nodes["ap"] ** 3 - nodes["lpf"] ** 3) + sub.g5 * (nodes["ap"] ** 5 - nodes["lpf"] ** 5)
    injected.append(("hi", np.fft.rfft(pairs / 2)))

    # seeded noise: one-sided density S gives E|X|^2 = S * count / (2 * STEP_S) in a bin
    if rng is not None:
        kelvin = bank.temperature_c + 273.15
        sources = [(b, bank.cells[name].noise(frequency)) for name, _, _, b, _ in bank_cells()]
        sources.append(("hi", sub.noise(frequency)))
        sources.append(("in", np.full(len(frequency), 2 * 4 * BOLTZMANN * kelvin / SOURCE_OHM)))
        for node, density in sources:
            scale = np.sqrt(density * count / (2 * STEP_S) / 2)
            draw = scale * (rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency)))
            injected.append((node, draw / 2))

        # each poly resistor's side: its current leaves one node and enters the other
        for a, sa, b, sb, ohms in bank.resistors:
            scale = np.sqrt(4 * BOLTZMANN * kelvin / ohms * count / (2 * STEP_S) / 2)
            draw = scale * (rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency)))
            injected.append((a, draw / 2))
            if b is not None:
                injected.append((b, -sa * sb * draw / 2))

    bands = {}
    for out in ("lo", "hi"):
        added = sum(2 * z[index[out], index[node]] * current for node, current in injected)
        bands[out] = nodes[out] + np.fft.irfft(added, count)
    return nodes["ap"], bands["lo"], bands["hi"]


def chirp_sndr(bank, spread, seed, peak=0.05):
    """SNDR of the recombined bands of a chirp on one seeded draw of mismatch and noise, in dB.

    The reference is the chirp through the nominal bank's all-pass, the delayed input, with a
    best-fit gain and delay. The error is taken over the chirp after its first 100 ns, inside
    1 to 100 MHz, since each band's sampler takes only its own band.
    """
    from scipy.interpolate import CubicSpline

    from pielo.split import fit_delay

    rng = np.random.default_rng(seed)
    time = np.arange(int(round(RECORD_S / STEP_S))) * STEP_S
    source = chirp(time, peak)
    delayed, _, _ = recombined(bank, source)
    _, low, high = recombined(mismatched(bank, spread, rng), source, rng)
    total = low + high

    window = (time >= SKIP_S) & (time <= CHIRP_S)
    reference = CubicSpline(time, delayed)
    delay, gain, _ = fit_delay(time[window], total[window], reference, SNDR_DELAY_S, SNDR_GAIN)
    error = total - gain * reference(time - delay)

    frequency = np.fft.rfftfreq(len(time), STEP_S)
    spectrum = np.fft.rfft(error)
    spectrum[(frequency < SNDR_BAND_HZ[0]) | (frequency > SNDR_BAND_HZ[1])] = 0
    error = np.fft.irfft(spectrum, len(time))
    signal = gain * reference(time[window] - delay)
    return float(10 * np.log10(np.sum(signal ** 2) / np.sum(error[window] ** 2))), gain, delay
