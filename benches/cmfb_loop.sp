* cmfb_loop: common-mode loop gain of every node, by double injection in its cmc line, and
* of the vcm driver, by double injection at its sense pin
* Each loop has its own bias cell. A next-stage cell that hangs on the node drives a copy of
* its own node, closed by its own CMFB, and inputs from other filter nodes rest at vcm.
* The input legs ride on vcm as in the bench fixture, so the all-pass output reaches vcm
* through its feed-forward MIMs here as it does in the bank.

* copied from the level files (MIM sides in um), and checked against them by the tests
* pielo_lp_bq1
.param bq1_n1_mim=14.92 bq1_n1_units=4 bq1_n2_mim=20.53 bq1_n2_units=8
.param bq1_n1_wire=20f bq1_n2_wire=20f bq1_cmc_wire=15f
* pielo_lp_bq2
.param bq2_n1_mim=24.16 bq2_n1_units=4 bq2_n2_mim=23.08 bq2_n2_units=2
.param bq2_n1_wire=20f bq2_n2_wire=20f bq2_cmc_wire=15f
* pielo_lpf
.param lpf_mid_wire=30f
* pielo_ap
.param ap_n1_mim=24.85 ap_n1_units=4 ap_ff_mim=26.42 ap_ff_units=2
.param ap_n1_wire=20f ap_n2_wire=100f ap_n2_shield_wire=15f ap_cmc_wire=15f
* pielo_bank
.param bank_nbias_wire=150f bank_pcas_wire=150f bank_ncas_wire=150f bank_vcm_wire=100f
.param bank_ap_wire=30f bank_lo_wire=40f bank_hi_wire=30f bank_cmc_wire=15f
.param bank_lo_int_wire=15f bank_lo_res_l=9

* bank fixture: source legs and samplers
.param source_leg=25 sampler=500f

.param sw=0 code3=1 code2=0 code1=0 code0=0
vdd vdd 0 {vdd}

* pd and trim levels, each reaching its pins through 1 kohm
vpd pdrive 0 0
vt3 t3 0 {vdd*code3}
vt2 t2 0 {vdd*code2}
vt1 t1 0 {vdd*code1}
vt0 t0 0 {vdd*code0}

* a strip of the bias cell's poly and a temperature probe, for the alive check (as in pins.spice)
vrpoly rpoly 0 1
xrpoly rpoly 0 0 sky130_fd_pr__res_high_po w=1.41 l=75.05
vtemp tprobe 0 0
rtemp tprobe 0 1k

* loop 1, bq1 node 1: input, feedback and damping cells; bq1's integrator hangs on it
xbias1 vdd 0 pd1 nb1 pc1 nc1 vcm1 vcm1 pielo_bias
rpd1 pdrive pd1 1k
rt1_3 t3 t1_3 1k
rt1_2 t2 t1_2 1k
rt1_1 t1 t1_1 1k
rt1_0 t0 t1_0 1k
cwnb1 nb1 0 {bank_nbias_wire}
cwpc1 pc1 0 {bank_pcas_wire}
cwnc1 nc1 0 {bank_ncas_wire}
cwvc1 vcm1 0 {bank_vcm_wire}
rs1p vcm1 s1p {source_leg}
rs1n vcm1 s1n {source_leg}

xin1 vdd 0 s1p s1n n1p n1n cl1 nb1 pc1 nc1 t1_3 t1_2 t1_1 t1_0 pielo_gm
xfb1 vdd 0 vcm1 vcm1 n1p n1n cl1 nb1 pc1 nc1 t1_3 t1_2 t1_1 t1_0 pielo_gm
xdm1 vdd 0 n1n n1p n1p n1n cl1 nb1 pc1 nc1 t1_3 t1_2 t1_1 t1_0 pielo_gm
xcm1 vdd 0 n1p n1n vcm1 cd1 nb1 pc1 pielo_cmfb
xc1p n1p 0 sky130_fd_pr__cap_mim_m3_1 w={bq1_n1_mim} l={bq1_n1_mim} m={bq1_n1_units}
xc1n n1n 0 sky130_fd_pr__cap_mim_m3_1 w={bq1_n1_mim} l={bq1_n1_mim} m={bq1_n1_units}
cw1p n1p 0 {bq1_n1_wire}
cw1n n1n 0 {bq1_n1_wire}
cwc1 cl1 0 {bq1_cmc_wire}
vpr1 cl1 cd1 dc 0 ac {1-sw}
iin1 0 cd1 dc 0 ac {sw}

