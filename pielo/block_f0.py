"""A drawn block's pole frequency after its own trim: python3 -m pielo.block_f0 BENCH.

The code is searched on the block, fed and loaded as in the bank, at 27 C and 1.8 V, then held at
the corner. The biquads' pole is where their phase turns 90 degrees, the all-pass's where it
turns 180.
"""
import sys

from pielo import corner
from pielo.command import BENCHES, held_frequency, run_deck
from pielo.post import note, sweep
from pielo.runfiles import require_alive

# bench: its deck, the sweep it writes and the phase turn that marks the pole
BLOCKS = {
    "bq1_f0": ("bq1_f0.sp", "bq1_ac.txt", 90.0),
    "bq2_f0": ("bq2_f0.sp", "bq2_ac.txt", 90.0),
    "ap_f0": ("ap_f0.sp", "ap_ac.txt", 180.0),
}


def pole_frequency(bench, folder, where, code, temp, vdd):
    deck, table_name, turn = BLOCKS[bench]
    run_deck(BENCHES / deck, folder, where, code, temp, vdd)
    table = sweep(folder, table_name, ("h_re", "h_im"))
    require_alive(folder, need_ac=True)
    return corner.pole_frequency(table["frequency"], table["h_re"] + 1j * table["h_im"], turn=turn)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BLOCKS:
        note(f"usage: python3 -m pielo.block_f0 {{{','.join(BLOCKS)}}}")
        return 1
    bench = argv[0]
    return held_frequency(bench, "f0_mhz", lambda *args: pole_frequency(bench, *args))


if __name__ == "__main__":
    sys.exit(main())
