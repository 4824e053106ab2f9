* split: 2 us linear chirp, 1 to 100 MHz from zero phase, 200 mVpp differential
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}

.param f0=1e6 f1=100e6 tchirp=2e-6 amp=0.05
bsp sp vcm v = time < tchirp ? amp*sin(2*pi*(f0*time + 0.5*(f1-f0)/tchirp*time*time)) : 0
bsn sn vcm v = time < tchirp ? -amp*sin(2*pi*(f0*time + 0.5*(f1-f0)/tchirp*time*time)) : 0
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

save v(inp) v(inn) v(xdut.app) v(xdut.apn) v(lop) v(lon) v(hip) v(hin)
tran 0.1n 2.05u 0 0.1n
linearize
let vin = v(inp)-v(inn)
let ap = v(xdut.app)-v(xdut.apn)
let lo = v(lop)-v(lon)
let hi = v(hip)-v(hin)
wrdata split.txt vin ap lo hi
.endc
.end
