* bq2_f0: second biquad alone, AC response from its input pins to its output pins
* The bias cell, the first biquad and the load's leaves are their schematic netlists.
.include $ROOT/spice/pielo_lp_bq1.spice
.include $ROOT/spice/pielo_lp_bq2.spice
.include $ROOT/build/pielo_bias.spice
.include $ROOT/build/pielo_gm.spice
.include $ROOT/build/pielo_cmfb.spice
.include $ROOT/build/pielo_sub.spice

.param code3=1 code2=0 code1=0 code0=0
vdd vdd 0 {vdd}

xbias vdd 0 pd nbias pcas ncas vcm vcm pielo_bias

* fed as in the bank: the first biquad and the wiring between the two
xfeed vdd 0 inp inn midp midn vcm nbias pcas ncas t3 t2 t1 t0 pielo_lp_bq1
cwmp midp 0 30f
cwmn midn 0 30f

xdut vdd 0 midp midn lpp lpn vcm nbias pcas ncas t3 t2 t1 t0 pielo_lp_bq2

* load as in the bank: the subtractor's input, and the low band's output resistor and sampler
* The subtractor's all-pass inputs sit on vcm, where the all-pass output rests.
xsub vdd 0 vcm vcm lpp lpn hip hin cmcs nbias pcas ncas vcm pd pielo_sub
xcms vdd 0 hip hin vcm cmcs nbias pcas pielo_cmfb
cwip lpp 0 15f
cwin lpn 0 15f
xrlp lpp lop 0 sky130_fd_pr__res_high_po w=5.73 l=9
xrln lpn lon 0 sky130_fd_pr__res_high_po w=5.73 l=9
cwlp lop 0 40f
cwln lon 0 40f
cslp lop 0 500f
csln lon 0 500f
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
let lo_cm_mv = (v(lop)+v(lon))*500
let hi_cm_mv = (v(hip)+v(hin))*500
set alive_op = "iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&lo_cm_mv hi_cm_mv $&hi_cm_mv"

ac dec 200 1e6 100e6
let h = (v(lpp)-v(lpn))/(v(midp)-v(midn))
let h_re = real(h)
let h_im = imag(h)
let bq2_mag = mag(h)
meas ac bq2_gain_2mhz find bq2_mag at=2e6
let lo_2mhz_db = db(bq2_gain_2mhz)
echo "alive $alive_op lo_2mhz_db $&lo_2mhz_db"
wrdata bq2_ac.txt h_re h_im
.endc
.end
