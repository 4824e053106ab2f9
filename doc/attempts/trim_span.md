# trim_span: the trim's full span

The specification's trim covers 30% of process spread either way. With code 1000 held at the
nominal corner, that asks at tt for fc at code 0000 at most 0.769 times and at code 1111 at
least 1.429 times fc at code 1000, with every step between adjacent codes at most 5.3%. Seven
steps of 5.3% give 1.436, so the seven steps above code 1000 must all lie within about 0.45% of
5.3% together. Our rows trim_span_low, trim_span_high and trim_step hold those three figures,
from the trim_span command bench (`pielo/trim_span.py`), which runs the lp_corner deck on the
whole bank at all 16 codes at 27 C and 1.8 V.

## Why the series ladder could not

The landed ladder was a fixed segment and four binary segments in series, each shorted by its
bit's switch. In a degenerated pair 1/Gm is 2/gm plus Rs, so fc goes as 1/(A + R(code)), and
equal steps in R give steps in fc that grow as A + R shrinks. Across the upper half they grow
about 1.4 times, so with every step at most 5.3% the top code reaches only about 1.385. The
trim_span bench on that ladder (tt, first biquad extracted) gave 0.778 at code 0000, 1.345 at
1111, and steps from 2.9% at the bottom to 5.18% from 1110 to 1111.

## The branched ladder

Each bit still shorts a series segment, and bits 2 to 0 also switch a branch resistor across a
fixed segment RB, from rb to s2. The branches make the resistance fall less at each step as the
code rises, which is the shape a geometric series of fc needs. Bit 3 shorts its segment alone,
and its segment sets the lower half: code 0000 sits at 0.75 and the steps below code 1000 are
3.4 to 4.3%, since the same low bits act there on a larger total. A fixed segment beside RB
only made the steps less even, so there is none. Searched on the ideal network with the
switches' on-resistance, the best steps above code 1000 are 5.27 to 5.28% with one step near
5.0%, which leaves about 0.03% of margin on the step and on the top ratio.

With both biquads extracted the bank's trim law is wider still, and under its correction the
search finds no ladder that meets the step with the branch strips held to 10.07 um: the best
there is a largest step of 5.34%. Bit 0's series part is already near the shortest strip, so
its branch must be weaker. With the strips free to about 11 um the best margin comes back to
about 0.02% on the step and 0.03% on the top ratio, and it grows no further with longer strips.
The drawing sizes the branch row by the longest strip, so the unit cell is 0.73 um taller.

| Element | Unit cell | Role |
|---|---|---|
| R3, shorted by S3 (W=20) | 973 ohm, W=6 L=16.70 | msb |
| R2, R1, R0, shorted by S2, S1, S0 (W=20) | 322, 170 and 98 ohm, W=6 L=4.66, 1.86 and 0.52 | low bits' series parts |
| RB | 922 ohm, W=6 L=15.76 | under the branches |
| G2 with SG2 (W=10) | 2.89 kohm, W=0.69 L=5.02 | bit 2's branch, rb to s2 |
| G1 with SG1 (W=5) | 5.47 kohm, W=0.69 L=10.49 | bit 1's branch |
| G0A and G0B with SG0 (W=5) | 11.2 kohm in two strips of W=0.69 L=10.80 | bit 0's branch |

The ohms are at tt with the heads, from a small-signal run of each element in the kit at the
ladder's bias of 0.28 V. The lean cell has the same ladder, and the linear cell 1.18 times every
resistance with switches 1/1.18 as wide. The total at code 1000 is the landed ladder's, so Gm
and fc at code 1000 are unchanged (25.075 against 25.069 MHz, trim_span at tt, first biquad
extracted, and with both extracted 25.056 MHz after attempt 12 against 25.059 MHz before
attempt 11), and so is the degeneration at any held code, since the held code is set by the Gm the
corner needs.

## Attempts

