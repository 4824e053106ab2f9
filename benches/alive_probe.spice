* Alive probe: the bias cell's constant-gm core again, with ideal mirrors and its own start
* The alive check scales this probe's current to the bank's nominal reference current, so the
* nominal follows the run's device corner, poly and temperature. Its ideal sources draw nothing
* from vdd. Decks include it after every other device: the kit draws mismatch in netlist order,
* and the bank's devices then keep the draws they had without the probe.

* the core's MN1, MN2 and R1 (pielo_bias), and its mirror ratio I(MN1) / I(MN2)
.param probe_w1=18 probe_w2=18 probe_l=0.5 probe_mirror=5
.param probe_rw=1.41 probe_rl=23.95
* 16 cores in one device each, fingers rather than m copies, for a quarter of the core's mismatch
.param probe_scale=16

* MN2 branch
* The core's cascode holds MN2's drain near 0.25 V; 0.6 V keeps it saturated at every corner,
* and the calibration at tt takes up the difference.
vprobe_drain probe_top 0 0.6
vprobe_sense probe_top probe_d2 0
xprobe_mn2 probe_d2 probe_g probe_s 0 sky130_fd_pr__nfet_01v8_lvt l={probe_l} w={probe_scale*probe_w2} nf={probe_scale}
+ ad={int((probe_scale+1)/2)*probe_w2*0.29} as={int((probe_scale+2)/2)*probe_w2*0.29}
+ pd={2*int((probe_scale+1)/2)*(probe_w2+0.29)} ps={2*int((probe_scale+2)/2)*(probe_w2+0.29)}
xprobe_r1 0 probe_s 0 sky130_fd_pr__res_high_po w={probe_scale*probe_rw} l={probe_rl}

* MN1 diode on the ideal mirror
* The 10 nA start leaves the probe no zero-current state and is 3e-5 of the diode's current.
fprobe_mirror 0 probe_g vprobe_sense {probe_mirror}
iprobe_start 0 probe_g 10n
xprobe_mn1 probe_g probe_g 0 0 sky130_fd_pr__nfet_01v8_lvt l={probe_l} w={probe_scale*probe_w1} nf={probe_scale}
+ ad={int((probe_scale+1)/2)*probe_w1*0.29} as={int((probe_scale+2)/2)*probe_w1*0.29}
+ pd={2*int((probe_scale+1)/2)*(probe_w1+0.29)} ps={2*int((probe_scale+2)/2)*(probe_w1+0.29)}

* one core's MN2 current, which any analysis leaves in @rprobe_unit[i]
fprobe_unit 0 probe_unit vprobe_sense {1/probe_scale}
rprobe_unit probe_unit 0 1
