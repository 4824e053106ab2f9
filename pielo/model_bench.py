"""Model bench: block runs, the model fitted from them, and the model against the transistors."""
import copy
import json
import re
import sys
from pathlib import Path

import numpy as np

from pielo import command, fit, model
from pielo.command import BENCHES, NOMINAL_CODE, ROOT, Corner, held_code, run_deck
from pielo.post import note
from pielo.model import require_positive
from pielo.runfiles import IREF_RANGE, MeasurementError, read_alive, read_table

# the tones of the cubic runs: 2 * amp1 and 2 * amp2 peak differential
AMPLITUDES = (0.1, 0.2)
IMBALANCE_UA = 10.0
SAMPLES = 16
SEED = 1
MODEL_SAMPLES = 30
SWEEP_HZ = np.logspace(6, np.log10(60e6), 501)

# each subcircuit's nets that carry signal, as (node, sign)
NETS = {
    "pielo_lp_bq1": {"inp": ("in", 1), "inn": ("in", -1), "n1p": ("bq1.n1", 1), "n1n": ("bq1.n1", -1),
                     "outp": ("mid", 1), "outn": ("mid", -1)},
    "pielo_lp_bq2": {"inp": ("mid", 1), "inn": ("mid", -1), "n1p": ("bq2.n1", 1), "n1n": ("bq2.n1", -1),
                     "outp": ("lpf", 1), "outn": ("lpf", -1)},
    "pielo_lpf": {"inp": ("in", 1), "inn": ("in", -1), "midp": ("mid", 1), "midn": ("mid", -1),
                  "outp": ("lpf", 1), "outn": ("lpf", -1)},
    "pielo_ap": {"inp": ("in", 1), "inn": ("in", -1), "n1p": ("ap.n1", 1), "n1n": ("ap.n1", -1),
                 "outp": ("ap", 1), "outn": ("ap", -1)},
    "pielo_bank": {"inp": ("in", 1), "inn": ("in", -1), "lop": ("lo", 1), "lon": ("lo", -1),
                   "lpp": ("lpf", 1), "lpn": ("lpf", -1), "app": ("ap", 1), "apn": ("ap", -1),
                   "hip": ("hi", 1), "hin": ("hi", -1)},
}
FIXTURE_NETS = {"lop": ("lo", 1), "lon": ("lo", -1), "hip": ("hi", 1), "hin": ("hi", -1)}
SPICE = {"pielo_lp_bq1": "spice/pielo_lp_bq1.spice", "pielo_lp_bq2": "spice/pielo_lp_bq2.spice",
         "pielo_lpf": "spice/pielo_lpf.spice", "pielo_ap": "spice/pielo_ap.spice",
         "pielo_bank": "spice/pielo_bank.spice"}


def check_block(folder):
    """A block run is alive when its reference current is near nominal and the CMFB has set the
    loads: the held outputs then take little DC current."""
    for record in read_alive(Path(folder) / "run.log", tag="block"):
        missing = ["probe_ua" if key == "iref_nom_ua" else key
                   for key in ("iref_ua", "iref_nom_ua", "imbalance_ua") if key not in record]
        if missing:
            raise MeasurementError(f"{folder}: block line lacks {', '.join(missing)}")
        ratio = record["iref_ua"] / record["iref_nom_ua"]
        if not IREF_RANGE[0] <= ratio <= IREF_RANGE[1]:
            raise MeasurementError(f"{folder}: iref is {100 * ratio:.0f}% of nominal (70 to 130% needed)")
        if abs(record["imbalance_ua"]) > IMBALANCE_UA:
            raise MeasurementError(f"{folder}: held outputs take {record['imbalance_ua']:.2f} uA, so the CMFB "
                                   f"has not set the loads")


def netlist_lines(where):
    """Element lines of each filter subcircuit, the extracted biquad's where signoff supplies it."""
    supplied = Path(where.netlist).read_text()
    lines = {}
    for name, path in SPICE.items():
        text = supplied if name in where.supplied else (ROOT / path).read_text()
        lines[name] = fit.subckt_lines(text, name)
    fixture = [line.lower() for line in (BENCHES / "fixture.spice").read_text().splitlines()
               if line[:1].lower() == "c"]
    return lines, fixture


