* pielo_ap: second-order all-pass delay, omega0 = 2*pi*25 MHz, Q 0.765
* Node 1 integrates the input and node 2. Its capacitor goes to the crossed input, not to
* ground, which gives the numerator's -s*omega0/Q term without a feed-forward cell on node 2.
* Node 2 integrates node 1 with its own damping cell. It has no capacitor to ground: its whole
* capacitance is the feed-forward from the input, which gives the s^2 term at unity gain, so
* any capacitance to ground there lowers the high-frequency gain. The cells whose input is on
* node 2 are the lean cell, and its CMFB the lean CMFB. The input and integrator cells carry
* the largest swings that reach the delayed input (the input, and node 1 at up to twice it),
* so they are the linear cell: the same Gm with about half the third-order current.
* With unit cells this gives s^2 - s*omega0/Q + omega0^2 over s^2 + s*omega0/Q + omega0^2,
* with Q = sqrt(C2/C1) and omega0 = 2*Gm/sqrt(C1*C2).

.subckt pielo_ap vdd vss inp inn outp outn vcm nbias pcas ncas t3 t2 t1 t0 pd

* node 1: input, feedback
xin vdd vss inp inn n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm_lin
xfb vdd vss outn outp n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm_lean
xcm1 vdd vss n1p n1n vcm cmc1 nbias pcas pielo_cmfb

* node 2: integrator, damping
xint vdd vss n1p n1n outp outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm_lin
xdamp vdd vss outn outp outp outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm_lean
xcm2 vdd vss outp outn vcm cmc2 nbias pcas pielo_cmfb_lean

* node 1 to the crossed input 5.03 pF a side, node 2 fed from the input 2.80 pF a side
* Node 1 is tuned for tau(0) to match the low-pass with these cells' parasitics (the 2 MHz
* residue); node 2 takes back what the lean cells and the dropped cell left.
* Each is an array of equal units with its bottom plates on the input. Units of 25.11 and
* 26.52 um held what squares of 50.38 and 37.57 um held in the kit's model; they are shrunk
* by what the extraction adds, node 1's until the 2 MHz residue is back at its best, so that
* tau(0) matches the low-pass again, and node 2's by its extracted wiring over the estimates.
xc1p n1p inn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4
xc1n n1n inp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4
xcfp outp inp sky130_fd_pr__cap_mim_m3_1 w=26.42 l=26.42 m=2
xcfn outn inn sky130_fd_pr__cap_mim_m3_1 w=26.42 l=26.42 m=2

* estimated wiring
* Node 2's routes run over a shield driven from the input, so they count as feed-forward;
* what is left to ground (vias, the cells' drains, the fringe to the neighbours) is taken at
* 100 fF a side, about what the first biquad's extraction found over its estimates.
cw1p n1p vss 20f
cw1n n1n vss 20f
cwfp outp inp 15f
cwfn outn inn 15f
cw2p outp vss 100f
cw2n outn vss 100f
cwc1 cmc1 vss 15f
cwc2 cmc2 vss 15f
* power-down: both nodes to vss, as the inputs (on vcm) and vcm are
* The nodes float high otherwise, and falling 0.5 to 1.8 V at release they drag the inputs
* below ground through node 1's and the feed-forward MIMs, which held the wake-up for 200 ns.
* Minimum switches, so that each adds only a W=0.42 drain to its node.
xpd1p n1p pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd1n n1n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd2p outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd2n outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pielo_ap
