v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -180 0 0 {name=p3 lab=pd}
C {devices/opin.sym} 0 -160 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} 0 -140 0 0 {name=p5 lab=pcas}
C {devices/opin.sym} 60 -130 0 0 {name=p7 lab=ncas}
C {devices/opin.sym} 0 -120 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} 0 -100 0 0 {name=p8 lab=vcms}
T {pd header and inverter} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 90 0 0 {name=MH W=120 L=0.5 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 60 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 90 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 140 120 0 1 {name=l3 lab=vddm}
C {devices/lab_pin.sym} 140 90 0 1 {name=l4 lab=vdd}
T {pd header, wide so that the mirror units
keep their margin at 1.62 V; 120 um for the
core's and pg2's added current} 80 138 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 90 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 60 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 460 90 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 500 120 0 1 {name=l7 lab=pdb}
C {devices/lab_pin.sym} 500 90 0 1 {name=l8 lab=vdd}
T {pd inverter} 440 138 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 90 0 0 {name=MIN W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 60 0 1 {name=l9 lab=pdb}
C {devices/lab_pin.sym} 820 90 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} 860 120 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 lab=vss}
T {pd inverter} 800 138 0 0 0.18 0.18 {}
T {constant-gm core} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 390 0 0 {name=MP1 W=36 L=1 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 360 0 1 {name=l13 lab=vddm}
C {devices/lab_pin.sym} 100 390 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 140 420 0 1 {name=l15 lab=p1}
C {devices/lab_pin.sym} 140 390 0 1 {name=l16 lab=vdd}
T {five units, 63.75 uA: the core runs at three
times the unit so that K matches to 2%} 80 438 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 390 0 0 {name=MP1C W=96 L=0.5 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 360 0 1 {name=l17 lab=p1}
C {devices/lab_pin.sym} 460 390 0 0 {name=l18 lab=pcg}
C {devices/lab_pin.sym} 500 420 0 1 {name=l19 lab=vbc}
C {devices/lab_pin.sym} 500 390 0 1 {name=l20 lab=vdd}
T {wide, low Vov cascode} 440 438 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 390 0 0 {name=MP2 W=36 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 360 0 1 {name=l21 lab=vddm}
C {devices/lab_pin.sym} 820 390 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 860 420 0 1 {name=l23 lab=p2}
C {devices/lab_pin.sym} 860 390 0 1 {name=l24 lab=vdd}
T {one unit, 12.75 uA} 800 438 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 390 0 0 {name=MP2C W=96 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l25 lab=p2}
C {devices/lab_pin.sym} 1180 390 0 0 {name=l26 lab=pcg}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l27 lab=pg}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l28 lab=vdd}
T {wide-swing diode cascode, low vdsat so it
stays saturated at ff, 85 C (lvt Vt near 0.28 V)} 1160 438 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1560 390 0 0 {name=RB W=0.69 L=8.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l29 lab=vbc}
C {devices/lab_pin.sym} 1560 420 0 1 {name=l30 lab=ng}
C {devices/lab_pin.sym} 1540 390 0 0 {name=l31 lab=vss}
T {vbc 0.27 V above ng} 1520 438 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 580 0 0 {name=MC1 W=18 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 550 0 1 {name=l32 lab=ng}
C {devices/lab_pin.sym} 100 580 0 0 {name=l33 lab=vbc}
C {devices/lab_pin.sym} 140 610 0 1 {name=l34 lab=d1}
C {devices/lab_pin.sym} 140 580 0 1 {name=l35 lab=vss}
T {holds MN1 at the Vds of MN2} 80 628 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 580 0 0 {name=MN1 W=18 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 550 0 1 {name=l36 lab=d1}
C {devices/lab_pin.sym} 460 580 0 0 {name=l37 lab=ng}
C {devices/lab_pin.sym} 500 610 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 500 580 0 1 {name=l39 lab=vss}
T {three gm input fingers at 3.54 uA/um} 440 628 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 580 0 0 {name=MC2 W=18 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 550 0 1 {name=l40 lab=pg}
C {devices/lab_pin.sym} 820 580 0 0 {name=l41 lab=vbc}
C {devices/lab_pin.sym} 860 610 0 1 {name=l42 lab=d2}
C {devices/lab_pin.sym} 860 580 0 1 {name=l43 lab=vss}
T {cascode for supply rejection} 800 628 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 580 0 0 {name=MN2 W=18 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l44 lab=d2}
C {devices/lab_pin.sym} 1180 580 0 0 {name=l45 lab=ng}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l46 lab=rs}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l47 lab=vss}
T {same finger at a fifth of the density, K = 5} 1160 628 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1560 580 0 0 {name=R1 W=1.41 L=23.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 550 0 1 {name=l48 lab=rs}
C {devices/lab_pin.sym} 1560 610 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l50 lab=vss}
T {8.5 uA in a W=4 probe at tt; a third of
the old length for three times the current} 1520 628 0 0 0.18 0.18 {}
T {cascode gate} 0 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 880 0 0 {name=MPG W=36 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 850 0 1 {name=l51 lab=vddm}
C {devices/lab_pin.sym} 100 880 0 0 {name=l52 lab=pcg}
C {devices/lab_pin.sym} 140 910 0 1 {name=l53 lab=g1}
C {devices/lab_pin.sym} 140 880 0 1 {name=l54 lab=vdd}
T {sets pcg: mirror units and MP2C share the
lvt Vt between them, split near evenly} 80 928 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 880 0 0 {name=MPGC W=128 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 850 0 1 {name=l55 lab=g1}
C {devices/lab_pin.sym} 460 880 0 0 {name=l56 lab=pcg}
C {devices/lab_pin.sym} 500 910 0 1 {name=l57 lab=pcg}
C {devices/lab_pin.sym} 500 880 0 1 {name=l58 lab=vdd}
T {wide, so pcg sits high enough for MP2C} 440 928 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MNG W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 850 0 1 {name=l59 lab=pcg}
C {devices/lab_pin.sym} 820 880 0 0 {name=l60 lab=nbr}
C {devices/lab_pin.sym} 860 910 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 860 880 0 1 {name=l62 lab=vss}
T {17 uA, four times the unit: pcg carries every
cascode gate and settles in tens of ns} 800 928 0 0 0.18 0.18 {}
T {nbias} 0 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1180 0 0 {name=MPB W=12 L=1 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 1150 0 1 {name=l63 lab=vddm}
C {devices/lab_pin.sym} 100 1180 0 0 {name=l64 lab=pg2}
C {devices/lab_pin.sym} 140 1210 0 1 {name=l65 lab=pb}
C {devices/lab_pin.sym} 140 1180 0 1 {name=l66 lab=vdd}
T {ten units, 42.5 uA} 80 1228 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1180 0 0 {name=MPBC W=16 L=0.5 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1150 0 1 {name=l67 lab=pb}
C {devices/lab_pin.sym} 460 1180 0 0 {name=l68 lab=pcg}
C {devices/lab_pin.sym} 500 1210 0 1 {name=l69 lab=nbias}
C {devices/lab_pin.sym} 500 1180 0 1 {name=l70 lab=vdd}
T {cascode} 440 1228 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1180 0 0 {name=MNB W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l71 lab=nbias}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l72 lab=nbias}
C {devices/lab_pin.sym} 860 1210 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 860 1180 0 1 {name=l74 lab=vss}
T {two tail fingers at 2.125 uA/um} 800 1228 0 0 0.18 0.18 {}
T {nbias slew kick} 0 1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1480 0 0 {name=MKP W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 1450 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 100 1480 0 0 {name=l76 lab=pg2}
C {devices/lab_pin.sym} 140 1510 0 1 {name=l77 lab=ka}
C {devices/lab_pin.sym} 140 1480 0 1 {name=l78 lab=vdd}
T {0.6 uA pull-up} 80 1528 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1480 0 0 {name=MKS W=0.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1450 0 1 {name=l79 lab=ka}
C {devices/lab_pin.sym} 460 1480 0 0 {name=l80 lab=nbias}
C {devices/lab_pin.sym} 500 1510 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 500 1480 0 1 {name=l82 lab=vss}
T {releases the kick near a third of the current} 440 1528 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1480 0 0 {name=MKF W=1.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1450 0 1 {name=l83 lab=vddm}
C {devices/lab_pin.sym} 820 1480 0 0 {name=l84 lab=ka}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l85 lab=nbias}
C {devices/lab_pin.sym} 860 1480 0 1 {name=l86 lab=vss}
T {slew follower from vddm} 800 1528 0 0 0.18 0.18 {}
T {local nbias copy} 0 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1780 0 0 {name=MPR W=12 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 1750 0 1 {name=l87 lab=vddm}
C {devices/lab_pin.sym} 100 1780 0 0 {name=l88 lab=pg}
C {devices/lab_pin.sym} 140 1810 0 1 {name=l89 lab=pr}
C {devices/lab_pin.sym} 140 1780 0 1 {name=l90 lab=vdd}
T {two units, 8.5 uA} 80 1828 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1780 0 0 {name=MPRC W=16 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1750 0 1 {name=l91 lab=pr}
C {devices/lab_pin.sym} 460 1780 0 0 {name=l92 lab=pcg}
C {devices/lab_pin.sym} 500 1810 0 1 {name=l93 lab=nbr}
C {devices/lab_pin.sym} 500 1780 0 1 {name=l94 lab=vdd}
T {cascode} 440 1828 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1780 0 0 {name=REF W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1750 0 1 {name=l95 lab=nbr}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l96 lab=nbr}
C {devices/lab_pin.sym} 860 1810 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 860 1780 0 1 {name=l98 lab=vss}
T {light copy of nbias, reference diode} 800 1828 0 0 0.18 0.18 {}
T {vcm replica (vrep)} 0 1990 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 2080 0 0 {name=MPV W=12 L=1 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 2050 0 1 {name=l99 lab=vddm}
C {devices/lab_pin.sym} 100 2080 0 0 {name=l100 lab=pg}
C {devices/lab_pin.sym} 140 2110 0 1 {name=l101 lab=pv}
C {devices/lab_pin.sym} 140 2080 0 1 {name=l102 lab=vdd}
T {three units, 12.75 uA: the driver below
carries vcm's load} 80 2128 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 2080 0 0 {name=MPVC W=16 L=0.5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2050 0 1 {name=l103 lab=pv}
C {devices/lab_pin.sym} 460 2080 0 0 {name=l104 lab=pcg}
C {devices/lab_pin.sym} 500 2110 0 1 {name=l105 lab=vrep}
C {devices/lab_pin.sym} 500 2080 0 1 {name=l106 lab=vdd}
T {cascode} 440 2128 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2080 0 0 {name=MNV W=3.6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2050 0 1 {name=l107 lab=vrep}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l108 lab=vrep}
C {devices/lab_pin.sym} 860 2110 0 1 {name=l109 lab=vt}
C {devices/lab_pin.sym} 860 2080 0 1 {name=l110 lab=vss}
T {input replica at 3.54 uA/um} 800 2128 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2080 0 0 {name=RV W=1.41 L=61.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2050 0 1 {name=l111 lab=vt}
C {devices/lab_pin.sym} 1200 2110 0 1 {name=l112 lab=vtd}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l113 lab=vss}
T {margin above the saturation edge, raised for
the subtractor tails at ss, -40 C} 1160 2128 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2080 0 0 {name=MNT W=9 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2050 0 1 {name=l114 lab=vtd}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l115 lab=nbr}
C {devices/lab_pin.sym} 1580 2110 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1580 2080 0 1 {name=l117 lab=vss}
T {tail replica 1.5x wide, at its saturation edge} 1520 2128 0 0 0.18 0.18 {}
T {pcas replica} 0 2290 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 120 2380 0 0 {name=RP W=1.41 L=26.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 2350 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 120 2410 0 1 {name=l119 lab=py}
C {devices/lab_pin.sym} 100 2380 0 0 {name=l120 lab=vss}
T {load Vsd near vdsat + 0.1 V: 0.28 V at tt} 80 2428 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 2380 0 0 {name=MPC W=13 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2350 0 1 {name=l121 lab=py}
C {devices/lab_pin.sym} 460 2380 0 0 {name=l122 lab=pcas}
C {devices/lab_pin.sym} 500 2410 0 1 {name=l123 lab=pcas}
C {devices/lab_pin.sym} 500 2380 0 1 {name=l124 lab=vdd}
T {two cascode units at the cells' cascode density} 440 2428 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2380 0 0 {name=MNC W=4 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2350 0 1 {name=l125 lab=pcas}
C {devices/lab_pin.sym} 820 2380 0 0 {name=l126 lab=nbr}
C {devices/lab_pin.sym} 860 2410 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 860 2380 0 1 {name=l128 lab=vss}
T {ten units, 42.5 uA for the pcas slew} 800 2428 0 0 0.18 0.18 {}
T {start-up} 0 2590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 2680 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 2650 0 1 {name=l129 lab=vddm}
C {devices/lab_pin.sym} 100 2680 0 0 {name=l130 lab=pd}
C {devices/lab_pin.sym} 140 2710 0 1 {name=l131 lab=su}
C {devices/lab_pin.sym} 140 2680 0 1 {name=l132 lab=vdd}
T {about a fifth of the sense current} 80 2728 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2680 0 0 {name=MS2 W=2.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2650 0 1 {name=l133 lab=su}
C {devices/lab_pin.sym} 460 2680 0 0 {name=l134 lab=nbr}
C {devices/lab_pin.sym} 500 2710 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 500 2680 0 1 {name=l136 lab=vss}
T {senses the reference copy} 440 2728 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2680 0 0 {name=MS3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2650 0 1 {name=l137 lab=pg}
C {devices/lab_pin.sym} 820 2680 0 0 {name=l138 lab=su}
C {devices/lab_pin.sym} 860 2710 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 860 2680 0 1 {name=l140 lab=vss}
T {injects into pg} 800 2728 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2680 0 0 {name=MS4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2650 0 1 {name=l141 lab=pcg}
C {devices/lab_pin.sym} 1180 2680 0 0 {name=l142 lab=su}
C {devices/lab_pin.sym} 1220 2710 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1220 2680 0 1 {name=l144 lab=vss}
T {opens the cascodes while injecting} 1160 2728 0 0 0.18 0.18 {}
T {power-down pulls} 0 2890 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2980 0 0 {name=MD1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 2950 0 1 {name=l145 lab=nbias}
C {devices/lab_pin.sym} 100 2980 0 0 {name=l146 lab=pd}
C {devices/lab_pin.sym} 140 3010 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 140 2980 0 1 {name=l148 lab=vss}
T {nbias to vss} 80 3028 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2980 0 0 {name=MD2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2950 0 1 {name=l149 lab=ng}
C {devices/lab_pin.sym} 460 2980 0 0 {name=l150 lab=pd}
C {devices/lab_pin.sym} 500 3010 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 500 2980 0 1 {name=l152 lab=vss}
T {ng to vss} 440 3028 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2980 0 0 {name=MD3 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2950 0 1 {name=l153 lab=nbr}
C {devices/lab_pin.sym} 820 2980 0 0 {name=l154 lab=pd}
C {devices/lab_pin.sym} 860 3010 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 860 2980 0 1 {name=l156 lab=vss}
T {nbr to vss} 800 3028 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2980 0 0 {name=MD4 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2950 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1180 2980 0 0 {name=l158 lab=pdb}
C {devices/lab_pin.sym} 1220 3010 0 1 {name=l159 lab=pcas}
C {devices/lab_pin.sym} 1220 2980 0 1 {name=l160 lab=vdd}
T {pcas to vdd} 1160 3028 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2980 0 0 {name=MD5 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2950 0 1 {name=l161 lab=vcm}
C {devices/lab_pin.sym} 1540 2980 0 0 {name=l162 lab=pd}
C {devices/lab_pin.sym} 1580 3010 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1580 2980 0 1 {name=l164 lab=vss}
T {vcm to vss} 1520 3028 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 3170 0 0 {name=MD6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 3140 0 1 {name=l165 lab=su}
C {devices/lab_pin.sym} 100 3170 0 0 {name=l166 lab=pd}
C {devices/lab_pin.sym} 140 3200 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 140 3170 0 1 {name=l168 lab=vss}
T {start-up off} 80 3218 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 3170 0 0 {name=MD7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 3140 0 1 {name=l169 lab=pg}
C {devices/lab_pin.sym} 460 3170 0 0 {name=l170 lab=pd}
C {devices/lab_pin.sym} 500 3200 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 500 3170 0 1 {name=l172 lab=vss}
T {pg low for a clean wake} 440 3218 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3170 0 0 {name=MD8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 3140 0 1 {name=l173 lab=pcg}
C {devices/lab_pin.sym} 820 3170 0 0 {name=l174 lab=pd}
C {devices/lab_pin.sym} 860 3200 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 860 3170 0 1 {name=l176 lab=vss}
T {pcg low for a clean wake} 800 3218 0 0 0.18 0.18 {}
T {wire load estimate} 0 3380 0 0 0.4 0.4 {}
C {devices/capa.sym} 120 3470 0 0 {name=CW1 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 3440 0 1 {name=l177 lab=d1}
C {devices/lab_pin.sym} 120 3500 0 1 {name=l178 lab=vss}
C {devices/capa.sym} 300 3470 0 0 {name=CW2 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 3440 0 1 {name=l179 lab=d2}
C {devices/lab_pin.sym} 300 3500 0 1 {name=l180 lab=vss}
C {devices/capa.sym} 480 3470 0 0 {name=CW3 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 3440 0 1 {name=l181 lab=g1}
C {devices/lab_pin.sym} 480 3500 0 1 {name=l182 lab=vss}
C {devices/capa.sym} 660 3470 0 0 {name=CW4 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 3440 0 1 {name=l183 lab=ka}
C {devices/lab_pin.sym} 660 3500 0 1 {name=l184 lab=vss}
C {devices/capa.sym} 840 3470 0 0 {name=CW5 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 3440 0 1 {name=l185 lab=nbias}
C {devices/lab_pin.sym} 840 3500 0 1 {name=l186 lab=vss}
C {devices/capa.sym} 1020 3470 0 0 {name=CW6 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 3440 0 1 {name=l187 lab=nbr}
C {devices/lab_pin.sym} 1020 3500 0 1 {name=l188 lab=vss}
C {devices/capa.sym} 1200 3470 0 0 {name=CW7 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 3440 0 1 {name=l189 lab=ng}
C {devices/lab_pin.sym} 1200 3500 0 1 {name=l190 lab=vss}
C {devices/capa.sym} 1380 3470 0 0 {name=CW8 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1380 3440 0 1 {name=l191 lab=p1}
C {devices/lab_pin.sym} 1380 3500 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 1560 3470 0 0 {name=CW9 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1560 3440 0 1 {name=l193 lab=p2}
C {devices/lab_pin.sym} 1560 3500 0 1 {name=l194 lab=vss}
C {devices/capa.sym} 1740 3470 0 0 {name=CW10 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1740 3440 0 1 {name=l195 lab=pb}
C {devices/lab_pin.sym} 1740 3500 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 120 3600 0 0 {name=CW11 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 3570 0 1 {name=l197 lab=pcas}
C {devices/lab_pin.sym} 120 3630 0 1 {name=l198 lab=vss}
C {devices/capa.sym} 300 3600 0 0 {name=CW12 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 3570 0 1 {name=l199 lab=pcg}
C {devices/lab_pin.sym} 300 3630 0 1 {name=l200 lab=vss}
C {devices/capa.sym} 480 3600 0 0 {name=CW13 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 3570 0 1 {name=l201 lab=pd}
C {devices/lab_pin.sym} 480 3630 0 1 {name=l202 lab=vss}
C {devices/capa.sym} 660 3600 0 0 {name=CW14 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 3570 0 1 {name=l203 lab=pdb}
C {devices/lab_pin.sym} 660 3630 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 840 3600 0 0 {name=CW15 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 3570 0 1 {name=l205 lab=pg}
C {devices/lab_pin.sym} 840 3630 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 1020 3600 0 0 {name=CW16 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 3570 0 1 {name=l207 lab=pr}
C {devices/lab_pin.sym} 1020 3630 0 1 {name=l208 lab=vss}
C {devices/capa.sym} 1200 3600 0 0 {name=CW17 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 3570 0 1 {name=l209 lab=pv}
C {devices/lab_pin.sym} 1200 3630 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 1380 3600 0 0 {name=CW18 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1380 3570 0 1 {name=l211 lab=py}
C {devices/lab_pin.sym} 1380 3630 0 1 {name=l212 lab=vss}
C {devices/capa.sym} 1560 3600 0 0 {name=CW19 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1560 3570 0 1 {name=l213 lab=rs}
C {devices/lab_pin.sym} 1560 3630 0 1 {name=l214 lab=vss}
C {devices/capa.sym} 1740 3600 0 0 {name=CW20 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1740 3570 0 1 {name=l215 lab=su}
C {devices/lab_pin.sym} 1740 3630 0 1 {name=l216 lab=vss}
C {devices/capa.sym} 120 3730 0 0 {name=CW21 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 3700 0 1 {name=l217 lab=vbc}
C {devices/lab_pin.sym} 120 3760 0 1 {name=l218 lab=vss}
C {devices/capa.sym} 300 3730 0 0 {name=CW22 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 3700 0 1 {name=l219 lab=vcm}
C {devices/lab_pin.sym} 300 3760 0 1 {name=l220 lab=vss}
C {devices/capa.sym} 480 3730 0 0 {name=CW23 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 3700 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 480 3760 0 1 {name=l222 lab=vss}
C {devices/capa.sym} 660 3730 0 0 {name=CW24 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 3700 0 1 {name=l223 lab=vddm}
C {devices/lab_pin.sym} 660 3760 0 1 {name=l224 lab=vss}
C {devices/capa.sym} 840 3730 0 0 {name=CW25 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 3700 0 1 {name=l225 lab=vt}
C {devices/lab_pin.sym} 840 3760 0 1 {name=l226 lab=vss}
C {devices/capa.sym} 1020 3730 0 0 {name=CW26 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 3700 0 1 {name=l227 lab=vtd}
C {devices/lab_pin.sym} 1020 3760 0 1 {name=l228 lab=vss}
T {ncas: the vcm chain with the input device's Vds added} 80 3880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 4000 0 0 {name=MPK W=12 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 3970 0 1 {name=l600 lab=vdd}
C {devices/lab_pin.sym} 100 4000 0 0 {name=l601 lab=pg}
C {devices/lab_pin.sym} 140 4030 0 1 {name=l602 lab=ncas}
C {devices/lab_pin.sym} 140 4000 0 1 {name=l603 lab=vdd}
T {four units from vdd, clearly under the sink, no cascode (ncas is too high
for two PMOS at 1.62 V): on in power-down, so ncas
sits at vdd and the cascodes conduct at release} 80 4048 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 4000 0 0 {name=MNK W=3.6 L=0.5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 3970 0 1 {name=l608 lab=ncas}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l609 lab=ncas}
C {devices/lab_pin.sym} 860 4030 0 1 {name=l610 lab=vk}
C {devices/lab_pin.sym} 860 4000 0 1 {name=l611 lab=vss}
T {cascode replica, as MNV} 800 4048 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1200 4000 0 0 {name=RK1 W=1.41 L=47.55 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1200 3970 0 1 {name=l612 lab=vk}
C {devices/lab_pin.sym} 1200 4030 0 1 {name=l613 lab=vk2}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l614 lab=vss}
T {as RV} 1160 4048 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1560 4000 0 0 {name=RK2 W=1.41 L=114.7 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1560 3970 0 1 {name=l615 lab=vk2}
C {devices/lab_pin.sym} 1560 4030 0 1 {name=l616 lab=vkt}
C {devices/lab_pin.sym} 1540 4000 0 0 {name=l617 lab=vss}
T {ncas near vcm + 0.3 V, the input pair's
and its cascode's margins split evenly} 1520 4048 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 4000 0 0 {name=MNTK W=9 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 3970 0 1 {name=l618 lab=vkt}
C {devices/lab_pin.sym} 1900 4000 0 0 {name=l619 lab=nbr}
C {devices/lab_pin.sym} 1940 4030 0 1 {name=l620 lab=vss}
C {devices/lab_pin.sym} 1940 4000 0 1 {name=l621 lab=vss}
T {as MNT} 1880 4048 0 0 0.18 0.18 {}
C {devices/capa.sym} 120 4300 0 0 {name=CW40 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 4270 0 1 {name=l630 lab=ncas}
C {devices/lab_pin.sym} 120 4330 0 1 {name=l631 lab=vss}
C {devices/capa.sym} 480 4300 0 0 {name=CW42 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 4270 0 1 {name=l634 lab=vk}
C {devices/lab_pin.sym} 480 4330 0 1 {name=l635 lab=vss}
C {devices/capa.sym} 660 4300 0 0 {name=CW43 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 4270 0 1 {name=l636 lab=vk2}
C {devices/lab_pin.sym} 660 4330 0 1 {name=l637 lab=vss}
C {devices/capa.sym} 840 4300 0 0 {name=CW44 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 4270 0 1 {name=l638 lab=vkt}
C {devices/lab_pin.sym} 840 4330 0 1 {name=l639 lab=vss}
T {second mirror line (pg2)} 0 4500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 4590 0 0 {name=MN2D W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 4560 0 1 {name=l640 lab=n2d}
C {devices/lab_pin.sym} 100 4590 0 0 {name=l641 lab=nbr}
C {devices/lab_pin.sym} 140 4620 0 1 {name=l642 lab=vss}
C {devices/lab_pin.sym} 140 4590 0 1 {name=l643 lab=vss}
T {four units from nbr} 80 4638 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 4590 0 0 {name=MP2D W=12 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 4560 0 1 {name=l644 lab=vddm}
C {devices/lab_pin.sym} 460 4590 0 0 {name=l645 lab=pg2}
C {devices/lab_pin.sym} 500 4620 0 1 {name=l646 lab=p2d}
C {devices/lab_pin.sym} 500 4590 0 1 {name=l647 lab=vdd}
T {diode of the consumers' line: four units,
so pg2 settles with a quarter of pg's time} 440 4638 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 4590 0 0 {name=MP2DC W=32 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 4560 0 1 {name=l648 lab=p2d}
C {devices/lab_pin.sym} 820 4590 0 0 {name=l649 lab=pcg}
C {devices/lab_pin.sym} 860 4620 0 1 {name=l650 lab=pg2}
C {devices/lab_pin.sym} 860 4590 0 1 {name=l651 lab=vdd}
T {cascode as MP2C} 800 4638 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4590 0 0 {name=MD9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 4560 0 1 {name=l652 lab=pg2}
C {devices/lab_pin.sym} 1180 4590 0 0 {name=l653 lab=pd}
C {devices/lab_pin.sym} 1220 4620 0 1 {name=l654 lab=vss}
C {devices/lab_pin.sym} 1220 4590 0 1 {name=l655 lab=vss}
T {pg2 low in power-down, as pg} 1160 4638 0 0 0.18 0.18 {}
T {vcm driver: unity gain on vrep} 0 4800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 4890 0 0 {name=MOT W=37.6 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 4860 0 1 {name=l656 lab=vo}
C {devices/lab_pin.sym} 100 4890 0 0 {name=l657 lab=nbr}
C {devices/lab_pin.sym} 140 4920 0 1 {name=l658 lab=vss}
C {devices/lab_pin.sym} 140 4890 0 1 {name=l659 lab=vss}
T {80 uA from nbr: sources and sinks the
inputs' kick at wake-up} 80 4938 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 4890 0 0 {name=MOA W=24 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 4860 0 1 {name=l660 lab=oa}
C {devices/lab_pin.sym} 460 4890 0 0 {name=l661 lab=vrep}
C {devices/lab_pin.sym} 500 4920 0 1 {name=l662 lab=vo}
C {devices/lab_pin.sym} 500 4890 0 1 {name=l663 lab=vss}
T {L=1, so the mirror's drain step costs
under 10 mV of offset} 440 4938 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 4890 0 0 {name=MOB W=24 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 4860 0 1 {name=l664 lab=vcm}
C {devices/lab_pin.sym} 820 4890 0 0 {name=l665 lab=vcms}
C {devices/lab_pin.sym} 860 4920 0 1 {name=l666 lab=vo}
C {devices/lab_pin.sym} 860 4890 0 1 {name=l667 lab=vss}
T {as MOA, gate on the sense pin} 800 4938 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4890 0 0 {name=MOLA W=24 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 4860 0 1 {name=l668 lab=vdd}
C {devices/lab_pin.sym} 1180 4890 0 0 {name=l669 lab=oa}
C {devices/lab_pin.sym} 1220 4920 0 1 {name=l670 lab=oa}
C {devices/lab_pin.sym} 1220 4890 0 1 {name=l671 lab=vdd}
T {mirror diode, lvt so that MOA keeps its
margin at ss and 1.62 V} 1160 4938 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 4890 0 0 {name=MOLB W=24 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 4860 0 1 {name=l672 lab=vdd}
C {devices/lab_pin.sym} 1540 4890 0 0 {name=l673 lab=oa}
C {devices/lab_pin.sym} 1580 4920 0 1 {name=l674 lab=vcm}
C {devices/lab_pin.sym} 1580 4890 0 1 {name=l675 lab=vdd}
T {output; vcm's 4.2 pF in the CMFBs
makes the dominant pole} 1520 4938 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 4890 0 0 {name=MD10 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 4860 0 1 {name=l676 lab=vrep}
C {devices/lab_pin.sym} 1900 4890 0 0 {name=l677 lab=pd}
C {devices/lab_pin.sym} 1940 4920 0 1 {name=l678 lab=vss}
C {devices/lab_pin.sym} 1940 4890 0 1 {name=l679 lab=vss}
T {vrep to vss} 1880 4938 0 0 0.18 0.18 {}
T {wire load estimate} 0 5100 0 0 0.4 0.4 {}
C {devices/capa.sym} 120 5190 0 0 {name=CW45 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 5160 0 1 {name=l680 lab=pg2}
C {devices/lab_pin.sym} 120 5220 0 1 {name=l681 lab=vss}
C {devices/capa.sym} 300 5190 0 0 {name=CW46 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 5160 0 1 {name=l682 lab=p2d}
C {devices/lab_pin.sym} 300 5220 0 1 {name=l683 lab=vss}
C {devices/capa.sym} 480 5190 0 0 {name=CW47 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 5160 0 1 {name=l684 lab=vrep}
C {devices/lab_pin.sym} 480 5220 0 1 {name=l685 lab=vss}
C {devices/capa.sym} 660 5190 0 0 {name=CW48 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 5160 0 1 {name=l686 lab=oa}
C {devices/lab_pin.sym} 660 5220 0 1 {name=l687 lab=vss}
C {devices/capa.sym} 840 5190 0 0 {name=CW49 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 5160 0 1 {name=l688 lab=vo}
C {devices/lab_pin.sym} 840 5220 0 1 {name=l689 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 4590 0 0 {name=MCV W=20 L=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 4560 0 1 {name=l690 lab=vss}
C {devices/lab_pin.sym} 1900 4590 0 0 {name=l691 lab=vcm}
C {devices/lab_pin.sym} 1940 4620 0 1 {name=l692 lab=vss}
C {devices/lab_pin.sym} 1940 4590 0 1 {name=l693 lab=vss}
T {2 pF on vcm in the cell itself, so that the
driver keeps its margin with no CMFB on vcm} 1880 4638 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 4890 0 0 {name=MD11 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2300 4860 0 1 {name=l694 lab=vdd}
C {devices/lab_pin.sym} 2260 4890 0 0 {name=l695 lab=pdb}
C {devices/lab_pin.sym} 2300 4920 0 1 {name=l696 lab=oa}
C {devices/lab_pin.sym} 2300 4890 0 1 {name=l697 lab=vdd}
T {oa to vdd, so the driver's mirror is off at once
and does not leak into vcm while oa drifts up} 2240 4938 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 4400 0 0 {name=MN2DC W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 4370 0 1 {name=l698 lab=pg2}
C {devices/lab_pin.sym} 100 4400 0 0 {name=l699 lab=vbc}
C {devices/lab_pin.sym} 140 4430 0 1 {name=l700 lab=n2d}
C {devices/lab_pin.sym} 140 4400 0 1 {name=l701 lab=vss}
T {cascode on vbc, as MC2: holds MN2D's Vds
while pg2 moves 0.7 V over the corners} 80 4448 0 0 0.18 0.18 {}
