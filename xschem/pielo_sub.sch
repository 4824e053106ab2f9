v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=app}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=apn}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=lop}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=lon}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=hip}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=hin}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=cmc}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=nbias}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=pcas}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=ncas}
C {devices/ipin.sym} -400 -60 0 0 {name=p13 lab=vcm}
C {devices/ipin.sym} -400 -40 0 0 {name=p14 lab=pd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MA1 W=24 L=0.25 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l2 sig_type=std_logic lab=app}
C {devices/lab_pin.sym} 20 630 0 1 {name=l3 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {AP pair. W=24 L=0.25 nf=4: a small gate on the all-pass
output, which keeps its high-frequency gain, and still Vds
enough for the tails at ss, -40 C} 140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MA2 W=24 L=0.25 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 1 {name=l5 sig_type=std_logic lab=da2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l6 sig_type=std_logic lab=apn}
C {devices/lab_pin.sym} 620 630 0 1 {name=l7 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 620 600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as MA1} 740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MTA1 W=4 L=1 nf=1 mult=22 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l9 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Tail. W=4 L=1 m=22: 22 units of the nbias reference, 176 uA} 140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MTA2 W=4 L=1 nf=1 mult=22 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l13 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 830 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 800 0 1 {name=l16 sig_type=std_logic lab=vss}
T {as MTA1} 740 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MB1 W=24 L=0.25 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l17 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l18 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l19 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {LPF pair, crossed: lop drives hip. As MA1} 1340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MB2 W=24 L=0.25 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l21 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l22 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l23 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as MA1} 1940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MTB1 W=4 L=1 nf=1 mult=22 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l25 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as MTA1} 1340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MTB2 W=4 L=1 nf=1 mult=22 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l29 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as MTA1} 1940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPF1 W=19 L=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {Fixed source. W=19 L=1 m=12: 12 units of MPD,
regular-Vt with vdsat near 0.19 V at ff, 85 C} 140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPC1 W=6.5 L=0.35 nf=1 mult=10 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l37 sig_type=std_logic lab=sq1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 620 30 0 1 {name=l39 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {CM part. W=6.5 L=0.35 m=10: the cmfb diode unit,
regular-Vt as the cell loads; ten units hold the CM
within 20 mV under mismatch} 740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MK1 W=192 L=0.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l41 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l42 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 20 230 0 1 {name=l43 sig_type=std_logic lab=hip}
C {devices/lab_pin.sym} 20 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Cascode. W=192 L=0.5 nf=16: 1.8 uA/um, the
density of the gm cell cascodes, so the CM part
keeps its margin at 1.62 V} 140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPF2 W=19 L=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l46 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l47 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {as MPF1} 1340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPC2 W=6.5 L=0.35 nf=1 mult=10 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l49 sig_type=std_logic lab=sq2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l50 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l51 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as MPC1} 1940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MK2 W=192 L=0.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l53 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l55 sig_type=std_logic lab=hin}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {as MK1} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPD W=18.8 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l58 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l59 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {Local diode. W=18.8 L=1 m=3: three MPF units,
1% narrow to cancel the high band CM offset at tt} 2640 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=MPDC W=24 L=0.5 nf=2 mult=3 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l61 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l62 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l63 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {W=24 L=0.5 m=3: the diode's cascode at the
cascode density, so pd tracks xp} 2640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 600 0 0 {name=MR1 W=3.27 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l65 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l67 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Replica. W=3.27 L=0.25: input density (3 x 24/22),
gates at vcm, so MNB sees the tails' Vds} 2640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 600 0 0 {name=MR2 W=3.27 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l69 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l70 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l71 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 3120 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as MR1} 3240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MNB W=4 L=1 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l73 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W=4 L=1 m=6: six reference units, 48 uA into MPD;
six keep its mismatch near 10 mV of output CM} 2640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RSA W=5.73 L=16.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 970 0 1 {name=l77 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l78 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l79 sig_type=std_logic lab=vss}
T {Degeneration. W=5.73 L=16.7, 1.02 kohm: gm*Rs/2 near 1.3,
so the gain moves less than gm over the corners.
Wide for 0.3% pair matching} 420 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=RSB W=5.73 L=16.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l80 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l81 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l82 sig_type=std_logic lab=vss}
T {as RSA} 1620 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RL1 W=5.73 L=16.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l83 sig_type=std_logic lab=hip}
C {devices/lab_pin.sym} 0 430 0 1 {name=l84 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 400 0 0 {name=l85 sig_type=std_logic lab=vss}
T {Floating load. W=5.73 L=16.5 a half, R_L 1.01 kohm:
gain 0.99 to 1.01 over the corners, 1.005 at tt} 120 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RL2 W=5.73 L=16.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l86 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 600 430 0 1 {name=l87 sig_type=std_logic lab=hin}
C {devices/lab_pin.sym} 580 400 0 0 {name=l88 sig_type=std_logic lab=vss}
T {as RL1} 720 360 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 1300 0 0 {name=CW1 spice_ignore="tcleval($::bare)" m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -400 1270 0 1 {name=l89 sig_type=std_logic lab=hip}
C {devices/lab_pin.sym} -400 1330 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} -280 1300 0 0 {name=CW2 spice_ignore="tcleval($::bare)" m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -280 1270 0 1 {name=l91 sig_type=std_logic lab=hin}
C {devices/lab_pin.sym} -280 1330 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/capa.sym} -160 1300 0 0 {name=CW3 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -160 1270 0 1 {name=l93 sig_type=std_logic lab=app}
C {devices/lab_pin.sym} -160 1330 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} -40 1300 0 0 {name=CW4 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -40 1270 0 1 {name=l95 sig_type=std_logic lab=apn}
C {devices/lab_pin.sym} -40 1330 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 80 1300 0 0 {name=CW5 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 80 1270 0 1 {name=l97 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 80 1330 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1300 0 0 {name=CW6 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l99 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 1300 0 0 {name=CW7 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l101 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 440 1300 0 0 {name=CW8 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l103 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 1300 0 0 {name=CW9 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l105 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 560 1330 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 1300 0 0 {name=CW10 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 1270 0 1 {name=l107 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 680 1330 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} -400 1460 0 0 {name=CW11 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -400 1430 0 1 {name=l109 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -400 1490 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} -280 1460 0 0 {name=CW12 spice_ignore="tcleval($::bare)" m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -280 1430 0 1 {name=l111 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -280 1490 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} -160 1460 0 0 {name=CW13 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -160 1430 0 1 {name=l113 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} -160 1490 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} -40 1460 0 0 {name=CW14 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -40 1430 0 1 {name=l115 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -40 1490 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} 80 1460 0 0 {name=CW15 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 80 1430 0 1 {name=l117 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 80 1490 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1460 0 0 {name=CW16 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l119 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 200 1490 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 1460 0 0 {name=CW17 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l121 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 1490 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 440 1460 0 0 {name=CW18 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l123 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 440 1490 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 1460 0 0 {name=CW19 spice_ignore="tcleval($::bare)" m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 1430 0 1 {name=l125 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 560 1490 0 1 {name=l126 sig_type=std_logic lab=vss}
T {Estimated wire loads} -400 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1700 0 0 {name=KA1 W=30 L=0.25 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l300 sig_type=std_logic lab=hin}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l301 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l302 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l303 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1700 0 0 {name=KA2 W=30 L=0.25 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1670 0 1 {name=l304 sig_type=std_logic lab=hip}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l305 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l306 sig_type=std_logic lab=da2}
C {devices/lab_pin.sym} 620 1700 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1700 0 0 {name=KB1 W=30 L=0.25 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1670 0 1 {name=l308 sig_type=std_logic lab=hip}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l309 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l310 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1220 1700 0 1 {name=l311 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1700 0 0 {name=KB2 W=30 L=0.25 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l312 sig_type=std_logic lab=hin}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l313 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l314 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1820 1700 0 1 {name=l315 sig_type=std_logic lab=vss}
T {NMOS cascodes on ncas, W=30 L=0.25 nf=3: no Miller capacitance on the inputs,
no kickback of the high band into the low band} 0 1600 0 0 0.3 0.3 {}
C {devices/capa.sym} 2200 1300 0 0 {name=CW20 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 1270 0 1 {name=l330 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 2200 1330 0 1 {name=l331 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 1300 0 0 {name=CW21 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 1270 0 1 {name=l332 sig_type=std_logic lab=da2}
C {devices/lab_pin.sym} 2300 1330 0 1 {name=l333 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 1300 0 0 {name=CW22 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 1270 0 1 {name=l334 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 2400 1330 0 1 {name=l335 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2500 1300 0 0 {name=CW23 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1270 0 1 {name=l336 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 2500 1330 0 1 {name=l337 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1300 0 0 {name=CW24 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 1270 0 1 {name=l338 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2600 1330 0 1 {name=l339 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2700 1300 0 0 {name=CW25 spice_ignore="tcleval($::bare)" m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 1270 0 1 {name=l340 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2700 1330 0 1 {name=l341 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RQ1 W=6 L=2.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l920 lab=vdd}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l921 lab=sq1}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l922 lab=vss}
T {221 ohm: the cmfb master's
degeneration scaled to ten units} 560 -252 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=RQ2 W=6 L=2.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l923 lab=vdd}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l924 lab=sq2}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l925 lab=vss}
T {as RQ1} 1760 -252 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CSA model=cap_mim_m3_1 W=18.9 L=18.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l930 lab=sa2}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l931 lab=sa1}
T {Zero. 18.9 um, 0.72 pF across RSA: the zero sits 7% under
the output pole (R_L into 0.7 pF with the sampler) at tt,
17% under at ss_cold and 5% over at ff_hot, the MIM that
gives the best sum at the worst corner; the band then
ends near gm/C_L, about 500 MHz} 420 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CSB model=cap_mim_m3_1 W=18.9 L=18.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l932 lab=sb2}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l933 lab=sb1}
T {as CSA} 1620 1160 0 0 0.2 0.2 {}
T {power-down} 0 2030 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2120 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 2090 0 1 {name=l934 lab=vdd}
C {devices/lab_pin.sym} 100 2120 0 0 {name=l935 lab=pd}
C {devices/lab_pin.sym} 140 2150 0 1 {name=l936 lab=pdbl}
C {devices/lab_pin.sym} 140 2120 0 1 {name=l937 lab=vdd}
T {local pd inverter} 80 2168 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2120 0 0 {name=MIN W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2090 0 1 {name=l938 lab=pdbl}
C {devices/lab_pin.sym} 460 2120 0 0 {name=l939 lab=pd}
C {devices/lab_pin.sym} 500 2150 0 1 {name=l940 lab=vss}
C {devices/lab_pin.sym} 500 2120 0 1 {name=l941 lab=vss}
T {local pd inverter} 440 2168 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2120 0 0 {name=MPU W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2090 0 1 {name=l942 lab=vdd}
C {devices/lab_pin.sym} 820 2120 0 0 {name=l943 lab=pdbl}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l944 lab=pg}
C {devices/lab_pin.sym} 860 2120 0 1 {name=l945 lab=vdd}
T {pg to vdd: with the high band's pins at vss in
power-down, a floating pg let the sources leak 1 uA} 800 2168 0 0 0.18 0.18 {}
