* cm_loops: every common-mode loop of the drawn blocks, on the bank as it is
* Nothing of an extracted block is cut. Each loop runs through the CMFB's output line (cmc)
* and the node's common mode. An AC current goes into cmc, then into the node's two sides,
* each through the net's own name: the first gives the node over cmc, the second cmc over the
* node, and the loop gain is minus their product. The bank's other loops, the vcm driver's
* among them, stay closed, as in the bank.
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}

vsp sp vcm 0
vsn sn vcm 0
vpd pd_drive 0 0

* injections, each off until its run
ibq1n1c 0 xdut.xlpf.xbq1.cmc1 dc 0 ac 0
ibq1n1p 0 xdut.xlpf.xbq1.n1p dc 0 ac 0
ibq1n1n 0 xdut.xlpf.xbq1.n1n dc 0 ac 0
ibq1n2c 0 xdut.xlpf.xbq1.cmc2 dc 0 ac 0
ibq1n2p 0 xdut.xlpf.midp dc 0 ac 0
ibq1n2n 0 xdut.xlpf.midn dc 0 ac 0
ibq2n1c 0 xdut.xlpf.xbq2.cmc1 dc 0 ac 0
ibq2n1p 0 xdut.xlpf.xbq2.n1p dc 0 ac 0
ibq2n1n 0 xdut.xlpf.xbq2.n1n dc 0 ac 0
ibq2n2c 0 xdut.xlpf.xbq2.cmc2 dc 0 ac 0
ibq2n2p 0 xdut.lpp dc 0 ac 0
ibq2n2n 0 xdut.lpn dc 0 ac 0
iapn1c 0 xdut.xap.cmc1 dc 0 ac 0
iapn1p 0 xdut.xap.n1p dc 0 ac 0
iapn1n 0 xdut.xap.n1n dc 0 ac 0
iapn2c 0 xdut.xap.cmc2 dc 0 ac 0
iapn2p 0 xdut.app dc 0 ac 0
iapn2n 0 xdut.apn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let iref_ua = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]*1e6
let probe_ua = @rprobe_unit[i]*1e6
let rpoly_ohm = -1/i(vrpoly)
let temp_c = @rtemp[temp]
let vcm_mv = v(vcm)*1e3
let lo_cm_mv = (v(lop)+v(lon))*500
let hi_cm_mv = (v(hip)+v(hin))*500
echo "alive iref_ua $&iref_ua probe_ua $&probe_ua rpoly_ohm $&rpoly_ohm temp_c $&temp_c vcm_mv $&vcm_mv lo_cm_mv $&lo_cm_mv hi_cm_mv $&hi_cm_mv"

* each loop: its name, its cmc net, its node's two sides and its injections
set loops = ( bq1_n1 bq1_n2 bq2_n1 bq2_n2 ap_n1 ap_n2 )
set cmcs = ( xdut.xlpf.xbq1.cmc1 xdut.xlpf.xbq1.cmc2 xdut.xlpf.xbq2.cmc1 xdut.xlpf.xbq2.cmc2 xdut.xap.cmc1 xdut.xap.cmc2 )
set sideps = ( xdut.xlpf.xbq1.n1p xdut.xlpf.midp xdut.xlpf.xbq2.n1p xdut.lpp xdut.xap.n1p xdut.app )
set sidens = ( xdut.xlpf.xbq1.n1n xdut.xlpf.midn xdut.xlpf.xbq2.n1n xdut.lpn xdut.xap.n1n xdut.apn )
set injs = ( ibq1n1 ibq1n2 ibq2n1 ibq2n2 iapn1 iapn2 )
foreach i 1 2 3 4 5 6
  set loop = $loops[$i]
  set cmc = $cmcs[$i]
  set sidep = $sideps[$i]
  set siden = $sidens[$i]
  set inj = $injs[$i]

  alter {$inj}c acmag=1
  ac dec 40 100e3 1e9
  let ratio = (v({$sidep})+v({$siden}))/2/v({$cmc})
  let r_re = real(ratio)
  let r_im = imag(ratio)
  wrdata from_cmc_{$loop}.txt r_re r_im
  alter {$inj}c acmag=0

  alter {$inj}p acmag=0.5
  alter {$inj}n acmag=0.5
  ac dec 40 100e3 1e9
  let ratio = v({$cmc})/((v({$sidep})+v({$siden}))/2)
  let r_re = real(ratio)
  let r_im = imag(ratio)
  wrdata from_node_{$loop}.txt r_re r_im
  alter {$inj}p acmag=0
  alter {$inj}n acmag=0
end
.endc
.end
