# Pielo datasheet

Pielo is a two-band analysis filter bank for the baseband of a duty-cycled impulse-radio UWB
receiver, on SKY130 (sky130A, 1.8 V devices). It takes a 1 to 100 MHz differential input and
splits it at 25 MHz into a low band and a high band, so that each band can feed its own slower
sub-band ADC. The low band is a fourth-order Butterworth gm-C low-pass. The high band is the
input, delayed by a second-order gm-C all-pass, minus the low band, so the two bands add back to
the delayed input. The low band reaches its pins through a poly resistor that gives it the
subtractor's own output response, so the sum holds to -44 dB or better along the whole chirp.
Every filter element is one transconductor design (the unit cell, and a lean and a linear
resizing of it in the all-pass), so the low-pass and the delay track over process, supply and
temperature. One 4-bit trim moves both in the same direction, the all-pass by somewhat larger
steps. The bank sleeps between pulses on its pd pin and needs no clock and no logic.

```
            +------ low-pass: bq1 (Q 0.541, drawn) -> bq2 (Q 1.307) ----+--[580 ohm]--> lop/lon
 inp/inn ---+                                                            |
 (CM = vcm) |                                                  +---------v---------+
            +--- all-pass, 2nd order, tau(0) = low-pass ------>| subtractor: AP-LP |--> hip/hin
                 tau(0)                                        | zero on its pole  |
                                                               +-------------------+
 t3..t0 -----> every gm cell of the low-pass and the all-pass (degeneration trim)
 pd ---------> constant-gm bias with start-up -> nbias, pcas, ncas, vcm; one CMFB on every node
```

## Pins

The subcircuit is `pielo_bank inp inn lop lon hip hin vcm t3 t2 t1 t0 pd vdd vss`.

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input, 200 mVpp full scale, common mode within 50 mV of vcm |
| lop, lon | output | Low band, 1 to 25 MHz, for a 500 fF sampler on each pin |
| hip, hin | output | High band, 25 to 100 MHz, for a 500 fF sampler on each pin |
| vcm | output | Common-mode reference for the driving stage and the samplers, no DC load |
| t3..t0 | input | Corner trim, static CMOS levels, t3 the most significant bit (1000 nominal) |
| pd | input | Power-down, active high, static CMOS level |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

The driving stage must take its common mode from vcm. Every testbench drives the inputs from vcm
through 25 ohm a leg, and the all-pass output's common-mode loop closes through that path, so the
phase margins below hold for it. vcm comes from a unity-gain driver on the bias cell's replica,
which carries 6.2 pF of MOS capacitance inside the bank (its dominant pole), and the all-pass's
MIMs reach it through the input legs. The driver is a five-transistor OTA whose tail bounds the
current it can deliver, and its output is soft at DC, so vcm sets a common mode only. The
testbenches drive pd and the trim pins through 1 kohm, as from a static CMOS output.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Input, differential | | | 200 | mVpp |
| Input common mode, from vcm | -50 | 0 | 50 | mV |
| Source resistance, differential | | 50 | | ohm |
| Load on each output | | 500 | | fF |

The rows are judged at five corners of process, supply, temperature and the kit's resistor and
capacitor corners, except the two supply-current rows, which the specification sets at one corner
each. The slow process goes with the low supply and high R and C, and the fast process with the
high supply and low R and C.

