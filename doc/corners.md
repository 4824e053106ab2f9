# Crossed corners

The five locked corners pair the slow process with 1.62 V and high R and C, and the fast process
with 1.98 V and low R and C. The specification's rows hold over 1.62 to 1.98 V, -40 to 85 C and
the kit's process and passive corners, so we also run each block's benches once at the
crossings of those ranges. The crossings are corners of `signoff/crossings/pielo_crossed.toml`,
which includes `signoff/pielo.toml` and adds:

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.62 V | 85 C | low |
| ff_cold_lowv | ff | 1.62 V | -40 C | low |
| ss_hot_highv | ss | 1.98 V | 85 C | high |
| ss_lowrc_cold | ss | 1.62 V | -40 C | low |
| ss_lowrc_hot | ss | 1.62 V | 85 C | low |
| ff_highrc_cold | ff | 1.98 V | -40 C | high |
| ff_highrc_hot | ff | 1.98 V | 85 C | high |

The trim search in lp_corner, thd and noise runs at 27 C and 1.8 V for the crossing's process
and passives, then holds its code. Every figure below is from one run of `make crossings` on
2026-12-20 on the schematic netlists, at the design of the whole run named in the README. The
same table with every detail is written to `build/crossings.md` by that target. The split bench
(3 minutes a corner) was not run at the crossings, since the all-pass is covered by residue
and by the cmfb_loop run of its two nodes.

