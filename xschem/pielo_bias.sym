v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=pd dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=nbias dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=pcas dir=out}
B 5 137.5 17.5 142.5 22.5 {name=ncas dir=out}
B 5 137.5 57.5 142.5 62.5 {name=vcm dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=vcms dir=in}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 55 0 0 0.2 0.2 {}
T {pd} -115 -5 0 0 0.2 0.2 {}
T {nbias} 115 -65 0 1 0.2 0.2 {}
T {pcas} 115 -25 0 1 0.2 0.2 {}
T {ncas} 115 15 0 1 0.2 0.2 {}
T {vcm} 115 55 0 1 0.2 0.2 {}
T {vcms} -115 35 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 125 -95 0 0 0.2 0.2 {}
