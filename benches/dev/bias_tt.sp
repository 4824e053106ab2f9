* pielo_bias dev bench, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8

* Run from the repository root after make netlist.
.include build/pielo_bias.spice

* ramp to 10 us, pd high from 20 us, released at 25 us
vdd vdd 0 dc {vsup} pwl(0 0 10u {vsup} 27u {vsup})
vpd pd 0 dc 0 pwl(0 0 20u 0 20.001u {vsup} 25u {vsup} 25.001u 0)
xbias vdd 0 pd nbias pcas ncas vcm vcm pielo_bias

* bank loads
cnb nbias 0 12p
cpc pcas 0 2.5p
cnc ncas 0 2.5p
cvc vcm 0 1p

* W=4 L=1 probe at nbias with its drain at its gate, fed by a copy of nbias so it does not load the line
eprb pdr 0 nbias 0 1
vprb pdr pdx 0
xprb pdx nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

op
let iprobe_ua = i(vprb)*1e6
let iref_ua = @m.xbias.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let idd_ua = -i(vdd)*1e6
echo "operating point"
print v(nbias) v(pcas) v(vcm) iprobe_ua iref_ua idd_ua

tran 2n 27u 0 2n

* supply ramp
meas tran ifinal avg i(vprb) from=19u to=19.9u
meas tran ipeak max i(vprb) from=0 to=19.9u
meas tran t95 when v(vdd)=1.71 rise=1
meas tran i95 find i(vprb) at=t95
let i98 = 0.98*ifinal
meas tran t98 when i(vprb)=i98 rise=1
meas tran v98 find v(vdd) at=t98
let tstart_ns = (t98 - t95)*1e9
if tstart_ns < 0
  let tstart_ns = 0
end
echo "vdd ramp 0 to 1.8 V in 10 us"
print ifinal ipeak i95 t98 v98 tstart_ns

* power-down and release
meas tran ipd avg i(vdd) from=22u to=24.9u
let ipd_na = -ipd*1e9
meas tran ion avg i(vprb) from=26.5u to=27u
let ion98 = 0.98*ion
meas tran trel when i(vprb)=ion98 rise=1 from=25.001u
let trel_ns = (trel - 25.001u)*1e9
meas tran nb200 find v(nbias) at=25.201u
meas tran pc200 find v(pcas) at=25.201u
meas tran vc200 find v(vcm) at=25.201u
meas tran nbend find v(nbias) at=27u
meas tran pcend find v(pcas) at=27u
meas tran vcend find v(vcm) at=27u
echo "power-down at 20 us, release at 25 us"
print ipd_na trel_ns nb200 nbend pc200 pcend vc200 vcend
.endc
.end
