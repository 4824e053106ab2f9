* Pielo bank under test: 50 ohm differential source from the vcm pin, sampler loads

.include $ROOT/spice/pielo_lp_bq1.spice
.include $ROOT/spice/pielo_lp_bq2.spice
.include $ROOT/spice/pielo_lpf.spice
.include $ROOT/spice/pielo_ap.spice
.include $ROOT/spice/pielo_bank.spice

.param code3=1 code2=0 code1=0 code0=0

xdut inp inn lop lon hip hin vcm t3 t2 t1 t0 pd vdd 0 pielo_bank
.include $ROOT/benches/pins.spice

* 25 ohm a leg; the deck's sources sp and sn ride on vcm
rsp sp inp 25
rsn sn inn 25

* sampler inputs
cslp lop 0 500f
csln lon 0 500f
cshp hip 0 500f
cshn hin 0 500f

* the alive check's probe, after every other device, so that under mismatch they keep their draws
.include $ROOT/benches/alive_probe.spice
