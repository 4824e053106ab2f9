* bias_start: supply ramped from 0 over 10 us with pd low, then a DC sweep of the supply
.include $ROOT/benches/fixture.spice
.param tramp=10u
vdd vdd 0 pwl(0 0 {tramp} {vdd} 14u {vdd})

vsp sp vcm 0
vsn sn vcm 0
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vcm) v(lop) v(lon) v(hip) v(hin) @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id] i(vrpoly)
tran 5n 14u 0 5n
let iref_ua = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let vcm_mv = v(vcm)*1e3
let lo_cm_mv = (v(lop)+v(lon))*500
let hi_cm_mv = (v(hip)+v(hin))*500
let last = length(vcm_mv) - 1
let probe_ua = @rprobe_unit[i]*1e6
let rpoly_ohm = -1/i(vrpoly)
let rpoly_end = rpoly_ohm[last]
let temp_c = @rtemp[temp]
let iref_end = iref_ua[last]
let vcm_end = vcm_mv[last]
let lo_end = lo_cm_mv[last]
let hi_end = hi_cm_mv[last]
echo "alive iref_ua $&iref_end probe_ua $&probe_ua rpoly_ohm $&rpoly_end temp_c $&temp_c vcm_mv $&vcm_end lo_cm_mv $&lo_end hi_cm_mv $&hi_end"
linearize
let vdd = v(vdd)
let iref = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
wrdata bias_start.txt vdd iref

* 50 mV steps: finer ones only add points that need ngspice's convergence fallbacks
dc vdd 0 2.0 0.05
let vdd = v(vdd)
let iref = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
wrdata bias_dc.txt vdd iref
.endc
.end
