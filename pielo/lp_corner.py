"""Low-band corner after trim: the code is searched at 27 C and 1.8 V, then held at the corner."""
import sys

from pielo.command import held_frequency

if __name__ == "__main__":
    sys.exit(held_frequency("lp_corner", "fc_mhz"))
