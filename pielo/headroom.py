"""Headroom of the bank's saturated devices: the smallest Vds - Vdsat at the nominal code."""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pielo.command import BENCHES, NOMINAL_CODE, Corner, drop_supplied, expand, run_deck
from pielo.post import note
from pielo.runfiles import MeasurementError, parse_number, require_alive

# Devices that do not work in saturation by design, by cell and instance
EXCLUDED = {
    "pielo_gm": {
        "xs0": "trim switch, in triode or off",
        "xs1": "trim switch, in triode or off",
        "xs2": "trim switch, in triode or off",
        "xs3": "trim switch, in triode or off",
        "xsg0": "trim branch switch, in triode or off",
        "xsg1": "trim branch switch, in triode or off",
        "xsg2": "trim branch switch, in triode or off",
    },
    "pielo_cmfb": {
        "xcv": "MOS capacitor on vcm, no drain current",
    },
    "pielo_sub": {
        "xmip": "pd inverter",
        "xmin": "pd inverter",
        "xmpu": "power-down pull-up, off when enabled",
    },
    "pielo_bias": {
        "xmh": "power switch, in triode",
        "xmip": "pd inverter",
        "xmin": "pd inverter",
        "xmd1": "power-down pull-down, off when enabled",
        "xmd2": "power-down pull-down, off when enabled",
        "xmd3": "power-down pull-down, off when enabled",
        "xmd4": "power-down pull-down, off when enabled",
        "xmd5": "power-down pull-down, off when enabled",
        "xmd6": "power-down pull-down, off when enabled",
        "xmd7": "power-down pull-down, off when enabled",
        "xmd8": "power-down pull-down, off when enabled",
        "xmd9": "power-down pull-down, off when enabled",
        "xmd10": "power-down pull-down, off when enabled",
        "xmd11": "power-down pull-up, off when enabled",
        "xmcv": "MOS capacitor on vcm, no drain current",
        "xms1": "static start-up branch, off once started",
        "xms2": "static start-up branch, off once started",
        "xms3": "static start-up branch, off once started",
        "xms4": "static start-up branch, off once started",
        "xmkp": "slew kick, off once settled",
        "xmks": "slew kick, off once settled",
        "xmkf": "slew kick, off once settled",
        "xmpg": "bottom device of the low-voltage cascode bias, in triode by design",
        "xmnt": "replica tail under the vcm level resistor, its Vds set by that level",
        "xmntk": "replica tail under the ncas level resistors, its Vds set by that level",
    },
}

# The lean and linear cells are the unit cells resized, so their devices keep the same roles.
EXCLUDED["pielo_gm_lean"] = EXCLUDED["pielo_gm"]
EXCLUDED["pielo_gm_lin"] = EXCLUDED["pielo_gm"]
EXCLUDED["pielo_cmfb_lean"] = EXCLUDED["pielo_cmfb"]

# In the extracted biquad Magic numbers the devices, so those that are not saturated by design
# are known by their model and drawn length instead, each unique to its role there.
EXCLUDED_DRAWN = {
    "pielo_lp_bq1": {
        ("sky130_fd_pr__nfet_01v8", 0.15): "trim switch, in triode or off",
        ("sky130_fd_pr__nfet_01v8_lvt", 8.0): "MOS capacitor on vcm, no drain current",
    },
}

# The second biquad is drawn from the same cells, and so is the all-pass, whose four
# power-down switches, off when enabled, are of the trim switches' kind.
EXCLUDED_DRAWN["pielo_lp_bq2"] = EXCLUDED_DRAWN["pielo_lp_bq1"]
EXCLUDED_DRAWN["pielo_ap"] = EXCLUDED_DRAWN["pielo_lp_bq1"]

KIT_MOSFETS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
)
KIT_PREFIX = "sky130_fd_pr__"
TOP_INSTANCE = "xdut"
TOP_CELL = "pielo_bank"
DECK = BENCHES / "headroom.sp"
SHOWN = 5
QUOTED = re.compile(r"'[^']*'|\{[^}]*\}")
LENGTH = re.compile(r"^l=(\S+)$")
END_CONTROL = re.compile(r"^\.endc\s*$", re.M)


@dataclass(frozen=True)
class Instance:
    name: str
    subckt: str
    nodes: tuple = ()
    length: float = None


