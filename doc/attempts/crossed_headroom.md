# Headroom of the CMFB's sense devices at ss devices with low R and C, 1.62 V

The crossing pairs ss devices with low poly resistance, so the constant-gm currents run about
30% high and the cells' regular-Vt PMOS loads need a large Vsg. The CMFB's output cmc sits low,
while the sense devices' sources sit at vcm minus an lvt Vgs, which leaves the vcm-side sense
device about cmc - vcm + Vt - (Vdsat - Vov). Runs are the crossings configuration's headroom
bench (`signoff sim signoff/crossings/pielo_crossed.toml headroom --corner C`) on 2026-12-21,
with the vcm driver in, on the schematic CMFBs of the second biquad and the all-pass; the drawn
first biquad keeps its extracted CMFB in every attempt.

| Attempt | Change | ss_lowrc_cold | ss_lowrc_hot | Other effect |
|---|---|---|---|---|
| 0 | As built | 34.2 mV | 28.3 mV | |
| 1 | Sense devices W=2 instead of 4 | 48.5 mV | 41.2 mV | the first biquad's extracted CMFB stays at 30.0 mV |
| 2 | Sense devices L=1 | 15.6 mV | 3.5 mV | |
| 3 | Regular-Vt sense devices | 132 mV | 127 mV | the CMFB tails keep 24.8 mV there and 20.4 mV at ss_cold |
| 4 | W=2 and 1.5 times the tail current | 48 mV | 32 mV | |
| 5 | Cell loads and CMFB masters 1.5 times wide | 66 mV | 74 mV | the subtractor, which shares the CMFB, lost its CM balance (high band 77 to 140 mV under vcm) |

The sense devices cannot take it alone, because their Vdsat grows with their overdrive once
they leave weak inversion (175 mV at 85 C). Attempt 5 works at the cause, the loads' Vsg: wider
loads raise cmc by about 40 mV and the CMFB diode's cascode keeps over 400 mV at ff_hot. It
needs the subtractor's loads scaled with the master and the first biquad's loads redrawn, so
it is left for the redraw of the cells with the rest of the bank, and the row stays in
signoff/pending.

With all three blocks drawn and extracted, `make crossings` (2026-12-21) gives 34.9 mV at
ss_lowrc_cold and 29.3 mV at ss_lowrc_hot, on the vcm-side sense devices of the drawn
all-pass's node 1 CMFB, with the drawn first biquad's 0.7 mV behind them. Nothing was changed
for this: it is the same design as attempt 0, with the cells now drawn. Attempt 5 would now need
all three drawn blocks' loads redrawn.
