# lp_corner: steps and drift over temperature and supply

fc at three codes, from the lp_corner deck at tt run outside signoff (`pielo.command`'s
corner_frequency with a header of the kit's tt files), on the schematic.

| Design | Code | 27 C, 1.8 V | -40 C, 1.8 V | 85 C, 1.8 V | 85 C, 1.62 V |
|---|---|---|---|---|---|
| First landing | 0000 | 18.03 MHz | +3.0% | -3.1% | -4.0% |
| First landing | 1000 | 25.32 MHz | +3.3% | -3.2% | -4.5% |
| First landing | 1111 | 39.21 MHz | +5.3% | -4.4% | -7.1% |
| After the rework | 0000 | 19.38 MHz | +2.7% | -3.0% | -4.1% |
| After the rework | 1000 | 25.04 MHz | +3.0% | -3.2% | -4.6% |
| After the rework | 1111 | 33.88 MHz | +4.4% | -4.1% | -6.7% |

Steps are from the same deck at all 16 codes. The worst corner of attempts 0 and 4 is from the
whole `signoff run`; that of attempts 1 to 3 from the lp_corner command bench run outside
signoff with a header of the kit's corner files.

| Attempt | Change | Steps at tt | Worst corner |
|---|---|---|---|
| 0 | First landing: binary ladder spanning 2.17 times | 3.3% to 7.6% | 22.57 MHz at ss_hot |
| 1 | Ladder spanning 1.74 times, segment weights from a fit of 1/fc against code | 2.8% to 5.1% | 23.45 MHz at ss_hot |
| 2 | Input pair W=36, earlier capacitors, ladder refitted | 2.9% to 5.2% | 23.34 MHz at ss_hot |
| 3 | Cell current 94 uA, ladder rescaled and refitted | 2.9% to 5.2% | 23.33 MHz at ss_hot |
| 4 | NMOS cascodes W=12, ladder rescaled by 2.5% | 2.9% to 5.1% | 23.32 MHz at ss_hot (whole run) |

The drift at code 0000, where the switches matter least, is the same as at code 1000, so the
switches are not its main cause. The kit's res_high_po rises 6.3% (W=1.41, the bias resistor)
and 6.0% (W=6, the segments) from -40 to 85 C. The constant-gm bias sets gm as 1/R of its
resistor, and with gm*Rs/2 held, Gm and fc follow 1/R, which is the -3.2% from 27 to 85 C. The
kit has no modelled poly of opposite coefficient (res_xhigh_po loses its coefficient in
ngspice), so this part stays. What the rework cut is the switches' share at the top codes
(from about 40% to 18% of Rs at code 1111) and the gain lost to headroom at 1.62 V, which was
the extra drift at the crossings (ss devices with low R and C read 20.83 MHz at 85 C,
1.62 V before the rework, 23.77 MHz after).