def mim_farads(where, sizes, folder, copies=1):
    """Capacitance of each (w, l) unit from one AC run, as an array of its copies' values."""
    rows, names = [], []
    for k, (width, length) in enumerate(sizes):
        for copy_number in range(copies):
            name = f"{k}_{copy_number}"
            rows.append(f"vu{name} nu{name} 0 dc 0 ac 1\nxu{name} nu{name} 0 {fit.MIM} w={width:g} l={length:g}")
            names.append(name)
    reads = [f"let c{name} = imag(i(vu{name}))/(2*pi*10e6)" for name in names]
    reads.append("wrdata mim.txt " + " ".join(f"c{name}" for name in names))
    deck = BENCHES / "model_mim.sp"
    text = deck.read_text().replace("* units", "\n".join(rows)).replace("* tables", "\n".join(reads))
    run_deck(deck, folder, where, NOMINAL_CODE, where.temp, where.vdd, text)
    table = read_table(folder / "mim.txt", [f"c{name}" for name in names])
    return {size: np.abs([float(table[f"c{k}_{n}"][0]) for n in range(copies)]) for k, size in enumerate(sizes)}


# Each kind of gm cell is fitted with the CMFB it sits beside in the bank; the lean CMFB's input
# capacitance comes from the lean cell's run.
CELL_CMFB = {"pielo_gm": "pielo_cmfb", "pielo_gm_lean": "pielo_cmfb_lean", "pielo_gm_lin": "pielo_cmfb"}
CMFB_FIT = {"pielo_cmfb": "pielo_gm", "pielo_cmfb_lean": "pielo_gm_lean"}
BLOCKS = {"bq1": "pielo_lp_bq1", "bq2": "pielo_lp_bq2", "ap": "pielo_ap"}
# the nodes of each block that a drawn copy carries, node 1 and the output, each with a CMFB
DRAWN_NODES = {"bq1": ("bq1.n1", "mid"), "bq2": ("bq2.n1", "lpf"), "ap": ("ap.n1", "ap")}
CMFB_INSTANCES = {"bq1.n1": ("bq1", "xcm1"), "mid": ("bq1", "xcm2"), "bq2.n1": ("bq2", "xcm1"),
                  "lpf": ("bq2", "xcm2"), "ap.n1": ("ap", "xcm1"), "ap": ("ap", "xcm2")}


def instance_models(lines, block):
    """Each cell instance's subcircuit name in a block's netlist lines.

    An extracted block is flat and names no cell, so its cells are those of the block's own SPICE,
    which LVS holds the drawing to.
    """
    def cells(block_lines):
        return {words[0]: words[-1] for words in (line.split() for line in block_lines)
                if words and words[0].startswith("x") and words[-1].startswith("pielo_")}

    found = cells(lines[BLOCKS[block]])
    if found:
        return found
    return cells(fit.subckt_lines((ROOT / SPICE[BLOCKS[block]]).read_text(), BLOCKS[block]))


def cell_kinds(lines):
    """The gm cell kind of each of the bank's gm instances, from the block netlists."""
    kinds = {}
    for name, *_ in model.bank_cells():
        block, instance = name.split(".")
        kind = instance_models(lines, block).get(instance, "pielo_gm")
        if kind not in CELL_CMFB:
            raise MeasurementError(f"{name} is a {kind}, which the model has no fit for")
        kinds[name] = kind
    return kinds


def cmfb_kinds(lines):
    """The gm cell kind whose run fits each node's CMFB: the lean cell's where the node has the lean CMFB."""
    kinds = {}
    for node, (block, instance) in CMFB_INSTANCES.items():
        cmfb = instance_models(lines, block).get(instance, "pielo_cmfb")
        if cmfb not in CMFB_FIT:
            raise MeasurementError(f"the CMFB on {node} is a {cmfb}, which the model has no fit for")
        kinds[node] = CMFB_FIT[cmfb]
    return kinds


def poly_values(where, sizes, folder):
    """Resistance and substrate capacitance of each (w, l) poly resistor, from one AC run."""
    rows = [f"vr{k} nr{k} 0 dc 0 ac 1\nxr{k} nr{k} 0 0 {fit.POLY} w={width:g} l={length:g}"
            for k, (width, length) in enumerate(sizes)]
    reads = []
    for k in range(len(sizes)):
        reads += [f"let g{k} = -real(i(vr{k}))", f"let c{k} = -2*imag(i(vr{k}))/(2*pi*10e6)"]
    reads.append("wrdata poly.txt " + " ".join(f"g{k} c{k}" for k in range(len(sizes))))
    deck = BENCHES / "model_mim.sp"
    text = deck.read_text().replace("* units", "\n".join(rows)).replace("* tables", "\n".join(reads))
    run_deck(deck, folder, where, NOMINAL_CODE, where.temp, where.vdd, text)
    table = read_table(folder / "poly.txt", [f"{kind}{k}" for k in range(len(sizes)) for kind in ("g", "c")])
    values = {}
    for k, size in enumerate(sizes):
        conductance = require_positive(f"the conductance of a {size[0]:g} x {size[1]:g} um poly resistor",
                                       float(table[f"g{k}"][0]))
        values[size] = (1 / conductance, abs(float(table[f"c{k}"][0])))
    return values


