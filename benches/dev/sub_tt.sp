* pielo_sub dev bench, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 sap=1 slp=0 sw=0

* Run from build/ after make netlist, where the cell netlists are.
.include pielo_sub.spice

* the project's CMFB cell
.include pielo_cmfb.spice

* supplies and ideal bias
vdd vdd 0 {vsup}
vdds vdds 0 {vsup}
vcm vcm 0 0.913
ib vdd nb 8.5u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pcas follows vdd: 0.88 V at 1.8 V
vpcas pcas 0 {vsup-0.92}
vncas ncas 0 1.229

* inputs ride on vcm
va va 0 dc 0 ac {sap}
vb vb 0 dc 0 ac {slp}
eap app vcm va 0 0.5
ean apn vcm va 0 -0.5
elp lop vcm vb 0 0.5
eln lon vcm vb 0 -0.5

* cell, its cmfb and the loop probe in cmc
xsub vdds 0 app apn lop lon hip hin cmc nb pcas ncas vcm pielo_sub
xcm vdd 0 hip hin vcm cma nb pcas pielo_cmfb
vprobe cmc cma dc 0 ac {1-sw}
iinj 0 cma dc 0 ac {sw}

* sampler
cshp hip 0 0.5p
cshn hin 0 0.5p

.control
set num_threads=1

* operating point
op
let hip_v = v(hip)
let hin_v = v(hin)
let cm_err_mv = ((v(hip)+v(hin))/2-v(vcm))*1e3
let cmc_v = v(cmc)
let pg_v = v(xsub.pg)
let xp_v = v(xsub.xp)
let sa1_v = v(xsub.sa1)
let pr_v = v(xsub.pr)
let itail_ua = @m.xsub.xmta1.msky130_fd_pr__nfet_01v8[id]*1e6
let iin_gm_ms = @m.xsub.xma1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let ifixed_ua = @m.xsub.xmpf1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let islave_ua = @m.xsub.xmpc1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let icmfb_diode_ua = @m.xcm.xd.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let idd_ma = -i(vdds)*1e3
print hip_v hin_v cm_err_mv cmc_v pg_v xp_v sa1_v pr_v
print itail_ua iin_gm_ms ifixed_ua islave_ua icmfb_diode_ua idd_ma

* gain and bandwidth from the all-pass input
ac dec 40 1e5 1e10
let hd = v(hip)-v(hin)
let gmag = mag(hd)
let gre = real(hd)
let gdb = db(hd)
meas ac gap_1m find gmag at=1e6
meas ac gap_2m find gmag at=2e6
meas ac gap_25m find gmag at=25e6
meas ac gap_re find gre at=2e6
let bwref_ap = db(gap_2m)-3.0103
meas ac bw_ap when gdb=bwref_ap cross=1
let gain_ap = gap_2m*gap_re/abs(gap_re)

* gain and bandwidth from the low-pass input
alterparam sap=0
alterparam slp=1
reset
ac dec 40 1e5 1e10
let hd = v(hip)-v(hin)
let gmag = mag(hd)
let gre = real(hd)
let gdb = db(hd)
meas ac glp_1m find gmag at=1e6
meas ac glp_2m find gmag at=2e6
meas ac glp_25m find gmag at=25e6
meas ac glp_re find gre at=2e6
let bwref_lp = db(glp_2m)-3.0103
meas ac bw_lp when gdb=bwref_lp cross=1
let gain_lp = glp_2m*glp_re/abs(glp_re)

* the first run's results live in plot ac1
let gain_ap = ac1.gain_ap
let mismatch_pct = (ac1.gap_2m/glp_2m-1)*100
let mismatch_25m_pct = (ac1.gap_25m/glp_25m-1)*100
let bw_ap_mhz = ac1.bw_ap/1e6
let bw_lp_mhz = bw_lp/1e6
print gain_ap gain_lp mismatch_pct mismatch_25m_pct bw_ap_mhz bw_lp_mhz

* CM loop by double injection: voltage, then current
alterparam slp=0
alterparam sw=0
reset
ac dec 40 1e4 1e10
let tv = -v(cma)/v(cmc)
alterparam sw=1
reset
ac dec 40 1e4 1e10
let ti = (1+i(vprobe))/(-i(vprobe))
let tvx = ac3.tv
let tloop = (tvx*ti-1)/(tvx+ti+2)
let tmag = mag(tloop)
let tph = cph(tloop)*180/pi
meas ac ugf when tmag=1 fall=1
meas ac ph_ugf find tph at=ugf
let loop_dc_db = db(tmag[0])
let ugf_mhz = ugf/1e6
if tph[0] gt -90
  let pm_deg = 180+ph_ugf
else
  let pm_deg = ph_ugf
end
print loop_dc_db ugf_mhz pm_deg
.endc
.end
