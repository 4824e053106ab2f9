# cmfb_stability: phase margin of the three-cell node

Each attempt was run with `signoff sim signoff/pielo.toml cmfb_loop --corner tt` on the
schematic, with the bank's own bias cell. The figure is the worst of the three loops, which was
the first biquad's three-cell node each time.

| Attempt | Change | Three-cell node | Subtractor | Worst |
|---|---|---|---|---|
| 0 | CMFB with 19 kohm of degeneration, one reference unit a tail, diode W=2.1 | 41.9 deg at 37.0 MHz | 59.4 deg | 41.9 deg, missed |
| 1 | Degeneration raised to about 28 kohm (L=30) | 47.0 deg at 31.4 MHz | 62.4 deg | 47.0 deg |
| 2 | Tails, pairs, diode and its cascode doubled (m=2), degeneration cut to about 10 kohm (L=10) | 55.6 deg at 41.5 MHz | 70.9 deg | 55.6 deg |
| 3 | Degeneration about 14 kohm (L=14) | 59.3 deg at 35.5 MHz | 72.1 deg | 59.3 deg |
| 4 | Subtractor's cmc part raised from 5 to 10 units (for its common mode under mismatch) | 59.3 deg | 54.8 deg at 59.7 MHz | 54.8 deg |

Degeneration alone trades margin against common-mode accuracy, because both follow the loop's
crossover. Doubling the diode current raised the second pole (the diode's gm over the loads'
gate capacitance on cmc) by two, which bought margin at the same accuracy.

## Seven loops

From here cmfb_loop breaks all seven loops, each with its node's cells, capacitors and next
stage, and the figure is the worst of them (`signoff sim signoff/pielo.toml cmfb_loop` on the
schematic, worst corner of the five).

| Attempt | Change | Worst loop |
|---|---|---|
| 5 | Seven loops, first-cut bank | all-pass output, 27.0 deg at tt, missed |
| 6 | 0.6 pF lvt MOS capacitor on vcm in every CMFB, so the all-pass output's common mode no longer closes a loop through vcm | all-pass output, 60.5 deg at ss_cold; subtractor 50.2 deg at its worst corner |
| 7 | 0.1 pF MIM across each CMFB degeneration resistor (zero near 110 MHz) | all-pass output, 60.5 deg at ss_cold; subtractor 69.8 deg |
| 8 | Headroom, THD and noise rework of the cells (regular-Vt loads with source degeneration, wider pairs, 94 uA), CMFB sense devices at L=0.5 | all-pass output, 56.0 deg at ss_cold; subtractor 72 deg or more; whole run |