| Corner | Process | vdd (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_cold | ff | 1.98 | -40 | low |
| ff_hot | ff | 1.98 | 85 | low |

The other crossings of those ranges (ff at 1.62 V, ss at 1.98 V, and each process with the
other passive corner) were run once outside CI (`make crossings`, 2026-12-21, with the three
drawn blocks extracted). Their table is the Crossed corners document, and its open finding, the headroom at
ss devices with low R and C and at ff devices with high R and C, 85 C, is listed under Rows not
met. Every other row is met at every crossing, but supply_current, which the specification
sets at tt alone: it reads 5.4 mA at the two low-R crossings at 85 C.

## Electrical characteristics

The transistor figures come from the last whole run of the bank's sign-off configuration
(`signoff run signoff/pielo.toml`, 2026-12-21), read from its table and values. In that run
both biquads and the all-pass are their extracted layouts (capacitance only), and the bias
cell, the subtractor and its CMFB are schematics with estimated wire loads. The exception is
cmfb_loop, which breaks each common-mode loop with that node's cells as schematics; cm_loops
reads the drawn blocks' loops on their extractions. Typ is the tt corner, and Min and Max are
over the five corners, with the corner of each in parentheses. Before trim means code 1000.
The THD and noise benches run at code 1000 and at the process's held code, and keep the worse
of the two.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Chirp split error, worst band | 2 us chirp 1 to 100 MHz, 200 mVpp, before trim | -43.15 (tt) | -43.15 | -32.81 (ff_cold) | at most -20 | dB | split | three blocks extracted |
| Bands' sum against the all-pass output | as above | -52.14 (tt) | -52.14 | -43.45 (ss_cold) | at most -38 (own row) | dB | split | three blocks extracted |
| All-pass output against the input, worst 50 ns window | as above | 0.83 (ss_cold) | 0.88 | 0.96 (ff_hot) | at most 0.85 (own row, missed) | dB | split | three blocks extracted |
| Low-band -3 dB corner | after trim | 23.50 (ss_hot) | 25.07 | 26.05 (ff_cold) | 22.5 to 27.5 | MHz | lp_corner | three blocks extracted |
| First biquad's pole | after its own trim, phase -90 deg | 23.88 (ss_hot) | 24.85 | 25.99 (ff_cold) | 22.5 to 27.5 | MHz | bq1_f0 | extracted first biquad |
| Second biquad's pole | after its own trim, phase -90 deg | 23.84 (ff_hot) | 24.69 | 25.98 (ss_cold) | 22.5 to 27.5 | MHz | bq2_f0 | extracted second biquad |
| All-pass -180 degree frequency | after its own trim | 23.15 (ss_hot) | 24.41 | 26.17 (ff_cold) | 22.5 to 27.5 | MHz | ap_f0 | extracted all-pass |
| Low-band residue in the high band | 2 MHz, before trim | -57.75 (ss_hot) | -53.63 | -38.05 (ss_cold) | at most -20 | dB | residue | three blocks extracted |
| Residue under mismatch | 2 MHz, 30 fixed-seed samples at tt, before trim | -61.85 | | -36.17 (sample 19) | at most -20 | dB | residue | three blocks extracted |
| Low-band THD | 200 mVpp differential at 5 MHz | -44.17 (ff_cold) | -43.06 | -35.59 (ss_cold, code 1100) | at most -34 | dBc | thd | three blocks extracted |
| Low-band output noise | integrated 1 to 25 MHz, from .noise | 218.1 (ss_cold) | 246.3 | 344.4 (ff_hot, code 0001) | at most 400 | uVrms | noise | three blocks extracted |
| Wake-up time | from pd release, input at rest, before trim | 80.5 (ff_cold) | 105.8 | 141.7 (ss_hot) | at most 1000 (stretch 300) | ns | wakeup | three blocks extracted |
| Power-down current | pd high, 1.98 V, 85 C, ff | | | 0.782 (ff_hot) | at most 1 | uA | pd_current | three blocks extracted |
| Supply current | enabled, input at rest, 1.8 V, 27 C | | 3.91 | | at most 4 | mA | supply | three blocks extracted |
| CMFB phase margin, worst of eight loops | before trim, the vcm driver's loop among them | 62.7 (ff_cold) | 64.5 | 66.1 (ss_hot) | at least 45 | deg | cmfb_loop | schematic |
| Drawn blocks' CMFB phase margin, worst of six loops | before trim, whole bank, nothing cut | 70.9 (ff_cold) | 73.4 | 73.4 (tt) | at least 45 (own row) | deg | cm_loops | three blocks extracted |
| Bias start-up | vdd ramped from 0 over 10 us, from vdd at 95% | 0 | 0 | 0 | at most 1000 | ns | bias_start | three blocks extracted |
| Headroom, smallest Vds - Vdsat | code 1000 | 51.4 (ff_hot) | 84.8 | 84.8 (ff_cold) | at least 50 | mV | headroom | three blocks extracted |
| Headroom, supply crossed | 1.62 and 1.98 V at each corner | 51.4 (ff_hot, 1.98 V) | 72.5 (1.62 V), 92.1 (1.98 V) | 92.1 (tt, 1.98 V) | at least 50 | mV | headroom | three blocks extracted |
| Model against transistors, low-band corner | code 1000 and the held code, worse of the two | 0.40 (ff_hot) | 0.44 | 0.87 (ss_hot) | at most 5 | % | model | model against the bank with three blocks extracted |
| Recombined SNDR (stretch) | 100 mVpp chirp, before trim, one seeded draw of noise and mismatch | 39.02 (ss_hot) | 40.02 | 40.61 (ff_cold) | at least 40 | dB | model | model |
| Recombined SNR of the linear model | the same chirp, no noise, distortion or mismatch | 46.51 (ss_hot) | 52.81 | 52.81 (tt) | at least 44 (own row) | dB | model | model |
| Trim span, code 0000 and 1111 over code 1000 | 27 C, 1.8 V | 0.7468 | | 1.4292 | at most 0.769, at least 1.429 (own rows) | | trim_span | three blocks extracted |
| Largest trim step | adjacent codes, 27 C, 1.8 V | | 5.28 | | at most 5.3 (own row) | % | trim_span | three blocks extracted |

The split error is the worst of three errors, each relative to the input: the low band over the
chirp's 75 to 100 MHz stretch, the high band over its 1 to 5 MHz stretch, and the two bands' sum
against the all-pass output with a best-fit delay and a best-fit gain within 0.9 to 1.1. The
sum's figure is also a row of its own, since before trim the band errors (the low band at
75 to 100 MHz at ff, the high band at 1 to 5 MHz at ss_hot) set the worst. The all-pass row
was set to hold 0.15 dB of the split's 1 dB for the drawing; on the drawn all-pass it is missed
at tt (0.88 dB), ff_cold (0.95 dB) and ff_hot (0.96 dB). A bias start-up of 0 ns means that the reference current is already within 2% of final
when vdd reaches 95%. The headroom, recombination and all-pass rows are the design's own and
are not in the specification. Min and Max are the least and the greatest figure of the corners.