xla1 vdd 0 n1p n1n a1p a1n ca1 nb1 pc1 nc1 t1_3 t1_2 t1_1 t1_0 pielo_gm
xca1 vdd 0 a1p a1n vcm1 ca1 nb1 pc1 pielo_cmfb
xcla1p a1p 0 sky130_fd_pr__cap_mim_m3_1 w={bq1_n2_mim} l={bq1_n2_mim} m={bq1_n2_units}
xcla1n a1n 0 sky130_fd_pr__cap_mim_m3_1 w={bq1_n2_mim} l={bq1_n2_mim} m={bq1_n2_units}
cwa1p a1p 0 {bq1_n2_wire}
cwa1n a1n 0 {bq1_n2_wire}
cwca1 ca1 0 {bq1_cmc_wire}

* loop 2, bq1 node 2: integrator cell; bq1's feedback cell and bq2's input cell hang on it
xbias2 vdd 0 pd2 nb2 pc2 nc2 vcm2 vcm2 pielo_bias
rpd2 pdrive pd2 1k
rt2_3 t3 t2_3 1k
rt2_2 t2 t2_2 1k
rt2_1 t1 t2_1 1k
rt2_0 t0 t2_0 1k
cwnb2 nb2 0 {bank_nbias_wire}
cwpc2 pc2 0 {bank_pcas_wire}
cwnc2 nc2 0 {bank_ncas_wire}
cwvc2 vcm2 0 {bank_vcm_wire}

xint2 vdd 0 vcm2 vcm2 n2p n2n cl2 nb2 pc2 nc2 t2_3 t2_2 t2_1 t2_0 pielo_gm
xcm2 vdd 0 n2p n2n vcm2 cd2 nb2 pc2 pielo_cmfb
xc2p n2p 0 sky130_fd_pr__cap_mim_m3_1 w={bq1_n2_mim} l={bq1_n2_mim} m={bq1_n2_units}
xc2n n2n 0 sky130_fd_pr__cap_mim_m3_1 w={bq1_n2_mim} l={bq1_n2_mim} m={bq1_n2_units}
cw2p n2p 0 {bq1_n2_wire}
cw2n n2n 0 {bq1_n2_wire}
cwm2p n2p 0 {lpf_mid_wire}
cwm2n n2n 0 {lpf_mid_wire}
cwc2 cl2 0 {bq1_cmc_wire}
vpr2 cl2 cd2 dc 0 ac {1-sw}
iin2 0 cd2 dc 0 ac {sw}

xla2 vdd 0 n2n n2p a2p a2n ca2 nb2 pc2 nc2 t2_3 t2_2 t2_1 t2_0 pielo_gm
xca2 vdd 0 a2p a2n vcm2 ca2 nb2 pc2 pielo_cmfb
xcla2p a2p 0 sky130_fd_pr__cap_mim_m3_1 w={bq1_n1_mim} l={bq1_n1_mim} m={bq1_n1_units}
xcla2n a2n 0 sky130_fd_pr__cap_mim_m3_1 w={bq1_n1_mim} l={bq1_n1_mim} m={bq1_n1_units}
cwa2p a2p 0 {bq1_n1_wire}
cwa2n a2n 0 {bq1_n1_wire}
cwca2 ca2 0 {bq1_cmc_wire}

xlb2 vdd 0 n2p n2n b2p b2n cb2 nb2 pc2 nc2 t2_3 t2_2 t2_1 t2_0 pielo_gm
xcb2 vdd 0 b2p b2n vcm2 cb2 nb2 pc2 pielo_cmfb
xclb2p b2p 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n1_mim} l={bq2_n1_mim} m={bq2_n1_units}
xclb2n b2n 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n1_mim} l={bq2_n1_mim} m={bq2_n1_units}
cwb2p b2p 0 {bq2_n1_wire}
cwb2n b2n 0 {bq2_n1_wire}
cwcb2 cb2 0 {bq2_cmc_wire}

