* ap_f0: the all-pass alone, AC response from its input pins to its output pins
* The bias cell and the load's leaves are their schematic netlists from make netlist.
.include $ROOT/spice/pielo_ap.spice
.include $ROOT/build/pielo_bias.spice
.include $ROOT/build/pielo_sub.spice
.include $ROOT/build/pielo_gm_lin.spice
.include $ROOT/build/pielo_gm_lean.spice
.include $ROOT/build/pielo_cmfb.spice
.include $ROOT/build/pielo_cmfb_lean.spice

.param code3=1 code2=0 code1=0 code0=0
vdd vdd 0 {vdd}

xbias vdd 0 pd nbias pcas ncas vcm vcm pielo_bias
xdut vdd 0 inp inn app apn vcm nbias pcas ncas t3 t2 t1 t0 pd pielo_ap

* load as in the bank: the subtractor's all-pass input, its route over the input-driven
* shield, and the high band's CMFB, wiring and samplers; the low band's input rests on vcm
xsub vdd 0 app apn vcm vcm hip hin cmcs nbias pcas ncas vcm pd pielo_sub
xcms vdd 0 hip hin vcm cmcs nbias pcas pielo_cmfb
cwap app inp 30f
cwan apn inn 30f
cwhp hip 0 30f
cwhn hin 0 30f
cwcs cmcs 0 15f
cshp hip 0 500f
cshn hin 0 500f

* source legs of 25 ohm riding on vcm, pd low
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 25
rsn sn inn 25
vpd pd_drive 0 0
.include $ROOT/benches/pins.spice

* the alive check's probe, after every other device, so that under mismatch they keep their draws
.include $ROOT/benches/alive_probe.spice

.control
set wr_singlescale
set wr_vecnames
op
let iref_ua = @m.xbias.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let probe_ua = @rprobe_unit[i]*1e6
let rpoly_ohm = -1/i(vrpoly)
let temp_c = @rtemp[temp]
let vcm_mv = v(vcm)*1e3
* The alive line's low band is the all-pass here and its high band the subtractor's output.
let lo_cm_mv = (v(app)+v(apn))*500
let hi_cm_mv = (v(hip)+v(hin))*500
set alive_op = "iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&lo_cm_mv hi_cm_mv $&hi_cm_mv"

ac dec 200 1e6 100e6
let h = (v(app)-v(apn))/(v(inp)-v(inn))
let h_re = real(h)
let h_im = imag(h)
let ap_mag = mag(h)
meas ac ap_gain_2mhz find ap_mag at=2e6
let lo_2mhz_db = db(ap_gain_2mhz)
echo "alive $alive_op lo_2mhz_db $&lo_2mhz_db"
wrdata ap_ac.txt h_re h_im
.endc
.end
