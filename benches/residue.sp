* residue: low band left in the high band at 2 MHz, nominal code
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
set alive_op = "iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&lo_cm_mv hi_cm_mv $&hi_cm_mv"

ac dec 20 1e6 4e6
let vin_mag = mag(v(inp)-v(inn))
let lo_mag = mag(v(lop)-v(lon))
let hi_mag = mag(v(hip)-v(hin))
meas ac lo_gain_2mhz find lo_mag at=2e6
meas ac in_gain_2mhz find vin_mag at=2e6
let lo_2mhz_db = db(lo_gain_2mhz/in_gain_2mhz)
echo "alive $alive_op lo_2mhz_db $&lo_2mhz_db"
wrdata residue.txt vin_mag hi_mag
.endc
.end