* loop 3, bq2 node 1: input, feedback and damping cells; bq2's integrator hangs on it
xbias3 vdd 0 pd3 nb3 pc3 nc3 vcm3 vcm3 pielo_bias
rpd3 pdrive pd3 1k
rt3_3 t3 t3_3 1k
rt3_2 t2 t3_2 1k
rt3_1 t1 t3_1 1k
rt3_0 t0 t3_0 1k
cwnb3 nb3 0 {bank_nbias_wire}
cwpc3 pc3 0 {bank_pcas_wire}
cwnc3 nc3 0 {bank_ncas_wire}
cwvc3 vcm3 0 {bank_vcm_wire}

xin3 vdd 0 vcm3 vcm3 n3p n3n cl3 nb3 pc3 nc3 t3_3 t3_2 t3_1 t3_0 pielo_gm
xfb3 vdd 0 vcm3 vcm3 n3p n3n cl3 nb3 pc3 nc3 t3_3 t3_2 t3_1 t3_0 pielo_gm
xdm3 vdd 0 n3n n3p n3p n3n cl3 nb3 pc3 nc3 t3_3 t3_2 t3_1 t3_0 pielo_gm
xcm3 vdd 0 n3p n3n vcm3 cd3 nb3 pc3 pielo_cmfb
xc3p n3p 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n1_mim} l={bq2_n1_mim} m={bq2_n1_units}
xc3n n3n 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n1_mim} l={bq2_n1_mim} m={bq2_n1_units}
cw3p n3p 0 {bq2_n1_wire}
cw3n n3n 0 {bq2_n1_wire}
cwc3 cl3 0 {bq2_cmc_wire}
vpr3 cl3 cd3 dc 0 ac {1-sw}
iin3 0 cd3 dc 0 ac {sw}

xla3 vdd 0 n3p n3n a3p a3n ca3 nb3 pc3 nc3 t3_3 t3_2 t3_1 t3_0 pielo_gm
xca3 vdd 0 a3p a3n vcm3 ca3 nb3 pc3 pielo_cmfb
xcla3p a3p 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n2_mim} l={bq2_n2_mim} m={bq2_n2_units}
xcla3n a3n 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n2_mim} l={bq2_n2_mim} m={bq2_n2_units}
cwa3p a3p 0 {bq2_n2_wire}
cwa3n a3n 0 {bq2_n2_wire}
cwca3 ca3 0 {bq2_cmc_wire}

* loop 4, bq2 node 2 (low-band output): integrator cell, the sampler behind its resistor,
* bq2's feedback cell
* and the subtractor's low-band pair
xbias4 vdd 0 pd4 nb4 pc4 nc4 vcm4 vcm4 pielo_bias
rpd4 pdrive pd4 1k
rt4_3 t3 t4_3 1k
rt4_2 t2 t4_2 1k
rt4_1 t1 t4_1 1k
rt4_0 t0 t4_0 1k
cwnb4 nb4 0 {bank_nbias_wire}
cwpc4 pc4 0 {bank_pcas_wire}
cwnc4 nc4 0 {bank_ncas_wire}
cwvc4 vcm4 0 {bank_vcm_wire}

xint4 vdd 0 vcm4 vcm4 n4p n4n cl4 nb4 pc4 nc4 t4_3 t4_2 t4_1 t4_0 pielo_gm
xcm4 vdd 0 n4p n4n vcm4 cd4 nb4 pc4 pielo_cmfb
xc4p n4p 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n2_mim} l={bq2_n2_mim} m={bq2_n2_units}
xc4n n4n 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n2_mim} l={bq2_n2_mim} m={bq2_n2_units}
cw4p n4p 0 {bq2_n2_wire}
cw4n n4n 0 {bq2_n2_wire}
cwi4p n4p 0 {bank_lo_int_wire}
cwi4n n4n 0 {bank_lo_int_wire}
xr4p n4p l4p 0 sky130_fd_pr__res_high_po w=5.73 l={bank_lo_res_l}
xr4n n4n l4n 0 sky130_fd_pr__res_high_po w=5.73 l={bank_lo_res_l}
cwl4p l4p 0 {bank_lo_wire}
cwl4n l4n 0 {bank_lo_wire}
cs4p l4p 0 {sampler}
cs4n l4n 0 {sampler}
cwc4 cl4 0 {bq2_cmc_wire}
vpr4 cl4 cd4 dc 0 ac {1-sw}
iin4 0 cd4 dc 0 ac {sw}

