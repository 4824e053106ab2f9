* model_gm: one gm cell's admittances, output noise and cubic, for the bank's model
* Every cell runs with the real bias cell and a CMFB on its output node. The outputs are
* held at vcm by sources, and 0 V sources between the pins and the drives read the currents
* into the pins.
.include $ROOT/build/pielo_bias.spice
.include $ROOT/build/pielo_gm.spice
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

* input driven: y11, y21 and the output noise
via ia vcmx dc 0 ac 0.5
vib ib vcmx dc 0 ac -0.5
vsia ia inpa 0
vsib ib inna 0
xa vdd 0 inpa inna outpa outna cmca nbias pcas ncas t3 t2 t1 t0 pielo_gm
vsoa oa outpa 0
vsob ob outna 0
voa oa vcmx 0
vob ob vcmx 0
xcma vdd 0 oa ob vcm cmca nbias pcas pielo_cmfb
hnp np 0 vsoa 1
hnn nn 0 vsob 1

* output driven: y12, y22 and the CMFB's input admittance
vsic vcmx inpc 0
vsid vcmx innc 0
xc vdd 0 inpc innc outpc outnc cmcc nbias pcas ncas t3 t2 t1 t0 pielo_gm
vsoc oc outpc 0
vsod od outnc 0
voc oc vcmx dc 0 ac 0.5
vod od vcmx dc 0 ac -0.5
vscp oc cmfbp 0
vscn od cmfbn 0
xcmc vdd 0 cmfbp cmfbn vcm cmcc nbias pcas pielo_cmfb

* two tone amplitudes (peak differential 2*amp1, 2*amp2) for the cubic
vt1p t1p vcmx dc 0 sin(0 {amp1} {ftone})
vt1n t1n vcmx dc 0 sin(0 {-amp1} {ftone})
xt1 vdd 0 t1p t1n outpt1 outnt1 cmct1 nbias pcas ncas t3 t2 t1 t0 pielo_gm
vsot1p vcmx outpt1 0
vsot1n vcmx outnt1 0
xcmt1 vdd 0 vcm vcm vcm cmct1 nbias pcas pielo_cmfb
vt2p t2p vcmx dc 0 sin(0 {amp2} {ftone})
vt2n t2n vcmx dc 0 sin(0 {-amp2} {ftone})
xt2 vdd 0 t2p t2n outpt2 outnt2 cmct2 nbias pcas ncas t3 t2 t1 t0 pielo_gm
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

ac dec 50 1e6 100e6
* Each admittance is half the difference of the two sides' currents. The trim ladder is not
* symmetric about its midpoint, so one side's current alone carries a phase, changing with the
* code, that the differential signal does not.
let y11 = (i(vsia)-i(vsib))/2
let y21 = (i(vsoa)-i(vsob))/2
let y12 = (i(vsic)-i(vsid))/2
let y22 = (i(vsoc)-i(vsod))/2
let ycm = i(vscp)
let y11_re = real(y11)
let y11_im = imag(y11)
let y21_re = real(y21)
let y21_im = imag(y21)
let y12_re = real(y12)
let y12_im = imag(y12)
let y22_re = real(y22)
let y22_im = imag(y22)
let ycm_re = real(ycm)
let ycm_im = imag(ycm)
wrdata gm_ac.txt y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im ycm_re ycm_im

noise v(np,nn) via dec 20 1e6 100e6
setplot noise1
wrdata gm_noise.txt onoise_spectrum

save i(vsot1p) i(vsot1n) i(vsot2p) i(vsot2n)
tran 0.5n 1.6u 0 0.5n
linearize
let it1 = i(vsot1p)-i(vsot1n)
let it2 = i(vsot2p)-i(vsot2n)
wrdata gm_tran.txt it1 it2
.endc
.end