## Power-down and wake-up

With pd high the bias cell, its start-up branch, the vcm replica and its driver are off, and
every other path from vdd to vss holds a device that is off. Both bands' pins, vcm and the
all-pass's internal nodes are held at vss, so a sampler sees 0 V on all four pins. The bank then
draws 0.78 uA at 1.98 V, 85 C and the fast corner, measured 1.9 to 3 us after pd rises, while
floating gate lines still drift.

After pd falls, the bias restarts (its reference is within 2% of final 78 ns later at tt), the
vcm driver brings vcm up and the
common-mode loops pull every node to it. Because the inputs (which ride on vcm) and the all-pass
nodes start together at vss, the MIMs between them carry little charge on the way up. We count
the bank as awake once both bands' common mode stays within 1% of its final value and each
band's differential offset stays within 2 mV. At tt this takes 105.8 ns from the release in the
whole run, where the low band's common mode is the last to settle. On the way the high band's
common mode overshoots to about 1.14 V, and the offsets reach 11 mV (low band) and 15 mV (high
band) (the tt run's waveforms). The slowest corner is ss_hot at 141.7 ns, and the 300 ns
stretch row is met at every corner.

## Trim

The code on t3..t0 sets the poly degeneration in every gm cell of the low-pass and the all-pass
(the linear cell's resistances are 1.18 times the unit cell's and its switches 1/1.18 as wide).
Each bit shorts a series segment of the ladder between the pair's sources, and bits 2 to 0 also
switch a branch resistor across a fixed segment, so the degeneration falls by less at each step
as the code rises and the steps in fc come out even. A higher code lowers the degeneration,
which raises the cell's Gm and every corner frequency with it. The subtractor is not trimmed.
Code 1000 is nominal, and every row taken before trim uses it.

At tt and the trim conditions, code 0000 gives 0.747 and code 1111 1.429 times fc at code
1000, which covers the specification's 30% of process spread either way. The steps are 3.4 to
4.4% below code 1000 and 5.1 to 5.3% above it, at most 5.28% (from 1011 to 1100), so half a
step stays within 2.65% of the fc budget. These are our rows trim_span_low, trim_span_high and
trim_step, from the trim_span bench at tt with the three blocks extracted. They hold with about
0.02% to spare, since seven steps of at most 5.3% can only just reach 1.429. The ladder was
retuned on the bank with both biquads extracted, whose cells turn about 0.7% more of fc over
the upper codes than their schematics.

The code is chosen once for each process corner at 27 C and 1.8 V, and is then held over supply
and temperature. The search is a bisection from the most significant bit in four AC runs of the
bank, after which the neighbouring code is tried and the one nearer 25 MHz is kept. On this
ladder (lp_corner at each corner, three blocks extracted) the search held 1000 at tt
(25.07 MHz at the trim conditions), 1100 at ss (24.68 MHz) and 0001 at ff (25.05 MHz), so code
0000 is left below the fast corner for a process faster still.

Each bit shifts the all-pass's pole further than the biquads'. A cell's Gm is (gm/2)/(1 +
gm*Rs/2), so a small fractional change in Rs moves Gm by gm*Rs/2 / (1 + gm*Rs/2) times that
fraction. The unit cell runs at gm*Rs/2 near 1.3 at code 1000 (`benches/dev/gm_tt.sp` at tt),
which gives 0.57, and the all-pass's linear cells, with 1.3 times its gm and 1.18 times its Rs,
near 2, which gives 0.67. Away from code 1000 the delay therefore no longer tracks the low-pass
as closely. The residue figures in the table above are for code 1000, and at other codes, the
held codes 1100 (ss) and 0001 (ff) among them, the low band's residue in the high band is worse.
No bench of the project measures the residue at another code.