Attempts 1 to 3 were run outside signoff, with the lp_corner deck at each code at tt on the
schematic bank and without signoff's ngspice start-up file, which reads fc about 0.4% lower
with its ratios to code 1000 within 0.001. The others are the trim_span bench at tt on the bank
with the first biquad extracted. Each attempt after the first refits the previous run, fitting
fc = K / (A + R(code)) through its 16 points and keeping the misfit at each code as a
correction, and the ladder is searched again under it with fc at code 1000 held. Attempts 11
and 12 are the same bench with both biquads extracted; the row marked 10 on both is attempt
10's ladder run there.

| # | Change | Code 0000 | Code 1111 | Largest step | Netlist |
|---|---|---|---|---|---|
| 0 | Series ladder as landed | 0.778 | 1.345 | 5.18% | extracted |
| 1 | Branched ladder from the ideal fit, switches' Ron from a DC run | 0.758 | 1.437 | 5.59% | schematic, code 1000 up 1.3% |
| 2 | Refit of 1 | 0.768 | 1.4293 | 5.30% | schematic |
| 3 | Refit of 2 | 0.754 | 1.4296 | 5.29% | schematic |
| 4 | As 3 with SG2 at W=10 for the drawing, drawn | 0.758 | 1.436 | 5.41% | extracted |
| 5 | Refit of 4 on the extraction | 0.760 | 1.4300 | 5.30% | extracted |
| 6 | Refit of 5, top ratio aimed at 1.4293 | 0.758 | 1.4291 | 5.29% | extracted |
| 7 | Refit of 6, a different optimum with longer branches | no figure | | | extracted, dead bank |
| 8 | Refit of 6 with the branch strips held to their row | 0.760 | 1.4299 | 5.29% | extracted |
| 9 | Lengths searched on the 0.01 um grid against 8's correction | 0.7599 | 1.4293 | 5.28% | extracted |
| 10 | As 9 with R3 from 925 to 973 ohm | 0.7499 | 1.4293 | 5.28% | extracted |
| 10 on both | Attempt 10's ladder, second biquad extracted too | 0.7470 | 1.4421 | 5.48% | extracted, both biquads |
| 11 | Refit of 10 on both, branch strips up to 10.78 um with the row grown to fit | 0.7471 | 1.4289 | 5.28% | extracted, both biquads |
| 12 | Refit of 11 | 0.7471 | 1.4294 | 5.28% | extracted, both biquads |

Attempt 10 held R3 longer than attempt 9. At 0.76 the fast corner's need (0.774 of code 1000
at 27 C and 1.8 V) lay just nearer code 0000 than 0001, so the search held the bottom code there
(lp_corner at ff_cold). The longer R3 moves only the lower half, and the step from 0111 to 1000
becomes 3.9%, like the others below it. The extraction raises the top ratio by about 0.5%
against the schematic bank (1.421 there for the same ladder), so the ladder is tuned on the
extracted bank, where the rows are judged. Attempt 7's strips reached into the series row and
shorted the ladder, which the bench's alive check reported as a dead bank.

Attempt 12 is the ladder in the netlists. The second biquad's extraction widened the top
ratio by another 0.85%, and the refit takes it back by lengthening every branch and RB and
shortening the low bits' series parts by as much, so the total at code 1000 stays; R3 is
kept. Attempt 11 came 0.0004 under its predicted top ratio of 1.4293 and its steps within
0.03% of their predictions, with fc at code 1000 0.015% low though its resistance was held.
Attempt 12, a change of a few hundredths of a micron from 11, landed within 0.0001 of its
prediction on the top ratio and the largest step.

| Code | fc (MHz) | Of code 1000 | Step |
|---|---|---|---|
| 0000 | 18.720 | 0.7471 |  |
| 0001 | 19.420 | 0.7751 | 3.74% |
| 0010 | 20.159 | 0.8045 | 3.80% |
| 0011 | 20.869 | 0.8329 | 3.53% |
| 0100 | 21.668 | 0.8648 | 3.82% |
| 0101 | 22.420 | 0.8948 | 3.47% |
| 0110 | 23.226 | 0.9270 | 3.60% |
| 0111 | 24.024 | 0.9588 | 3.44% |
| 1000 | 25.056 | 1.0000 | 4.30% |
| 1001 | 26.378 | 1.0528 | 5.28% |
| 1010 | 27.770 | 1.1083 | 5.28% |
| 1011 | 29.187 | 1.1649 | 5.10% |
| 1100 | 30.726 | 1.2263 | 5.27% |
| 1101 | 32.317 | 1.2898 | 5.18% |
| 1110 | 34.022 | 1.3578 | 5.27% |
| 1111 | 35.816 | 1.4294 | 5.27% |

