# Pielo

Pielo is a two-band analysis filter bank for the baseband of a duty-cycled impulse-radio UWB
receiver, on SKY130 (sky130A, 1.8 V devices). It splits a 1 to 100 MHz differential input at
25 MHz so that each band can feed its own slower sub-band ADC. A fourth-order Butterworth gm-C
low-pass gives the low band. The high band is the input, delayed by a second-order gm-C
all-pass, minus the low band, so the two bands sum back to the delayed input. The low band
reaches its pins through a poly resistor that gives it the subtractor's output response, so the
sum holds to about -44 dB or better over the whole chirp. Every filter element is one
transconductor design (a unit cell, and a lean and a linear resizing of it on the all-pass), so
the delay and the low-pass track over process, supply and temperature. One 4-bit trim moves
both in the same direction, the all-pass by somewhat larger steps.

```
            +------- pielo_lpf: bq1 (Q 0.541) -> bq2 (Q 1.307) -----------+--[580 ohm]--> lop/lon
            |                   [drawn]           [drawn]                 |
 inp/inn ---+                   103,142 um2       90,895 um2              |
 (CM = vcm) |                                                   +---------v---------+
            +--- pielo_ap: 2nd-order all-pass, tau(0) = ------->| pielo_sub: AP-LPF |--> hip/hin
                 tau_LPF(0), no feed-forward cell               | zero on its pole  |
                 [drawn] 105,202 um2                            +-------------------+
 t3..t0 -----> every gm cell (degeneration trim)     pielo_bias: constant-gm, start-up, vcm driver, pd
 pd ---------> pielo_bias -> nbias, pcas, ncas, vcm; one CMFB on every node; pins to vss
 [drawn]: Magic layout, signed off alone and simulated from its extraction in every bench
```

## Ports

| Pin | Dir | Description |
|---|---|---|
| inp, inn | in | Differential input, 200 mVpp full scale, common mode vcm +/- 50 mV |
| lop, lon | out | Low band, 1 to 25 MHz, 500 fF sampler on each pin |
| hip, hin | out | High band, 25 to 100 MHz, 500 fF sampler on each pin |
| vcm | out | Common mode of the outputs, from an on-chip unity-gain driver. It carries no DC load. The input's driver and the sampler take their common mode from it |
| t3..t0 | in | Corner trim, static CMOS levels; 1000 is the nominal code, 1111 the highest Gm |
| pd | in | Power-down, active high; both bands' pins and vcm are then held at vss |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Every figure below comes from one run of `signoff run signoff/pielo.toml` on 2026-12-21, at the
five corners tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -40 and 85 C, high R and C) and
ff_cold and ff_hot (ff, 1.98 V, -40 and 85 C, low R and C). Both biquads and the all-pass are
drawn, and every bench of the bank but cmfb_loop simulates their three extracted netlists
(capacitance only), with the bias cell, the subtractor and its CMFB as schematics; the Netlist
column says which. signoff's own table marks every row 'on the schematic', which is wrong for
these benches (`tool_netlist_label` in `signoff/pending`); each run's `cells.spice` names the
extracted blocks. The bank's run took 38 minutes with six jobs at once, beside the blocks' own runs and the trim table. Every row of
the specification is met. The bank's run ends `SIGNOFF OPEN`, because our own all-pass gain row
(ap_gain) is missed and stands in `signoff/pending`, which CI prints, with the stretch row that
is missed (model_sndr; it gates nothing), the finding of the crossings and the tool's label. The
three drawn blocks' own configurations end `SIGNOFF PASS` (Layout, below). The datasheet,
`doc/datasheet.md`, gives every figure with its minimum, typical and maximum, the trim table
and the plots.

