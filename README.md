# Pielo

Pielo is a two-band analysis filter bank for the baseband of a duty-cycled impulse-radio UWB
receiver, on SKY130 (sky130A, 1.8 V devices). It splits a 1 to 100 MHz differential input at
25 MHz so that each band can feed its own slower sub-band ADC. A fourth-order Butterworth gm-C
low-pass gives the low band. The high band is the input, delayed by a second-order gm-C
all-pass, minus the low band, so the two bands sum back to the delayed input. The low band
reaches its pins through a poly resistor that gives it the subtractor's output response, so the
sum holds to about -44 dB or better over the whole chirp. Every filter element is one
transconductor design (a unit cell, and a lean and a linear resizing of it on the all-pass), so
the delay and the low-pass track over process, supply and temperature, and one 4-bit trim moves
them together.

```
            +------- pielo_lpf: bq1 (Q 0.541, drawn) -> bq2 (Q 1.307) ---+--[580 ohm]--> lop/lon
 inp/inn ---+                                                             |
 (CM = vcm) |                                                   +---------v---------+
            +--- pielo_ap: 2nd-order all-pass, tau(0) = ------->| pielo_sub: AP-LPF |--> hip/hin
                 tau_LPF(0), no feed-forward cell               | zero on its pole  |
                                                                +-------------------+
 t3..t0 -----> every gm cell (degeneration trim)     pielo_bias: constant-gm, start-up, vcm, pd
 pd ---------> pielo_bias -> nbias, pcas, ncas, vcm; one CMFB on every node
```

## Ports

| Pin | Dir | Description |
|---|---|---|
| inp, inn | in | Differential input, 200 mVpp full scale, common mode vcm +/- 50 mV |
| lop, lon | out | Low band, 1 to 25 MHz, 500 fF sampler on each pin |
| hip, hin | out | High band, 25 to 100 MHz, 500 fF sampler on each pin |
| vcm | out | Common mode of the outputs; the driver and the sampler take theirs from it; no DC load |
| t3..t0 | in | Corner trim, static CMOS levels; 1000 is the nominal code, 1111 the highest Gm |
| pd | in | Power-down, active high |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Every figure below comes from one run of `signoff run signoff/pielo.toml` and one of
`signoff run signoff/pielo_lp_bq1.toml` on 2026-12-20, at the five corners tt (1.8 V, 27 C),
ss_cold and ss_hot (ss, 1.62 V, -40 and 85 C, high R and C) and ff_cold and ff_hot (ff, 1.98 V,
-40 and 85 C, low R and C). The first biquad is drawn, and every bench of the bank simulates
its extracted netlist (capacitance only) with the other blocks as schematics; the Netlist
column says which. The bank's run took 14 minutes on 8 cores and the biquad's 2 minutes. Every
row of the specification is met. The biquad's run ended `SIGNOFF PASS`. The bank's ends
`SIGNOFF OPEN`, because our own all-pass gain row (ap_gain) is missed and stands in
`signoff/pending`, which CI prints, with the two stretch rows that are missed (they gate nothing)
and the findings of the crossings. The datasheet, `doc/datasheet.md`, gives every figure with its
minimum, typical and maximum, the trim table and the plots.

