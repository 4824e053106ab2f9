* pd_current: supply current in power-down, after an enabled stretch
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}

vsp sp vcm 0
vsn sn vcm 0
vpd pd_drive 0 pwl(0 0 300n 0 {300n+tedge} {vdd})

.control
set wr_singlescale
set wr_vecnames
op
let iref_ua = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let probe_ua = @rprobe_unit[i]*1e6
let rpoly_ohm = -1/i(vrpoly)
let temp_c = @rtemp[temp]
let vcm_mv = v(vcm)*1e3
let lo_cm_mv = (v(lop)+v(lon))*500
let hi_cm_mv = (v(hip)+v(hin))*500
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&lo_cm_mv hi_cm_mv $&hi_cm_mv"

save v(pd) i(vdd)
tran 1n 3u 0 5n
linearize
let pd = v(pd)
let idd = -i(vdd)
wrdata pd_current.txt pd idd
.endc
.end