| Row | Limit | Figure (worst) | Where | Netlist | Status |
|---|---|---|---|---|---|
| split_typical, chirp split at tt | at most -20 dB | -43.1 dB | tt | three blocks extracted | met |
| split, chirp split at every corner | at most -20 dB | -32.8 dB (the low band over 75 to 100 MHz, before trim) | ff_cold | three blocks extracted | met |
| lp_corner, -3 dB corner after trim | 22.5 to 27.5 MHz | 23.50 to 26.05 MHz | ss_hot | three blocks extracted | met |
| bq1_f0, first biquad's pole after its own trim | 22.5 to 27.5 MHz | 23.88 to 25.99 MHz | ss_hot | extracted first biquad, its own configuration | met |
| bq2_f0, second biquad's pole after its own trim | 22.5 to 27.5 MHz | 23.84 to 25.98 MHz | ff_hot | extracted second biquad, its own configuration | met |
| ap_f0, all-pass's -180 degree frequency after its own trim | 22.5 to 27.5 MHz | 23.15 to 26.17 MHz | ss_hot | extracted all-pass, its own configuration | met |
| residue, 2 MHz | at most -20 dB | -38.1 dB | ss_cold | three blocks extracted | met |
| residue_mismatch, 30 samples | at most -20 dB | -36.2 dB | tt sample 19 | three blocks extracted | met |
| thd, 5 MHz, at code 1000 and the held code | at most -34 dBc | -35.6 dBc | ss_cold | three blocks extracted | met |
| noise, 1 to 25 MHz, at code 1000 and the held code | at most 400 uVrms | 344 uVrms | ff_hot | three blocks extracted | met |
| wakeup | at most 1000 ns | 142 ns | ss_hot | three blocks extracted | met |
| wakeup_fast (stretch) | at most 300 ns | 142 ns (81 to 139 ns at the other corners) | ss_hot | three blocks extracted | met |
| pd_current | at most 1 uA | 0.78 uA | ff_hot | three blocks extracted | met |
| supply_current | at most 4 mA | 3.91 mA | tt | three blocks extracted | met |
| cmfb_stability, all eight loops | at least 45 deg | 62.7 deg (all-pass node 1) | ff_cold | schematic (each loop's cells) | met |
| cmfb_extracted (own row), the drawn blocks' six loops in the whole bank | at least 45 deg | 70.9 deg (first biquad's node 1) | ff_cold | three blocks extracted | met |
| bias_startup | at most 1000 ns | 0 ns | all | three blocks extracted | met |
| headroom (own row), smallest Vds - Vdsat | at least 50 mV | 51.4 mV (the bias core's diode cascodes) | ff_hot | three blocks extracted | met |
| headroom_supply (own row), the same at 1.62 and 1.98 V | at least 50 mV | 51.4 mV | ff_hot, 1.98 V | three blocks extracted | met |
| model_agreement, at code 1000 and the held code | at most 5 % | 0.87 % | ss_hot | model against the bank with three blocks extracted | met |
| model_sndr (stretch), 100 mVpp chirp | at least 40 dB | 39.02 dB (39.5 to 40.6 dB at the other corners) | ss_hot | model | missed, gates nothing |
| recombination (own row), the split's sum against the all-pass output | at most -38 dB | -43.4 dB | ss_cold | three blocks extracted | met |
| model_recombination (own row), the same chirp on the linear model | at least 44 dB | 46.5 dB | ss_hot | model | met |
| trim_span_low (own row), fc at code 0000 over code 1000 | at most 0.769 | 0.7468 | tt | three blocks extracted | met |
| trim_span_high (own row), fc at code 1111 over code 1000 | at least 1.429 | 1.4292 | tt | three blocks extracted | met |
| trim_step (own row), largest step between adjacent codes | at most 5.3 % | 5.28 % | tt | three blocks extracted | met |
| ap_gain (own row), the all-pass output against the input | at most 0.85 dB | 0.96 dB | ff_hot | three blocks extracted | missed, pending |

The bank's trim search holds code 1000 at tt, 1100 at ss and 0001 at ff (lp_corner's log). Each
drawn block's own search holds the codes in the Layout section's table; a pole is read where the
phase turns 90 degrees (180 for the all-pass), which the cells' excess phase brings a few
percent under the block's nominal omega0. The trim spans 0.747 to 1.429 times fc at code 1000 at
tt, in steps of 3.4 to 4.4% below code 1000 and 5.1 to 5.28% above it (the trim_span bench's
table). Each bit shorts a series segment of the degeneration, and bits 2 to 0 also close a
branch resistor across a fixed segment, which evens the steps above code 1000. The ladder was
retuned on the bank with both biquads extracted, whose cells turn about 0.7% more of fc over
the upper codes than their schematics (`doc/attempts/trim_span.md`). The top ratio and the
largest step are met by 0.02% and 0.02 points, so any change to the cells or to a drawing must
rerun the trim_span bench.

