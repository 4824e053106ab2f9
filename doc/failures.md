# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs are ngspice
at tt, 27 C, 1.8 V on the schematic unless an entry says otherwise.

## CMFB pairs out of headroom
The first CMFB had regular-Vt NMOS sense pairs (W=2, L=1). On a lone gm cell its outputs settled at
0.74 V against a vcm of 0.87 V. The pairs needed about 0.7 V of Vgs, so their tails sat at 70 to
100 mV in triode and the amplifier ran out of range before the loop could close. The sense pairs
are now lvt NMOS (W=4, L=1), which leaves about 0.24 V on the tails, and the outputs sit within
10 mV of vcm.

## Mirror error between the CMFB diode and the loads
With a plain diode as the master of the cells' PMOS loads, the diode had about 0.8 V across it
and the loads about 0.4 V. The loads then carried a few percent less than the tails needed, and a
node's common mode settled 40 to 110 mV low. The diode now has its own lvt cascode on pcas, at the
density of the cells' cascodes, so master and slaves see the same Vsd.

## CMFB tails short of their reference
The CMFB tails (nfet_01v8 W=3, L=1) carried 5.8 uA where the nbias density promised 6.4 uA,
from the narrow-width effect and their lower Vds. The balance point moved and the common mode
sat 30 mV low. The tails are now W=4, the width of the reference diode, and the CMFB diode was
resized (W=2.1, L=0.5) from the measured currents rather than from the drawn ratio.

## Common-mode loop margin on the three-cell node
With the loads at W=24, L=1 the gate capacitance on cmc (six loads) put the second pole near
17 MHz, and the loop of a three-cell node with 2 pF a side had 39 deg of margin. The loads are
now W=12, L=0.5 at the same W/L, which cuts that capacitance by four, and the CMFB's degeneration
was raised to about 19 kohm. The three-cell node then has 59 deg at 1.8 pF.

## Cell gain too low for the delay match
Without cascodes the input device's drain was the only high-impedance point, and the cell gain
was about 29. The low-pass and the all-pass lost 0.3 and 0.6 dB at DC, and the all-pass output
sat 1.04 dB under the input at 100 MHz. The input pairs now have lvt NMOS cascodes on `ncas`,
the cell gain is 133 (`benches/dev/gm_tt.sp`, tt), and both DC losses are under 0.2 dB.

## Subtractor input capacitance on the all-pass output
The first subtractor had W=100 input pairs with about 0.25 pF a side, mostly Miller capacitance.
On the all-pass output node this took the high-frequency gain to -1.08 dB, outside the split's
1 dB window, and the high band kicked back into the low band. The pairs are now W=40 with lvt
NMOS cascodes on `ncas`, and the replica pair's gates moved from the all-pass output to vcm.
The all-pass output is within 0.81 dB of the input up to 100 MHz at tt.

## Subtractor mirror ratios drifting with finger count
A fixed source drawn with nf=18 against a single-finger diode changed its ratio by 3% across
corners and put the high band's common mode up to 118 mV off. Every current ratio in the
subtractor and the bias cell is now made of identical units with `m=`.

## Subtractor common mode under mismatch
With five diode units on `cmc` and 17 fixed units, three of 30 mismatch samples at tt put the
high band's common mode 55 to 65 mV from vcm, and the alive check failed them. The controlled
part is now ten units and the fixed part twelve, and the worst of 30 samples is 36 mV.

## Slow ncas after power-down
`ncas` was pulled to vss in power-down and recharged by a 13 uA replica chain, and the bank
took 1014 ns to wake at tt. It is now pulled to vdd in power-down, which leaves the cascodes
conducting from the release, and the bank wakes in 944 ns.

## Three-cell node margin with the real bias
With the bias cell in place the three-cell node's margin fell from 53 to 42 deg. The CMFB's
diode, tails and pairs were doubled (m=2) and its degeneration cut to about 14 kohm, which
raised the second pole on `cmc`. The margin is 59 deg at tt.

## Alive check at the fast, hot corner
The alive check first compared the reference current with a fixed 9 uA. The constant-gm current
moves with 1/R^2 of the poly and with temperature, so at ff_hot with low resistance a live bank
read 137% and was judged dead. The nominal is now computed in each deck from a copy of the bias
resistor and the temperature, and a live bank reads 92% at ff_hot.

