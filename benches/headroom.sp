* headroom: operating point of the bank, input at rest
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}

vsp sp vcm 0
vsn sn vcm 0
vpd pd_drive 0 0

.control
op
let iref_ua = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let probe_ua = @rprobe_unit[i]*1e6
let rpoly_ohm = -1/i(vrpoly)
let temp_c = @rtemp[temp]
let vcm_mv = v(vcm)*1e3
let lo_cm_mv = (v(lop)+v(lon))*500
let hi_cm_mv = (v(hip)+v(hin))*500
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&lo_cm_mv hi_cm_mv $&hi_cm_mv"

* pielo.headroom writes a vds and vdsat line for every kit MOSFET here
.endc
.end
