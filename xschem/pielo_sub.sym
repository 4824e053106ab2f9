v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 220 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=app dir=in}
L 4 -120 40 -100 40 {}
T {app} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=apn dir=in}
L 4 -120 60 -100 60 {}
T {apn} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=lop dir=in}
L 4 -120 80 -100 80 {}
T {lop} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=lon dir=in}
L 4 -120 100 -100 100 {}
T {lon} -95 94 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=hip dir=out}
L 4 100 40 120 40 {}
T {hip} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=hin dir=out}
L 4 100 60 120 60 {}
T {hin} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=cmc dir=in}
L 4 -120 120 -100 120 {}
T {cmc} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=nbias dir=in}
L 4 -120 140 -100 140 {}
T {nbias} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=pcas dir=in}
L 4 -120 160 -100 160 {}
T {pcas} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ncas dir=in}
L 4 -120 180 -100 180 {}
T {ncas} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=vcm dir=in}
L 4 -120 200 -100 200 {}
B 5 -122.5 217.5 -117.5 222.5 {name=pd dir=in}
L 4 -120 220 -100 220 {}
T {pd} -95 215 0 0 0.2 0.2 {}
T {vcm} -95 194 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 225 0 0 0.2 0.2 {}
