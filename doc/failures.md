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
