* pielo_lp_bq2: second low-pass biquad, Q 1.307
* Same loop as the first biquad. The subtractor's input, and the sampler's 500 fF behind the
* bank's 580 ohm output resistor, are part of node 2, so its MIM is smaller by that much.

.subckt pielo_lp_bq2 vdd vss inp inn outp outn vcm nbias pcas ncas t3 t2 t1 t0

* node 1: input, feedback, damping
xin vdd vss inp inn n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xfb vdd vss outn outp n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xdamp vdd vss n1n n1p n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xcm1 vdd vss n1p n1n vcm cmc1 nbias pcas pielo_cmfb

* node 2: integrator
xint vdd vss n1p n1n outp outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xcm2 vdd vss outp outn vcm cmc2 nbias pcas pielo_cmfb

* node capacitors, 4.88 pF and 2.24 pF a side at tt; node 2 is 1% under its value before the
* output resistor, which damps it a little
* Arrays of equal units, sized with the kit's dw and edge term (AC at 1 MHz) to hold what squares
* of 49.40 and 33.50 um held, then shrunk by what the drawn biquad's extraction adds over the
* estimates below (182 fF on node 1 and 106 fF on node 2, fitted at tt on its AC response).
* 4 of 24.62 um would hold the square's 4.91 pF; 24.16 um is 181 fF less
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16 m=4
xc1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=24.16 l=24.16 m=4
* 2 of 23.64 um would hold the square's 2.27 pF; 23.08 um is 105 fF less
xc2p outp vss sky130_fd_pr__cap_mim_m3_1 w=23.08 l=23.08 m=2
xc2n outn vss sky130_fd_pr__cap_mim_m3_1 w=23.08 l=23.08 m=2

* estimated wiring
cw1p n1p vss 20f
cw1n n1n vss 20f
cw2p outp vss 20f
cw2n outn vss 20f
cwc1 cmc1 vss 15f
cwc2 cmc2 vss 15f
.ends pielo_lp_bq2