| Row | Limit | Figure (worst) | Where | Netlist | Status |
|---|---|---|---|---|---|
| split_typical, chirp split at tt | at most -20 dB | -43.3 dB | tt | extracted first biquad | met |
| split, chirp split at every corner | at most -20 dB | -33.0 dB (the low band over 75 to 100 MHz, before trim) | ff_cold | extracted first biquad | met |
| lp_corner, -3 dB corner after trim | 22.5 to 27.5 MHz | 23.34 to 26.08 MHz | ss_hot | extracted first biquad | met |
| bq1_f0, first biquad's pole after its own trim | 22.5 to 27.5 MHz | 23.62 to 25.95 MHz | ss_hot | extracted first biquad | met |
| residue, 2 MHz | at most -20 dB | -38.2 dB | ss_cold | extracted first biquad | met |
| residue_mismatch, 30 samples | at most -20 dB | -36.2 dB | tt sample 6 | extracted first biquad | met |
| thd, 5 MHz, at code 1000 and the held code | at most -34 dBc | -35.7 dBc | ss_cold | extracted first biquad | met |
| noise, 1 to 25 MHz, at code 1000 and the held code | at most 400 uVrms | 340 uVrms | ff_hot | extracted first biquad | met |
| wakeup | at most 1000 ns | 408 ns | ss_hot | extracted first biquad | met |
| wakeup_fast (stretch) | at most 300 ns | 408 ns | ss_hot | extracted first biquad | missed, gates nothing |
| pd_current | at most 1 uA | 0.63 uA | ff_hot | extracted first biquad | met |
| supply_current | at most 4 mA | 3.74 mA | tt | extracted first biquad | met |
| cmfb_stability, all seven loops | at least 45 deg | 56.4 deg (all-pass output) | ss_cold | schematic (each loop's cells) | met |
| bias_startup | at most 1000 ns | 0 ns | all | extracted first biquad | met |
| headroom (own row), smallest Vds - Vdsat | at least 50 mV | 52.3 mV (the subtractor's tails) | ss_cold | extracted first biquad | met |
| headroom_supply (own row), the same at 1.62 and 1.98 V | at least 50 mV | 52.3 mV | ss_cold, 1.62 V | extracted first biquad | met |
| model_agreement, at code 1000 and the held code | at most 5 % | 1.68 % (model 22.94 MHz, transistors 23.34 MHz) | ss_hot, code 1101 | model against the extracted first biquad | met |
| model_sndr (stretch), 100 mVpp chirp | at least 40 dB | 39.3 dB (40.1 to 40.7 dB at tt, ss_cold and ff_cold) | ss_hot | model | missed, gates nothing |
| recombination (own row), the split's sum against the all-pass output | at most -38 dB | -43.9 dB | ss_cold | extracted first biquad | met |
| model_recombination (own row), the same chirp on the linear model | at least 44 dB | 47.5 dB | ss_hot | model | met |
| ap_gain (own row), the all-pass output against the input, with node 2's wiring as drawn | at most 0.85 dB | 0.92 dB | ff_hot | extracted first biquad | missed, pending |

The drawn biquad passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction,
and covers 96,860 um2 (`pielo_lp_bq1.area_um2`). The bank's trim search holds code 1000 at tt,
1101 at ss and 0000 at ff, the bottom of the range (25.16 MHz at trim). The biquad's own search
holds 1010 at tt, 1111 at ss and 0001 at ff, two codes above the bank's. Its pole is read where
the phase turns 90 degrees, which the cells' excess phase brings about 6% under the biquad's
nominal omega0, so at ss it uses the top code. The steps of the trim are 2.9% to 5.3% in fc,
smallest at the bottom codes and largest from 1110 to 1111 (the datasheet's trim table). The
common-mode loops' worst is the all-pass's node 1 at four corners and its output at ss_cold
(56.4 to 60.1 deg), and the seven loops with their crossovers are in each cmfb_loop run's log.

The split error is now set by the bands themselves before trim: the low band over 75 to 100 MHz
at ff (its corner sits at 31 to 34 MHz at code 1000) and the high band over 1 to 5 MHz at ss_hot
(-38.0 dB). The bands' sum misses the all-pass output by -43.9 dB at ss_cold and -51.5 dB at tt
(from -28 to -29 dB before), and the split's best-fit gain is 0.991 to 1.002. The recombination
row holds that sum figure (the split post script's sum_error_db), not split_error_db, whose
band errors before trim are a property of the filters rather than of the sum. The all-pass
output is 0.80 to 0.92 dB under the input at 97.5 MHz, with node 2's wiring estimated as it
will be drawn (its routes over a shield driven from the input counted as feed-forward, 100 fF a
side more to ground). That misses our own 0.85 dB at ff_cold (0.91 dB) and ff_hot (0.92 dB);
the split's own 1 dB holds at every corner, and the three attempts are in
`doc/attempts/ap_gain.md`. The high band sits 0.7 to 1.0 dB under the input from 60 to 100 MHz
at tt and ss (before 1.3 to 1.8 dB), and up to 1.6 dB at ff before trim.

The crossings of the specification's ranges beyond the five corners (supply against
temperature, and passives against transistors) were run once outside CI with `make crossings`,
on the schematic before the biquad was drawn and before the subtractor, the all-pass and the
cells changed here; their table is `doc/corners.md`, and they were not rerun for this change.
The sweeps of the Model section were not rerun either. The whole CI run (`bash .ci/run` from a
fresh clone with an empty HOME and shared/ beside it, which installs the Python packages and
runs `make test`) took 11 minutes on 8 cores on 2026-12-21, on commit 01f2057: 435 pytest cases
passed, the bank's configuration ended `SIGNOFF OPEN` (ap_gain pending) and the biquad's
`SIGNOFF PASS`, with values identical to the whole run above. The commit after it changes only
this paragraph.

## How it is built

| Block | Kind | File |
|---|---|---|
| pielo_gm | leaf, xschem | `xschem/pielo_gm.sch`: degenerated lvt NMOS pair with lvt NMOS cascodes on `ncas`, 4-bit poly trim, regular-Vt PMOS loads on `cmc` with source resistors, lvt cascodes on `pcas` |
| pielo_gm_lean | leaf, xschem | `xschem/pielo_gm_lean.sch`: pielo_gm with its input pair at L=0.35 and the same W/L, half the gate area, for the cells whose input is on the all-pass output |
| pielo_gm_lin | leaf, xschem | `xschem/pielo_gm_lin.sch`: pielo_gm at 1.3 times every device and 1.18 times its degeneration, the same Gm with about half the third-order current, for the all-pass's input and integrator |
| pielo_cmfb | leaf, xschem | `xschem/pielo_cmfb.sch`: differential-difference amplifier whose cascoded diode is the master of the node's loads, a dummy diode that evens the sense pairs' drains, and a MOS capacitor on vcm |
| pielo_cmfb_lean | leaf, xschem | `xschem/pielo_cmfb_lean.sch`: pielo_cmfb with its sense devices at W=2 L=0.25, on the all-pass output |
| pielo_sub | leaf, xschem | `xschem/pielo_sub.sch`: dual degenerated pair with a floating poly load and a MIM across each pair's degeneration, whose zero sits on the output pole (7% under it at tt) |
| pielo_bias | leaf, xschem | `xschem/pielo_bias.sch`: constant-gm beta multiplier, static start-up, vcm and cascode replicas, pd |
| pielo_lp_bq1, pielo_lp_bq2, pielo_lpf, pielo_ap, pielo_bank | SPICE | `spice/` |
| pielo_lp_bq1 | layout, Magic Tcl | `layout/pielo_lp_bq1.tcl`: four gm cells and two CMFBs in one row, the two MIM arrays above, bias and trim tracks below |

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
model's noise, HD3, residue and mismatch. In the whole run it agrees within 0.64 to 1.68%,
predicts the noise within 1.1% and HD3 within 0.3 to 1.8 dB of the transistors' THD (on the
optimistic side), and its worst
residue over 30 mismatch draws is -34.9 dB at tt against the transistors' -36.2 dB. The
mismatch draws give the lean and linear cells the unit cell's Gm spread. The second circuit
fault, the second biquad's damping cell with its trim bus reversed, fails model_agreement.

The records too long for CI run on the model and on the transistors as make targets, and
each writes its record with the command, the date and any failed run into `doc/sweeps/`. The
records below were made before the subtractor, the all-pass and the cells changed for the
recombination, and were not rerun with them:

| Target | Record | What it gave on 2026-12-20 |
|---|---|---|
| `make trim-table` | fc at all 16 codes at tt, ss and ff (27 C, 1.8 V) | model within 0.8 to 2.4% at every code |
| `make thd-sweep` | THD against amplitude at tt, 50 to 400 mVpp | -43.1 dBc at 200 mVpp, model within 1 dB |
| `make noise-spectrum` | low-band noise density at tt, 1 to 100 MHz | 246.5 uVrms (model 245.7 uVrms) over 1 to 25 MHz |
| `make model-mismatch` | 200 mismatch draws on the model at tt | residue worst -33.8 dB, SNDR 28.9 to 31.3 dB |
| `make datasheet-plots` | the datasheet's bands, noise and wake-up plots | |

## Layout

The first biquad is drawn by one Magic script from the kit's device generators, and `make
layout` writes `build/layout/pielo_lp_bq1.gds`. Its four gm cells and two CMFBs stand in one
row on shared vdd and vss rails, with the signal tracks (met3) above the row and the bias,
trim and vcm tracks below it. Each gm cell has its input pair, tails, loads and both cascode
pairs interdigitated in ABBA order with a dummy finger at each end of every row, its trim
ladder as one row of equal 6 um strips between two dummy strips (the fixed part beside the
trimmed segments), a p+ ring around the NMOS half and an n+ ring around the PMOS well. Each
CMFB has its sense pairs and tails in common-centroid rows. Each node's capacitor is one
array of equal MIM units, p and n on a checkerboard inside a ring of dummies on vss: 4 + 4
units of 14.92 um for node 1 and 8 + 8 units of 20.53 um for node 2, netlisted with `m=`.
The units hold what the schematic's squares held, less the extra wiring that the extraction
found (`doc/design_review.rst`, L2 and L3).

![first biquad, drawn](doc/pielo_lp_bq1_layout.png)

The picture is drawn by `make layout-png` (`layout/plot.py`, KLayout's Python module with the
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
bare in `build/bare/` for the layout's LVS, with the first biquad's SPICE less its wire
capacitors. `make layout` draws the first biquad, and `signoff/pielo_lp_bq1.toml` judges it
alone (DRC, LVS, extraction and its pole frequency, bq1_f0). `make crossings` runs the benches at the crossed
corners of `signoff/crossings/pielo_crossed.toml`, several at once, and writes
`build/crossings.md`. It is not part of CI, and neither are the sweeps and the datasheet's
plots of the Model section.

While designing, one bench at one corner is
`signoff sim signoff/pielo.toml BENCH --corner tt`.

The plot below is the split bench at tt with the extracted first biquad, drawn by `pielo.plot`
(the `make split-plot` script) from the whole run of the bank above (-43.3 dB split error,
-51.5 dB sum error).

![chirp split at tt](doc/split_tt.png)

The datasheet is `doc/datasheet.md`. The design failures met so far are in `doc/failures.md`, and the review of the plan with the
runs that cover it in `doc/design_review.rst`.