def mim_nodes(lines):
    """(node, w, l, units) of every MIM on a signal node, from each subcircuit's own net names."""
    found = []
    for name, nets in NETS.items():
        for one, two, width, length, count in fit.mim_units(lines[name]):
            for net in (one, two):
                if net in nets:
                    found.append((nets[net][0], width, length, count))
    return found


def worst_error(pairs):
    """Largest |model - transistors| / transistors of (model, transistors) pairs, in percent."""
    return max(abs(modelled - measured) / measured * 100 for modelled, measured in pairs)


class Fitter:
    """The model's block runs at signoff's corner, each in its own folder under the run folder.

    The MIM units and the subtractor run once; the gm cell runs at each trim code asked for.
    """

    def __init__(self, where):
        self.where = where
        self.lines, self.fixture = netlist_lines(where)
        self.mims = mim_nodes(self.lines)
        self.sizes = sorted({(width, length) for _, width, length, _ in self.mims})
        self.unit_farads = {size: values[0] for size, values in
                            mim_farads(where, self.sizes, where.run_dir / "mim").items()}
        sub_folder = run_deck(BENCHES / "model_sub.sp", where.run_dir / "sub", where, NOMINAL_CODE, where.temp,
                              where.vdd)
        check_block(sub_folder)
        self.subtractor = fit.fit_subtractor(sub_folder, AMPLITUDES)
        self.capacitors = self.node_capacitors()
        self.resistors = self.node_resistors()

    def node_resistors(self):
        """The poly resistors on signal nets, with their substrate capacitance added to the nodes."""
        units = {name: fit.resistor_units(self.lines[name]) for name in NETS}
        sizes = sorted({(width, length) for found in units.values() for _, _, width, length in found})
        if not sizes:
            return []
        values = poly_values(self.where, sizes, self.where.run_dir / "poly")
        resistors = []
        for name, nets in NETS.items():
            found, capacitance = fit.resistors(self.lines[name], nets, values)
            resistors += found
            self.capacitors += capacitance
        return resistors

    def node_capacitors(self):
        capacitors = []
        for name, nets in NETS.items():
            capacitors += fit.capacitors(self.lines[name], nets, self.unit_farads)
        capacitors += fit.capacitors(self.fixture, FIXTURE_NETS, self.unit_farads)

        # An extracted block carries its own wiring, so its leaves' estimates come off its nodes.
        # Every kind of gm cell and CMFB carries the same estimates on its signal pins.
        drawn = [block for block in DRAWN_NODES if BLOCKS[block] in self.where.supplied]
        if drawn:
            supplied = Path(self.where.netlist).read_text()
            gm_wiring = fit.port_wiring(fit.subckt_lines(supplied, "pielo_gm"), ("inp", "inn", "outp", "outn"))
            cmfb_wiring = fit.port_wiring(fit.subckt_lines(supplied, "pielo_cmfb"), ("outp", "outn"))
            gm_in = (gm_wiring["inp"] + gm_wiring["inn"]) / 2
            gm_out = (gm_wiring["outp"] + gm_wiring["outn"]) / 2
            cmfb_in = (cmfb_wiring["outp"] + cmfb_wiring["outn"]) / 2
        for block in drawn:
            for name, a, _, b, _ in model.bank_cells():
                if name.startswith(f"{block}."):
                    capacitors += [(a, 1, None, 0, -2 * gm_in), (b, 1, None, 0, -2 * gm_out)]
            capacitors += [(node, 1, None, 0, -2 * cmfb_in) for node in DRAWN_NODES[block]]
        return capacitors

    def spread(self, code):
        """Mismatch spreads from seeded samples: gm cells and subtractors in one run, MIM units in another."""
        where = mismatch_corner(self.where, self.where.run_dir / "spread")
        deck = BENCHES / "model_spread.sp"
        text = deck.read_text()
        match = re.search(r"^\* sample begin\n(.*?)^\* sample end\n", text, re.M | re.S)
        if not match:
            raise MeasurementError(f"{deck}: no sample block")
        block = "".join(match.group(1).replace("#", str(number)) for number in range(SAMPLES))
        reads = [f"let gm{n} = real(i(vgon{n})-i(vgop{n}))/2" for n in range(SAMPLES)]
        reads += [f"let sub{n} = real(i(vson{n})-i(vsop{n}))/2" for n in range(SAMPLES)]
        reads.append("wrdata spread.txt " + " ".join(f"gm{n} sub{n}" for n in range(SAMPLES)))
        text = text[:match.start()] + block + text[match.end():]
        text = text.replace("* tables", "\n".join(reads))
        folder = run_deck(deck, self.where.run_dir / "spread", where, code, where.temp, where.vdd, text)
        table = read_table(folder / "spread.txt", [f"{kind}{n}" for kind in ("gm", "sub") for n in range(SAMPLES)])
        gm = np.array([table[f"gm{n}"][0] for n in range(SAMPLES)])
        sub = np.array([table[f"sub{n}"][0] for n in range(SAMPLES)])
        require_positive("the mean Gm of the mismatch samples", float(np.mean(gm)))

        # A node's capacitance per side is the mean of its p and n sides, each a sum of independent units.
        units = mim_farads(where, self.sizes, self.where.run_dir / "spread_mim", copies=SAMPLES)
        farads, variance = {}, {}
        for node, width, length, count in self.mims:
            values = units[(width, length)]
            farads[node] = farads.get(node, 0.0) + count * np.mean(values) / 2
            variance[node] = variance.get(node, 0.0) + count * np.var(values, ddof=1) / 4
        mim = {node: (farads[node], float(np.sqrt(variance[node]) / farads[node])) for node in farads}
        return model.Spread(gm=float(np.std(gm, ddof=1) / np.mean(gm)),
                            sub=float(np.std(sub, ddof=1) / self.subtractor.gm_lo), mim=mim)

    def fitted_cell(self, code, kind):
        """A gm cell of a kind (the unit or the lean cell) with its kind of CMFB, from its own run."""
        deck = BENCHES / "model_gm.sp"
        text = deck.read_text()
        if kind != "pielo_gm":
            text = text.replace("pielo_gm", kind).replace("pielo_cmfb", CELL_CMFB[kind])
        folder = run_deck(deck, self.where.run_dir / f"{kind.replace('pielo_', '')}_{code:04b}", self.where, code,
                          self.where.temp, self.where.vdd, text)
        check_block(folder)
        return fit.fit_cell(folder, AMPLITUDES)

    def bank(self, code):
        """The model at a trim code, from a run of each kind of gm cell at that code."""
        kinds = cell_kinds(self.lines)
        nodes = cmfb_kinds(self.lines)
        fitted = {kind: self.fitted_cell(code, kind) for kind in sorted({*kinds.values(), *nodes.values()})}
        _, c_cmfb = fitted["pielo_gm"]
        cells = {name: fitted[kinds[name]][0] for name, *_ in model.bank_cells()}
        c_cmfb_at = {node: fitted[kind][1] for node, kind in nodes.items() if kind != "pielo_gm"}
        return model.Bank(cells=cells, c_cmfb=c_cmfb, subtractor=self.subtractor, capacitors=self.capacitors,
                          temperature_c=self.where.temp, resistors=self.resistors, c_cmfb_at=c_cmfb_at)


