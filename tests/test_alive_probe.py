"""The alive probe's copy of the bias cell's constant-gm core, kept in step with the schematic."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "benches" / "alive_probe.spice"
BIAS = ROOT / "xschem" / "pielo_bias.sch"


def probe_parameters():
    values = {}
    for line in PROBE.read_text().splitlines():
        if line.startswith(".param "):
            for token in line.split()[1:]:
                name, value = token.split("=", 1)
                values[name] = float(value)
    return values


def schematic_devices():
    """The first line's attributes of every component in the bias schematic, by name."""
    devices = {}
    for line in BIAS.read_text().splitlines():
        match = re.match(r"C \{[^}]*\} [-\d. ]+\{(.*)", line)
        if match:
            attributes = dict(re.findall(r"(\w+)=([^\s\"'}]+)", match.group(1)))
            if "name" in attributes:
                devices[attributes["name"]] = attributes
    return devices


def test_probe_devices_are_the_core_devices():
    probe = probe_parameters()
    core = schematic_devices()
    for name, width in (("MN1", "probe_w1"), ("MN2", "probe_w2")):
        device = core[name]
        assert device["model"] == "nfet_01v8_lvt"
        assert (device["nf"], device["mult"]) == ("1", "1")
        assert float(device["W"]) == probe[width], name
        assert float(device["L"]) == probe["probe_l"], name
    resistor = core["R1"]
    assert (resistor["model"], resistor["mult"]) == ("res_high_po", "1")
    assert (float(resistor["W"]), float(resistor["L"])) == (probe["probe_rw"], probe["probe_rl"])


def test_probe_mirror_is_the_core_mirror():
    core = schematic_devices()
    assert core["MP1"]["W"] == core["MP2"]["W"] and core["MP1"]["L"] == core["MP2"]["L"]
    assert int(core["MP1"]["mult"]) / int(core["MP2"]["mult"]) == probe_parameters()["probe_mirror"]


def test_probe_devices_are_single_instances():
    # the kit scales mismatch by the subcircuit's mult, so an m= copy without mult= would carry
    # a single core's mismatch; one wide device needs neither
    text = PROBE.read_text().lower()
    devices = [line for line in text.splitlines() if line.startswith("xprobe_")]
    assert len(devices) == 3
    assert not any(re.search(r"\b(m|mult)=", line) for line in devices)