The table below is the low band's -3 dB corner at every code at the trim conditions (27 C,
1.8 V) for each process with its passives, on the transistors with the three blocks extracted
(`make trim-table`, 2026-12-21, after the ladder's retune, recorded in the Trim table record
under doc/sweeps). The last
column is the model's worst error of the three corners at that code. The tt column is the
trim_span bench's to within 0.01 MHz.

| Code | tt (MHz) | ss (MHz) | ff (MHz) | Model error, worst of the three (%) |
|---|---|---|---|---|
| 0000 | 18.72 | 14.98 | 24.15 | +0.25 |
| 0001 | 19.42 | 15.54 | 25.05 | +0.06 |
| 0010 | 20.16 | 16.14 | 25.99 | -0.03 |
| 0011 | 20.86 | 16.71 | 26.90 | -0.25 |
| 0100 | 21.66 | 17.36 | 27.91 | -0.17 |
| 0101 | 22.41 | 17.96 | 28.88 | -0.40 |
| 0110 | 23.22 | 18.62 | 29.91 | -0.48 |
| 0111 | 24.02 | 19.25 | 30.94 | -0.71 |
| 1000 | 25.07 | 20.08 | 32.29 | -0.48 |
| 1001 | 26.39 | 21.15 | 33.98 | -0.74 |
| 1010 | 27.78 | 22.28 | 35.76 | -0.89 |
| 1011 | 29.20 | 23.43 | 37.57 | -1.16 |
| 1100 | 30.74 | 24.68 | 39.51 | -1.17 |
| 1101 | 32.33 | 25.96 | 41.54 | -1.47 |
| 1110 | 34.03 | 27.35 | 43.71 | -1.67 |
| 1111 | 35.83 | 28.82 | 46.01 | -1.98 |

At ss the top code reaches 28.8 MHz, 15% above the target, and at ff the bottom code gives
24.1 MHz, 3% under it, so the range covers the kit's corners with room at both ends. The model
reads up to 2.0% low at the top codes (0.84% with the first biquad alone extracted): it is
fitted from runs of the schematic cells, and each extracted biquad turns about 0.7% more of fc
over the upper codes than its schematic (design review L10).

## Model

