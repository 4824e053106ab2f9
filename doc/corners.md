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
| low-pass (gm cells, trim) | lp_corner | ff_hot_lowv | lp_corner | 24.0721 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_cold_lowv | lp_corner | 25.7605 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_hot_highv | lp_corner | 24.0909 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_lowrc_cold | lp_corner | 25.7969 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_lowrc_hot | lp_corner | 24.0723 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_highrc_cold | lp_corner | 25.8269 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_highrc_hot | lp_corner | 23.9435 MHz | at least 22.5, at most 27.5 MHz | met |
| bank: low-pass, all-pass, subtractor | residue | ff_hot_lowv | residue | -40.8165 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_hot_lowv | residue_mismatch | -32.031 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_cold_lowv | residue | -46.7852 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_cold_lowv | residue_mismatch | -35.326 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_hot_highv | residue | -50.7589 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_hot_highv | residue_mismatch | dB | at most -20 dB | no figure: sample 3 fails the alive check (reference 130% of its nominal), the bank is live |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_cold | residue | -46.0196 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_cold | residue_mismatch | -35.254 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_hot | residue | -39.6545 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_hot | residue_mismatch | -30.766 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_cold | residue | -53.0301 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_cold | residue_mismatch | dB | at most -20 dB | no figure: samples 3 and 25 fail the alive check (reference 139% and 132% of its nominal), the bank is live |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_hot | residue | -50.5839 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_hot | residue_mismatch | dB | at most -20 dB | no figure: sample 3 fails the alive check (reference 131% of its nominal), the bank is live |
| low-pass | thd | ff_hot_lowv | thd | -50.6402 dBc | at most -34 dBc | met |
| low-pass | thd | ff_cold_lowv | thd | -45.4726 dBc | at most -34 dBc | met |
| low-pass | thd | ss_hot_highv | thd | -42.1555 dBc | at most -34 dBc | met |
| low-pass | thd | ss_lowrc_cold | thd | -46.0644 dBc | at most -34 dBc | met |
| low-pass | thd | ss_lowrc_hot | thd | -51.6427 dBc | at most -34 dBc | met |
| low-pass | thd | ff_highrc_cold | thd | -35.3512 dBc | at most -34 dBc | met |
| low-pass | thd | ff_highrc_hot | thd | -41.1271 dBc | at most -34 dBc | met |
| low-pass | noise | ff_hot_lowv | noise | 336.255 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_cold_lowv | noise | 258.957 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_hot_highv | noise | 290.071 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_lowrc_cold | noise | 255.647 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_lowrc_hot | noise | 332.049 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_highrc_cold | noise | 223.822 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_highrc_hot | noise | 291.561 uVrms | at most 400 uVrms | met |
| CMFB loops (seven) | cmfb_loop | ff_hot_lowv | cmfb_stability | 64.4032 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ff_cold_lowv | cmfb_stability | 60.4242 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ss_hot_highv | cmfb_stability | 59.5108 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ss_lowrc_cold | cmfb_stability | 63.6699 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ss_lowrc_hot | cmfb_stability | 68.1119 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ff_highrc_cold | cmfb_stability | 55.7939 deg | at least 45 deg | met |
| CMFB loops (seven) | cmfb_loop | ff_highrc_hot | cmfb_stability | 59.4698 deg | at least 45 deg | met |
| every leaf cell | headroom | ff_hot_lowv | headroom | 61.4923 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_hot_lowv | headroom_supply | 56.203 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ff_cold_lowv | headroom | 62.339 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_cold_lowv | headroom_supply | 62.339 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ss_hot_highv | headroom | 75.137 mV | at least 50 mV | met |
| every leaf cell | headroom | ss_hot_highv | headroom_supply | 59.294 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ss_lowrc_cold | headroom | 32.0714 mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_cold | headroom_supply | 32.071 (worst of 2) mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_hot | headroom | 31.092 mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_hot | headroom_supply | 31.092 (worst of 2) mV | at least 50 mV | missed |
| every leaf cell | headroom | ff_highrc_cold | headroom | 85.3914 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_highrc_cold | headroom_supply | 74.945 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ff_highrc_hot | headroom | 51.4344 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_highrc_hot | headroom_supply | 51.434 (worst of 2) mV | at least 50 mV | met |
| bank and bias | wakeup | ff_hot_lowv | wakeup | 309.962 ns | at most 1000 ns | met |
| bank and bias | wakeup | ff_hot_lowv | wakeup_fast | 309.962 ns | at most 300 ns | missed (stretch, gates nothing) |
| bank and bias | wakeup | ff_cold_lowv | wakeup | 275.952 ns | at most 1000 ns | met |
| bank and bias | wakeup | ff_cold_lowv | wakeup_fast | 275.952 ns | at most 300 ns | met (stretch) |
| bank and bias | wakeup | ss_hot_highv | wakeup | 344.137 ns | at most 1000 ns | met |
| bank and bias | wakeup | ss_hot_highv | wakeup_fast | 344.137 ns | at most 300 ns | missed (stretch, gates nothing) |
| bank and bias | wakeup | ss_lowrc_cold | wakeup | 251.021 ns | at most 1000 ns | met |
| bank and bias | wakeup | ss_lowrc_cold | wakeup_fast | 251.021 ns | at most 300 ns | met (stretch) |
| bank and bias | wakeup | ss_lowrc_hot | wakeup | 299.897 ns | at most 1000 ns | met |
| bank and bias | wakeup | ss_lowrc_hot | wakeup_fast | 299.897 ns | at most 300 ns | met (stretch) |
| bank and bias | wakeup | ff_highrc_cold | wakeup | 312.005 ns | at most 1000 ns | met |
| bank and bias | wakeup | ff_highrc_cold | wakeup_fast | 312.005 ns | at most 300 ns | missed (stretch, gates nothing) |
| bank and bias | wakeup | ff_highrc_hot | wakeup | 367.125 ns | at most 1000 ns | met |
| bank and bias | wakeup | ff_highrc_hot | wakeup_fast | 367.125 ns | at most 300 ns | missed (stretch, gates nothing) |
| bank | supply | ff_hot_lowv | supply_current | 5.25219 mA | at most 4 mA | missed (the row holds at tt alone) |
| bank | supply | ff_cold_lowv | supply_current | 3.88545 mA | at most 4 mA | met |
| bank | supply | ss_hot_highv | supply_current | 3.68583 mA | at most 4 mA | met |
| bank | supply | ss_lowrc_cold | supply_current | 3.88792 mA | at most 4 mA | met |
| bank | supply | ss_lowrc_hot | supply_current | 5.30602 mA | at most 4 mA | missed (the row holds at tt alone) |
| bank | supply | ff_highrc_cold | supply_current | 2.73643 mA | at most 4 mA | met |
| bank | supply | ff_highrc_hot | supply_current | 3.6661 mA | at most 4 mA | met |
| bias and bank | pd_current | ff_hot_lowv | pd_current | 0.530235 uA | at most 1 uA | met |
| bias and bank | pd_current | ff_cold_lowv | pd_current | 0.00921495 uA | at most 1 uA | met |
| bias and bank | pd_current | ss_hot_highv | pd_current | 0.230901 uA | at most 1 uA | met |
| bias and bank | pd_current | ss_lowrc_cold | pd_current | 0.0161079 uA | at most 1 uA | met |
| bias and bank | pd_current | ss_lowrc_hot | pd_current | 0.170932 uA | at most 1 uA | met |
| bias and bank | pd_current | ff_highrc_cold | pd_current | 0.0121926 uA | at most 1 uA | met |
| bias and bank | pd_current | ff_highrc_hot | pd_current | 0.696507 uA | at most 1 uA | met |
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

Three results above are not met:

- headroom at ss devices with low R and C (31 mV at 85 C, 32 mV at -40 C): the CMFB's sense
  devices on the vcm side. These crossings have the highest vcm (near 1.0 V) and, with
  regular-Vt loads, a low `cmc`, which squeezes the sense devices from both sides. Every other
  row is met there. It is listed in `signoff/pending`.
- residue_mismatch at ss_hot_highv, ff_highrc_cold and ff_highrc_hot: mismatch sample 3 (and 25
  at ff_highrc_cold) takes the bias cell's reference current 30 to 39% over the nominal that the
  alive check computes from the constant-gm law, which ignores the device corner. The live
  bank is judged dead there. The beta multiplier's reference spreads with a sigma of 7.6% over
  the 30 samples at tt (the whole run's residue samples), which is the design side of this. It
  is listed in `signoff/pending`.
- wakeup_fast (stretch) at four crossings, 310 to 367 ns, and supply_current at the two low-R
  crossings, where the row does not hold (it is set at tt alone).