| Block | Bench | Crossing | Row | Figure | Limit | Result |
|---|---|---|---|---|---|---|
| low-pass (gm cells, trim) | lp_corner | ff_hot_lowv | lp_corner | 23.9835 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_cold_lowv | lp_corner | 25.9963 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_hot_highv | lp_corner | 23.8813 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_lowrc_cold | lp_corner | 26.1032 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_lowrc_hot | lp_corner | 24.1252 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_highrc_cold | lp_corner | 25.764 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_highrc_hot | lp_corner | 23.4548 MHz | at least 22.5, at most 27.5 MHz | met |
| bank: low-pass, all-pass, subtractor | residue | ff_hot_lowv | residue | -39.9253 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_hot_lowv | residue_mismatch | -33.071 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_cold_lowv | residue | -46.2797 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_cold_lowv | residue_mismatch | -35.042 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_hot_highv | residue | -49.6609 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_hot_highv | residue_mismatch | -36.2227 (worst of 30) dB | at most -20 dB | met (rerun with the probe's nominal, below) |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_cold | residue | -45.6846 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_cold | residue_mismatch | -35.274 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_hot | residue | -39.0047 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_hot | residue_mismatch | -31.773 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_cold | residue | -52.6131 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_cold | residue_mismatch | -31.7197 (worst of 30) dB | at most -20 dB | met (rerun with the probe's nominal, below) |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_hot | residue | -49.2123 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_hot | residue_mismatch | -32.707 (worst of 30) dB | at most -20 dB | met (rerun with the probe's nominal, below) |
| low-pass | thd | ff_hot_lowv | thd | -45.4453 dBc | at most -34 dBc | met |
| low-pass | thd | ff_cold_lowv | thd | -44.5691 dBc | at most -34 dBc | met |
| low-pass | thd | ss_hot_highv | thd | -39.4968 dBc | at most -34 dBc | met |
| low-pass | thd | ss_lowrc_cold | thd | -45.5983 dBc | at most -34 dBc | met |
| low-pass | thd | ss_lowrc_hot | thd | -47.9267 dBc | at most -34 dBc | met |
| low-pass | thd | ff_highrc_cold | thd | -34.5407 dBc | at most -34 dBc | met |
| low-pass | thd | ff_highrc_hot | thd | -36.7281 dBc | at most -34 dBc | met |
| low-pass | noise | ff_hot_lowv | noise | 333.702 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_cold_lowv | noise | 254.613 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_hot_highv | noise | 287.699 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_lowrc_cold | noise | 250.866 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_lowrc_hot | noise | 328.257 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_highrc_cold | noise | 221.409 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_highrc_hot | noise | 290.443 uVrms | at most 400 uVrms | met |
| CMFB loops (seven) | cmfb_loop | ff_hot_lowv | cmfb_stability | 64.7999 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ff_cold_lowv | cmfb_stability | 60.6537 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ss_hot_highv | cmfb_stability | 59.8736 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ss_lowrc_cold | cmfb_stability | 63.8692 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ss_lowrc_hot | cmfb_stability | 68.479 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ff_highrc_cold | cmfb_stability | 56.0472 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ff_highrc_hot | cmfb_stability | 59.9009 deg | at least 45 deg | met |
| every leaf cell | headroom | ff_hot_lowv | headroom | 61.4923 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_hot_lowv | headroom_supply | 56.203 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ff_cold_lowv | headroom | 62.332 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_cold_lowv | headroom_supply | 62.332 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ss_hot_highv | headroom | 75.137 mV | at least 50 mV | met |
| every leaf cell | headroom | ss_hot_highv | headroom_supply | 59.294 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ss_lowrc_cold | headroom | 32.0914 mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_cold | headroom_supply | 32.091 (worst of 2) mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_hot | headroom | 31.131 mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_hot | headroom_supply | 31.131 (worst of 2) mV | at least 50 mV | missed |
| every leaf cell | headroom | ff_highrc_cold | headroom | 85.4484 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_highrc_cold | headroom_supply | 74.938 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ff_highrc_hot | headroom | 51.4344 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_highrc_hot | headroom_supply | 51.434 (worst of 2) mV | at least 50 mV | met |
| bank and bias | wakeup | ff_hot_lowv | wakeup | 310.273 ns | at most 1000 ns | met |
| bank and bias | wakeup | ff_hot_lowv | wakeup_fast | 310.273 ns | at most 300 ns | missed (stretch, gates nothing) |
| bank and bias | wakeup | ff_cold_lowv | wakeup | 275.433 ns | at most 1000 ns | met |
| bank and bias | wakeup | ff_cold_lowv | wakeup_fast | 275.433 ns | at most 300 ns | met (stretch) |
| bank and bias | wakeup | ss_hot_highv | wakeup | 345.201 ns | at most 1000 ns | met |
| bank and bias | wakeup | ss_hot_highv | wakeup_fast | 345.201 ns | at most 300 ns | missed (stretch, gates nothing) |
| bank and bias | wakeup | ss_lowrc_cold | wakeup | 251.407 ns | at most 1000 ns | met |
| bank and bias | wakeup | ss_lowrc_cold | wakeup_fast | 251.407 ns | at most 300 ns | met (stretch) |
| bank and bias | wakeup | ss_lowrc_hot | wakeup | 300.332 ns | at most 1000 ns | met |
| bank and bias | wakeup | ss_lowrc_hot | wakeup_fast | 300.332 ns | at most 300 ns | missed (stretch, gates nothing) |
| bank and bias | wakeup | ff_highrc_cold | wakeup | 311.627 ns | at most 1000 ns | met |
| bank and bias | wakeup | ff_highrc_cold | wakeup_fast | 311.627 ns | at most 300 ns | missed (stretch, gates nothing) |
| bank and bias | wakeup | ff_highrc_hot | wakeup | 368.93 ns | at most 1000 ns | met |
| bank and bias | wakeup | ff_highrc_hot | wakeup_fast | 368.93 ns | at most 300 ns | missed (stretch, gates nothing) |
| bank | supply | ff_hot_lowv | supply_current | 5.25139 mA | at most 4 mA | missed (the row holds at tt alone) |
| bank | supply | ff_cold_lowv | supply_current | 3.88499 mA | at most 4 mA | met |
| bank | supply | ss_hot_highv | supply_current | 3.68532 mA | at most 4 mA | met |
| bank | supply | ss_lowrc_cold | supply_current | 3.88749 mA | at most 4 mA | met |
| bank | supply | ss_lowrc_hot | supply_current | 5.30524 mA | at most 4 mA | missed (the row holds at tt alone) |
| bank | supply | ff_highrc_cold | supply_current | 2.73608 mA | at most 4 mA | met |
| bank | supply | ff_highrc_hot | supply_current | 3.66552 mA | at most 4 mA | met |
| bias and bank | pd_current | ff_hot_lowv | pd_current | 0.531592 uA | at most 1 uA | met |
| bias and bank | pd_current | ff_cold_lowv | pd_current | 0.0096061 uA | at most 1 uA | met |
| bias and bank | pd_current | ss_hot_highv | pd_current | 0.235528 uA | at most 1 uA | met |
| bias and bank | pd_current | ss_lowrc_cold | pd_current | 0.0168237 uA | at most 1 uA | met |
| bias and bank | pd_current | ss_lowrc_hot | pd_current | 0.173989 uA | at most 1 uA | met |
| bias and bank | pd_current | ff_highrc_cold | pd_current | 0.0097852 uA | at most 1 uA | met |
| bias and bank | pd_current | ff_highrc_hot | pd_current | 0.714489 uA | at most 1 uA | met |
| bias | bias_start | ff_hot_lowv | bias_startup | 0 ns | at most 1000 ns | met |
| bias | bias_start | ff_cold_lowv | bias_startup | 0 ns | at most 1000 ns | met |
| bias | bias_start | ss_hot_highv | bias_startup | 0 ns | at most 1000 ns | met |
| bias | bias_start | ss_lowrc_cold | bias_startup | 0 ns | at most 1000 ns | met |
| bias | bias_start | ss_lowrc_hot | bias_startup | 0 ns | at most 1000 ns | met |
| bias | bias_start | ff_highrc_cold | bias_startup | 0 ns | at most 1000 ns | met |
| bias | bias_start | ff_highrc_hot | bias_startup | 0 ns | at most 1000 ns | met |

## What the crossings found

Before the corner rework, the first crossings run found the cell's PMOS cascodes in triode at
ff devices, 85 C, 1.62 V and at ss devices with low R and C, 85 C, 1.62 V, and lp_corner at
20.83 MHz there, outside its row. That was mended at its cause (`doc/design_review.rst`, C1 and
C3). The ff process at 1.62 V was where the loads and the subtractor's CM part ran out of
margin next, so the project's own row `headroom_supply` now runs the headroom bench at 1.62 and
1.98 V at every locked corner.

Two results above are not met:

- headroom at ss devices with low R and C (31 mV at 85 C, 32 mV at -40 C): the CMFB's sense
  devices on the vcm side. These crossings have the highest vcm (near 1.0 V) and, with
  regular-Vt loads, a low `cmc`, which squeezes the sense devices from both sides. Every other
  row is met there. It is listed in `signoff/pending`.
- wakeup_fast (stretch) at five crossings, 300 to 369 ns, and supply_current at the two low-R
  crossings (5.3 mA), where the row does not hold (it is set at tt alone).

The first run gave residue_mismatch no figure at ss_hot_highv, ff_highrc_cold and ff_highrc_hot.
Mismatch samples took the bias cell's reference current 30 to 39% over the alive check's
constant-gm nominal, which ignores the device corner, and the check judged the live bank dead.
The nominal now comes from a probe of the bias core in every bench (Design failures, "Alive
check at the crossings under mismatch"). We reran residue at those three crossings on the
present design with `signoff sim -j 2 signoff/crossings/pielo_crossed.toml residue --corner
CROSSING` (schematic netlists), and the three rows above are that run. Every sample gives a
figure, and the reference reads 89 to 121% of the probe's nominal over the 90 samples, with a
sigma of 6.8 to 9.5% a crossing. On the same design the constant-gm nominal still refuses
samples 3 and 25 at ff_highrc_cold (139% and 134%) and sample 3 at ff_highrc_hot (131%), and
takes sample 3 at ss_hot_highv at 129.9%.

The thinnest margin met at a crossing is THD at ff devices with high R and C, -40 C:
-34.5 dBc at the held code 1101 against -34 dBc.
