* thd: 5 MHz tone, 200 mVpp differential, low band
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}
.options reltol=1e-5

.param ftone=5e6
* amp is each leg's peak, a quarter of the differential peak-to-peak
.param amp=0.05
vsp sp vcm dc 0 sin(0 {amp} {ftone})
vsn sn vcm dc 0 sin(0 {-amp} {ftone})
vpd pd_drive 0 0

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

save v(lop) v(lon)
tran 0.5n 3.2u 0 0.5n
linearize
let lo = v(lop)-v(lon)
wrdata thd.txt lo
.endc
.end