## All-pass window at the chirp's start
At ss_cold the all-pass check read -1.10 dB in its first 50 ns window, which holds the filters'
start from rest rather than their gain. The windows now start at 100 ns, as the sum error does.

## Bias mirror ratios and gm*R tracking
The first bias copied its reference with W=40 nf=10 devices against W=4 ones and the ratios
moved from 8.5 to 10.6 across corners. gm*R of the input device then varied by 6%, from
mirror Vds steps, a W=2.4 reference modelled unlike the W=24 input device, and 0.4 V of drain
difference between the beta multiplier's two devices. Every ratio is now `m=` copies of one
unit, the reference is one finger of the input device, the mirror is cascoded, and NMOS
cascodes give the pair equal drains. gm*R stays within 2% of tt at the five corners (bias cell
bench, without the resistor corners).

## Bias lines slow after power-down
Long-L mirror devices made the mirror gate slow (340 ns), `pcas` took 335 ns through its
resistor, and the start-up sensed `nbias` and kept injecting after the core had started. The
mirror is L=1 with cascodes, `pcas` has a 42.5 uA sink, the start-up senses a local copy of
the reference, and a slew kick drives `nbias` until it reaches a third of its current.

## All-pass output common-mode loop through vcm
The all-pass output node has no capacitor to ground, only the feed-forward MIMs to the
input, and every bench drives the input legs from the vcm pin. The node's common mode
therefore reached vcm through those MIMs. The bias cell's vcm output is a diode of a few
kilohm, so vcm followed the node above a few MHz and pulled `nbias` and `pcas` with it, which
moved the tails and loads of every cell. The earlier three-loop cmfb_loop deck did not hold
this node. With all seven loops it gave 27.0 to 28.0 deg at tt, ss_cold and ff_cold, and the
whole bank in the bench fixture, with a probe put in a copy of the all-pass netlist, gave
41.5 deg at tt. With the input legs driven from a copy of vcm that draws no current the loop
had about 79 deg, so the CMFB itself was not the cause. Every CMFB now holds a 0.6 pF lvt MOS
capacitor from vcm to vss (4.2 pF on the bank's vcm), and cmfb_loop gives that loop 60.5 deg
at ss_cold to 65.9 deg at ff_hot. The capacitor slows vcm after power-down: the wakeup bench
went from 277 to 346 ns at ss_hot and from 245 to 299 ns at tt, so the stretch row is missed
at ss_hot. A lower-impedance vcm output in the bias cell would hold vcm without that delay.

## Subtractor loop margin and the cmc pole
With all seven loops in cmfb_loop the subtractor's loop had 50.2 to 56.5 deg over the five
corners with the first-cut loads, and 56.1 to 56.7 deg at tt, ss_cold and ff_cold with the
regular-Vt ones. Its node carries only the sampler and wiring, so the crossover sits at 60
to 90 MHz, near the pole of `cmc`, where the gates of the ten controlled units hang on the
CMFB diode. A 0.1 pF MIM across each degeneration resistor of the CMFB puts a zero near
110 MHz, so the sense pairs lose their degeneration above the crossover and give back phase.
The subtractor's loop now has 69.8 to 71.8 deg and the three-cell node of the first biquad
72.7 to 78.4 deg at the five corners, all on the schematic.

## PMOS cascodes out of saturation at 1.62 V and 85 C
`pcas` hung a fixed drop of 10 uA times a poly resistor (0.43 V at tt) under vdd, and the lvt
loads and cascodes ran at high overdrive (vdsat 0.45 V and 0.32 V at ff, 85 C). On an
operating point of the bank at ss_hot the gm cell's PMOS cascode kept 17 mV, and at ff devices,
85 C, 1.62 V and at ss devices with low R and C, 85 C, 1.62 V it was 117 and 121 mV into triode.
The loads are now regular-Vt W=36 L=0.35 (vdsat near 0.2 V), the cascodes W=48, and the drop is
0.28 V at tt. On operating points of the bank at every corner and crossing (an own deck
from the fixture) the cascodes keep 76 mV or more, and the headroom rows now cover them.

## Cascoded-diode masters with lvt PMOS at ff, 85 C
A master whose cascode drain is the gate of its own load can keep both devices saturated only
while the load's Vt exceeds the cascode's vdsat plus both margins. lvt PMOS has a Vt of 0.2 to
0.3 V at ff, 85 C, so the CMFB's diode cascode sat 159 mV and the subtractor's diode cascode
209 mV into triode there. The masters and the loads they copy are regular-Vt now. The cmc line
sits lower (0.38 V at ss_cold), which the CMFB's lvt sense devices, now at L=0.5, still
clear (94 mV at ss_cold).

## ncas chain fighting its own sink
The ncas level had a cascoded PMOS source from vdd and a saturated NMOS replica tail below it,
with nearly equal currents, so the level floated up until the PMOS pair left saturation (ncas
1.38 V at tt, the PMOS cascode 49 mV into triode at tt and 224 mV at ss_hot). The source is now
six uncascoded mirror units from the switched supply, clearly below the sink, so the replica
tail is the triode bottom of the chain as in the vcm chain, and a pfet pulls ncas to vdd in
power-down as the source did before.

## Bias mirror units at high overdrive
The mirror units (lvt W=2 L=1) had a vdsat of 0.27 V at tt and 0.41 V at ss, low R, 85 C, which
left the vcm and ncas sources under 50 mV at 1.62 V. The units are W=12. Their cascodes and the
low-voltage cascode bias were then resized together, because the units' margin and the diode
cascode's margin share the lvt Vt between them (MPG W=9 splits it, MP2C W=32).

## Trim steps growing at the top codes
The binary series ladder spanned 2.17 times in fc, and a linear ladder's step grows with
1/(1 + gm*Rs/2), so the steps went from 3.3% to 7.6% (`signoff sim` search runs at tt). The span
is now 1.75 times, what the kit's corners need, which puts the steps at 2.9% to 5.2%.

## Noise at the lowest trim code
The regular-Vt loads at low overdrive have twice the gm of the old ones, and their noise is
not degenerated. At ff_hot, where the search holds code 0000 and the cells' Gm is lowest, the
noise bench read 411.7 uVrms against 400. Each load now has 364 ohm in its source (34 mV), the
CMFB master and the subtractor's CM part have the same drop, and the whole run reads
340 uVrms at ff_hot.

## All-pass gain at 97.5 MHz with smaller node capacitors
Cutting every node capacitor by 22% (for a larger gm*Rs/2 at the same fc) took the all-pass
output to -1.15 dB at 97.5 MHz at tt, outside the split bench's 1 dB window, because node 2's
0.3 pF of parasitics stayed. The capacitors are back to their earlier values and the
degeneration comes from a wider input pair and 10% more cell current instead.

## THD with wider input pairs
Widening the input pairs to W=36 at the earlier capacitance made THD worse (-33.3 dBc at
ss_cold), not better. At a fixed Gm and current, HD3 of the degenerated pair goes roughly as
Vov*Gm^3/I^3, so the larger Gm needed by the larger capacitors outweighed the lower Vov. The
cell current went from 85 to 94 uA (supply 3.83 mA at tt), which brought ss_cold to -35 dBc.

## Common-mode offset from the CMFB's unequal drains
With the regular-Vt master, cmc sits near 0.7 V at tt while the CMFB's outer sense devices had
their drains on vdd, so the two halves of each pair saw 0.4 V against 1.5 V and the nodes
settled 19 to 34 mV under vcm. Their drains now go to a dummy diode at the cmc level, and the
master (3% narrower) and the subtractor's local diode (1% narrower) cancel what is left at tt.
The residue bench's 30 mismatch samples at tt then keep every common mode within 35 mV.

## Power-down current through the ncas chain
With the ncas source moved to the switched supply and a separate pfet pulling ncas to vdd in
power-down, the source (its gate pulled low in power-down) conducted backwards from ncas into
the switched supply, and from there through the slew-kick device into `nbias`, which is held
at vss. pd_current read 68.8 uA at ff_hot. The source is back on vdd, four units so that its
current stays clearly under the replica tail's, and it pulls ncas to vdd in power-down as
before. pd_current reads 0.71 uA at ff_hot.

## All-pass gain at 97.5 MHz, last hundredths
After the THD rework the all-pass output was 1.01 dB under the input at 97.5 MHz at ff_hot
(whole run), where the split bench needs 1 dB. The NMOS cascodes had margin to spare (170 mV
or more), so they went from W=24 to W=12, which halves their drain capacitance on every cell
output. The whole run then reads 0.97 dB at ff_hot and the split row is met at every corner.

## Layout: wiring of the drawn first biquad
The first extraction of the drawn biquad put 218 to 255 fF of wiring on each node, where the
schematic had estimated 120 fF on node 1 and 70 fF on node 2 (its own 20 fF and the cells'
estimates). The biquad alone then read 22.71 MHz at code 1000 against 24.61 MHz on its bare
schematic, and the search moved to code 1011 at tt, a third of the trim range gone. Node 2's
long output tracks and the arrays' own met4 account for most of it. The MIM units shrank from
15.37 to 14.92 um (node 1) and from 20.82 to 20.53 um (node 2) to take the extra wiring, the
outputs leave on the right, toward the second biquad, and the bank's lp_corner at tt reads
25.07 MHz at code 1000 on the extracted biquad.

## Layout: the CMFB's degeneration resistor under another name
Magic extracts a 0.35 um wide high-ohmic poly as sky130_fd_pr__res_high_po_0p35, the kit's own
model of that width, which reads 10.4% higher than the generic model at W=0.35 (16.08 against
14.56 kohm at L=14, tt). LVS accepted the pair, so only the extracted runs would have moved.
The schematic now uses the 0p35 device at L=12.6 (14.53 kohm), and the layout draws the same.

## Layout: pins lost after the arrays were drawn
The top assembly first found each cell's pins with Magic's `findlabel`, which stopped finding
them once the capacitor arrays had been drawn in the same Magic run and left the box where it
was, so tracks ran out to 3.4 mm. The pin helper now records every pin's box as it draws it,
and the top reads those.

## Layout: a helper named like a Magic command
Folding the cells' grid-snapping helpers into one proc named `snap` broke every device that
the kit's generators drew after it, because Magic's own `snap` command, which the generators
call, was replaced. The proc is `on_grid`, and the script's GDS was compared with the one
before the change by an XOR in KLayout, layer by layer, with no difference.

## Layout: met1 and met4 spacing at the top level
The 6 um met1 strap from each CMFB's vdd rail up to the row's was wide metal, which needs
0.28 um to the cell's own metal just under the rail (met1.3b). The straps are now three of
2.5 um. Abutting the two capacitor arrays left a notch of met4 where the smaller one ends
(met4.5a); they now stand 3 um apart with a short met4 bridge between their vss strips.

## Bias start-up run time with the extracted biquad
The extracted biquad draws every finger as its own device, which nearly doubles the bank's
transistor count. The bias start-up bench's DC sweep of vdd in 20 mV steps then reached five
operating points only through ngspice's transient fallback at ss_cold, and that one run took
845 s of a 25-minute whole run. The sweep now steps 50 mV, which still climbs from 0 V and
shows no zero-current state, and its ss_cold run falls back once where it fell back five
times (`signoff sim signoff/pielo.toml bias_start --corner ss_cold`, 4 min 46 s on one thread).

## Model: block runs that loaded vcm
The first gm cell block run held the cell's outputs with sources tied to the bias cell's vcm.
The outputs' DC imbalance then flowed into vcm, which the bank never loads, and pulled it from
913 to 886 mV, so the cell ran at another operating point than in the bank. The model's
block benches now take vcm through a unity buffer for every drive and held output, and read
913.2 mV at tt, as the bank does.

## Model: a sense source turned round
In the subtractor's block run, the source that reads the low-band pair's output current was
written the other way round from the rest. The fit then gave that pair a negative Gm, which
the fit refuses (it must be positive), and the model bench stopped with that message. Every
sense source in the model's decks now reads the current into the cell's pin.

## Recombination: the subtractor's gain over the corners
With the zero and the low band's resistor in, the bands summed to the all-pass output within
-48 to -53 dB at tt (an AC run of the bank, `benches/dev/bank_ac.py`) but only -44 to -45 dB at
ss_cold and ff_hot. The subtractor's W=30 pairs ran at moderate inversion, where their gm
times the poly resistance moved 4% from ss to ff, so the gain went from 0.98 to 1.02 and the
high band no longer matched the low band where both carry signal. A pair of half the width
held the gain within 0.6%, and W=24 with more degeneration (gm*Rs/2 near 1.3) holds it within
1.2% (0.988 to 1.011).

## Headroom: the subtractor's tails after its pairs shrank
The W=15 pairs take about 30 mV more gate-source voltage, and their sources pull the tails
and the replica tail MNB down with them. The headroom bench read 48.6 mV at ss_hot and the
tails fell to about 40 mV at ss_cold in a block run, against the row's 50 mV. The pairs are
now W=24, whose tails keep 55.4 mV at ss_cold (`signoff sim signoff/pielo.toml headroom`),
with the replica pair at the same density.

## Headroom: a narrower cascode in the lean cell
The first lean cell also halved its PMOS cascodes (W=26.4 at L=0.5), which saves about 10 fF on
the all-pass output. At the shared pcas level their larger Vsg left the PMOS current
sources 24 mV at tt and 15 mV at ss_hot. The same W/L at L=0.35 gave the sources their room
back, but the cascode itself reached -1.2 mV at ff, 85 C, 1.62 V, where its Vdsat is 0.34 V.
The lean cell keeps the unit cell's cascodes.

## Lean cell: a narrower NMOS cascode
Halving the lean cell's NMOS cascodes as well (W=6) pushed the input device of the damping cell
out of saturation, so its Gm fell and the all-pass gained 0.9 dB at 5 MHz at ff_hot, with the
residue at -11.5 dB (AC run of the bank). The NMOS cascodes stay at W=12.

## Model: the subtractor's fit over 5 MHz to 2 GHz
The first fit of the subtractor's zero and poles solved the rational form with frequencies
in hertz up to 2 GHz, and the least-squares matrix lost its small columns. It returned a Gm of
1e-8 S, and the model's recombined SNDR read 1.4 dB. The fit now works in units of the top
frequency and of the first point's response, and a test recovers a known zero and two poles.

## Headroom bench: the lean cells' switches
The headroom bench excludes the trim switches and the vcm MOS capacitor by their cell's name,
so in the first run with the lean cells it judged them and read -399 mV. The lean cells share
the unit cells' list of devices that are not saturated by design.

## Wake-up slower with node 1's capacitor on the input
Once the all-pass's node 1 MIMs went from ground to the crossed input, their 5 pF a side reach
vcm through the input legs, as the feed-forward MIMs of node 2 already did. After power-down,
node 1's common mode comes back from the rail through them and drags vcm, which is a replica
of a few kilohm. The wake-up went from 355 to 408 ns at ss_hot and from 302 to 368 ns at tt
(whole runs), still within the 1 us row; the 300 ns stretch row was already missed. It is left
to the vcm driver that the plan puts next, which removes the replica's weakness at its cause.

## Alive check at the crossings under mismatch
The alive check's constant-gm nominal followed the poly and the temperature but not the device
corner, so a live bank read 91% of it at ff and 108% at ss, and the bias core's own mismatch
came on top (a sigma of 6.8 to 9.5% over 30 samples). In the residue bench at ff devices with
high R and C and 1.98 V, samples 3 and 25 at -40 C read 139% and 134% of that nominal and sample
3 at 85 C read 131%, so residue_mismatch gave no figure there. Every bench now holds a probe of
the bias core, 16 cores wide with ideal 5:1 mirrors and a start current, and the nominal is its
current times the cell's ratio to it at tt. A live bank reads 98 to 102% of the new nominal at
the five corners and seven crossings (headroom bench, schematic), and those three samples read
121%, 117% and 115% of it (residue bench, schematic).

## Wake-up held by the all-pass at ground
Before the vcm driver, a release from power-down at tt gave 9 times the reference current for
about 20 ns: pg was held at vss in power-down, so every mirror unit opened fully, and the pg
line (34 units, 3.6 pF) settled through the one-unit diode of the core in about 200 ns. The
overshoot pulled pcas to 0.13 V. The all-pass outputs then fell to ground and dragged the
inputs, and with them vcm, 0.47 V below ground through node 1's and the feed-forward MIMs. With
its inputs and its outputs at ground, every cell of the all-pass was off and its CMFB had no
reference, so it stayed there until vcm's replica had charged the MIMs with its own 51 uA, near
350 ns (dev decks from the whole run's wakeup folders). The fix has three parts: the consumers
moved to a second mirror line with a four-unit diode, the all-pass nodes and both bands' pins
sit at vss in power-down, so that at release they rise with the inputs, and vcm has a
unity-gain driver, a five-transistor OTA with an 80 uA tail at tt.

## Power-down current with the high band's pins at vss
Holding hip and hin at vss in power-down raised pd_current at ff_hot from 0.63 to 1.13 uA.
The subtractor's gate line pg floats in power-down and drifted up from 1.1 V over the whole
window, so its wide PMOS sources (W=228) and their lvt cascodes leaked a decaying current into
the held pins. A local inverter now pulls pg to vdd in power-down, and pd_current is 0.74 uA.
Pulling pcas low instead, so that every cmc line sits on its CMFB diode, made it worse (1.27
uA): the pcas replica then pulls vddm down, and the 80 um header leaks with its full Vds.

## vcm driver's input device at ss and 1.62 V
The first driver had regular-Vt PMOS mirror devices, whose Vsg near 1 V at ss, -40 C left the
diode side's input device 21 to 29 mV of headroom at ss and -42 mV at ff_hot with 1.62 V. The
mirror is lvt now; the worst device in the bias cell is the core's diode cascode at ff_hot (51
mV, headroom bench).

## vcm above the old replica at ff
With the replica and the ncas chain on the second mirror line, and that line fed from an NMOS
mirror whose drain follows pg2 over 0.7 V, vcm at ff_hot came out 23 mV over the old replica
and the second biquad's input devices kept 44 mV at ff devices with high R and C, 85 C. The
line's NMOS mirror has a cascode on vbc now, the replica and the ncas chain are back on pg, and
the core's input devices keep L=0.5 so that the reference current follows process as before.
vcm is then within 3 mV of the old replica at ss and 7 to 16 mV over it at tt and ff, of which
the driver's systematic offset is 3 to 7 mV (bias cell alone at the five corners).

## Trim ladder: the first branched cut moved code 1000
The first branched ladder came from a fit of fc as K / (A + R(code)) with the switches'
on-resistance from a DC run. On the schematic bank it put code 1000 1.3% high and the largest
step at 5.59%: that fit misses the ladder's parasitics and the switches at 25 MHz by a few
tenths of a percent a code, far more than the span's margins of about 0.03%. The ladder is now
refitted against each run of the bank, with the misfit at each code kept as a correction, and
tuned on the bank with the first biquad extracted, where the rows are judged.

## Layout: branch strips longer than their row
One refit of the ladder lengthened the branch strips to 12.4 and 13.2 um, past the 10.3 um
that their row leaves under the series strips. Drawn, they reached into the series row and
shorted the ladder, and the trim_span bench's alive check failed the bank (low band -61.7 dB at
2 MHz). The search then held the branch strips to their row's height. The drawings now size
the branch row by the longest strip, so the retune for both extracted biquads could take the
strips to 10.80 um, with the unit cell 0.73 um taller.

