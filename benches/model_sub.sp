* model_sub: the subtractor's admittances from each input pair and its output, its output
* noise and its cubic, for the bank's model
* As in model_gm, the outputs are held at vcm and 0 V sources read the currents into the pins. Each
* copy has its own CMFB on hip/hin, as in the bank.
.include $ROOT/build/pielo_bias.spice
.include $ROOT/build/pielo_sub.spice
.include $ROOT/build/pielo_cmfb.spice

.param code3=1 code2=0 code1=0 code0=0
.param amp1=0.05 amp2=0.1 ftone=5e6
vdd vdd 0 {vdd}
xbias vdd 0 pd nbias pcas ncas vcm vcm pielo_bias
vpd pd_drive 0 0
.include $ROOT/benches/pins.spice

* The drives take vcm through a buffer, so that the held outputs' DC currents do not load
* the bias cell's vcm, which carries no DC load in the bank.
evcm vcmx 0 vcm 0 1

* all-pass pair driven, 1 V differential
vaa aa vcmx dc 0 ac 0.5
vab ab vcmx dc 0 ac -0.5
vsaa aa appa 0
vsab ab apna 0
xa vdd 0 appa apna vcm vcm hipa hina cmca nbias pcas ncas vcm pd pielo_sub
vsoa oa hipa 0
vsob ob hina 0
voa oa vcmx 0
vob ob vcmx 0
xcma vdd 0 oa ob vcm cmca nbias pcas pielo_cmfb
hnp np 0 vsoa 1
hnn nn 0 vsob 1

* low-band pair driven
vba ba vcmx dc 0 ac 0.5
vbb bb vcmx dc 0 ac -0.5
vsba ba lopb 0
vsbb bb lonb 0
xb vdd 0 vcm vcm lopb lonb hipb hinb cmcb nbias pcas ncas vcm pd pielo_sub
vsobp vcmx hipb 0
vsobn vcmx hinb 0
xcmb vdd 0 vcm vcm vcm cmcb nbias pcas pielo_cmfb

* output driven
vsca vcmx appc 0
vscb vcmx lopc 0
xc vdd 0 appc vcm lopc vcm hipc hinc cmcc nbias pcas ncas vcm pd pielo_sub
vsoc oc hipc 0
vsod od hinc 0
voc oc vcmx dc 0 ac 0.5
vod od vcmx dc 0 ac -0.5
xcmc vdd 0 oc od vcm cmcc nbias pcas pielo_cmfb

* two tone amplitudes on the all-pass pair for the cubic
vt1p t1p vcmx dc 0 sin(0 {amp1} {ftone})
vt1n t1n vcmx dc 0 sin(0 {-amp1} {ftone})
xt1 vdd 0 t1p t1n vcm vcm outpt1 outnt1 cmct1 nbias pcas ncas vcm pd pielo_sub
vsot1p vcmx outpt1 0
vsot1n vcmx outnt1 0
xcmt1 vdd 0 vcm vcm vcm cmct1 nbias pcas pielo_cmfb
vt2p t2p vcmx dc 0 sin(0 {amp2} {ftone})
vt2n t2n vcmx dc 0 sin(0 {-amp2} {ftone})
xt2 vdd 0 t2p t2n vcm vcm outpt2 outnt2 cmct2 nbias pcas ncas vcm pd pielo_sub
vsot2p vcmx outpt2 0
vsot2n vcmx outnt2 0
xcmt2 vdd 0 vcm vcm vcm cmct2 nbias pcas pielo_cmfb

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
let imbalance_ua = (i(vsoa)+i(vsob))*5e5
echo "block iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv imbalance_ua $&imbalance_ua"

ac dec 50 1e6 2e9
let ya_re = real(i(vsaa))
let ya_im = imag(i(vsaa))
let yoa_re = real(i(vsoa))
let yoa_im = imag(i(vsoa))
let yb_re = real(i(vsba))
let yb_im = imag(i(vsba))
let yob_re = real(i(vsobp))
let yob_im = imag(i(vsobp))
let yo_re = real(i(vsoc))
let yo_im = imag(i(vsoc))
let yao_re = real(i(vsca))
let yao_im = imag(i(vsca))
let ybo_re = real(i(vscb))
let ybo_im = imag(i(vscb))
wrdata sub_ac.txt ya_re ya_im yoa_re yoa_im yb_re yb_im yob_re yob_im yo_re yo_im yao_re yao_im ybo_re ybo_im

noise v(np,nn) vaa dec 20 1e6 100e6
setplot noise1
wrdata sub_noise.txt onoise_spectrum

save i(vsot1p) i(vsot1n) i(vsot2p) i(vsot2n)
tran 0.5n 1.6u 0 0.5n
linearize
let it1 = i(vsot1p)-i(vsot1n)
let it2 = i(vsot2p)-i(vsot2n)
wrdata sub_tran.txt it1 it2
.endc
.end
