v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 120 100 120 {}
L 4 -100 -100 -100 120 {}
L 4 100 -100 100 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 5 -98 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} 5 106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=in}
L 4 -120 -80 -100 -80 {}
T {inp} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
L 4 -120 -60 -100 -60 {}
T {inn} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=outp dir=out}
L 4 100 -80 120 -80 {}
T {outp} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outn dir=out}
L 4 100 -60 120 -60 {}
T {outn} 95 -66 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=cmc dir=in}
L 4 -120 -40 -100 -40 {}
T {cmc} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=nbias dir=in}
L 4 -120 -20 -100 -20 {}
T {nbias} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pcas dir=in}
L 4 -120 0 -100 0 {}
T {pcas} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ncas dir=in}
L 4 -120 20 -100 20 {}
T {ncas} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t3 dir=in}
L 4 -120 40 -100 40 {}
T {t3} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t2 dir=in}
L 4 -120 60 -100 60 {}
T {t2} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t1 dir=in}
L 4 -120 80 -100 80 {}
T {t1} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t0 dir=in}
L 4 -120 100 -100 100 {}
T {t0} -95 94 0 0 0.2 0.2 {}
T {@symname} 0 -140 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -120 0 0 0.25 0.25 {}