## Model: a cell's admittances from one side
The model's cell fit read every admittance from the current of one output. The trim ladder is
not symmetric about its midpoint, so each side's current carries its own phase, and with the
branched ladder outp's lag at 25 MHz went from 0.23 to 1.01 degrees between codes 0111 and
1000 while the differential lag stayed at 0.62 to 0.64 degrees. The model's fc then jumped by
2.4% across that step against the transistors. Each admittance is now half the difference of
the two sides' currents, and the model agrees with the schematic bank within 0.1% at every
code (the trim_span attempts record).

## The all-pass's gain with the branched ladder
The branched trim ladder puts three more switches and a row of branch strips on each cell's
source nodes. On the lean and linear cells of the all-pass that cost 0.07 dB at 100 MHz at
ff_hot (-0.93 against -0.86 dB, AC runs of the bank with the first biquad extracted, with the
lean and linear cells' ladders of before and after), and our own ap_gain row read 0.97 dB at
ff_hot in the whole run, from 0.92 dB. The all-pass keeps the same ladder as the low-pass, so
that one code trims both, and the row stays in signoff/pending for the drawing of the all-pass.

## Layout: wiring of the drawn second biquad
The second biquad's arrays were first drawn with units that hold what its schematic's squares
held (4 units of 24.62 um on node 1, 2 units of 23.64 um on node 2). Its extraction then read
23.86 MHz at code 1000 and tt, where the schematic reads 24.69 MHz, at the same Q (1.326
against 1.327; the bq2_f0 deck on both netlists). Summed net by net, with the coupling to the
other side counted twice, the extraction holds 303 to 317 fF a side on node 1 and 179 to 186 fF
on node 2, where the schematic estimates 120 and 70 fF. Fitted on the AC response, the
extraction matches the schematic with 182 fF more on node 1 and 106 fF more on node 2. The
units shrank to 24.16 and 23.08 um, and the extraction reads 24.69 MHz with Q 1.327.

## A fit run outside signoff's start-up file
That fit first compared signoff's run of the extraction with runs of the same deck started by
hand, which lacked signoff's ngspice start-up file (ngbehavior=hsa among its settings). Those
read the schematic 0.26% lower, and the fit gave node 2 only 87 fF of extra wiring. Every run
of the fit now takes signoff's start-up file through SPICE_USERINIT_DIR.

## Planted fault out of reach once the second biquad was extracted
The planted fault that reversed the trim bus of the second biquad's damping cell was a patch to
its SPICE. Once the bank simulates that biquad's extraction, neither the model nor the
transistors read the SPICE: with the patch applied, lp_corner at tt still read 25.059 MHz, as
without it. The fault now reverses the damping cell's trim bus in the biquads' drawing
(`layout/biquad.tcl`), which both extractions carry, and model_agreement then reads 58.0% at tt
against its 5% (model bench on a patched copy).

## Headroom bench with both biquads extracted
With both biquads extracted, the bank holds no schematic pielo_gm, and the headroom bench
stopped on its own exclusion table (the unit cell's trim switches "excluded but not in the
netlist"). A cell's exclusions are now checked only where the netlist holds that cell, and the
second biquad's extraction takes the first's drawn kinds. The bench reads 84.8 mV at tt, as
before.

## Trim step over its row once the second biquad is extracted
With both biquads extracted, the trim_span bench at tt reads 1.4421 at code 1111 over code 1000
and a largest step of 5.48% (1110 to 1111), against the row's 5.3%. With the second biquad on
its schematic the same bench read 1.4300 and 5.2999% (1011 to 1100). On each biquad alone, at
tt with its own f0 deck, the extraction's pole at 1111 over 1000 is about 0.7% above the
schematic's: 1.4139 against 1.4035 for the second biquad, whose Q at 1111 is also 1.364
against 1.351, and 1.4010 against 1.3915 for the first. The extracted cells carry a wider trim
law than the schematic cell, and the ladder was tuned on the bank with only the first biquad
extracted, so it took half of that. Refitted on the bank with both biquads extracted, the
search found no ladder within the branch strips' old 10.07 um (5.34% at best), since bit 0's
series part is already near the shortest strip. With the branches lengthened to at most
10.80 um, RB longer and the low bits' series parts shorter by as much, two refits give 0.7471,
1.4294 and 5.28% (trim_span at tt, both biquads extracted; the trim_span attempts record).

## Layout: the lean CMFB's sense gates under the met1 area
Drawn at L=0.25, the lean CMFB's sense devices came out of the kit's generator with gate pads
of 0.29 by 0.23 um, under met1's 0.083 um2, and Magic's rules and the kit's KLayout deck both
flagged all eight. A first pad grown from the diffusion side sat 0.03 um from the source and
drain strips. A short gate's pad now grows upwards from the generator's own, as the CMFB's
PMOS gates do, and the unit CMFB's 0.5 um gates are left as they were.

## Layout: power-down switches off their marks
The all-pass's power-down switches were placed from the kit's generator by their lower-left
corner, taken as 1.0 by 1.05 um from the device's centre. The generator's cell reaches 0.055 um
further, so every drain and gate via sat 0.055 um off the device's own met1 and Magic's rules
flagged 560 met1 spacings. Each switch is now centred on its cell's own box, as the gm cells'
devices are.

## Layout: top-plate tracks beside the other side's plate
In the first all-pass arrays every column's top-plate track ran down the gap to its right, so
two tracks ran beside the other side's bottom plate: outp's over the edge of inn's strip and
outn's beside inp's, 2.2 fF each of the wrong input (hierarchical extraction of the array).
A capacitance from node 2 to the opposite input undoes feed-forward and adds to the node, so
it costs the high-frequency gain twice. The columns now take their tracks in the gaps between
columns of their own side, and B's single track is 2.4 um wide so that both sides gain the
same over their own plates.

## Layout: shield segments left floating
outn's risers first crossed the inp shield under outp through windows cut in it, and the pieces
between the windows were joined to nothing. LVS passed, as a floating met1 piece is no device,
and only the extraction showed outp coupled to four unnamed met1 nets instead of inp. A 0.3 um
strip along the shield's lower edge now bridges every window.

## All-pass trimmed for its pole, not its delay
With units of 25.11 and 26.52 um, which hold what the schematic's squares held in the kit's
model, the extracted all-pass crossed -180 degrees at 24.17 MHz at code 1000, against 25.08 MHz
on its bare schematic (ap_f0 bench at tt). The wiring adds about 2.5% to node 1 and 0.5% to
node 2, and the drawn cells' own parasitics the rest. Cutting both arrays by 4% (units of 24.60
and 25.98 um) put the crossing back at 25.10 MHz, but the bank's 2 MHz residue went from -48.6
to -45.0 dB and its split error from -42.9 to -39.6 dB at tt (residue and split benches, both
blocks extracted, the first drawing before and after the cut, which also moved its tracks): the residue follows tau(0), which is node 1's capacitance over the cells'
Gm and matches the low-pass's, not the crossing. Node 1 is now trimmed for the residue (units
of 24.85 um, -52.5 dB) and node 2 only by its extracted wiring over the estimates (26.46 um),
which leaves the crossing at 24.45 MHz at code 1000 and the all-pass's own trim to hold ap_f0.