@dataclass(frozen=True)
class Device:
    path: str
    cell: str
    name: str
    model: str
    nodes: tuple = ()
    length: float = None

    @property
    def is_dummy(self):
        return len(self.nodes) >= 3 and len(set(self.nodes[:3])) == 1

    def vector(self, quantity):
        return f"@m.{self.path}.m{self.model}[{quantity}]"


@dataclass(frozen=True)
class Margin:
    device: Device
    vds: float
    vdsat: float

    @property
    def headroom(self):
        return abs(self.vds) - abs(self.vdsat)


def logical_lines(text):
    """Netlist lines in lower case, continuations joined, comments and control blocks dropped."""
    lines = []
    in_control = False
    for raw in text.lower().splitlines():
        line = raw.strip()
        if in_control:
            in_control = line != ".endc"
            continue
        if line == ".control":
            in_control = True
        elif line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation line with nothing to continue: '{raw}'")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def instance(line):
    """An X line's name, nodes and subcircuit (the last word before the parameters), and its l
    where that is a plain number."""
    tokens = QUOTED.sub("''", line).split()
    words = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        words.append(token)
    if len(words) < 2:
        raise MeasurementError(f"cannot read the subcircuit of '{line}'")
    length = None
    for token in tokens[len(words) + 1:]:
        match = LENGTH.match(token)
        if match:
            try:
                length = float(match.group(1))
            except ValueError:
                length = None
    return Instance(tokens[0], words[-1], tuple(words[:-1]), length)


def parse_netlist(text):
    """Subcircuit definitions by name, and the top-level instances."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            if current is not None:
                raise MeasurementError(f"nested .subckt inside {current}: '{line}'")
            current = line.split()[1]
            if current in subckts:
                raise MeasurementError(f"subcircuit {current} is defined twice")
            subckts[current] = []
        elif word == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            current = None
        elif word.startswith("x"):
            (top if current is None else subckts[current]).append(instance(line))
        elif word.startswith("m"):
            raise MeasurementError(f"bare MOSFET '{word}' in {current or 'the top level'}; "
                                   "only the kit's subcircuits are walked")
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return subckts, top


def walk(text):
    """Every kit MOSFET under the top instance of the bank, with its ngspice path."""
    subckts, top = parse_netlist(text)
    roots = [item for item in top if item.name == TOP_INSTANCE]
    if len(roots) != 1 or roots[0].subckt != TOP_CELL:
        raise MeasurementError(f"no single top-level instance {TOP_INSTANCE} of {TOP_CELL}")

    devices = []

    def visit(path, cell, stack):
        for item in subckts[cell]:
            where = f"{path}.{item.name}"
            if item.subckt in KIT_MOSFETS:
                devices.append(Device(where, cell, item.name, item.subckt, item.nodes, item.length))
            elif item.subckt in subckts:
                if item.subckt in stack:
                    raise MeasurementError(f"{where}: {item.subckt} contains itself")
                visit(where, item.subckt, stack + (item.subckt,))
            elif not item.subckt.startswith(KIT_PREFIX):
                raise MeasurementError(f"{where}: subcircuit {item.subckt} is not defined")
            elif "fet" in item.subckt:
                raise MeasurementError(f"{where}: {item.subckt} is a MOSFET this bench does not judge")

    if TOP_CELL not in subckts:
        raise MeasurementError(f"subcircuit {TOP_CELL} is not defined")
    visit(TOP_INSTANCE, TOP_CELL, (TOP_CELL,))
    if not devices:
        raise MeasurementError(f"no kit MOSFET under {TOP_INSTANCE}")
    return devices


def drawn_kind(device, drawn):
    for (model, length), _ in drawn.get(device.cell, {}).items():
        if device.model == model and device.length is not None and abs(device.length - length) < 1e-6:
            return model, length
    return None


def judged(devices, excluded=EXCLUDED, drawn=EXCLUDED_DRAWN):
    """The devices to judge, without dummies; fails if an exclusion names a device the netlist lacks.

    A cell's names are checked only where the netlist holds that cell, since a drawn block's
    leaves are gone from it once extracted, and a drawn cell's kinds only where it is extracted.
    """
    found = {(device.cell, device.name) for device in devices}
    cells = {device.cell for device in devices}
    absent = [f"{cell} {name}" for cell, names in excluded.items() if cell in cells
              for name in names if (cell, name) not in found]
    kinds = {(device.cell, drawn_kind(device, drawn)) for device in devices}
    absent += [f"{cell} {model.removeprefix(KIT_PREFIX)} l={length:g}" for cell, table in drawn.items()
               if cell in cells for model, length in table if (cell, (model, length)) not in kinds]
    if absent:
        raise MeasurementError(f"excluded but not in the netlist: {', '.join(absent)}")
    return [device for device in devices
            if device.name not in excluded.get(device.cell, {}) and not drawn_kind(device, drawn)
            and not device.is_dummy]


def probe_lines(devices):
    lines = []
    for number, device in enumerate(devices):
        lines += [
            f"let vds_{number} = {device.vector('vds')}",
            f"let vdsat_{number} = {device.vector('vdsat')}",
            f'echo "device {device.path} vds $&vds_{number} vdsat $&vdsat_{number}"',
        ]
    return lines


def probe_deck(template, devices):
    """The deck with a vds and vdsat line for every device before its .endc."""
    if len(END_CONTROL.findall(template)) != 1:
        raise MeasurementError("the headroom deck needs a single .endc line")
    lines = "\n".join(probe_lines(devices))
    return END_CONTROL.sub(lambda match: f"{lines}\n.endc", template)


def read_margins(log_path, devices):
    """Vds and Vdsat of every device from the run's log; each must print once."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasurementError(f"{log_path}: file not found")
    wanted = {device.path: device for device in devices}
    values = {}
    for line in log_path.read_text(errors="replace").splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "device":
            continue
        if len(tokens) != 6 or tokens[2] != "vds" or tokens[4] != "vdsat":
            raise MeasurementError(f"{log_path}: bad device line '{line.strip()}'")
        path = tokens[1]
        if path not in wanted:
            raise MeasurementError(f"{log_path}: device line for {path}, which the walk did not find")
        if path in values:
            raise MeasurementError(f"{log_path}: {path} printed twice")
        try:
            values[path] = (parse_number(tokens[3]), parse_number(tokens[5]))
        except ValueError as error:
            raise MeasurementError(f"{log_path}: bad device line '{line.strip()}' ({error})") from None

    missing = [path for path in wanted if path not in values]
    if missing:
        shown = ", ".join(missing[:SHOWN]) + (f" and {len(missing) - SHOWN} more" if len(missing) > SHOWN else "")
        raise MeasurementError(f"{log_path}: no value for {shown}")
    return [Margin(device, *values[device.path]) for device in devices]