xla4 vdd 0 n4n n4p a4p a4n ca4 nb4 pc4 nc4 t4_3 t4_2 t4_1 t4_0 pielo_gm
xca4 vdd 0 a4p a4n vcm4 ca4 nb4 pc4 pielo_cmfb
xcla4p a4p 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n1_mim} l={bq2_n1_mim} m={bq2_n1_units}
xcla4n a4n 0 sky130_fd_pr__cap_mim_m3_1 w={bq2_n1_mim} l={bq2_n1_mim} m={bq2_n1_units}
cwa4p a4p 0 {bq2_n1_wire}
cwa4n a4n 0 {bq2_n1_wire}
cwca4 ca4 0 {bq2_cmc_wire}

xsub4 vdd 0 vcm4 vcm4 n4p n4n h4p h4n ch4 nb4 pc4 nc4 vcm4 pd4 pielo_sub
xch4 vdd 0 h4p h4n vcm4 ch4 nb4 pc4 pielo_cmfb
csh4p h4p 0 {sampler}
csh4n h4n 0 {sampler}
cwh4p h4p 0 {bank_hi_wire}
cwh4n h4n 0 {bank_hi_wire}
cwch4 ch4 0 {bank_cmc_wire}

* loop 5, all-pass node 1: input and feedback cells, its capacitor to the crossed input leg;
* the all-pass integrator hangs on it
xbias5 vdd 0 pd5 nb5 pc5 nc5 vcm5 vcm5 pielo_bias
rpd5 pdrive pd5 1k
rt5_3 t3 t5_3 1k
rt5_2 t2 t5_2 1k
rt5_1 t1 t5_1 1k
rt5_0 t0 t5_0 1k
cwnb5 nb5 0 {bank_nbias_wire}
cwpc5 pc5 0 {bank_pcas_wire}
cwnc5 nc5 0 {bank_ncas_wire}
cwvc5 vcm5 0 {bank_vcm_wire}
rs5p vcm5 s5p {source_leg}
rs5n vcm5 s5n {source_leg}

xin5 vdd 0 s5p s5n n5p n5n cl5 nb5 pc5 nc5 t5_3 t5_2 t5_1 t5_0 pielo_gm_lin
xfb5 vdd 0 vcm5 vcm5 n5p n5n cl5 nb5 pc5 nc5 t5_3 t5_2 t5_1 t5_0 pielo_gm_lean
xcm5 vdd 0 n5p n5n vcm5 cd5 nb5 pc5 pielo_cmfb
xc5p n5p s5n sky130_fd_pr__cap_mim_m3_1 w={ap_n1_mim} l={ap_n1_mim} m={ap_n1_units}
xc5n n5n s5p sky130_fd_pr__cap_mim_m3_1 w={ap_n1_mim} l={ap_n1_mim} m={ap_n1_units}
cw5p n5p 0 {ap_n1_wire}
cw5n n5n 0 {ap_n1_wire}
cwc5 cl5 0 {ap_cmc_wire}
vpr5 cl5 cd5 dc 0 ac {1-sw}
iin5 0 cd5 dc 0 ac {sw}

xla5 vdd 0 n5p n5n a5p a5n ca5 nb5 pc5 nc5 t5_3 t5_2 t5_1 t5_0 pielo_gm_lin
xca5 vdd 0 a5p a5n vcm5 ca5 nb5 pc5 pielo_cmfb_lean
xcfa5p a5p s5p sky130_fd_pr__cap_mim_m3_1 w={ap_ff_mim} l={ap_ff_mim} m={ap_ff_units}
xcfa5n a5n s5n sky130_fd_pr__cap_mim_m3_1 w={ap_ff_mim} l={ap_ff_mim} m={ap_ff_units}
cwa5p a5p 0 {ap_n2_wire}
cwa5n a5n 0 {ap_n2_wire}
cwsa5p a5p s5p {ap_n2_shield_wire}
cwsa5n a5n s5n {ap_n2_shield_wire}
cwb5p a5p s5p {bank_ap_wire}
cwb5n a5n s5n {bank_ap_wire}
cwca5 ca5 0 {ap_cmc_wire}

