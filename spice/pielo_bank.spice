* pielo_bank: two-band analysis filter bank, top level

.subckt pielo_bank inp inn lop lon hip hin vcm t3 t2 t1 t0 pd vdd vss
xbias vdd vss pd nbias pcas ncas vcm vcm pielo_bias
xlpf vdd vss inp inn lpp lpn vcm nbias pcas ncas t3 t2 t1 t0 pielo_lpf
xap vdd vss inp inn app apn vcm nbias pcas ncas t3 t2 t1 t0 pd pielo_ap
xsub vdd vss app apn lpp lpn hip hin cmcs nbias pcas ncas vcm pd pielo_sub
xcms vdd vss hip hin vcm cmcs nbias pcas pielo_cmfb

* The low band reaches its pins through the load's poly, so that with the sampler it
* takes the high band's output response and the two still sum to the all-pass output.
* W=5.73 L=9, 580 ohm: into 0.54 pF it fits the subtractor's pole and zero.
xrlp lpp lop vss sky130_fd_pr__res_high_po w=5.73 l=9
xrln lpn lon vss sky130_fd_pr__res_high_po w=5.73 l=9

* power-down: both bands' pins held at vss, so that a sampler sees a known level
xpdlp lop pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpdln lon pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpdhp hip pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpdhn hin pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* estimated wiring: bias lines run the length of the bank
cwnb nbias vss 150f
cwpc pcas vss 150f
cwnc ncas vss 150f
cwvc vcm vss 100f
cwip lpp vss 15f
cwin lpn vss 15f
cwlp lop vss 40f
cwln lon vss 40f
cwhp hip vss 30f
cwhn hin vss 30f
cwcs cmcs vss 15f

* the all-pass output's route to the subtractor, over the input-driven shield
cwap app inp 30f
cwan apn inn 30f
.ends pielo_bank
