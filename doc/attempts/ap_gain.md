# ap_gain: the all-pass output within 0.85 dB of the input

The all-pass's high-frequency gain is node 2's feed-forward capacitance over its total, and the
pole fixes that total near 3.06 pF a side, so every femtofarad to ground on node 2 costs gain.
The split bench fails at 1 dB, and our own row holds 0.85 dB so that the extraction of the drawn
all-pass has 0.15 dB left. The row is judged with node 2's wiring estimated as it will be drawn:
the routes that run over a shield driven from the input count as feed-forward capacitance, and
what is left to ground is raised by 100 fF a side.

Two kinds of run made the figures below. AC runs of the bank are `python3 benches/dev/bank_ac.py
CORNER --bq1 CELLS` with the first biquad's extraction from a signoff run, and give the all-pass
against the input at 100 MHz. The chirp figure is the split bench's worst 50 ns window
(`signoff sim signoff/pielo.toml split --corner CORNER`), which reads 0.04 to 0.06 dB lower
than the AC figure at 100 MHz, because its last window reaches the chirp's end. All figures are
on the schematic with the first biquad extracted.

| Step | Change | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| before | As landed, node 2's old wiring estimates (45 fF a side to ground) | -0.92 | | -0.97 | split at tt; the landed bank's whole run at ff_hot |
| 0 | Subtractor with its zero, pairs W=30 | -0.91 | -0.87 | -0.95 | split |
| 1 | Node 2's wiring as drawn (45 fF to the input, 100 fF more to ground), subtractor pairs W=15 | -0.98 | -0.94 | -1.01 | AC |
| 2 | Without the feed-forward cell (node 1's MIM to the crossed input), lean cell (input pair at L=0.35 with the unit W/L, half-width PMOS cascodes) on xfb, xint and xdamp, lean CMFB on node 2, node MIMs retuned | -0.77 | -0.73 | -0.83 | AC |
| 2 | the same | | | -0.89 | split |
| 2a | As 2, the lean cascodes at L=0.35 with the unit W/L | -0.80 | -0.74 | -0.88 | split |
| 3 | As 2 with the unit cell's cascodes in the lean cell, subtractor pairs W=24, linear cells for xin and xint | -0.81 | -0.78 | -0.86 | AC |
| 3 | the same | -0.85 | -0.80 | -0.92 | whole run, split (ss_hot -0.80, ff_cold -0.91) |

Step 1 alone fails the split's own 1 dB check at ff_hot, so the as-drawn estimate went into the
netlist only together with step 2. Step 2 missed the headroom row: the half-width cascodes take
more Vsg at the shared pcas level and left the lean cells' PMOS current sources 24 mV at tt and
15 mV at ss_hot. Step 2a gave them their room back, but its cascodes reached -1.2 mV at ff,
85 C, 1.62 V (headroom_supply). Step 3 keeps the unit cascodes and meets both headroom rows
(52.3 mV at worst in the whole run, the subtractor's tails at ss_cold); it is what the netlist
holds. The whole run misses the row at ff_cold (0.91 dB) and ff_hot (0.92 dB).

Two more changes were tried and dropped. Input pairs at L=0.25 (same W/L) in the lean cell gave
another 0.03 dB at ff_hot but left the all-pass's Gm off the low-pass's by enough to put the
2 MHz residue at -36.9 dB there. Half-width NMOS cascodes in the lean cell pushed the damping
cell's input pair out of saturation (0.9 dB of gain error at 5 MHz, residue -11.5 dB at ff_hot).

What is left on node 2 to ground, per side at tt: the integrator's output (linear cell), the
damping cell's output and input and the feedback cell's input (lean cells), the lean CMFB, the
subtractor's W=24 input, the cells' own wiring estimates and the 100 fF of as-drawn allowance,
about 0.43 pF against 2.8 pF of feed-forward. The gain at 100 MHz is about 70% of the way to
that ratio's -1.24 dB. Meeting 0.85 dB in the split's window at ff_hot needs about 60 fF less
to ground on node 2, which a shield under the cells' own output straps or a drawn node 2 under
40 fF of unshielded wiring would give. Both belong to the drawing of the all-pass, where the
row is judged again on the extraction.

## On the drawn all-pass

The all-pass drawn by `layout/pielo_ap.tcl`, extracted by signoff (capacitance only), in the
bank with the first biquad extracted as well. Figures are the split bench's worst 50 ns window
(`signoff sim signoff/pielo.toml split --corner CORNER`), the residue bench at tt, and the
all-pass alone at code 1000 (the ap_f0 bench's first search point, 100 MHz).

| Step | Change | Split, tt | Split, ff_hot | Residue, tt | All-pass alone, 100 MHz |
|---|---|---|---|---|---|
| D0 | First drawing, units of 25.11 and 26.52 um (the schematic's squares in the kit's model) | -0.946 | | -48.6 | -0.907 |
| D1 | Each top-plate track over its own side's plate, node 2's tracks 6 um apart, both arrays cut 4% for the -180 degree crossing (24.60 and 25.98 um) | -0.952 | | -45.0 | -0.910 |
| D2 | Node 1's units for the residue (24.85 um), node 2's by its extracted wiring over the estimates (26.46 um) | -0.921 | -1.00, the split fails | -52.5 | -0.881 |
| D3 | Input rails in met3 beside node 2's tracks over their shields, the rails and shields cut where outn's risers cross outp's (26.42 um) | -0.876 | -0.955 | -52.8 | -0.855 |

Node 2's tracks first lay over met1 shields alone, and Magic still found 13.8 fF a side from
outp to the substrate at the top level: a 0.8 um met3 track over a 4 um met1 strip keeps two
thirds of its fringe to the substrate (6.3 against 9.3 fF for 100 um, a test cell extracted
by Magic), and rails of the shield's net 1 um either side take nearly all of it (0.05 fF).
With the rails the top level leaves outp 5.6 fF to the substrate, 1.7 fF to outn and 1.7 fF to
inn (hierarchical extraction of the top cell), against 13.8, 4.8 and 2.0 fF in D2.

The drawn all-pass now reads better than the schematic with node 2's wiring estimated as
drawn (0.89 dB at tt and 0.97 dB at ff_hot in the whole run), but still misses 0.85 dB at both
corners. What is left on node 2 is in the cells. The flat extraction gives outp 29.3 fF to outn,
of which the top level holds 1.7 fF: the outputs of xint and xdamp cross inside each gm cell
(about 9 fF each, as in pielo_gm), and xfb's and xdamp's crossed inputs and the lean CMFB add
the rest. Coupling between the two sides counts twice in the differential gain. The gm cells'
output fingers are drawn one device a finger in ABBA order, so the extraction gives each of
them its own drain, about twice the area that the schematic's ad shares out, with perimeters
that the schematic leaves at zero. Set back to the schematic's convention in a copy of the
extracted netlist (area halved and no perimeter on every drain and source on node 2), the
all-pass alone reads -0.792 dB at 100 MHz against -0.855 dB (ap_f0's deck at code 1000, tt), so
shared output drains in the cells would be worth about 0.06 dB.
