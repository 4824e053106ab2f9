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
2026-12-21, at the design of the whole run named in the README, with the first biquad's
extracted netlist in every bench but cmfb_loop (each run's cells.spice says so). The same table
with every detail is written to `build/crossings.md` by that target. The split bench
(3 minutes a corner) was not run at the crossings, since the all-pass is covered by residue
and by the cmfb_loop run of its two nodes.

| Block | Bench | Crossing | Row | Figure | Limit | Result |
|---|---|---|---|---|---|---|
| low-pass (gm cells, trim) | lp_corner | ff_hot_lowv | lp_corner | 23.8538 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_cold_lowv | lp_corner | 26.0071 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_hot_highv | lp_corner | 24.0768 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_lowrc_cold | lp_corner | 26.0159 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_lowrc_hot | lp_corner | 24.006 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_highrc_cold | lp_corner | 25.8088 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_highrc_hot | lp_corner | 23.6821 MHz | at least 22.5, at most 27.5 MHz | met |
| bank: low-pass, all-pass, subtractor | residue | ff_hot_lowv | residue | -48.9246 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_hot_lowv | residue_mismatch | -35.449 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_cold_lowv | residue | -37.4726 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_cold_lowv | residue_mismatch | -32.451 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_hot_highv | residue | -48.8792 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_hot_highv | residue_mismatch | -35.099 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_cold | residue | -36.5838 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_cold | residue_mismatch | -31.464 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_hot | residue | -50.3537 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_hot | residue_mismatch | -37.918 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_cold | residue | -42.3563 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_cold | residue_mismatch | -34.506 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_hot | residue | -41.6206 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_hot | residue_mismatch | -29.139 (worst of 30) dB | at most -20 dB | met |
| low-pass | thd | ff_hot_lowv | thd | -44.743 dBc | at most -34 dBc | met |
| low-pass | thd | ff_cold_lowv | thd | -44.5504 dBc | at most -34 dBc | met |
| low-pass | thd | ss_hot_highv | thd | -39.3766 dBc | at most -34 dBc | met |
| low-pass | thd | ss_lowrc_cold | thd | -45.2733 dBc | at most -34 dBc | met |
| low-pass | thd | ss_lowrc_hot | thd | -46.7713 dBc | at most -34 dBc | met |
| low-pass | thd | ff_highrc_cold | thd | -35.1246 dBc | at most -34 dBc | met |
| low-pass | thd | ff_highrc_hot | thd | -36.9092 dBc | at most -34 dBc | met |
| low-pass | noise | ff_hot_lowv | noise | 337.61 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_cold_lowv | noise | 255.695 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_hot_highv | noise | 288.931 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_lowrc_cold | noise | 251.147 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_lowrc_hot | noise | 330.877 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_highrc_cold | noise | 222.2 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_highrc_hot | noise | 292.495 uVrms | at most 400 uVrms | met |
| bank, bias cell and vcm driver | wakeup | ff_hot_lowv | wakeup | 113.599 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ff_hot_lowv | wakeup_fast | 113.599 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ff_cold_lowv | wakeup | 96.9777 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ff_cold_lowv | wakeup_fast | 96.9777 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ss_hot_highv | wakeup | 114.094 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ss_hot_highv | wakeup_fast | 114.094 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ss_lowrc_cold | wakeup | 89.0968 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ss_lowrc_cold | wakeup_fast | 89.0968 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ss_lowrc_hot | wakeup | 118.209 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ss_lowrc_hot | wakeup_fast | 118.209 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ff_highrc_cold | wakeup | 98.49 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ff_highrc_cold | wakeup_fast | 98.49 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ff_highrc_hot | wakeup | 115.52 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ff_highrc_hot | wakeup_fast | 115.52 ns | at most 300 ns | met (stretch) |
| bank | supply | ff_hot_lowv | supply_current | 5.40661 mA | at most 4 mA | missed, row set at tt alone |
| bank | supply | ff_cold_lowv | supply_current | 3.94322 mA | at most 4 mA | met, row set at tt alone |
| bank | supply | ss_hot_highv | supply_current | 3.80936 mA | at most 4 mA | met, row set at tt alone |
| bank | supply | ss_lowrc_cold | supply_current | 3.92487 mA | at most 4 mA | met, row set at tt alone |
| bank | supply | ss_lowrc_hot | supply_current | 5.43112 mA | at most 4 mA | missed, row set at tt alone |
| bank | supply | ff_highrc_cold | supply_current | 2.80635 mA | at most 4 mA | met, row set at tt alone |
| bank | supply | ff_highrc_hot | supply_current | 3.80686 mA | at most 4 mA | met, row set at tt alone |
| bank | pd_current | ff_hot_lowv | pd_current | 0.646069 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ff_cold_lowv | pd_current | 0.0157561 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ss_hot_highv | pd_current | 0.359091 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ss_lowrc_cold | pd_current | 0.0121041 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ss_lowrc_hot | pd_current | 0.290317 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ff_highrc_cold | pd_current | 0.00538798 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ff_highrc_hot | pd_current | 0.756739 uA | at most 1 uA | met, row set at ff_hot alone |
| every CMFB and the vcm driver | cmfb_loop | ff_hot_lowv | cmfb_stability | 65.8015 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ff_cold_lowv | cmfb_stability | 63.7402 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ss_hot_highv | cmfb_stability | 66.2621 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ss_lowrc_cold | cmfb_stability | 64.9088 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ss_lowrc_hot | cmfb_stability | 67.9608 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ff_highrc_cold | cmfb_stability | 65.0838 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ff_highrc_hot | cmfb_stability | 67.0478 deg | at least 45 deg | met |
| bias cell | bias_start | ff_hot_lowv | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ff_cold_lowv | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ss_hot_highv | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ss_lowrc_cold | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ss_lowrc_hot | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ff_highrc_cold | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ff_highrc_hot | bias_startup | 0 ns | at most 1000 ns | met |
| every leaf cell | headroom | ff_hot_lowv | headroom | 56.0353 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_hot_lowv | headroom_supply | 51.443 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ff_cold_lowv | headroom | 64.952 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_cold_lowv | headroom_supply | 64.952 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ss_hot_highv | headroom | 84.625 mV | at least 50 mV | met |
| every leaf cell | headroom | ss_hot_highv | headroom_supply | 69.067 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ss_lowrc_cold | headroom | 34.1554 mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_cold | headroom_supply | 34.155 (worst of 2) mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_hot | headroom | 28.314 mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_hot | headroom_supply | 28.314 (worst of 2) mV | at least 50 mV | missed |
| every leaf cell | headroom | ff_highrc_cold | headroom | 80.7658 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_highrc_cold | headroom_supply | 71.471 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ff_highrc_hot | headroom | 48.4499 mV | at least 50 mV | missed |
| every leaf cell | headroom | ff_highrc_hot | headroom_supply | 48.45 (worst of 2) mV | at least 50 mV | missed |

## What the crossings found

Before the corner rework, the first crossings run found the cell's PMOS cascodes in triode at
ff devices, 85 C, 1.62 V and at ss devices with low R and C, 85 C, 1.62 V, and lp_corner at
20.83 MHz there, outside its row. That was mended at its cause (`doc/design_review.rst`, C1 and
C3). The ff process at 1.62 V was where the loads and the subtractor's CM part ran out of
margin next, so the project's own row `headroom_supply` now runs the headroom bench at 1.62 and
1.98 V at every locked corner.

The results above that are not met:

- headroom at ss devices with low R and C (28.3 mV at 85 C, 34.2 mV at -40 C): the CMFB's sense
  devices on the vcm side, in the all-pass's, the second biquad's and the drawn first biquad's
  CMFBs. The cells' regular-Vt loads need a large Vsg at these currents, so `cmc` sits low
  against vcm minus the sense devices' lvt Vgs. The attempts, and the fix that works (wider
  loads, which the subtractor and the drawn biquad must follow), are in the crossed_headroom
  attempts record. Every other row is met there. It is listed in `signoff/pending`.
- headroom at ff devices with high R and C, 85 C (48.4 mV): the bias core's diode cascode
  (MP2C) and the second line's (MP2DC). The limiter there was the second biquad's input
  devices at 51.4 mV before the driver; widening MP2C and MP2DC is the mend, and it waits
  for the next change to the bias cell, since the trim span's rows hold by 0.07% and 0.0001
  points and move with the cells' bias. It is listed in `signoff/pending` with the other.
- supply_current at the two low-R crossings (5.4 mA), where the row does not hold (it is set at
  tt alone).

wakeup_fast is met at every crossing (89 to 118 ns). residue_mismatch gives a figure at every
crossing, and the reference reads 0.933 to 1.150 of the probe's nominal over the 30 samples at
ff_highrc_cold, the widest spread (sigma 5.5%); sample 3 there reads 1.279 of the constant-gm
law, which the alive check used before the probe.