The table is attempt 12's run (trim_span at tt, both biquads extracted). The margins are 0.03%
on the top ratio and 0.02% on the step. Any change that moves the cells' excess phase or either
biquad's wiring moves the steps above code 1000 by about as much, so the span rows are worth
rerunning after every change to the cells, the CMFBs or the biquads' drawings.

## The model's error against the trim codes

The model read fc low by 0.5 to 2.4% against the transistors, more at codes with the lower bits
set. With attempt 9's ladder we ran the model bench's fit and the lp_corner deck at all 16
codes at tt against two banks, the first biquad extracted and the bank all schematic, with a
one-off script that is not kept. The runs before the fix below went without signoff's ngspice
start-up file and those after it with it; the file moves every fc by about 0.4% but not the
pattern.

With the new ladder the error jumped with bit 3: against the schematic bank it was -0.2 to
-1.2% at codes 0xxx and +0.8 to +1.2% at codes 1xxx, and the fitted excess-phase pole went from
2.9 to 7.0 GHz to 1.4 to 1.6 GHz. The cell's block run (`benches/model_gm.sp`) read every
admittance from one side's current, outp's. The ladder is not symmetric about its midpoint (S3
sits at s1, RB and the branches at s2; the landed ladder had RF at s1 and the low bits'
switches at s2), so each side's current carries its own phase, and that phase moves with the
code. At 25 MHz and code 1000 outp's current lagged by 1.01 degrees and outn's by 0.23, at
0111 by 0.23 and 1.04, while half their difference, which is what the bank's differential
signal sees, lagged by 0.62 and 0.64 degrees. The fit took outp's phase for the cell's.

The block run now takes every admittance as half the difference of the two sides' currents.
The model then agrees with the schematic bank within 0.05 to 0.10% at every code, and the pole
stays at 1.9 to 2.4 GHz. Against the extracted bank it reads low by 0.03% at code 0000 to 0.84%
at code 1111, growing with the code. On attempt 10's ladder the model bench gives 0.27% at tt
(code 1000, model 25.007 MHz, transistors 25.075 MHz), 0.38% at ff_cold (codes 1000 and 0001)
and, on attempt 9's, 0.50% at ss_hot (codes 1000 and 1100), against 0.87%, 1.06% and 1.68% in
the last whole run. The Trim table record (`make trim-table`, 2026-12-21) gives the model
within -0.84 to +0.08% at every code at tt, ss and ff at 27 C and 1.8 V, from -2.35 to -0.78%
on the series ladder.

That remainder comes from the drawn biquad. The candidate named before, the extracted ladder,
holds the schematic's resistor sizes, and the cells' internal parasitics as extracted
(per-finger diffusions, about 38 fF on s1 and s2, 13 to 18 fF on the ladder nodes, 19 to 20 fF
on d1 and d2 with a 5.8 fF coupling between them, against the schematic's 10 fF estimates)
were copied into the first biquad's four cells of a schematic bank. They moved fc by -0.19% at
code 0000 to +0.03% at code 1111, a small part of the extracted bank's -1.50% to -0.71% against
the schematic bank. The rest lies in the biquad's own level and is not traced yet.

On attempt 12's ladder with both biquads extracted the model bench gives 0.39% at tt (code
1000, model 24.958 MHz, transistors 25.056 MHz). The model fits each cell from its own block
run at the code, so no ladder value is written into it.

## After the vcm driver

The vcm driver's replica first left ncas 19 mV low, which took 0.8% off the cells' Gm and the
top ratio to 1.4283 (whole run, missed). With the ncas chain back at its old level the whole run
of 2026-12-21 gives 0.7495 at code 0000, 1.4300 at code 1111 and a largest step of 5.2999%, and
lp_corner 25.077 MHz at tt. The margins are 0.07% and 0.0001 points, so the bench must be rerun
after any change to the cells, the bias cell or the drawn biquad.

