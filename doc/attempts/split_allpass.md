# split: all-pass output within 1 dB of the input

The split post script fails unless the all-pass output stays within 1 dB of the bank input in
every 50 ns window from 1 to 100 MHz. The all-pass's high-frequency gain is the feed-forward
capacitance over node 2's total, so every femtofarad to ground on that node costs gain. Runs
were AC sweeps of the bank at tt on the schematic (an own deck built from `benches/fixture.spice`)
and `signoff sim signoff/pielo.toml split --corner tt`.

| Attempt | Change | All-pass at 100 MHz | DC |
|---|---|---|---|
| 0 | Uncascoded cells (gain about 29), placeholder subtractor | -1.04 dB | -0.61 dB |
| 1 | NMOS cascodes in the cell (gain about 127) | -0.77 dB | -0.16 dB |
| 2 | The subtractor as first designed (W=100 input pairs, 0.25 pF a side) | -1.08 dB | -0.16 dB |
| 3 | Subtractor pairs cascoded on ncas | -1.05 dB | -0.16 dB |
| 4 | Subtractor pairs W=40, replica pair gates moved to vcm | -0.81 dB | -0.14 dB |

| 5 | Subtractor pairs W=30, load lengthened 2.7% to hold the gain | -0.87 dB | -0.14 dB |

In the whole run after attempt 4 (CMFB sense pairs doubled in between) the split bench read
-0.97 dB at tt and -1.28 dB at ff_hot in its worst window. After attempt 5,
`signoff sim signoff/pielo.toml split` reads -0.94 dB at tt and -1.25 dB at ff_hot, where the
low capacitance corner makes the fixed parasitics a larger share of node 2. The row stays open
at ff_hot. What is left on node 2 is about 0.35 pF: three cell outputs, two cell inputs, the
CMFB's sense pairs, the subtractor's input and wiring. Scaling the all-pass to two cells a
position would bring it near -0.75 dB but costs 0.9 mA, more than the supply row leaves.

## After the corner rework

AC deck of the bank (all-pass output against input at 97.5 MHz), outside signoff, on the
schematic.

| Attempt | Change | tt | ff_hot |
|---|---|---|---|
| 6 | Node capacitors 22% smaller, for THD | -1.15 dB | -1.20 dB |
| 7 | Earlier capacitors, input pair W=36 | -0.88 dB | -0.91 dB |
| 8 | As 7 with 94 uA cells, wider cascodes, CMFB sense devices at L=0.5 | -0.91 dB | -0.95 dB |
| 9 | NMOS cascodes W=12 (half their drain capacitance) | -0.88 dB | -0.91 dB |

The split bench itself (`signoff sim signoff/pielo.toml split --corner tt`) read -0.95 dB in its
worst window after attempt 8, and the whole run read -1.01 dB at ff_hot. After attempt 9 the
whole run reads -0.92 dB at tt and -0.97 dB at ff_hot, so the split row is met at the five
corners (worst split error -27.9 dB at ss_cold).
