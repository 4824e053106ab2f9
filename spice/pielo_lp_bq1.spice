* pielo_lp_bq1: first low-pass biquad, Q 0.541
* Two-integrator loop of unit cells. Damping on node 1, so Q = sqrt(C1/C2) with unit Gm,
* and sqrt(C1*C2) sets omega0 = 2*Gm/C. MIM values are the totals less each node's
* estimated parasitics (cell outputs, cell inputs, CMFB inputs, wiring).

.subckt pielo_lp_bq1 vdd vss inp inn outp outn vcm nbias pcas ncas t3 t2 t1 t0

* node 1: input, feedback, damping
xin vdd vss inp inn n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xfb vdd vss outn outp n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xdamp vdd vss n1n n1p n1p n1n cmc1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xcm1 vdd vss n1p n1n vcm cmc1 nbias pcas pielo_cmfb

* node 2: integrator
xint vdd vss n1p n1n outp outn cmc2 nbias pcas ncas t3 t2 t1 t0 pielo_gm
xcm2 vdd vss outp outn vcm cmc2 nbias pcas pielo_cmfb

* node capacitors, 1.83 pF and 6.87 pF a side at tt, as arrays of equal units
* Units were sized with the kit's dw and edge term, then shrunk by the wiring that the
* drawn biquad's extraction adds over the estimates below (about 105 and 185 fF a side).
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92 m=4
xc1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92 m=4
xc2p outp vss sky130_fd_pr__cap_mim_m3_1 w=20.53 l=20.53 m=8
xc2n outn vss sky130_fd_pr__cap_mim_m3_1 w=20.53 l=20.53 m=8

* estimated wiring
cw1p n1p vss 20f
cw1n n1n vss 20f
cw2p outp vss 20f
cw2n outn vss 20f
cwc1 cmc1 vss 15f
cwc2 cmc2 vss 15f
.ends pielo_lp_bq1