cmfb_loop breaks each common-mode loop in copies of its node's schematic cells, and its worst is
the all-pass's node 1 (62.7 to 66.1 deg, the vcm driver's own loop among the eight). The drawn
blocks' six loops are read on their extractions by the cm_loops bench, inside the whole bank
with nothing cut: an AC current into each loop's cmc net, then into its node, gives each half
of the loop. They have 70.9 to 73.4 deg at the worst loop of each corner (the first biquad's
node 1). On the schematic at tt that reading agrees with a double-injection break of the same
loops in the same bank within 0.5 deg (`benches/dev/cm_break.py`); cmfb_loop's separate copies
read the all-pass's two loops 8 and 18 deg lower than the whole bank does, so the
specification's row keeps the lower figure (`doc/design_review.rst`, L15).

vcm comes from a unity-gain OTA on the bias cell's replica (80 uA, lvt mirror), which sources
and sinks what the inputs' MIMs throw at it after power-down. The bias core runs at three
times the unit current, and the consumers hang on a second mirror line with a four-unit diode,
so the reference peaks at four times its value for about 10 ns and is within 2% of it 78 ns
after pd falls, where it peaked at nine times and took about 200 ns before (wakeup bench at tt,
with the reference copy's current saved). In power-down both bands' pins and the all-pass's nodes are held at vss, the level of
the inputs and vcm then, so they rise together at release. The wake-up is 81 to 142 ns with
the three blocks extracted (302 to 408 ns before the driver), and the stretch row is met; its
attempts are in `doc/attempts/wakeup.md`. The
reference current spreads with a sigma of 4.6% over the residue bench's 30 mismatch draws at tt
(7.6% before the core was resized). Copies made with `m=` are left as they are: the kit scales
each device's mismatch by 1/sqrt(l*w*mult), so an `m=10` device varies like the average of ten
units (1.07% against 0.94% for ten separate units and 3.27% for one, over 40 seeds,
`benches/dev/mult_mismatch.py`).

The split error is set by the bands themselves before trim: the low band over 75 to 100 MHz
at ff (its corner sits near 31 MHz at code 1000) and the high band over 1 to 5 MHz at ss_hot
and ff_cold (-38.3 and -37.5 dB). The bands' sum misses the all-pass output by -43.4 dB at
ss_cold and -52.1 dB at tt, with a fitted gain of 0.990 to 1.004 (each split run's log). The
recombination row holds that sum figure (the split post script's sum_error_db), not
split_error_db, whose band errors before trim are a property of the filters rather than of the
sum. The drawn all-pass's output is 0.83 to 0.96 dB under the input at 97.5 MHz, about 0.013 dB
better than the schematic with node 2's wiring estimated. That still misses our own 0.85 dB at
tt and ff; the top level now adds little to node 2, and what is left is inside the lean and
linear cells (`doc/design_review.rst`, L14, and `doc/attempts/ap_gain.md`). The split's own
1 dB holds at every corner.

The crossings of the specification's ranges beyond the five corners (supply against
temperature, and passives against transistors) were run once outside CI with `make crossings`
on 2026-12-21, with the three drawn blocks extracted, in 63 minutes with eight runs at once.
Their table is `doc/corners.md`. Every row is met there but headroom at ss devices with low R
and C, 1.62 V (the sense devices of the drawn all-pass's node 1 CMFB, 29.3 and 34.9 mV, and
the drawn first biquad's 0.7 mV behind) and at ff devices with high R and C, 85 C (the bias
core's diode cascodes, 48.4 mV), which stay in `signoff/pending` with their attempts, and
supply_current at the two low-R crossings at 85 C (5.4 mA), a row the specification sets at tt
alone. The alive check takes its nominal from a probe of the bias core in every bench, so
residue_mismatch gives a figure at every crossing (-30.2 dB worst, ss devices with low R and C,
-40 C). The sweeps of the Model section other than the trim table
were not rerun.

The whole CI run (`bash .ci/run` from a fresh clone with an empty HOME and shared/ beside it,
which installs the Python packages and runs `make test`) took 71 minutes on 8 cores on
2026-12-21, on commit 508dbfb: 515 pytest cases passed, the bank's configuration ended
`SIGNOFF OPEN` (ap_gain pending) in 54.4 minutes of spec runs and 9.6 of fault runs, and the
three blocks' configurations `SIGNOFF PASS` in about 8 minutes together, with values
identical to the whole run above. Earlier the same day the same benches ran in 35 minutes on
commit 707317e (spec 26.6 minutes, split about 10 minutes a corner); on the machine of this
run each bench took about twice as long (split 22 minutes a corner in this run), with identical
values, and a run on commit d962921 between the two took 63 minutes. With three blocks
extracted the bank's benches take about 200 CPU-minutes on the faster machine, so the order
cannot bring them under about 25 minutes on 8 cores. The longest benches start first (split,
then thd, bias_start and model), and no bench was shortened or taken out of CI. The commits
after it change only documents and one text note in a schematic, which leaves its netlist as it
was.

## How it is built

| Block | Kind | File |
|---|---|---|
| pielo_gm | leaf, xschem | `xschem/pielo_gm.sch`: degenerated lvt NMOS pair with lvt NMOS cascodes on `ncas`, 4-bit poly trim (series segments and three branch resistors), regular-Vt PMOS loads on `cmc` with source resistors, lvt cascodes on `pcas` |
| pielo_gm_lean | leaf, xschem | `xschem/pielo_gm_lean.sch`: pielo_gm with its input pair at L=0.35 and the same W/L, half the gate area, for the cells whose input is on the all-pass output |
| pielo_gm_lin | leaf, xschem | `xschem/pielo_gm_lin.sch`: pielo_gm with its pair, tails, loads and cascodes 1.3 times as wide and 1.18 times its degeneration (its trim switches 1/1.18 as wide), the same Gm with about half the third-order current, for the all-pass's input and integrator |
| pielo_cmfb | leaf, xschem | `xschem/pielo_cmfb.sch`: differential-difference amplifier whose cascoded diode is the master of the node's loads, a dummy diode that evens the sense pairs' drains, and a MOS capacitor on vcm |
| pielo_cmfb_lean | leaf, xschem | `xschem/pielo_cmfb_lean.sch`: pielo_cmfb with its sense devices at W=2 L=0.25, on the all-pass output |
| pielo_sub | leaf, xschem | `xschem/pielo_sub.sch`: dual degenerated pair with a floating poly load and a MIM across each pair's degeneration, whose zero sits on the output pole (7% under it at tt); its source gate line is pulled to vdd in power-down |
| pielo_bias | leaf, xschem | `xschem/pielo_bias.sch`: constant-gm beta multiplier at three times the unit, a second mirror line for the consumers, static start-up, cascode replicas, the vcm replica and its unity-gain driver (sense pin `vcms`), pd |
| pielo_lp_bq1, pielo_lp_bq2, pielo_lpf, pielo_ap, pielo_bank | SPICE | `spice/` |
| pielo_lp_bq1 | layout, Magic Tcl | `layout/pielo_lp_bq1.tcl`: four gm cells and two CMFBs in one row (`layout/biquad.tcl`), the two MIM arrays above, bias and trim tracks below |
| pielo_lp_bq2 | layout, Magic Tcl | `layout/pielo_lp_bq2.tcl`: the same parts as the first biquad, with its own two arrays |
| pielo_ap | layout, Magic Tcl | `layout/pielo_ap.tcl`: the linear, lean and unit cells and both CMFBs in one row, the two floating MIM arrays above, node 2 over input-driven shields |
| leaf drawings and helpers | layout, Magic Tcl | `layout/draw.tcl`, `pielo_gm.tcl` (with `pielo_gm_lean.tcl`, `pielo_gm_lin.tcl`), `pielo_cmfb.tcl` (with `pielo_cmfb_lean.tcl`), `caparray.tcl`, `floatarray.tcl` |

The cell's Gm is the current into each output per volt of differential input,
(gm/2)/(1 + gm*Rs/2), 310 uS at code 1000 with gm*Rs/2 near 1.3 and a cell gain of 217
(`benches/dev/gm_tt.sp` at tt), and a unit integrator with C on each output
has omega = 2*Gm/C. In the biquads the damping cell is a unit cell too, so Q is set by the
square root of the two node capacitances' ratio. In the all-pass, the output node has no
capacitor to ground. Its capacitance is the feed-forward from the input, which gives the
numerator's s^2 term at unit gain, and node 1's capacitor goes to the crossed input, which
gives its -s*omega0/Q term without a cell on the output node.

The subtractor's gain is 0.988 to 1.011 over the corners (1.005 at tt), and its pole, its
load of about 1 kohm into 0.7 pF with the sampler, is cancelled by a MIM across each pair's
degeneration, which leaves the band near gm/C_L, about 500 MHz. The low-pass output reaches
the low band's pins through 580 ohm of the load's poly (W=5.73 L=9), which with the sampler
gives the low band the subtractor's response, so the two bands still sum to the all-pass
output. The low band's -3 dB corner is unchanged by it (the second biquad's node 2 is 1%
smaller for the damping the resistor adds).

The benches are plain ngspice decks in `benches/` (the bank with its 25 ohm source legs,
500 fF samplers and its pd and trim pins driven through 1 kohm is `benches/fixture.spice`), and the measurement scripts are the Python package
`pielo/`, with pytest cases in `tests/`. The trim search, and THD and noise at the held code,
are command benches (`pielo/command.py`), and so is the headroom bench (`pielo/headroom.py`),
which walks the bank's netlist to every transistor. The leaf cells' own small benches at tt, used while
designing them, are in `benches/dev/` (the subtractor's runs from `build/`, the bias cell's from
the repository root), with `benches/dev/bank_ac.py`, an AC run of the whole bank at one corner
that prints the bands' sum against the all-pass output, the all-pass's gain and the residue.

## Model

`pielo/model.py` is the bank written as the gm-C equations in the half circuit: each gm cell
a two-port with a complex Gm (one excess-phase pole) and its port admittances, each node its
MIM capacitors, poly resistors and wiring from the netlists, and the subtractor a two-input
cell whose Gm carries its zero and two poles, into its loaded output. The low band's output
resistor stands between the low-pass output and the pins, with its noise. The `model` bench
(`pielo/model_bench.py`) fits those elements at each corner from block runs that use the real
bias cell and a CMFB on every held output (`benches/model_gm.sp`, run once for each kind of
gm cell the netlists use, `model_sub.sp`, `model_mim.sp`, which also measures the poly
resistors, and `model_spread.sp`). It then compares the model's low-band corner with the
transistors' at code 1000 and at the held code, and prints the worse error. It also prints the
recombined chirp's SNDR (model_sndr) and the same chirp on the linear model
(model_recombination), and logs the SNDR without the noise and without the cubics, with the
model's noise, HD3, residue and mismatch. In the whole run it agrees within 0.10 to 0.87%,
predicts the noise at tt within 0.2% and HD3 at tt 0.4 dB under the transistors' THD (on the
optimistic side), and its worst residue over 30 mismatch draws is -36.8 dB at tt against the
transistors' -36.2 dB. An extracted block's cells are those of its own SPICE, which LVS holds the
drawing to. The
mismatch draws give the lean and linear cells the unit cell's Gm spread. The second circuit
fault, the drawn biquads' damping cell with its trim bus reversed, fails model_agreement.

The records too long for CI run on the model and on the transistors as make targets, and
each writes its record with the command, the date and any failed run into `doc/sweeps/`. The
trim table was rerun on the retuned ladder with the three blocks extracted; the other records were made before the subtractor, the
all-pass and the cells changed for the recombination, and were not rerun:

| Target | Record | What it gave |
|---|---|---|
| `make trim-table` | fc at all 16 codes at tt, ss and ff (27 C, 1.8 V), three blocks extracted, 2026-12-21 | model within -1.98 to +0.25% at every code (low at the top codes, L10) |
| `make thd-sweep` | THD against amplitude at tt, 50 to 400 mVpp, 2026-12-20 | -43.1 dBc at 200 mVpp, model within 1 dB |
| `make noise-spectrum` | low-band noise density at tt, 1 to 100 MHz, 2026-12-20 | 246.5 uVrms (model 245.7 uVrms) over 1 to 25 MHz |
| `make model-mismatch` | 200 mismatch draws on the model at tt, 2026-12-20 | residue worst -33.8 dB, SNDR 28.9 to 31.3 dB |
| `make datasheet-plots` | the datasheet's bands, noise and wake-up plots | drawn this time by `pielo.datasheet_plots` from the whole run's model, noise and wakeup folders |

## Layout

Three blocks are drawn from the kit's device generators in Magic Tcl, one file a cell in
`layout/`: the shared helpers (`draw.tcl`), the gm cell and its lean and linear resizings
(`pielo_gm.tcl`, which takes each cell's sizes, and `pielo_gm_lean.tcl`, `pielo_gm_lin.tcl`),
the CMFB and its lean resizing, the biquads' checkerboard MIM array (`caparray.tcl`) and the
all-pass's floating one (`floatarray.tcl`), a biquad's top (`biquad.tcl`), and one top file
for each block, which sources what it uses. `make layout` writes every block into
`build/layout/`. The first biquad's drawing is the same after the split into these files as
before it: `make layout-xor` draws it at both revisions and XORs every layer and label in
KLayout (30 layers and 94 labels, 0 differ). It has changed since only by the retuned trim
ladder.

| Block | Top file | Area (um2) | Node capacitors |
|---|---|---|---|
| pielo_lp_bq1 | `layout/pielo_lp_bq1.tcl` | 103,142 | 4 + 4 units of 14.92 um, 8 + 8 of 20.53 um, to vss |
| pielo_lp_bq2 | `layout/pielo_lp_bq2.tcl` | 90,895 | 4 + 4 units of 24.16 um, 2 + 2 of 23.08 um, to vss |
| pielo_ap | `layout/pielo_ap.tcl` | 105,202 | node 1: 4 + 4 units of 24.85 um to the crossed input; feed-forward: 2 + 2 units of 26.42 um from the input |

In each biquad the four gm cells and two CMFBs stand in one row on shared vdd and vss rails,
with the signal tracks (met3) above the row and the bias, trim and vcm tracks below it. Each gm
cell has its input pair, tails, loads and both cascode pairs interdigitated in ABBA order with a
dummy finger at each end of every row, its trim ladder as a row of 6 um strips between dummies
with the branch resistors' 0.69 um strips in a row under RB and their switches under them, a p+
ring around the NMOS half and an n+ ring around the PMOS well. Each CMFB has its sense pairs
and tails in common-centroid rows. Each node's capacitor is one array of equal MIM units, p and
n on a checkerboard inside a ring of dummies on vss, netlisted with `m=`. The units hold what
the schematic's squares held in the kit's model, less the wiring that each extraction found
over the estimates (`doc/design_review.rst`, L2, L3, L6 and L7).

![first biquad, drawn](doc/pielo_lp_bq1_layout.png)

![second biquad, drawn](doc/pielo_lp_bq2_layout.png)

The all-pass's six cells (xin, xfb, xcm1, xint, xdamp, xcm2) stand in one row hanging from the
vdd rail, as the linear cells are 17 um taller than the others. Both its capacitors float, so
each is an array of columns A B B A in a ring of dummies, with each side's bottom plates on met3
strips of their own, all on the input side, and each top-plate track over its own side's plate.
Node 2's tracks lie lowest in the channel, each over a met1 shield on its own side's input with
met3 rails of that input beside it, so that their fringe counts as feed-forward. Node 1's units
were cut until the 2 MHz residue was back at its best on the extraction, and node 2's by its
extracted wiring. The four power-down switches stand in pairs at the row's ends (L12 to L14).

![all-pass, drawn](doc/pielo_ap_layout.png)

Each block passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction with
capacitance only in its own configuration, which also judges its pole frequency after its own
trim search on the extraction, fed and loaded as in the bank (each configuration's
`signoff run`, 2026-12-21, with the retuned trim ladder):

| Configuration | Row | Figure, five corners | Held codes (tt, ss, ff) | Verdict |
|---|---|---|---|---|
| `signoff/pielo_lp_bq1.toml` | bq1_f0, phase -90 degrees | 23.88 (ss_hot) to 25.99 MHz (ff_cold) | 1001, 1110, 0010 | SIGNOFF PASS, 103,142 um2 |
| `signoff/pielo_lp_bq2.toml` | bq2_f0, phase -90 degrees | 23.84 (ff_hot) to 25.98 MHz (ss_cold) | 1000, 1101, 0001 | SIGNOFF PASS, 90,895 um2 |
| `signoff/pielo_ap.toml` | ap_f0, phase -180 degrees | 23.15 (ss_hot) to 26.17 MHz (ff_cold) | 1000, 1100, 0010 | SIGNOFF PASS, 105,202 um2 |

Three planted layout faults must each fail a check that passes without them: the first
biquad's p units without their via (LVS, in its configuration), the damping cell's trim bus
reversed in both biquads (model_agreement, in the bank's), and the all-pass's feed-forward array
with its plates turned round (LVS, in its configuration).

The pictures are drawn by `make layout-png` (`layout/plot.py`, KLayout's Python module with the
kit's layer colours).

## Using it

The project needs ngspice 45, xschem, Magic, KLayout's Python module (for the layout picture),
Python 3.11 with pip, the sky130A kit under `$PDK_ROOT`,
and the sign-off command `signoff`, which judges every row. The last line of `signoff run` is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items, `signoff/pending`.

From a fresh clone, two commands do all the set-up:

    make split-plot     # netlists, runs the chirp split at tt, writes doc/split_tt.png
    make test           # pytest, then signoff run on each configuration in signoff/

`make netlist` writes each leaf twice: with its estimated wire capacitors in `build/`, and
bare in `build/bare/` for the layout's LVS, with each drawn block's SPICE less its wire
capacitors. `make layout` draws the three blocks, and `signoff/pielo_lp_bq1.toml`,
`signoff/pielo_lp_bq2.toml` and `signoff/pielo_ap.toml` judge each alone (DRC, LVS, extraction
and its pole frequency, bq1_f0, bq2_f0 and ap_f0). `make layout-xor` shows the first biquad
unchanged by the split of the drawing into one file a cell, and `make layout-png` draws the
pictures. `make crossings` runs the benches at the crossed
corners of `signoff/crossings/pielo_crossed.toml`, several at once, and writes
`build/crossings.md`. It is not part of CI, and neither are the sweeps and the datasheet's
plots of the Model section.

While designing, one bench at one corner is
`signoff sim signoff/pielo.toml BENCH --corner tt`.

The plot below is the split bench at tt with the three blocks extracted, drawn by `pielo.plot`
(the `make split-plot` script) from the whole run of the bank above (-43.1 dB split error,
-52.1 dB sum error).

![chirp split at tt](doc/split_tt.png)

The datasheet is `doc/datasheet.md`. The design failures met so far are in `doc/failures.md`, and the review of the plan with the
runs that cover it in `doc/design_review.rst`.
