v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1100 -780 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1100 -750 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1100 -720 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1100 -690 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -1100 -660 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -1100 -630 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -1100 -600 0 0 {name=p7 lab=cmc}
C {devices/ipin.sym} -1100 -570 0 0 {name=p8 lab=nbias}
C {devices/ipin.sym} -1100 -540 0 0 {name=p9 lab=pcas}
C {devices/ipin.sym} -1160 -525 0 0 {name=p14 lab=ncas}
C {devices/ipin.sym} -1100 -510 0 0 {name=p10 lab=t3}
C {devices/ipin.sym} -1100 -480 0 0 {name=p11 lab=t2}
C {devices/ipin.sym} -1100 -450 0 0 {name=p12 lab=t1}
C {devices/ipin.sym} -1100 -420 0 0 {name=p13 lab=t0}
T {loads and cascodes} -760 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -680 0 0 {name=P1 W=51.48 L=0.35 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 -710 -680 -730 {lab=sp1}
C {devices/lab_pin.sym} -680 -730 0 1 {name=l1 lab=sp1}
C {devices/lab_pin.sym} -720 -680 0 0 {name=l2 lab=cmc}
N -680 -650 -680 -630 {lab=x1}
C {devices/lab_pin.sym} -680 -630 0 1 {name=l3 lab=x1}
N -680 -680 -580 -680 {lab=vdd}
C {devices/lab_pin.sym} -580 -680 0 1 {name=l4 lab=vdd}
T {1.3 units of the unit cell's load, for its
1.3 times the current} -525 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -680 0 0 {name=P2 W=51.48 L=0.35 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 720 -710 720 -730 {lab=sp2}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l5 lab=sp2}
C {devices/lab_pin.sym} 680 -680 0 0 {name=l6 lab=cmc}
N 720 -650 720 -630 {lab=x2}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l7 lab=x2}
N 720 -680 820 -680 {lab=vdd}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l8 lab=vdd}
T {1.3 units of the unit cell's load, for its
1.3 times the current} 875 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -500 0 0 {name=C1 W=68.64 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 -530 -680 -550 {lab=x1}
C {devices/lab_pin.sym} -680 -550 0 1 {name=l9 lab=x1}
C {devices/lab_pin.sym} -720 -500 0 0 {name=l10 lab=pcas}
N -680 -470 -680 -450 {lab=outn}
C {devices/lab_pin.sym} -680 -450 0 1 {name=l11 lab=outn}
N -680 -500 -580 -500 {lab=vdd}
C {devices/lab_pin.sym} -580 -500 0 1 {name=l12 lab=vdd}
T {cascode on pcas, 1.8 uA/um as in the
unit cell} -525 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=C2 W=68.64 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 720 -530 720 -550 {lab=x2}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l13 lab=x2}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l14 lab=pcas}
N 720 -470 720 -450 {lab=outp}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l15 lab=outp}
N 720 -500 820 -500 {lab=vdd}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l16 lab=vdd}
T {cascode on pcas, 1.8 uA/um as in the
unit cell} 875 -520 0 0 0.25 0.25 {}
T {input pair, inp drives outn} -760 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -300 0 0 {name=M1 W=46.8 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 -330 -680 -350 {lab=d1}
C {devices/lab_pin.sym} -680 -350 0 1 {name=l17 lab=d1}
C {devices/lab_pin.sym} -720 -300 0 0 {name=l18 lab=inp}
N -680 -270 -680 -250 {lab=s1}
C {devices/lab_pin.sym} -680 -250 0 1 {name=l19 lab=s1}
N -680 -300 -580 -300 {lab=vss}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l20 lab=vss}
T {1.3 times the unit pair at its density: gm 2.2 mS
at 122 uA, gm*Rs/2 2.0 at code 1000, so the same Gm
with about half the third-order current} -525 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=M2 W=46.8 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 720 -330 720 -350 {lab=d2}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l21 lab=d2}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l22 lab=inn}
N 720 -270 720 -250 {lab=s2}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l23 lab=s2}
N 720 -300 820 -300 {lab=vss}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l24 lab=vss}
T {1.3 times the unit pair at its density: gm 2.2 mS
at 122 uA, gm*Rs/2 2.0 at code 1000, so the same Gm
with about half the third-order current} 875 -320 0 0 0.25 0.25 {}
T {NMOS cascodes} -1040 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -300 0 0 {name=K1 W=15.6 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -330 0 1 {name=l200 lab=outn}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=l201 lab=ncas}
C {devices/lab_pin.sym} -980 -270 0 1 {name=l202 lab=d1}
N -980 -300 -940 -300 {lab=vss}
C {devices/lab_pin.sym} -940 -300 0 1 {name=l203 lab=vss}
T {cell gain over 200; narrow, so the
outputs carry little drain capacitance
(the all-pass output has none to spare)} -1040 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=K2 W=15.6 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l204 lab=outp}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l205 lab=ncas}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l206 lab=d2}
N 1020 -300 1060 -300 {lab=vss}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l207 lab=vss}
T {cell gain over 200; narrow, so the
outputs carry little drain capacitance
(the all-pass output has none to spare)} 960 -230 0 0 0.25 0.25 {}
T {degeneration ladder s1 to s2: a high bit shorts its series segment and, for bits 2 to 0, puts its branch across rb} -760 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -700 -80 0 0 {name=R3 W=6 L=19.94 model=res_high_po spiceprefix=X mult=1}
N -700 -110 -700 -130 {lab=r2}
C {devices/lab_pin.sym} -700 -130 0 1 {name=l300 lab=r2}
N -700 -50 -700 -30 {lab=s1}
C {devices/lab_pin.sym} -700 -30 0 1 {name=l301 lab=s1}
C {devices/lab_pin.sym} -720 -80 0 0 {name=l302 lab=vss}
T {every part of Rs 1.18 times the unit cell's,
the switches 1/1.18 as wide: each bit moves
Rs by the unit cell's fraction, Gm by more
since gm*Rs is larger} -590 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -350 -80 0 0 {name=R2 W=6 L=5.73 model=res_high_po spiceprefix=X mult=1}
N -350 -110 -350 -130 {lab=r2}
C {devices/lab_pin.sym} -350 -130 0 1 {name=l303 lab=r2}
N -350 -50 -350 -30 {lab=r1}
C {devices/lab_pin.sym} -350 -30 0 1 {name=l304 lab=r1}
C {devices/lab_pin.sym} -370 -80 0 0 {name=l305 lab=vss}
T {1.18 times the unit cell's} -240 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R1 W=6 L=2.43 model=res_high_po spiceprefix=X mult=1}
N 0 -110 0 -130 {lab=r0}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l306 lab=r0}
N 0 -50 0 -30 {lab=r1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l307 lab=r1}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l308 lab=vss}
T {1.18 times the unit cell's} 110 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 350 -80 0 0 {name=R0 W=6 L=0.85 model=res_high_po spiceprefix=X mult=1}
N 350 -110 350 -130 {lab=r0}
C {devices/lab_pin.sym} 350 -130 0 1 {name=l309 lab=r0}
N 350 -50 350 -30 {lab=rb}
C {devices/lab_pin.sym} 350 -30 0 1 {name=l310 lab=rb}
C {devices/lab_pin.sym} 330 -80 0 0 {name=l311 lab=vss}
T {1.18 times the unit cell's} 460 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 -80 0 0 {name=RB W=6 L=18.83 model=res_high_po spiceprefix=X mult=1}
N 700 -110 700 -130 {lab=s2}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l312 lab=s2}
N 700 -50 700 -30 {lab=rb}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l313 lab=rb}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l314 lab=vss}
T {1.18 times the unit cell's} 810 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 -80 0 0 {name=G0A L=12.94 model=res_high_po_0p69 spiceprefix=X mult=1}
N 1050 -110 1050 -130 {lab=rb}
C {devices/lab_pin.sym} 1050 -130 0 1 {name=l315 lab=rb}
N 1050 -50 1050 -30 {lab=g0m}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l316 lab=g0m}
C {devices/lab_pin.sym} 1030 -80 0 0 {name=l317 lab=vss}
T {1.18 times the unit cell's} 1160 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 -80 0 0 {name=G0B L=12.94 model=res_high_po_0p69 spiceprefix=X mult=1}
N 1400 -110 1400 -130 {lab=g0}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l318 lab=g0}
N 1400 -50 1400 -30 {lab=g0m}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l319 lab=g0m}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l320 lab=vss}
T {as G0A} 1510 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1750 -80 0 0 {name=G1 L=12.58 model=res_high_po_0p69 spiceprefix=X mult=1}
N 1750 -110 1750 -130 {lab=rb}
C {devices/lab_pin.sym} 1750 -130 0 1 {name=l321 lab=rb}
N 1750 -50 1750 -30 {lab=g1}
C {devices/lab_pin.sym} 1750 -30 0 1 {name=l322 lab=g1}
C {devices/lab_pin.sym} 1730 -80 0 0 {name=l323 lab=vss}
T {1.18 times the unit cell's} 1860 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -80 0 0 {name=G2 L=6.12 model=res_high_po_0p69 spiceprefix=X mult=1}
N 2100 -110 2100 -130 {lab=rb}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l324 lab=rb}
N 2100 -50 2100 -30 {lab=g2}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l325 lab=g2}
C {devices/lab_pin.sym} 2080 -80 0 0 {name=l326 lab=vss}
T {1.18 times the unit cell's} 2210 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 100 0 0 {name=S3 W=16.95 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -700 70 -700 50 {lab=s1}
C {devices/lab_pin.sym} -700 50 0 1 {name=l327 lab=s1}
C {devices/lab_pin.sym} -740 100 0 0 {name=l328 lab=t3}
N -700 130 -700 150 {lab=r2}
C {devices/lab_pin.sym} -700 150 0 1 {name=l329 lab=r2}
N -700 100 -600 100 {lab=vss}
C {devices/lab_pin.sym} -600 100 0 1 {name=l330 lab=vss}
T {1/1.18 of the unit
cell's width} -545 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -370 100 0 0 {name=S2 W=16.95 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -350 70 -350 50 {lab=r2}
C {devices/lab_pin.sym} -350 50 0 1 {name=l331 lab=r2}
C {devices/lab_pin.sym} -390 100 0 0 {name=l332 lab=t2}
N -350 130 -350 150 {lab=r1}
C {devices/lab_pin.sym} -350 150 0 1 {name=l333 lab=r1}
N -350 100 -250 100 {lab=vss}
C {devices/lab_pin.sym} -250 100 0 1 {name=l334 lab=vss}
T {1/1.18 of the unit
cell's width} -195 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 100 0 0 {name=S1 W=16.95 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 0 70 0 50 {lab=r1}
C {devices/lab_pin.sym} 0 50 0 1 {name=l335 lab=r1}
C {devices/lab_pin.sym} -40 100 0 0 {name=l336 lab=t1}
N 0 130 0 150 {lab=r0}
C {devices/lab_pin.sym} 0 150 0 1 {name=l337 lab=r0}
N 0 100 100 100 {lab=vss}
C {devices/lab_pin.sym} 100 100 0 1 {name=l338 lab=vss}
T {1/1.18 of the unit
cell's width} 155 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 100 0 0 {name=S0 W=16.95 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 350 70 350 50 {lab=r0}
C {devices/lab_pin.sym} 350 50 0 1 {name=l339 lab=r0}
C {devices/lab_pin.sym} 310 100 0 0 {name=l340 lab=t0}
N 350 130 350 150 {lab=rb}
C {devices/lab_pin.sym} 350 150 0 1 {name=l341 lab=rb}
N 350 100 450 100 {lab=vss}
C {devices/lab_pin.sym} 450 100 0 1 {name=l342 lab=vss}
T {1/1.18 of the unit
cell's width} 505 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=SG0 W=4.24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1400 70 1400 50 {lab=g0}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l343 lab=g0}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l344 lab=t0}
N 1400 130 1400 150 {lab=s2}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l345 lab=s2}
N 1400 100 1500 100 {lab=vss}
C {devices/lab_pin.sym} 1500 100 0 1 {name=l346 lab=vss}
T {1/1.18 of the unit
cell's width} 1555 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1730 100 0 0 {name=SG1 W=4.24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1750 70 1750 50 {lab=g1}
C {devices/lab_pin.sym} 1750 50 0 1 {name=l347 lab=g1}
C {devices/lab_pin.sym} 1710 100 0 0 {name=l348 lab=t1}
N 1750 130 1750 150 {lab=s2}
C {devices/lab_pin.sym} 1750 150 0 1 {name=l349 lab=s2}
N 1750 100 1850 100 {lab=vss}
C {devices/lab_pin.sym} 1850 100 0 1 {name=l350 lab=vss}
T {1/1.18 of the unit
cell's width} 1905 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 100 0 0 {name=SG2 W=8.47 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2100 70 2100 50 {lab=g2}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l351 lab=g2}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l352 lab=t2}
N 2100 130 2100 150 {lab=s2}
C {devices/lab_pin.sym} 2100 150 0 1 {name=l353 lab=s2}
N 2100 100 2200 100 {lab=vss}
C {devices/lab_pin.sym} 2200 100 0 1 {name=l354 lab=vss}
T {1/1.18 of the unit
cell's width} 2255 80 0 0 0.25 0.25 {}
T {tails} -760 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 360 0 0 {name=T1 W=57.2 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 330 -680 310 {lab=s1}
C {devices/lab_pin.sym} -680 310 0 1 {name=l56 lab=s1}
C {devices/lab_pin.sym} -720 360 0 0 {name=l57 lab=nbias}
N -680 390 -680 410 {lab=vss}
C {devices/lab_pin.sym} -680 410 0 1 {name=l58 lab=vss}
N -680 360 -580 360 {lab=vss}
C {devices/lab_pin.sym} -580 360 0 1 {name=l59 lab=vss}
T {122 uA, 1.3 units of the unit cell's tail} -525 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=T2 W=57.2 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 720 330 720 310 {lab=s2}
C {devices/lab_pin.sym} 720 310 0 1 {name=l60 lab=s2}
C {devices/lab_pin.sym} 680 360 0 0 {name=l61 lab=nbias}
N 720 390 720 410 {lab=vss}
C {devices/lab_pin.sym} 720 410 0 1 {name=l62 lab=vss}
N 720 360 820 360 {lab=vss}
C {devices/lab_pin.sym} 820 360 0 1 {name=l63 lab=vss}
T {122 uA, 1.3 units of the unit cell's tail} 875 340 0 0 0.25 0.25 {}
T {estimated wire loads} -760 480 0 0 0.4 0.4 {}
C {devices/capa.sym} -700 600 0 0 {name=Cw1 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -700 570 0 1 {name=l64 lab=outp}
C {devices/lab_pin.sym} -700 630 0 1 {name=l65 lab=vss}
C {devices/capa.sym} -590 600 0 0 {name=Cw2 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -590 570 0 1 {name=l66 lab=outn}
C {devices/lab_pin.sym} -590 630 0 1 {name=l67 lab=vss}
C {devices/capa.sym} -480 600 0 0 {name=Cw3 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -480 570 0 1 {name=l68 lab=s1}
C {devices/lab_pin.sym} -480 630 0 1 {name=l69 lab=vss}
C {devices/capa.sym} -370 600 0 0 {name=Cw4 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -370 570 0 1 {name=l70 lab=s2}
C {devices/lab_pin.sym} -370 630 0 1 {name=l71 lab=vss}
C {devices/capa.sym} -260 600 0 0 {name=Cw5 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -260 570 0 1 {name=l72 lab=rb}
C {devices/lab_pin.sym} -260 630 0 1 {name=l73 lab=vss}
C {devices/capa.sym} -150 600 0 0 {name=Cw6 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -150 570 0 1 {name=l74 lab=r2}
C {devices/lab_pin.sym} -150 630 0 1 {name=l75 lab=vss}
C {devices/capa.sym} -40 600 0 0 {name=Cw7 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -40 570 0 1 {name=l76 lab=r1}
C {devices/lab_pin.sym} -40 630 0 1 {name=l77 lab=vss}
C {devices/capa.sym} 70 600 0 0 {name=Cw8 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 70 570 0 1 {name=l78 lab=r0}
C {devices/lab_pin.sym} 70 630 0 1 {name=l79 lab=vss}
C {devices/capa.sym} 180 600 0 0 {name=Cw9 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 180 570 0 1 {name=l80 lab=x1}
C {devices/lab_pin.sym} 180 630 0 1 {name=l81 lab=vss}
C {devices/capa.sym} 290 600 0 0 {name=Cw10 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 290 570 0 1 {name=l82 lab=x2}
C {devices/lab_pin.sym} 290 630 0 1 {name=l83 lab=vss}
C {devices/capa.sym} 400 600 0 0 {name=Cw11 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 570 0 1 {name=l84 lab=cmc}
C {devices/lab_pin.sym} 400 630 0 1 {name=l85 lab=vss}
C {devices/capa.sym} 510 600 0 0 {name=Cw12 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 510 570 0 1 {name=l86 lab=nbias}
C {devices/lab_pin.sym} 510 630 0 1 {name=l87 lab=vss}
C {devices/capa.sym} 620 600 0 0 {name=Cw13 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 570 0 1 {name=l88 lab=pcas}
C {devices/lab_pin.sym} 620 630 0 1 {name=l89 lab=vss}
C {devices/capa.sym} 730 600 0 0 {name=Cw14 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 730 570 0 1 {name=l90 lab=inp}
C {devices/lab_pin.sym} 730 630 0 1 {name=l91 lab=vss}
C {devices/capa.sym} 840 600 0 0 {name=Cw15 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 570 0 1 {name=l92 lab=inn}
C {devices/lab_pin.sym} 840 630 0 1 {name=l93 lab=vss}
C {devices/capa.sym} 950 600 0 0 {name=Cw16 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 950 570 0 1 {name=l210 lab=d1}
C {devices/lab_pin.sym} 950 630 0 1 {name=l211 lab=vss}
C {devices/capa.sym} 1060 600 0 0 {name=Cw17 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l212 lab=d2}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l213 lab=vss}
C {devices/capa.sym} 1170 600 0 0 {name=Cw18 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1170 570 0 1 {name=l214 lab=ncas}
C {devices/lab_pin.sym} 1170 630 0 1 {name=l215 lab=vss}
C {devices/capa.sym} 1280 600 0 0 {name=Cw19 spice_ignore="tcleval($::bare)" m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l400 lab=g0m}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l401 lab=vss}
C {devices/capa.sym} 1390 600 0 0 {name=Cw20 spice_ignore="tcleval($::bare)" m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1390 570 0 1 {name=l402 lab=g0}
C {devices/lab_pin.sym} 1390 630 0 1 {name=l403 lab=vss}
C {devices/capa.sym} 1500 600 0 0 {name=Cw21 spice_ignore="tcleval($::bare)" m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l404 lab=g1}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l405 lab=vss}
C {devices/capa.sym} 1610 600 0 0 {name=Cw22 spice_ignore="tcleval($::bare)" m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1610 570 0 1 {name=l406 lab=g2}
C {devices/lab_pin.sym} 1610 630 0 1 {name=l407 lab=vss}
T {load degeneration} -1400 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -1300 -900 0 0 {name=RS1 W=6 L=3.90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1300 -930 0 1 {name=l900 lab=vdd}
C {devices/lab_pin.sym} -1300 -870 0 1 {name=l901 lab=sp1}
C {devices/lab_pin.sym} -1320 -900 0 0 {name=l902 lab=vss}
T {280 ohm, 34 mV as in the unit cell} -1340 -852 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -900 0 0 {name=RS2 W=6 L=3.90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1000 -930 0 1 {name=l903 lab=vdd}
C {devices/lab_pin.sym} -1000 -870 0 1 {name=l904 lab=sp2}
C {devices/lab_pin.sym} -1020 -900 0 0 {name=l905 lab=vss}
T {as RS1} -1040 -852 0 0 0.18 0.18 {}
