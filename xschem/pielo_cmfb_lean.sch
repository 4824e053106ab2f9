v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -780 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1300 -750 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1300 -720 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -1300 -690 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1300 -660 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} -1300 -630 0 0 {name=p6 lab=cmc}
C {devices/ipin.sym} -1300 -600 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -1300 -570 0 0 {name=p8 lab=pcas}
T {mirror master of the cell loads} -60 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -680 0 0 {name=D W=6.5 L=0.35 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -710 20 -730 {lab=sd}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 lab=sd}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l2 lab=cmc}
N 20 -650 20 -630 {lab=xd}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 lab=xd}
N 20 -680 120 -680 {lab=vdd}
C {devices/lab_pin.sym} 120 -680 0 1 {name=l4 lab=vdd}
T {two units at the density of the load slaves
(regular-Vt, L=0.35), 3% narrow to cancel
the CM offset at tt} 175 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=DC W=9 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -530 20 -550 {lab=xd}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l5 lab=xd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 lab=pcas}
N 20 -470 20 -450 {lab=cmc}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l7 lab=cmc}
N 20 -500 120 -500 {lab=vdd}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l8 lab=vdd}
T {cascode on pcas at the cells'
cascode density, matches the slaves' Vsd} 175 -520 0 0 0.25 0.25 {}
T {pair a, outp against vcm} -960 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -300 0 0 {name=A1 W=2 L=0.25 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -880 -330 -880 -350 {lab=cmx}
C {devices/lab_pin.sym} -880 -350 0 1 {name=l9 lab=cmx}
C {devices/lab_pin.sym} -920 -300 0 0 {name=l10 lab=outp}
N -880 -270 -880 -250 {lab=sa1}
C {devices/lab_pin.sym} -880 -250 0 1 {name=l11 lab=sa1}
N -880 -300 -780 -300 {lab=vss}
C {devices/lab_pin.sym} -780 -300 0 1 {name=l12 lab=vss}
T {lvt, W=2 L=0.25: the unit CMFB's W/L
on a quarter of its gate, a light sense
on the all-pass output} -725 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -450 -300 0 0 {name=A2 W=2 L=0.25 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -430 -330 -430 -350 {lab=cmc}
C {devices/lab_pin.sym} -430 -350 0 1 {name=l13 lab=cmc}
C {devices/lab_pin.sym} -470 -300 0 0 {name=l14 lab=vcm}
N -430 -270 -430 -250 {lab=sa2}
C {devices/lab_pin.sym} -430 -250 0 1 {name=l15 lab=sa2}
N -430 -300 -330 -300 {lab=vss}
C {devices/lab_pin.sym} -330 -300 0 1 {name=l16 lab=vss}
T {lvt, W=2 L=0.25: the unit CMFB's W/L
on a quarter of its gate, a light sense
on the all-pass output} -275 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -675 -120 0 0 {name=RA L=12.6 model=res_high_po_0p35 spiceprefix=X mult=1}
N -675 -150 -675 -170 {lab=sa2}
C {devices/lab_pin.sym} -675 -170 0 1 {name=l17 lab=sa2}
N -675 -90 -675 -70 {lab=sa1}
C {devices/lab_pin.sym} -675 -70 0 1 {name=l18 lab=sa1}
C {devices/lab_pin.sym} -695 -120 0 0 {name=l19 lab=vss}
T {about 14.5 kohm, CM loop gain
for 60 deg PM on three cells;
the kit's 0.35 um device, which
Magic extracts by that name} -565 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 60 0 0 {name=TA1 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -880 30 -880 10 {lab=sa1}
C {devices/lab_pin.sym} -880 10 0 1 {name=l20 lab=sa1}
C {devices/lab_pin.sym} -920 60 0 0 {name=l21 lab=nbias}
N -880 90 -880 110 {lab=vss}
C {devices/lab_pin.sym} -880 110 0 1 {name=l22 lab=vss}
N -880 60 -780 60 {lab=vss}
C {devices/lab_pin.sym} -780 60 0 1 {name=l23 lab=vss}
T {two reference units, 17 uA} -725 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 60 0 0 {name=TA2 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -430 30 -430 10 {lab=sa2}
C {devices/lab_pin.sym} -430 10 0 1 {name=l24 lab=sa2}
C {devices/lab_pin.sym} -470 60 0 0 {name=l25 lab=nbias}
N -430 90 -430 110 {lab=vss}
C {devices/lab_pin.sym} -430 110 0 1 {name=l26 lab=vss}
N -430 60 -330 60 {lab=vss}
C {devices/lab_pin.sym} -330 60 0 1 {name=l27 lab=vss}
T {two reference units, 17 uA} -275 40 0 0 0.25 0.25 {}
T {pair b, outn against vcm} 390 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -300 0 0 {name=B2 W=2 L=0.25 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 470 -330 470 -350 {lab=cmc}
C {devices/lab_pin.sym} 470 -350 0 1 {name=l28 lab=cmc}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l29 lab=vcm}
N 470 -270 470 -250 {lab=sb2}
C {devices/lab_pin.sym} 470 -250 0 1 {name=l30 lab=sb2}
N 470 -300 570 -300 {lab=vss}
C {devices/lab_pin.sym} 570 -300 0 1 {name=l31 lab=vss}
T {lvt, W=2 L=0.25: the unit CMFB's W/L
on a quarter of its gate, a light sense
on the all-pass output} 625 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=B1 W=2 L=0.25 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 920 -330 920 -350 {lab=cmx}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l32 lab=cmx}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l33 lab=outn}
N 920 -270 920 -250 {lab=sb1}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l34 lab=sb1}
N 920 -300 1020 -300 {lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l35 lab=vss}
T {lvt, W=2 L=0.25: the unit CMFB's W/L
on a quarter of its gate, a light sense
on the all-pass output} 1075 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 675 -120 0 0 {name=RB L=12.6 model=res_high_po_0p35 spiceprefix=X mult=1}
N 675 -150 675 -170 {lab=sb2}
C {devices/lab_pin.sym} 675 -170 0 1 {name=l36 lab=sb2}
N 675 -90 675 -70 {lab=sb1}
C {devices/lab_pin.sym} 675 -70 0 1 {name=l37 lab=sb1}
C {devices/lab_pin.sym} 655 -120 0 0 {name=l38 lab=vss}
T {about 14.5 kohm, CM loop gain
for 60 deg PM on three cells;
the kit's 0.35 um device, which
Magic extracts by that name} 785 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 60 0 0 {name=TB2 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 470 30 470 10 {lab=sb2}
C {devices/lab_pin.sym} 470 10 0 1 {name=l39 lab=sb2}
C {devices/lab_pin.sym} 430 60 0 0 {name=l40 lab=nbias}
N 470 90 470 110 {lab=vss}
C {devices/lab_pin.sym} 470 110 0 1 {name=l41 lab=vss}
N 470 60 570 60 {lab=vss}
C {devices/lab_pin.sym} 570 60 0 1 {name=l42 lab=vss}
T {two reference units, 17 uA} 625 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=TB1 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 920 30 920 10 {lab=sb1}
C {devices/lab_pin.sym} 920 10 0 1 {name=l43 lab=sb1}
C {devices/lab_pin.sym} 880 60 0 0 {name=l44 lab=nbias}
N 920 90 920 110 {lab=vss}
C {devices/lab_pin.sym} 920 110 0 1 {name=l45 lab=vss}
N 920 60 1020 60 {lab=vss}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l46 lab=vss}
T {two reference units, 17 uA} 1075 40 0 0 0.25 0.25 {}
T {estimated wire loads} -960 200 0 0 0.4 0.4 {}
C {devices/capa.sym} -900 320 0 0 {name=Cw1 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -900 290 0 1 {name=l47 lab=outp}
C {devices/lab_pin.sym} -900 350 0 1 {name=l48 lab=vss}
C {devices/capa.sym} -790 320 0 0 {name=Cw2 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -790 290 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} -790 350 0 1 {name=l50 lab=vss}
C {devices/capa.sym} -680 320 0 0 {name=Cw3 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -680 290 0 1 {name=l51 lab=sa1}
C {devices/lab_pin.sym} -680 350 0 1 {name=l52 lab=vss}
C {devices/capa.sym} -570 320 0 0 {name=Cw4 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -570 290 0 1 {name=l53 lab=sa2}
C {devices/lab_pin.sym} -570 350 0 1 {name=l54 lab=vss}
C {devices/capa.sym} -460 320 0 0 {name=Cw5 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -460 290 0 1 {name=l55 lab=sb1}
C {devices/lab_pin.sym} -460 350 0 1 {name=l56 lab=vss}
C {devices/capa.sym} -350 320 0 0 {name=Cw6 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -350 290 0 1 {name=l57 lab=sb2}
C {devices/lab_pin.sym} -350 350 0 1 {name=l58 lab=vss}
C {devices/capa.sym} -240 320 0 0 {name=Cw7 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -240 290 0 1 {name=l59 lab=xd}
C {devices/lab_pin.sym} -240 350 0 1 {name=l60 lab=vss}
C {devices/capa.sym} -130 320 0 0 {name=Cw8 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -130 290 0 1 {name=l61 lab=cmc}
C {devices/lab_pin.sym} -130 350 0 1 {name=l62 lab=vss}
C {devices/capa.sym} -20 320 0 0 {name=Cw9 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -20 290 0 1 {name=l63 lab=nbias}
C {devices/lab_pin.sym} -20 350 0 1 {name=l64 lab=vss}
C {devices/capa.sym} 90 320 0 0 {name=Cw10 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 90 290 0 1 {name=l65 lab=pcas}
C {devices/lab_pin.sym} 90 350 0 1 {name=l66 lab=vss}
T {dummy diode: the sense devices' drains sit
at the cmc level, so both halves of each pair
see the same Vds and the CM offset falls} -560 -800 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -680 0 0 {name=DX W=6.7 L=0.35 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -710 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} -520 -680 0 0 {name=l91 lab=cmx}
C {devices/lab_pin.sym} -480 -650 0 1 {name=l92 lab=cmx}
C {devices/lab_pin.sym} -480 -680 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -120 0 0 {name=CA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -150 0 1 {name=l94 lab=sa2}
C {devices/lab_pin.sym} -200 -90 0 1 {name=l95 lab=sa1}
T {0.1 pF across RA: zero near 110 MHz,
phase lead at the light nodes' crossover} -160 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -120 0 0 {name=CB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -150 0 1 {name=l96 lab=sb2}
C {devices/lab_pin.sym} 1150 -90 0 1 {name=l97 lab=sb1}
T {0.1 pF across RB: zero near 110 MHz,
phase lead at the light nodes' crossover} 1190 -140 0 0 0.25 0.25 {}
T {vcm decoupling} 390 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -880 0 0 {name=CV W=10 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 -910 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 430 -880 0 0 {name=l99 lab=vcm}
C {devices/lab_pin.sym} 470 -850 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 470 -880 0 1 {name=l101 lab=vss}
T {0.6 pF, lvt so it stays inverted at vcm. The input
legs ride on vcm and the all-pass output reaches it
through the feed-forward MIMs, so vcm must be held
still for that node's CM loop} 530 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -800 -900 0 0 {name=RSD W=6 L=18.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -930 0 1 {name=l910 lab=vdd}
C {devices/lab_pin.sym} -800 -870 0 1 {name=l911 lab=sd}
C {devices/lab_pin.sym} -820 -900 0 0 {name=l912 lab=vss}
T {1072 ohm: the cell loads' 400 ohm
scaled to the two master units} -840 -852 0 0 0.18 0.18 {}