* loop 6, all-pass node 2 (its output): integrator and damping cells, no capacitor to ground
* but the feed-forward from the input; the all-pass feedback cell and the subtractor's all-pass
* pair hang on it
xbias6 vdd 0 pd6 nb6 pc6 nc6 vcm6 vcm6 pielo_bias
rpd6 pdrive pd6 1k
rt6_3 t3 t6_3 1k
rt6_2 t2 t6_2 1k
rt6_1 t1 t6_1 1k
rt6_0 t0 t6_0 1k
cwnb6 nb6 0 {bank_nbias_wire}
cwpc6 pc6 0 {bank_pcas_wire}
cwnc6 nc6 0 {bank_ncas_wire}
cwvc6 vcm6 0 {bank_vcm_wire}
rs6p vcm6 s6p {source_leg}
rs6n vcm6 s6n {source_leg}

xint6 vdd 0 vcm6 vcm6 n6p n6n cl6 nb6 pc6 nc6 t6_3 t6_2 t6_1 t6_0 pielo_gm_lin
xdm6 vdd 0 n6n n6p n6p n6n cl6 nb6 pc6 nc6 t6_3 t6_2 t6_1 t6_0 pielo_gm_lean
xcm6 vdd 0 n6p n6n vcm6 cd6 nb6 pc6 pielo_cmfb_lean
xcf6p n6p s6p sky130_fd_pr__cap_mim_m3_1 w={ap_ff_mim} l={ap_ff_mim} m={ap_ff_units}
xcf6n n6n s6n sky130_fd_pr__cap_mim_m3_1 w={ap_ff_mim} l={ap_ff_mim} m={ap_ff_units}
cw6p n6p 0 {ap_n2_wire}
cw6n n6n 0 {ap_n2_wire}
cws6p n6p s6p {ap_n2_shield_wire}
cws6n n6n s6n {ap_n2_shield_wire}
cwb6p n6p s6p {bank_ap_wire}
cwb6n n6n s6n {bank_ap_wire}
cwc6 cl6 0 {ap_cmc_wire}
vpr6 cl6 cd6 dc 0 ac {1-sw}
iin6 0 cd6 dc 0 ac {sw}

xla6 vdd 0 n6n n6p a6p a6n ca6 nb6 pc6 nc6 t6_3 t6_2 t6_1 t6_0 pielo_gm_lean
xca6 vdd 0 a6p a6n vcm6 ca6 nb6 pc6 pielo_cmfb
xcla6p a6p s6n sky130_fd_pr__cap_mim_m3_1 w={ap_n1_mim} l={ap_n1_mim} m={ap_n1_units}
xcla6n a6n s6p sky130_fd_pr__cap_mim_m3_1 w={ap_n1_mim} l={ap_n1_mim} m={ap_n1_units}
cwa6p a6p 0 {ap_n1_wire}
cwa6n a6n 0 {ap_n1_wire}
cwca6 ca6 0 {ap_cmc_wire}

xsub6 vdd 0 n6p n6n vcm6 vcm6 h6p h6n ch6 nb6 pc6 nc6 vcm6 pd6 pielo_sub
xch6 vdd 0 h6p h6n vcm6 ch6 nb6 pc6 pielo_cmfb
csh6p h6p 0 {sampler}
csh6n h6n 0 {sampler}
cwh6p h6p 0 {bank_hi_wire}
cwh6n h6n 0 {bank_hi_wire}
cwch6 ch6 0 {bank_cmc_wire}

* loop 7, subtractor output (high band) with its samplers
xbias7 vdd 0 pd7 nb7 pc7 nc7 vcm7 vcm7 pielo_bias
rpd7 pdrive pd7 1k
cwnb7 nb7 0 {bank_nbias_wire}
cwpc7 pc7 0 {bank_pcas_wire}
cwnc7 nc7 0 {bank_ncas_wire}
cwvc7 vcm7 0 {bank_vcm_wire}

xsub7 vdd 0 vcm7 vcm7 vcm7 vcm7 n7p n7n cl7 nb7 pc7 nc7 vcm7 pd7 pielo_sub
xcm7 vdd 0 n7p n7n vcm7 cd7 nb7 pc7 pielo_cmfb
cs7p n7p 0 {sampler}
cs7n n7n 0 {sampler}
cw7p n7p 0 {bank_hi_wire}
cw7n n7n 0 {bank_hi_wire}
cwc7 cl7 0 {bank_cmc_wire}
vpr7 cl7 cd7 dc 0 ac {1-sw}
iin7 0 cd7 dc 0 ac {sw}

