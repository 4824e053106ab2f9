"""AC run of the bank at one corner while designing: the bands' sum against the all-pass output,
the all-pass against the input, the 2 MHz residue and the low-band corner.

    python3 benches/dev/bank_ac.py ff_hot [--bq1 EXTRACTED.spice] [--keep DIR]

Run from the repository root after make netlist. The corners are the specification's, with the
kit's corner files named as signoff names them; --bq1 takes the first biquad's extracted
subcircuit (from a signoff run folder's cells.spice) in place of its SPICE.
"""
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
KIT = "$PDK_ROOT/sky130A/libs.tech/combined"
CORNERS = {
    "tt": ("tt", "nom", "typical", 27, 1.8),
    "ss_cold": ("ss", "high", "high", -40, 1.62),
    "ss_hot": ("ss", "high", "high", 85, 1.62),
    "ff_cold": ("ff", "low", "low", -40, 1.98),
    "ff_hot": ("ff", "low", "low", 85, 1.98),
}


def header(corner):
    process, passives, rescap, temp, vdd = CORNERS[corner]
    lines = [f"* bank AC, {corner}", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{passives}.spice",
             f".include {KIT}/continuous/parameters_cap_{passives}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines).replace("$PDK_ROOT", str(Path(__import__("os").environ["PDK_ROOT"]))) + "\n"


def deck(corner, bq1):
    cells = "".join(f".include {path}\n" for path in sorted((ROOT / "build").glob("pielo_*.spice")))
    fixture = (ROOT / "benches" / "fixture.spice").read_text().replace("$ROOT", str(ROOT))
    if bq1:
        cells += f".include {Path(bq1).resolve()}\n"
        fixture = fixture.replace(f".include {ROOT}/spice/pielo_lp_bq1.spice\n", "")
    probes = {"vin": "v(inp)-v(inn)", "lo": "v(lop)-v(lon)", "hi": "v(hip)-v(hin)",
              "ap": "v(xdut.app)-v(xdut.apn)", "lpf": "v(xdut.lpp)-v(xdut.lpn)"}
    reads = "\n".join(f"let {name}_re = real({expression})\nlet {name}_im = imag({expression})"
                      for name, expression in probes.items())
    columns = " ".join(f"{name}_re {name}_im" for name in probes)
    return header(corner) + cells + fixture + f"""
vdd vdd 0 {{vdd}}
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
vpd pd_drive 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 100 1e6 1e9
{reads}
wrdata bands.txt {columns}
.endc
.end
""", list(probes)


def recombination_db(frequency, total, ap):
    """rms of |sum - g ap exp(-j w d)| over 1 to 100 MHz, uniform in frequency as the chirp is,
    with the best gain g and delay d; returns (dB, g, d)."""
    inside = (frequency >= 1e6) & (frequency <= 100e6)
    f, total, ap = frequency[inside], total[inside], ap[inside]
    weight = np.gradient(f)
    best = None
    for delay in np.linspace(-3e-9, 3e-9, 601):
        reference = ap * np.exp(-2j * np.pi * f * delay)
        gain = np.real(np.vdot(reference * weight, total)) / np.real(np.vdot(reference * weight, reference))
        error = np.sqrt(np.sum(weight * np.abs(total - gain * reference) ** 2) / np.sum(weight))
        if best is None or error < best[0]:
            best = (error, gain, delay)
    return 20 * np.log10(best[0]), best[1], best[2]


def corner_hz(frequency, gain):
    level = 20 * np.log10(np.abs(gain) / np.abs(gain[0]))
    k = int(np.argmax(level < -3))
    return frequency[k - 1] + (frequency[k] - frequency[k - 1]) * (-3 - level[k - 1]) / (level[k] - level[k - 1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--bq1")
    parser.add_argument("--keep")
    args = parser.parse_args()
    folder = Path(args.keep) if args.keep else Path(tempfile.mkdtemp(prefix="bank_ac_"))
    folder.mkdir(parents=True, exist_ok=True)
    text, names = deck(args.corner, args.bq1)
    (folder / "bank_ac.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "bank_ac.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode or not (folder / "bands.txt").exists():
        sys.exit(f"ngspice failed; see {folder / 'run.log'}")
    table = np.loadtxt(folder / "bands.txt", skiprows=1)
    frequency = table[:, 0]
    wave = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}
    vin = wave["vin"]
    inside = frequency <= 100e6
    ap_db = 20 * np.log10(np.abs(wave["ap"] / vin))
    at = {hz: int(np.argmin(np.abs(frequency - hz))) for hz in (2e6, 100e6)}
    sum_db, gain, delay = recombination_db(frequency, (wave["lo"] + wave["hi"]) / vin, wave["ap"] / vin)
    print(f"{args.corner}: bands' sum against the all-pass {sum_db:.1f} dB (gain {gain:.4f}, delay "
          f"{delay * 1e9:.2f} ns); all-pass worst {ap_db[inside].min():+.2f} dB up to 100 MHz, "
          f"{ap_db[at[100e6]]:+.2f} dB at 100 MHz; residue "
          f"{20 * np.log10(abs(wave['hi'][at[2e6]] / vin[at[2e6]])):.1f} dB at 2 MHz; low band corner "
          f"{corner_hz(frequency, wave['lo'] / vin) / 1e6:.2f} MHz at code 1000")


if __name__ == "__main__":
    main()
