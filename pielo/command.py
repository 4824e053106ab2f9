"""Command benches: decks run by ngspice from Python, for the trim search and the held code.

signoff gives a command bench its models ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST);
the decks here include them, with the project's own includes inlined as for a plain deck.
"""
import os
import re
import subprocess
from pathlib import Path

from pielo import corner, trim
from pielo.post import note, sweep
from pielo.runfiles import MeasurementError, require_alive

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TARGET_HZ = 25e6
NOMINAL_CODE = 0b1000
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.M)
CODE_LINE = re.compile(r"^\.param code3=\S+ code2=\S+ code1=\S+ code0=\S+\s*$", re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)
SUBCKT_BLOCK = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)


class Corner:
    """The corner signoff runs this command at, from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.run_dir = Path(environ["SIGNOFF_DIR"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise MeasurementError(f"{missing} is not set; this runs as a signoff command bench") from None
        self.supplied = supplied_cells(self.netlist)


def supplied_cells(netlist):
    """Names of the subcircuits that signoff's netlist defines, such as an extracted block."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"signoff's netlist {netlist} cannot be read: {error}") from None
    names = {name.lower() for name in SUBCKT.findall(text)}
    if not names:
        raise MeasurementError(f"signoff's netlist {netlist} defines no subcircuit")
    return names


def expand(text):
    """Inline the project's own includes, as signoff does for a plain deck."""
    return INCLUDE.sub(lambda match: expand((ROOT / match.group(1)).read_text()).rstrip("\n"), text)


def drop_supplied(text, names):
    """Drops the project's own copy of every subcircuit that signoff supplies, as for a plain deck."""
    return SUBCKT_BLOCK.sub(lambda block: "" if block.group(1).lower() in names else block.group(0), text)


def deck_text(deck, where, code, temp, vdd, text=None):
    body = drop_supplied(expand(deck.read_text() if text is None else text), where.supplied)
    bits = " ".join(f"code{bit}={(code >> bit) & 1}" for bit in (3, 2, 1, 0))
    body, count = CODE_LINE.subn(f".param {bits}", body)
    if count != 1:
        raise MeasurementError(f"{deck}: no single trim-code line to set")

    # The header sets the corner's temperature and supply; these later lines override them.
    title, rest = body.split("\n", 1)
    return "\n".join([
        title,
        f".include {where.header}",
        f".include {where.netlist}",
        rest.replace(".control", f".temp {temp}\n.param vdd={vdd}\n.control", 1),
    ])


def run_deck(deck, folder, where, code, temp, vdd, text=None):
    """One ngspice run in its own folder; fails unless it ran clean at the asked temperature.

    text, where given, is the deck's text as filled in by the caller.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(deck_text(deck, where, code, temp, vdd, text))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if result.returncode or re.search(r"^\s*Error", text, re.M):
        raise MeasurementError(f"{folder}: ngspice failed (exit {result.returncode}); see run.log")
    if f"TEMP = {temp:.6f}" not in text:
        raise MeasurementError(f"{folder}: the run was not at {temp:g} C")
    return folder


def corner_frequency(folder, where, code, temp, vdd):
    run_deck(BENCHES / "lp_corner.sp", folder, where, code, temp, vdd)
    table = sweep(folder, "lp_ac.txt", ("vin_mag", "lo_mag"))
    require_alive(folder, need_ac=True)
    return corner.corner_frequency(table["frequency"], table["vin_mag"], table["lo_mag"])


def held_code(where, measure=corner_frequency):
    """The code the search picks for this process at 27 C and 1.8 V, and the frequency it gave there.

    measure(folder, where, code, temp, vdd) gives the frequency in Hz that the search aims at 25 MHz.
    """
    code, fc, measured = trim.search(
        lambda code: measure(where.run_dir / f"search_{code:04b}", where, code, TRIM_TEMP, TRIM_VDD),
        TARGET_HZ)
    for tried, fc_tried in measured:
        note(f"code {tried:04b}: {fc_tried / 1e6:.3f} MHz at {TRIM_TEMP:g} C, {TRIM_VDD:g} V")
    return code, fc


def held_frequency(bench, figure, measure=corner_frequency):
    """A command bench's main: search the code, hold it, measure at the corner, print figure in MHz."""
    try:
        where = Corner()
        code, trimmed = held_code(where, measure)
        value = measure(where.run_dir / "held", where, code, where.temp, where.vdd)
    except MeasurementError as error:
        note(f"{bench}: {error}")
        return 1
    note(f"held code {code:04b} ({trimmed / 1e6:.3f} MHz at trim), {value / 1e6:.3f} MHz at {where.temp:g} C, "
         f"{where.vdd:g} V")
    print(f"{figure} = {value / 1e6:.6g}")
    return 0
