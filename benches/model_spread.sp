* model_spread: mismatch samples of the gm cell and the subtractor, for the model's mismatch error
* The model bench runs this deck with the kit's mismatch switched on and a fixed seed, and
* repeats the lines between the sample markers once a sample, with # replaced by its number,
* so that every copy draws its own mismatch. The copies share one bias cell, as the bank's do.
.include $ROOT/build/pielo_bias.spice
.include $ROOT/build/pielo_gm.spice
.include $ROOT/build/pielo_cmfb.spice
.include $ROOT/build/pielo_sub.spice

.param code3=1 code2=0 code1=0 code0=0
vdd vdd 0 {vdd}
xbias vdd 0 pd nbias pcas ncas vcm vcm pielo_bias
vpd pd_drive 0 0
.include $ROOT/benches/pins.spice
evcm vcmx 0 vcm 0 1
vsp sp vcmx dc 0 ac 0.5
vsn sn vcmx dc 0 ac -0.5

* sample begin
* gm cell, outputs held
xg# vdd 0 sp sn gop# gon# gcmc# nbias pcas ncas t3 t2 t1 t0 pielo_gm
vgop# vcmx gop# 0
vgon# vcmx gon# 0
xgcm# vdd 0 vcm vcm vcm gcmc# nbias pcas pielo_cmfb
* subtractor with one signal on both pairs, so that its output is the pairs' difference
xs# vdd 0 sp sn sp sn sop# son# scmc# nbias pcas ncas vcm pd pielo_sub
vsop# vcmx sop# 0
vson# vcmx son# 0
xscm# vdd 0 vcm vcm vcm scmc# nbias pcas pielo_cmfb
* sample end

.control
set wr_singlescale
set wr_vecnames
ac lin 1 2e6 2e6
* tables
.endc
.end
