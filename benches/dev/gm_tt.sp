* pielo_gm with its CMFB at tt: Gm at one trim code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* Run from build/ after make netlist. Set the code below; the ladder in the README is this
* deck run at each of the 16 codes.
.include pielo_gm.spice
.include pielo_cmfb.spice
.param code3=1 code2=0 code1=0 code0=0

* bias lines at their tt values from the bias cell
vdd vdd 0 1.8
vcm vcm 0 0.913
vpcas pcas 0 0.880
vncas ncas 0 1.229
ib vdd nb 8.5u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

vt3 t3 0 {1.8*code3}
vt2 t2 0 {1.8*code2}
vt1 t1 0 {1.8*code1}
vt0 t0 0 {1.8*code0}

* outputs held at vcm, so the AC current into them is the cell's
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5
x1 vdd 0 inp inn op on cmc nb pcas ncas t3 t2 t1 t0 pielo_gm
xcm vdd 0 op on vcm cmc nb pcas pielo_cmfb
vop op vcm 0
von on vcm 0

* a second cell with its inputs at rest and its outputs driven, for the output conductance
x2 vdd 0 vcm vcm op2 on2 cmc2 nb pcas ncas t3 t2 t1 t0 pielo_gm
xcm2 vdd 0 op2 on2 vcm cmc2 nb pcas pielo_cmfb
vop2 op2 vcm dc 0 ac 0.5
von2 on2 vcm dc 0 ac -0.5

.control
set num_threads=1
op
print v(cmc) v(x1.s1) v(x1.d1)
ac lin 1 1e6 1e6
let gm_us = mag(i(vop))*1e6
let gout_us = mag(real(i(vop2)))*1e6/0.5
let cell_gain = gm_us/gout_us
print gm_us gout_us cell_gain
.endc
.end
