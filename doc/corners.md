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
2026-12-21, at the design of the whole run named in the README, with the extracted netlists
of the three drawn blocks (both biquads and the all-pass) in every bench but cmfb_loop (each
run's cells.spice says so). The run took 63 minutes with eight runs at once. The same table
with every detail is written to `build/crossings.md` by that target. The split bench
(10 to 20 minutes a corner) was not run at the crossings, since the all-pass is covered by residue
and by the cmfb_loop run of its two nodes.

| Block | Bench | Crossing | Row | Figure | Limit | Result |
|---|---|---|---|---|---|---|
| low-pass (gm cells, trim) | lp_corner | ff_hot_lowv | lp_corner | 23.7233 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_cold_lowv | lp_corner | 25.8844 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_hot_highv | lp_corner | 24.0505 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_lowrc_cold | lp_corner | 25.8462 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ss_lowrc_hot | lp_corner | 23.8428 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_highrc_cold | lp_corner | 25.8426 MHz | at least 22.5, at most 27.5 MHz | met |
| low-pass (gm cells, trim) | lp_corner | ff_highrc_hot | lp_corner | 23.6986 MHz | at least 22.5, at most 27.5 MHz | met |
| bank: low-pass, all-pass, subtractor | residue | ff_hot_lowv | residue | -44.5003 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_hot_lowv | residue_mismatch | -35.24 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_cold_lowv | residue | -38.42 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_cold_lowv | residue_mismatch | -31.367 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_hot_highv | residue | -50.5735 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_hot_highv | residue_mismatch | -37.017 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_cold | residue | -36.8152 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_cold | residue_mismatch | -30.162 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_hot | residue | -47.0125 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ss_lowrc_hot | residue_mismatch | -38.139 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_cold | residue | -45.7135 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_cold | residue_mismatch | -33.401 (worst of 30) dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_hot | residue | -40.6149 dB | at most -20 dB | met |
| bank: low-pass, all-pass, subtractor | residue | ff_highrc_hot | residue_mismatch | -30.332 (worst of 30) dB | at most -20 dB | met |
| low-pass | thd | ff_hot_lowv | thd | -44.7697 dBc | at most -34 dBc | met |
| low-pass | thd | ff_cold_lowv | thd | -44.5588 dBc | at most -34 dBc | met |
| low-pass | thd | ss_hot_highv | thd | -39.4262 dBc | at most -34 dBc | met |
| low-pass | thd | ss_lowrc_cold | thd | -45.1972 dBc | at most -34 dBc | met |
| low-pass | thd | ss_lowrc_hot | thd | -46.7586 dBc | at most -34 dBc | met |
| low-pass | thd | ff_highrc_cold | thd | -35.2297 dBc | at most -34 dBc | met |
| low-pass | thd | ff_highrc_hot | thd | -37.0087 dBc | at most -34 dBc | met |
| low-pass | noise | ff_hot_lowv | noise | 338.02 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_cold_lowv | noise | 256.077 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_hot_highv | noise | 288.912 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_lowrc_cold | noise | 251.521 uVrms | at most 400 uVrms | met |
| low-pass | noise | ss_lowrc_hot | noise | 331.392 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_highrc_cold | noise | 222.231 uVrms | at most 400 uVrms | met |
| low-pass | noise | ff_highrc_hot | noise | 292.521 uVrms | at most 400 uVrms | met |
| bank, bias cell and vcm driver | wakeup | ff_hot_lowv | wakeup | 116.424 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ff_hot_lowv | wakeup_fast | 116.424 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ff_cold_lowv | wakeup | 101.41 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ff_cold_lowv | wakeup_fast | 101.41 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ss_hot_highv | wakeup | 117.551 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ss_hot_highv | wakeup_fast | 117.551 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ss_lowrc_cold | wakeup | 99.4864 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ss_lowrc_cold | wakeup_fast | 99.4864 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ss_lowrc_hot | wakeup | 122.806 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ss_lowrc_hot | wakeup_fast | 122.806 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ff_highrc_cold | wakeup | 101.946 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ff_highrc_cold | wakeup_fast | 101.946 ns | at most 300 ns | met (stretch) |
| bank, bias cell and vcm driver | wakeup | ff_highrc_hot | wakeup | 117.303 ns | at most 1000 ns | met |
| bank, bias cell and vcm driver | wakeup | ff_highrc_hot | wakeup_fast | 117.303 ns | at most 300 ns | met (stretch) |
| bank | supply | ff_hot_lowv | supply_current | 5.421 mA | at most 4 mA | missed, row set at tt alone |
| bank | supply | ff_cold_lowv | supply_current | 3.95608 mA | at most 4 mA | met, row set at tt alone |
| bank | supply | ss_hot_highv | supply_current | 3.80759 mA | at most 4 mA | met, row set at tt alone |
| bank | supply | ss_lowrc_cold | supply_current | 3.92293 mA | at most 4 mA | met, row set at tt alone |
| bank | supply | ss_lowrc_hot | supply_current | 5.43109 mA | at most 4 mA | missed, row set at tt alone |
| bank | supply | ff_highrc_cold | supply_current | 2.81532 mA | at most 4 mA | met, row set at tt alone |
| bank | supply | ff_highrc_hot | supply_current | 3.81667 mA | at most 4 mA | met, row set at tt alone |
| bank | pd_current | ff_hot_lowv | pd_current | 0.680611 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ff_cold_lowv | pd_current | 0.0146311 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ss_hot_highv | pd_current | 0.350548 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ss_lowrc_cold | pd_current | 0.00869069 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ss_lowrc_hot | pd_current | 0.283797 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ff_highrc_cold | pd_current | 0.0211902 uA | at most 1 uA | met, row set at ff_hot alone |
| bank | pd_current | ff_highrc_hot | pd_current | 0.798257 uA | at most 1 uA | met, row set at ff_hot alone |
| every CMFB and the vcm driver | cmfb_loop | ff_hot_lowv | cmfb_stability | 65.6357 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ff_cold_lowv | cmfb_stability | 63.5636 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ss_hot_highv | cmfb_stability | 66.3036 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ss_lowrc_cold | cmfb_stability | 64.7089 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ss_lowrc_hot | cmfb_stability | 67.7722 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ff_highrc_cold | cmfb_stability | 65.1258 deg | at least 45 deg | met |
| every CMFB and the vcm driver | cmfb_loop | ff_highrc_hot | cmfb_stability | 67.0873 deg | at least 45 deg | met |
| bias cell | bias_start | ff_hot_lowv | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ff_cold_lowv | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ss_hot_highv | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ss_lowrc_cold | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ss_lowrc_hot | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ff_highrc_cold | bias_startup | 0 ns | at most 1000 ns | met |
| bias cell | bias_start | ff_highrc_hot | bias_startup | 0 ns | at most 1000 ns | met |
| every leaf cell | headroom | ff_hot_lowv | headroom | 56.0353 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_hot_lowv | headroom_supply | 51.443 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ff_cold_lowv | headroom | 65.032 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_cold_lowv | headroom_supply | 65.032 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ss_hot_highv | headroom | 84.625 mV | at least 50 mV | met |
| every leaf cell | headroom | ss_hot_highv | headroom_supply | 69.067 (worst of 2) mV | at least 50 mV | met |
| every leaf cell | headroom | ss_lowrc_cold | headroom | 34.9355 mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_cold | headroom_supply | 34.935 (worst of 2) mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_hot | headroom | 29.336 mV | at least 50 mV | missed |
| every leaf cell | headroom | ss_lowrc_hot | headroom_supply | 29.336 (worst of 2) mV | at least 50 mV | missed |
| every leaf cell | headroom | ff_highrc_cold | headroom | 80.1508 mV | at least 50 mV | met |
| every leaf cell | headroom | ff_highrc_cold | headroom_supply | 70.87 (worst of 2) mV | at least 50 mV | met |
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

- headroom at ss devices with low R and C (29.3 mV at 85 C, 34.9 mV at -40 C): the CMFB's
  sense devices on the vcm side, first in the drawn all-pass's node 1 CMFB and 0.7 mV behind
  it in the drawn first biquad's (28.3 and 34.2 mV with the first biquad alone drawn). The
  cells' regular-Vt loads need a large Vsg at these currents, so `cmc` sits low against vcm
  minus the sense devices' lvt Vgs. The attempts, and the fix that works (wider loads, which
  the subtractor and the three drawn blocks must follow), are in the crossed_headroom attempts
  record. Every other row that holds at every corner is met there. It is listed in
  `signoff/pending`.
- headroom at ff devices with high R and C, 85 C (48.4 mV at 1.98 V, as before): the bias
  core's diode cascode (MP2C) and the second line's (MP2DC). The limiter there was the second
  biquad's input devices at 51.4 mV before the driver; widening MP2C and MP2DC is the mend, and
  it waits for the next change to the bias cell, since the trim span's rows hold by 0.0002
  (1.4292 against 1.429) and 0.02 points (5.28% against 5.3%) and move with the cells' bias. It
  is listed in `signoff/pending` with the other.
- supply_current at the two low-R crossings at 85 C (5.4 mA), where the row does not hold (it
  is set at tt alone).

wakeup_fast is met at every crossing (99 to 123 ns). residue_mismatch gives a figure at every
crossing, and the reference reads 0.936 to 1.126 of the probe's nominal over the 30 samples at
ff_highrc_cold (sigma 5.5%); sample 3 there reads 1.285 of the constant-gm
law, which the alive check used before the probe.
