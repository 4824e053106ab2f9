# model_sndr: recombined SNDR of 40 dB on the model

The stretch row takes a 100 mVpp chirp through the model with one seeded draw of noise,
distortion and mismatch, adds the two bands and compares the sum with the chirp through the
nominal all-pass, with a best-fit gain and delay, over 1 to 100 MHz. The model bench also logs
the same chirp on the linear model, and with the noise or the cubics left out, so each part's
share can be read. Every figure below is from `signoff sim signoff/pielo.toml model --corner
CORNER` with the first biquad extracted; attempt 3's row is the whole run of 2026-12-20.

| Attempt | Change | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| before | As landed: subtractor gain 0.979, its output pole on the high band alone | 29.8 | 28.3 | | | |
| 1 | Recombination: subtractor gain near 1.00, a MIM zero on its output pole, the low band's pins behind a 500 ohm poly resistor with the same response (pairs W=30) | 38.3 | 36.8 | 38.4 | 37.6 | 38.3 |
| 2 | All-pass without its feed-forward cell, lean cells on its output, subtractor pairs W=24 | 39.3 | 37.9 | 38.7 | 39.4 | 39.6 |
| 3 | Linear cells (1.3 times the current, gm*Rs/2 near 2) for the all-pass's input and integrator | 40.2 | 40.1 | 39.3 | 40.7 | 39.5 |

After attempt 1 the linear model gives 45.5 to 54.6 dB over the corners, so the recombination no
longer limits the row. Attempt 2 takes one cell's noise and cubic out of the all-pass. Its log splits what is
left: at ss_cold the chirp gives 38.9 dB with the cubics alone and 42.1 dB with the noise alone,
at ss_hot 42.3 and 40.1 dB. The cubics that do not cancel in the sum are the all-pass's, mostly
its input cell (driven by the whole input) and its integrator (node 1 swings up to twice the
input); the low-pass's own distortion and noise cancel, since the high band carries them back
with the opposite sign.

Attempt 3 was weighed on the model first: halving the cubic of those two cells raised the
model's figure by 0.5 to 2.4 dB at the five corners (most at ss_cold). The linear cell does that with 1.3 times
the unit cell's current at the same Gm, 56 uA more for the two. It brings ss_cold over 40 dB,
and ss_hot and ff_hot are then limited by noise (39.8 and 39.7 dB without the cubics in the
whole run). The supply current at tt is 3.74 mA with it.

Of the noise that reaches the sum, about half is the subtractor's and half the all-pass cells'.
In the subtractor, a .noise run of its block deck over 25 to 100 MHz puts the PMOS fixed
sources first, then the four tails (each side has its own tail, so their noise is
differential), then the degeneration and the load resistors, then the pairs. Halving the
subtractor's noise power raises the model's figure by 0.8 dB at ss_hot, which would meet the row
there. It needs either the subtractor at half its impedance level and about twice its current
(near 0.4 mA more, which takes the supply row's 4 mA at tt to its limit), or source
degeneration on the PMOS sources and the tails, for which the tails' 55 mV of headroom at
ss_cold (52.3 mV in the whole run) leaves no room. Halving the all-pass cells' noise means an
all-pass of twice the Gm and capacitance, about 0.45 mA more. Neither fits the supply row with
margin, so the row stays pending at 39.3 dB (ss_hot) from the whole run.