def mismatch_corner(where, folder):
    """A copy of the corner whose header switches the kit's mismatch on, with a fixed seed."""
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(where.header).read_text()
    text, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    if count != 1:
        raise MeasurementError(f"{where.header}: no single MC_MM_SWITCH=0 line to switch on")
    header = folder / "mismatch_header.spice"
    header.write_text(text + f"\n.option seed={SEED}\n")
    drawn = copy.copy(where)
    drawn.header = str(header)
    return drawn


def write_tables(bank, folder):
    """The model's responses and noise for the datasheet's plots, and its fitted cell, in the run folder."""
    frequency = np.logspace(6, 8, 201)
    response = bank.responses(frequency)
    pins = response["in"]
    rows = np.column_stack([frequency] + [np.abs(response[node] / pins) for node in ("lo", "hi", "ap")])
    np.savetxt(folder / "model_ac.txt", rows, header="frequency lo_mag hi_mag ap_mag", comments="", fmt="%.6e")
    noise = np.column_stack([frequency] + [np.sqrt(bank.output_noise(frequency, node)) for node in ("lo", "hi")])
    np.savetxt(folder / "model_noise.txt", noise, header="frequency lo_vrthz hi_vrthz", comments="", fmt="%.6e")
    cell = bank.cells["bq1.xin"]
    sub = bank.subtractor
    parameters = {
        "gm_us": cell.gm * 1e6, "pole_ghz": cell.pole_hz / 1e9, "c_in_ff": cell.c_in * 1e15,
        "c_out_ff": cell.c_out * 1e15, "g_out_us": cell.g_out * 1e6, "c_rev_ff": cell.c_rev * 1e15,
        "g3_ma_per_v3": cell.g3 * 1e3, "g5_ma_per_v5": cell.g5 * 1e3, "c_cmfb_ff": bank.c_cmfb * 1e15,
        "sub_gm_ap_us": sub.gm_ap * 1e6, "sub_gm_lo_us": sub.gm_lo * 1e6, "sub_g_out_us": sub.g_out * 1e6,
        "sub_c_out_ff": sub.c_out * 1e15, "sub_c_in_ff": sub.c_in * 1e15, "sub_zero_mhz": sub.zero_hz / 1e6,
        "sub_pole_mhz": sub.pole_hz / 1e6, "sub_pole2_ghz": sub.pole2_hz / 1e9,
        "lo_resistors_ohm": [ohms for *_, ohms in bank.resistors],
    }
    (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")


def main():
    try:
        where = Corner()
        fitter = Fitter(where)
        code, _ = held_code(where)

        pairs = []
        for tried in sorted({NOMINAL_CODE, code}):
            bank = fitter.bank(tried)
            cell = bank.cells["bq1.xin"]
            fc_model = model.corner_frequency(bank, SWEEP_HZ)
            fc_transistors = command.corner_frequency(where.run_dir / f"bank_{tried:04b}", where, tried,
                                                      where.temp, where.vdd)
            pairs.append((fc_model, fc_transistors))
            note(f"code {tried:04b}: Gm {cell.gm * 1e6:.2f} uS, excess-phase pole {cell.pole_hz / 1e9:.2f} GHz; "
                 f"fc model {fc_model / 1e6:.3f} MHz, transistors {fc_transistors / 1e6:.3f} MHz, "
                 f"error {worst_error(pairs[-1:]):.2f}%; model noise {model.integrated_noise(bank) * 1e6:.1f} uVrms "
                 f"(1 to 25 MHz), HD3 {20 * np.log10(bank.hd3(0.1, 5e6)):.1f} dBc (200 mVpp at 5 MHz)")
            if tried == NOMINAL_CODE:
                nominal = bank

        # the model's other figures, before trim
        write_tables(nominal, where.run_dir)
        low = nominal.low_band(np.array([1e6]))[0]
        delays = {node: model.group_delay(nominal, node, np.array([1e6]))[0] * 1e9 for node in ("lo", "ap")}
        high = nominal.responses(np.array([100e6]))
        note(f"model at code 1000: low band {20 * np.log10(abs(low)):+.3f} dB and {delays['lo']:.2f} ns at 1 MHz, "
             f"all-pass {delays['ap']:.2f} ns at 1 MHz, high band "
             f"{20 * np.log10(abs(high['hi'][0] / high['in'][0])):+.2f} dB at 100 MHz")
        spread = fitter.spread(NOMINAL_CODE)
        note(f"spread: Gm {100 * spread.gm:.3f}%, subtractor pairs {100 * spread.sub:.3f}%, MIM "
             + ", ".join(f"{node} {100 * sigma:.3f}%" for node, (_, sigma) in sorted(spread.mim.items())))
        worst, _ = model.worst_residue_db(nominal, spread, MODEL_SAMPLES, SEED)
        note(f"model at code 1000: residue {model.residue_db(nominal):.1f} dB at 2 MHz, worst of {MODEL_SAMPLES} "
             f"mismatch draws {worst:.1f} dB")
        sndr, gain, delay = model.chirp_sndr(nominal, spread, SEED)
        note(f"model: recombined 100 mVpp chirp against the delayed input: SNDR {sndr:.2f} dB "
             f"(gain {gain:.4f}, delay {delay * 1e9:+.3f} ns, seed {SEED})")
        alone, _, _ = model.chirp_sndr(model.linear(nominal), model.Spread(gm=0.0, sub=0.0, mim={}), SEED)
        note(f"model: the same chirp on the linear model without noise or mismatch: SNDR {alone:.2f} dB")
        quiet, _, _ = model.chirp_sndr(model.without(nominal, noise=True), spread, SEED)
        clean, _, _ = model.chirp_sndr(model.without(nominal, cubics=True), spread, SEED)
        note(f"model: the same chirp with mismatch and the cubics, no noise: SNDR {quiet:.2f} dB; "
             f"with mismatch and noise, no cubics: SNDR {clean:.2f} dB")
    except MeasurementError as error:
        note(f"model: {error}")
        return 1

    print(f"fc_error_pct = {worst_error(pairs):.6g}")
    print(f"sndr_db = {sndr:.6g}")
    print(f"linear_sndr_db = {alone:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
