# thd: low-band THD at the held trim code

The thd bench measures a 200 mVpp differential tone at 5 MHz at code 1000 and at the code the
trim search holds for the process corner, and reports the worse. Runs 0 and 1 were the whole
`signoff run signoff/pielo.toml` on the schematic.

| Attempt | Design | ss_cold, code 1000 | ss_cold, held code | Worst elsewhere |
|---|---|---|---|---|
| 0 | First cut, first whole run (held code 1100 at ss) | -36.9 dBc | -32.2 dBc, missed | -39.7 dBc (ss_hot, code 1100) |
| 1 | Stronger vcm and ncas chains (wake-up fix); the search now holds 1011 at ss | -36.9 dBc | -33.78 dBc, missed | not noted |
| 2 | Trial, not kept: vcm and ncas raised about 40 mV and pcas lowered about 0.1 V, for more tail and load headroom at ss_cold (tail margin was 63 mV) | -37.3 dBc | -33.98 dBc, missed | not run |

Attempt 2 was `signoff sim` of the thd bench at ss_cold with an edited copy of the bias netlist.
Headroom moved the figure by only 0.2 dB, so the loss is the cell's own third-order term at the
held code rather than a device leaving saturation.

At the slow corner the search raises the code to 1011 or 1100, which shortens Rs, and gm*Rs/2 falls
to about 0.7. The cell's third-order term grows with 1/(1 + gm*Rs/2)^3, which is the loss seen
here. Not yet tried: a larger gm*Rs at code 1000 (more current or a longer fixed part with the
segments scaled), or lower swing on the first biquad's internal nodes.

## After the corner rework

Attempts 3 to 7 were the thd command bench (`python3 -m pielo.held thd`, the search and both
codes) run outside signoff with a header of the kit's corner files, on the schematic. The
all-pass column is an AC deck of the bank at tt, all-pass output against input at 97.5 MHz,
since the split bench fails outside 1 dB.

| Attempt | Design | ss_cold | ff devices, high R and C, -40 C | All-pass at 97.5 MHz |
|---|---|---|---|---|
| 3 | Regular-Vt loads and the headroom rework, first-cut ladder (ss holds 1100) | -32.47 dBc | -33.29 dBc | -0.9 dB |
| 4 | Ladder of 1.75 times, gm*Rs/2 1.40 at code 1000, node capacitors 22% smaller | -38.57 dBc | -38.39 dBc | -1.15 dB, split missed |
| 5 | As 4 with gm*Rs/2 1.25 and capacitors 17% smaller | -36.90 dBc | -36.67 dBc | -1.05 dB, split missed |
| 6 | The earlier capacitors, input pair W=36 (gm*Rs/2 1.2) | -33.31 dBc | -32.96 dBc | -0.88 dB |
| 7 | As 6 with the cell current 94 uA, loads and cascodes scaled, ladder rescaled | -35.69 dBc | -35.37 dBc | -0.93 dB |
| 8 | As 7 with NMOS cascodes W=12 and the ladder rescaled by 2.5% | -35.41 dBc (whole run) | -34.5 dBc (`make crossings`) | -0.92 dB |

Attempt 8 is kept. Attempt 6 shows what the earlier note missed: at a fixed Gm and current the
pair's HD3 goes roughly as Vov*Gm^3/I^3, so a wider pair alone gains little, while a smaller
Gm (smaller capacitors) gains a lot and costs the all-pass its high-frequency gain, whose
node-2 parasitics stay. The current was the free term, within the supply row (3.83 mA at tt).
