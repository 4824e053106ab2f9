"""All-pass pole frequency after trim, where its phase crosses -180 degrees: the code is searched
on the all-pass alone at 27 C and 1.8 V, then held at the corner."""
import sys

from pielo import corner
from pielo.command import BENCHES, held_frequency, run_deck
from pielo.post import sweep
from pielo.runfiles import require_alive


def pole_frequency(folder, where, code, temp, vdd):
    run_deck(BENCHES / "ap_f0.sp", folder, where, code, temp, vdd)
    table = sweep(folder, "ap_ac.txt", ("h_re", "h_im"))
    require_alive(folder, need_ac=True)
    return corner.pole_frequency(table["frequency"], table["h_re"] + 1j * table["h_im"], turn=180.0)


def main():
    return held_frequency("ap_f0", "f0_mhz", pole_frequency)


if __name__ == "__main__":
    sys.exit(main())
