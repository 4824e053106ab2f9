* Pins and probes shared by the decks around the bank and the first biquad

* pd and trim pins, each driven through 1 kohm like a static CMOS output
* Each deck sets the pd level on pd_drive and moves it with edges of tedge.
.param tedge=2n
rpd pd_drive pd 1k
vt3 t3_drive 0 {vdd*code3}
vt2 t2_drive 0 {vdd*code2}
vt1 t1_drive 0 {vdd*code1}
vt0 t0_drive 0 {vdd*code0}
rt3 t3_drive t3 1k
rt2 t2_drive t2 1k
rt1 t1_drive t1 1k
rt0 t0_drive t0 1k

* a strip of the bias cell's poly and a temperature probe, by which the alive check bounds its
* probe of the bias core with the constant-gm law; the law takes ratios to this strip's value at
* tt, so it keeps R1's old length (75.05 um) while R1 itself is 23.95 um
vrpoly rpoly 0 1
xrpoly rpoly 0 0 sky130_fd_pr__res_high_po w=1.41 l=75.05
vtemp tprobe 0 0
rtemp tprobe 0 1k
