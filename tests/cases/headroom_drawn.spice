* headroom walk: a bank whose first biquad is extracted flat, as Magic numbers it

.subckt pielo_lp_bq1 vdd vss inp inn outp outn nbias t0 vcm
X0 r1 t0 s2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0 ps=0 w=6 l=0.5
X2 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X3 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X4 outn cmc sp1 vdd sky130_fd_pr__pfet_01v8 ad=2.87 pd=20.38 as=2.87 ps=20.38 w=9.9 l=0.35
X5 s1 r1 vss sky130_fd_pr__res_high_po w=6 l=11.5
X6 outp vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
.ends

.subckt pielo_bias vdd vss pd nbias
XMH vddm pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8
XREF nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
.ends

.subckt pielo_bank inp inn lop lon t0 pd vdd vss
xbias vdd vss pd nbias pielo_bias
xbq1 vdd vss inp inn lop lon nbias t0 vcm pielo_lp_bq1
.ends pielo_bank

xdut inp inn lop lon t0 pd vdd 0 pielo_bank
