* noise: low-band output noise from .noise, 1 to 25 MHz
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}

vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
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

noise v(lop,lon) vsp lin 241 1e6 25e6
setplot noise1
let frequency_noise = frequency
wrdata noise.txt onoise_spectrum
.endc
.end