* loop 8, the vcm driver, broken at its sense pin, with loop 6's circuit as its load: the
* input legs on vcm reach the all-pass nodes through their MIMs
xbias8 vdd 0 pd8 nb8 pc8 nc8 vcm8 vs8 pielo_bias
vpr8 vs8 vcm8 dc 0 ac {1-sw}
iin8 0 vcm8 dc 0 ac {sw}
rpd8 pdrive pd8 1k
rt8_3 t3 t8_3 1k
rt8_2 t2 t8_2 1k
rt8_1 t1 t8_1 1k
rt8_0 t0 t8_0 1k
cwnb8 nb8 0 {bank_nbias_wire}
cwpc8 pc8 0 {bank_pcas_wire}
cwnc8 nc8 0 {bank_ncas_wire}
cwvc8 vcm8 0 {bank_vcm_wire}
rs8p vcm8 s8p {source_leg}
rs8n vcm8 s8n {source_leg}

xint8 vdd 0 vcm8 vcm8 n8p n8n cl8 nb8 pc8 nc8 t8_3 t8_2 t8_1 t8_0 pielo_gm_lin
xdm8 vdd 0 n8n n8p n8p n8n cl8 nb8 pc8 nc8 t8_3 t8_2 t8_1 t8_0 pielo_gm_lean
xcm8 vdd 0 n8p n8n vcm8 cd8 nb8 pc8 pielo_cmfb_lean
xcf8p n8p s8p sky130_fd_pr__cap_mim_m3_1 w={ap_ff_mim} l={ap_ff_mim} m={ap_ff_units}
xcf8n n8n s8n sky130_fd_pr__cap_mim_m3_1 w={ap_ff_mim} l={ap_ff_mim} m={ap_ff_units}
cw8p n8p 0 {ap_n2_wire}
cw8n n8n 0 {ap_n2_wire}
cws8p n8p s8p {ap_n2_shield_wire}
cws8n n8n s8n {ap_n2_shield_wire}
cwb8p n8p s8p {bank_ap_wire}
cwb8n n8n s8n {bank_ap_wire}
cwc8 cl8 0 {ap_cmc_wire}
vcl8 cl8 cd8 0

xla8 vdd 0 n8n n8p a8p a8n ca8 nb8 pc8 nc8 t8_3 t8_2 t8_1 t8_0 pielo_gm_lean
xca8 vdd 0 a8p a8n vcm8 ca8 nb8 pc8 pielo_cmfb
xcla8p a8p s8n sky130_fd_pr__cap_mim_m3_1 w={ap_n1_mim} l={ap_n1_mim} m={ap_n1_units}
xcla8n a8n s8p sky130_fd_pr__cap_mim_m3_1 w={ap_n1_mim} l={ap_n1_mim} m={ap_n1_units}
cwa8p a8p 0 {ap_n1_wire}
cwa8n a8n 0 {ap_n1_wire}
cwca8 ca8 0 {ap_cmc_wire}

xsub8 vdd 0 n8p n8n vcm8 vcm8 h8p h8n ch8 nb8 pc8 nc8 vcm8 pd8 pielo_sub
xch8 vdd 0 h8p h8n vcm8 ch8 nb8 pc8 pielo_cmfb
csh8p h8p 0 {sampler}
csh8n h8n 0 {sampler}
cwh8p h8p 0 {bank_hi_wire}
cwh8n h8n 0 {bank_hi_wire}
cwch8 ch8 0 {bank_cmc_wire}

* the alive check's probe, after every other device, so that under mismatch they keep their draws
.include $ROOT/benches/alive_probe.spice

.control
set wr_singlescale
set wr_vecnames
op
let probe_ua = @rprobe_unit[i]*1e6
let rpoly_ohm = -1/i(vrpoly)
let temp_c = @rtemp[temp]

* alive lines: each loop's reference current, its node and each node it loads
let iref_ua = @m.xbias1.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let vcm_mv = v(vcm1)*1e3
let node_mv = (v(n1p)+v(n1n))*500
let load_mv = (v(a1p)+v(a1n))*500
echo "loop bq1_n1"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&load_mv"

