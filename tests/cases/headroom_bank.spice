* headroom walk: a small bank with two levels, every kit MOSFET flavour and kit passives

.subckt pielo_gm vdd vss inp inn outp outn nbias t0
XM1 outn inp s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 outp inn s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XT s nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4
XS0 s t0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
XP1 outn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=2
XRF s vss vss sky130_fd_pr__res_high_po W=8 L=3.6 mult=1 m=1
Cw1 outp vss 20f m=1
.ends

.subckt pielo_bias vdd vss pd nbias
XMH vddm pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8
XREF nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
.ends

* a level above the leaf cells, as in spice/
.subckt pielo_lpf vdd vss inp inn outp outn nbias t0
xin vdd vss inp inn midp midn nbias t0 pielo_gm
xout vdd vss midp midn outp outn nbias t0 pielo_gm
xc1 midp vss sky130_fd_pr__cap_mim_m3_1 w=30.91 l=30.91
cw1 midp vss 20f
.ends pielo_lpf

.subckt pielo_bank inp inn lop lon t0 pd vdd vss
xbias vdd vss pd nbias pielo_bias
xlpf vdd vss inp inn lop lon nbias t0 pielo_lpf
.ends pielo_bank

xdut inp inn lop lon t0 pd vdd 0 pielo_bank
xspare vdd 0 pd nspare pielo_bias
vdd vdd 0 {vdd}

.control
op
let x = 1
.endc
.end