def smallest(margins):
    if not margins:
        raise MeasurementError("no device to judge")
    return sorted(margins, key=lambda margin: (margin.headroom, margin.device.path))


def describe(margin):
    device = margin.device
    return (f"{device.path} ({device.cell} {device.name}, {device.model.removeprefix(KIT_PREFIX)}): "
            f"{margin.headroom * 1e3:+.1f} mV, |vds| {abs(margin.vds) * 1e3:.1f} mV, "
            f"|vdsat| {abs(margin.vdsat) * 1e3:.1f} mV")


def measure(where):
    template = DECK.read_text()
    devices = walk(drop_supplied(expand(template), where.supplied) + "\n" + Path(where.netlist).read_text())
    chosen = judged(devices)
    note(f"{len(devices)} kit MOSFETs under {TOP_INSTANCE}, {len(chosen)} judged, "
         f"{len(devices) - len(chosen)} excluded")

    # The full deck is written beside the run folder, which run_deck fills with the corner's copy.
    filled = where.run_dir / DECK.name
    filled.write_text(probe_deck(template, chosen))
    folder = run_deck(filled, where.run_dir / "op", where, NOMINAL_CODE, where.temp, where.vdd)
    require_alive(folder)
    return smallest(read_margins(folder / "run.log", chosen))


def main():
    try:
        where = Corner()
        ranked = measure(where)
    except MeasurementError as error:
        note(f"headroom: {error}")
        return 1

    for margin in ranked[:SHOWN]:
        note(describe(margin))
    print(f"headroom_mv = {ranked[0].headroom * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
