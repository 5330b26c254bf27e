towl_stage injection: avalanche to node X falling through half of VDD

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"
.param photon = 20n

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

* line bias and VQ from the bias cell, TUNE at mid range
vtune tune 0 {vdd/2}
xbias tune arm vbn vbp vq vdd vhv vss towl_bias

* armed, window open from 5 ns
varm arm 0 {vdd}
vgate gate 0 pwl(0 0 5n 0 5.1n {vdd})
vin vin 0 0
vsel0 dsel0 0 {vdd*code25_bit0}
vsel1 dsel1 0 {vdd*code25_bit1}
vsel2 dsel2 0 {vdd*code25_bit2}

vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 pwl(0 0 {photon} 0 {photon+10p} 1 {photon+60p} 1 {photon+70p} 0)
xspad k anode trig towl_spad
xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage

.ic v(k)={vhv}
* KLU gives the same figures here to every printed digit at all five corners (runs K12 and K20) in a fifth less time.
* On the extracted stage it does at tt (K30), and at ss_hot it moves the last of ngspice's digits of aval_to_x_s
* and inject_width_s (K33).
.options klu
.tran 20p {photon+12n}

.meas tran excess_bias param='ve'
.meas tran aval_to_x_s trig v(trig) val=0.5 rise=1 targ v(xdut.x) val='vdd/2' fall=1 td={photon}
.meas tran aval_to_x_ns param='aval_to_x_s*1e9'
.meas tran inject_width_s trig v(xdut.x) val='vdd/2' fall=1 td={photon} targ v(xdut.x) val='vdd/2' rise=1 td={photon}
.meas tran inject_width_ns param='inject_width_s*1e9'
.end