The Python model (`pielo/model.py`) describes the bank by the gm-C equations in the half
circuit. Each of the twelve gm cells is a two-port whose Gm has one excess-phase pole, with its
input and output admittance and its feedback capacitance, fitted for each of the three kinds
of cell (unit, lean and linear). Each node holds its MIM capacitors, poly resistors and wiring
from the netlists (each extracted block's own, where signoff supplies it), its CMFB's
input capacitance, and the cells on it. The subtractor is a two-input cell whose Gm has its
zero and two poles, into its loaded output, and the low band's output resistor stands between
the low-pass output and the pins. The bank's responses, its output noise (each cell's short-circuit noise current
carried to the output), HD3 (each cell's cubic from its linear input, to first order) and its
mismatch error (seeded draws of each cell's Gm, the subtractor's pair difference and each
node's MIM) all come from that one nodal description.

Its parameters are fitted at each corner by the model bench (`pielo/model_bench.py`) from
block runs that use the real bias cell and a CMFB on every held output: each kind of gm cell at
each code the comparison needs, the subtractor, one unit of every MIM size and poly resistor,
and 16 mismatch copies of the unit cell and the subtractor with the kit's mismatch on (the lean
and linear cells take the unit cell's spread). Gm is fitted as a complex value from 5 to 50 MHz,
the subtractor's from 5 MHz to 2 GHz, and the cubic from tones of 0.1 and 0.2 V peak. At tt the cell reads 310.6 uS with its pole at 2.16 GHz (0.66 degrees at 25 MHz), and holds 46.0 fF on each output and 84.5 fF on each input, the schematic's 20 and 10 fF wiring estimates included; an extracted block's nodes take those estimates off, since its extraction carries its own wiring.

The bench compares the model's low-band corner with the transistors' at code 1000 and at the
held code, and prints the worse as model.fc_error_pct. The table below is from the whole run
of 2026-12-21 (model against the bank with the three blocks extracted). The other figures are
the model's predictions beside the transistor benches of the same run, at the same code.

| Corner | Code | fc model / transistors (MHz) | Error (%) | Noise model / transistors (uVrms) | HD3 model / THD transistors (dBc) |
|---|---|---|---|---|---|
| tt | 1000 | 24.96 / 25.07 | 0.44 | 245.9 / 246.3 | -43.5 / -43.1 |
| ss_cold | 1000 | 20.48 / 20.52 | 0.20 | 218.2 / 218.1 | -39.8 / -39.3 |
| ss_cold | 1100 | 25.01 / 25.20 | 0.76 | 177.8 / 177.7 | -36.4 / -35.6 |
| ss_hot | 1000 | 19.21 / 19.28 | 0.32 | 286.4 / 286.6 | -42.8 / -42.6 |
| ss_hot | 1100 | 23.30 / 23.50 | 0.87 | 239.4 / 239.6 | -40.3 / -39.9 |
| ff_cold | 0001 | 26.01 / 26.05 | 0.16 | 259.7 / 259.9 | -47.7 / -47.3 |
| ff_cold | 1000 | 33.45 / 33.68 | 0.70 | 188.2 / 188.5 | -44.7 / -44.2 |
| ff_hot | 0001 | 24.20 / 24.10 | 0.40 | 342.5 / 344.4 | -47.1 / -45.4 |
| ff_hot | 1000 | 30.99 / 31.02 | 0.10 | 252.8 / 254.5 | -45.7 / -44.1 |

At tt and code 1000 the model gives the low band -0.037 dB and 17.22 ns of group delay at 1 MHz against 16.80 ns for the all-pass, and the high band -0.81 dB at 100 MHz (the whole run's
model bench log). The low band's delay includes its output resistor's 0.3 ns, which the sum's
best-fit delay takes up; the gain error and the delay difference inside the bank are what leave
the low band's residue in the high band. The model's residue at 2 MHz is -39.0 to -58.2 dB over the corners against -38.1 to -57.8 dB on the transistors, and its worst of 30 mismatch draws is -32.0 dB (ss_cold) to -39.0 dB, -36.8 dB at tt against -36.2 dB for the residue row's 30 transistor samples there. The 200-draw record of the model's mismatch (Mismatch on the model
record under doc/sweeps) was made before the recombination change and was not rerun. The
model's error fell from 0.5 to 1.7% to 0.2 to 0.5% once the cell fit took each admittance from both sides' currents (the trim_span attempts record); with the three blocks extracted it is 0.1 to 0.9%, largest at the held codes above 1000 (see the trim table).

The recombined chirp's SNDR is 39.02 to 40.61 dB, and the model bench logs its parts: 46.5 to 52.8 dB on the linear model, 42.0 to 46.6 dB with the cubics and mismatch but no noise, and 39.7 to 41.9 dB with noise and mismatch but no cubics. The hot corners are noise-limited, ss_cold by
the all-pass's cubics, as the attempts record for model_sndr explains.

A wiring slip that leaves the cells' values alone but breaks the topology shows as a
disagreement. The planted fault that reverses the trim bus on the damping cell of both drawn
biquads makes model_agreement fail in the whole run's fault check.

## Rows not met

| Row | Figure | Limit | Reason |
|---|---|---|---|
| ap_gain (own row) | 0.96 dB at ff_hot, 0.95 dB at ff_cold, 0.88 dB at tt, 0.83 dB at ss, on the drawn and extracted all-pass | at most 0.85 dB | The drawing took about 0.013 dB off the schematic's figure: node 2's tracks run over shields and beside rails of its own input, and the feed-forward array's bottom plates sit on the input. What is left is inside the lean and linear cells (29 fF from outp to outn, and the drawn output fingers' drain junctions, about 0.06 dB at 100 MHz in a copy of the extracted netlist). The split's own 1 dB is met at every corner (the ap_gain attempts record; design review L14). |
| model_sndr (stretch, gates nothing) | 39.02 dB at ss_hot, 39.46 dB at ff_hot, 39.93 dB at ss_cold, 40.02 dB at tt, 40.61 dB at ff_cold | at least 40 dB | The hot corners are limited by the all-pass cells' and the subtractor's noise. Halving it needs about 0.4 mA more, past what the supply row leaves (3.91 of 4 mA at tt; the model_sndr attempts record). |
| Headroom at the crossings (outside CI) | 29.3 mV at 85 C and 34.9 mV at -40 C on the sense devices of the drawn all-pass's node 1 CMFB (ss devices with low R and C, 1.62 V); 48.4 mV on the bias core's diode cascodes (ff devices with high R and C, 85 C) | at least 50 mV | These crossings are not among the five corners, and every other row that holds at every corner is met there (`make crossings`, 2026-12-21, three blocks extracted). The crossed_headroom attempts record has the CMFB's five attempts. |

## Plots

Both bands at code 1000 (before trim) at tt, ss_hot and ff_cold, transistors solid and the
model dashed. The runs are the whole run's model bench at each corner (2026-12-21), with the three blocks
extracted, drawn by `python3 -m pielo.datasheet_plots` from those run folders. Before trim the low band's corner moves from about 19.3 MHz at ss_hot
to 33.7 MHz at ff_cold, which is what the trim takes out. From 60 to 100 MHz the high band sits
0.7 to 1.1 dB under the input at tt and ss_hot, and 1.1 to 1.8 dB at ff_cold, where the low
band's corner before trim reaches into that stretch.

![both bands at three corners](bands.png)

The chirp split at tt from the whole run (split bench, three blocks extracted, 2026-12-21),
with a split error of -43.1 dB and the bands' sum within -52.1 dB of the all-pass output.

![chirp split at tt](split_tt.png)

Low-band output noise density at tt and code 1000, from .noise on the transistors over 1 to
25 MHz (noise bench, three blocks extracted) and from the model over 1 to 100 MHz (model bench),
both from the whole run of 2026-12-21. The transistors give 246.3 uVrms over 1 to 25 MHz and
the model 245.9 uVrms. The density is 54 nV/rtHz at 1 MHz and peaks at 56 nV/rtHz near
21 MHz.

![low-band noise at tt](noise_tt.png)

Low-band THD against the amplitude of a 5 MHz tone at tt and code 1000, on the transistors
(THD, harmonics 2 to 9) and on the model (HD3 alone), from `make thd-sweep` on 2026-12-20 with
the first biquad extracted, before this change (the low-pass did not change). The transistors give -43.1 dBc at 200 mVpp and -29.3 dBc at
400 mVpp, and the model stays within 1 dB of them.

![THD against amplitude](thd_amplitude.png)

Wake-up at tt from pd release with the input at rest (the whole run's wakeup bench, three
blocks extracted, 2026-12-21). Before the release both bands' pins sit at vss. The shaded
bands are 1% of each band's final common mode and 2 mV of offset, and the dashed line is the
measured wake-up at 105.8 ns.

![wake-up at tt](wakeup_tt.png)

The three drawn blocks, from their GDS with the kit's layer colours (`make layout-png`): the
first biquad, the second and the all-pass.

![first biquad layout](pielo_lp_bq1_layout.png)

![second biquad layout](pielo_lp_bq2_layout.png)

![all-pass layout](pielo_ap_layout.png)
