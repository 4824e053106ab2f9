* model_mim: each MIM unit and poly resistor that the bank's signal path uses, for its model
* The model bench lists the units from the netlists below, one unit on one 1 V source each.
.param code3=1 code2=0 code1=0 code0=0
* units

.control
set wr_singlescale
set wr_vecnames
ac lin 1 10e6 10e6
* tables
.endc
.end