let iref_ua = @m.xbias2.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let vcm_mv = v(vcm2)*1e3
let node_mv = (v(n2p)+v(n2n))*500
let load_mv = (v(a2p)+v(a2n))*500
let other_mv = (v(b2p)+v(b2n))*500
echo "loop bq1_n2"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&load_mv"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&other_mv"

let iref_ua = @m.xbias3.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let vcm_mv = v(vcm3)*1e3
let node_mv = (v(n3p)+v(n3n))*500
let load_mv = (v(a3p)+v(a3n))*500
echo "loop bq2_n1"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&load_mv"

let iref_ua = @m.xbias4.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let vcm_mv = v(vcm4)*1e3
let node_mv = (v(n4p)+v(n4n))*500
let load_mv = (v(a4p)+v(a4n))*500
let other_mv = (v(h4p)+v(h4n))*500
echo "loop bq2_n2"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&load_mv"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&other_mv"

let iref_ua = @m.xbias5.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let vcm_mv = v(vcm5)*1e3
let node_mv = (v(n5p)+v(n5n))*500
let load_mv = (v(a5p)+v(a5n))*500
echo "loop ap_n1"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&load_mv"

let iref_ua = @m.xbias6.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let vcm_mv = v(vcm6)*1e3
let node_mv = (v(n6p)+v(n6n))*500
let load_mv = (v(a6p)+v(a6n))*500
let other_mv = (v(h6p)+v(h6n))*500
echo "loop ap_n2"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&load_mv"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&other_mv"

let iref_ua = @m.xbias7.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let vcm_mv = v(vcm7)*1e3
let node_mv = (v(n7p)+v(n7n))*500
echo "loop sub"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&node_mv"

let iref_ua = @m.xbias8.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let vcm_mv = v(vcm8)*1e3
let node_mv = (v(n8p)+v(n8n))*500
let load_mv = (v(a8p)+v(a8n))*500
echo "loop vcm"
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&node_mv hi_cm_mv $&load_mv"

* voltage injection, then current injection
ac dec 40 1e4 3e9
let tv1 = -v(cd1)/v(cl1)
let tv2 = -v(cd2)/v(cl2)
let tv3 = -v(cd3)/v(cl3)
let tv4 = -v(cd4)/v(cl4)
let tv5 = -v(cd5)/v(cl5)
let tv6 = -v(cd6)/v(cl6)
let tv7 = -v(cd7)/v(cl7)
let tv8 = -v(vcm8)/v(vs8)
alterparam sw=1
reset
ac dec 40 1e4 3e9

let tv_re = real(ac1.tv1)
let tv_im = imag(ac1.tv1)
let ti = (1+i(vpr1))/(-i(vpr1))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_bq1_n1.txt tv_re tv_im ti_re ti_im

let tv_re = real(ac1.tv2)
let tv_im = imag(ac1.tv2)
let ti = (1+i(vpr2))/(-i(vpr2))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_bq1_n2.txt tv_re tv_im ti_re ti_im

let tv_re = real(ac1.tv3)
let tv_im = imag(ac1.tv3)
let ti = (1+i(vpr3))/(-i(vpr3))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_bq2_n1.txt tv_re tv_im ti_re ti_im

let tv_re = real(ac1.tv4)
let tv_im = imag(ac1.tv4)
let ti = (1+i(vpr4))/(-i(vpr4))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_bq2_n2.txt tv_re tv_im ti_re ti_im

let tv_re = real(ac1.tv5)
let tv_im = imag(ac1.tv5)
let ti = (1+i(vpr5))/(-i(vpr5))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_ap_n1.txt tv_re tv_im ti_re ti_im

let tv_re = real(ac1.tv6)
let tv_im = imag(ac1.tv6)
let ti = (1+i(vpr6))/(-i(vpr6))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_ap_n2.txt tv_re tv_im ti_re ti_im

let tv_re = real(ac1.tv7)
let tv_im = imag(ac1.tv7)
let ti = (1+i(vpr7))/(-i(vpr7))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_sub.txt tv_re tv_im ti_re ti_im

let tv_re = real(ac1.tv8)
let tv_im = imag(ac1.tv8)
let ti = (1+i(vpr8))/(-i(vpr8))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_vcm.txt tv_re tv_im ti_re ti_im
.endc
.end