## Common-mode loops read from the CMFBs' reference
The first way to show the drawn blocks' loops without cutting them put a small signal on the
reference of every CMFB (the blocks' vcm pins, which reach only their CMFBs) and read each
node's common mode, which follows it by T/(1+T). Riding on vcm, the reference's charge into the
all-pass MIMs came back through the input legs and rang the vcm driver, and every node rang
with it (150% step overshoot at tt). Held off vcm, the reference left out the path that the
all-pass's nodes have through their MIMs, the legs and vcm back to their CMFBs' reference, and
the all-pass loops read 85 and 84 degrees against 72 and 84 degrees for a break in the same
bank. The cm_loops bench now leaves the bank whole and injects a current into each loop's cmc
net and then into its node, reading each half of the loop; on the schematic at tt this agrees
with a double-injection break of the same bank within 0.5 degrees on every loop
(`benches/dev/cm_break.py`).

## Headroom bench with the all-pass extracted
With the all-pass extracted, the headroom bench at tt read -405 mV: its MOS capacitors on vcm
(lvt, L=8) and its trim and power-down switches (nfet, L=0.15) came out numbered by Magic and
were judged as saturated devices. The drawn all-pass now takes the biquads' drawn kinds, which
cover its four power-down switches too, and a test asks that every drawn block of the bank has
its kinds. The bench reads 84.8 mV at tt again.

## Model bench took the extracted all-pass's cells for unit cells
An extracted block is flat and names no cell, and the model bench counted every cell of such a
block as the unit gm cell. For the biquads that is right; for the all-pass it put the unit
cell's third-order current where the linear cells are, and the model's SNDR at tt fell from
40.0 to 38.5 dB (model bench, all three blocks extracted). An extracted block's cells now come
from its own SPICE, which LVS holds the drawing to, and its leaves' wiring estimates come off
its nodes as the biquads' do: 40.02 dB at tt.
