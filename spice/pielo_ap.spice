* pielo_ap: second-order all-pass delay, omega0 = 2*pi*25 MHz, Q 0.765
* Node 1 integrates the input and node 2; node 2 integrates node 1, less the input, with
* its own damping cell. Node 2 has no capacitor to ground: its whole capacitance is the
* feed-forward from the input, which gives the s^2 term at unity gain. Any capacitance
* to ground there lowers the high-frequency gain, so node 2 carries as little as we can.
* With unit cells this gives the numerator s^2 - s*omega0/Q + omega0^2 exactly, with
* Q = sqrt(C2/C1) and omega0 = 2*Gm/sqrt(C1*C2).

.subckt pielo_ap vdd vss inp inn outp outn vcm nbias pcas ncas t3 t2 t1 t0

* node 1: input, feedback
xin vdd vss inp inn n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xfb vdd vss outn outp n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xcm1 vdd vss n1p n1n vcm cmc1 nbias pcas pielo_cmfb

* node 2: integrator, crossed input, damping
xint vdd vss n1p n1n outp outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xff vdd vss inn inp outp outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xdamp vdd vss outn outp outp outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xcm2 vdd vss outp outn vcm cmc2 nbias pcas pielo_cmfb

* node 1 to ground 4.93 pF a side, node 2 fed from the input 2.73 pF a side
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=49.64 l=49.64
xc1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=49.64 l=49.64
xcfp outp inp sky130_fd_pr__cap_mim_m3_1 w=36.97 l=36.97
xcfn outn inn sky130_fd_pr__cap_mim_m3_1 w=36.97 l=36.97

* estimated wiring
cw1p n1p vss 20f
cw1n n1n vss 20f
cw2p outp vss 15f
cw2n outn vss 15f
cwc1 cmc1 vss 15f
cwc2 cmc2 vss 15f
.ends pielo_ap
