towl_stage dead time: avalanche until the cathode is back within 10% of Ve

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"
.param photon = 20n

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

* line bias and VQ from the bias cell, TUNE at mid range
vtune tune 0 {vdd/2}
xbias tune arm vbn vbp vq vdd vhv vss towl_bias

* armed, with the window closed so that the line stays quiet
varm arm 0 {vdd}
vgate gate 0 0
vin vin 0 0
vsel0 dsel0 0 {vdd*code25_bit0}
vsel1 dsel1 0 {vdd*code25_bit1}
vsel2 dsel2 0 {vdd*code25_bit2}

vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 pwl(0 0 {photon} 0 {photon+10p} 1 {photon+60p} 1 {photon+70p} 0)
xspad k anode trig towl_spad
xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage

.ic v(k)={vhv}
* KLU gives the same figures here to every printed digit at all five corners (runs K11 and K20) in a fifth less time.
* On the extracted stage it does at tt (K30), and at ss_hot it moves the last of ngspice's digits of dead_s and
* bottom_v at Ve 3.3 V and no figure of the post (K33).
.options klu
.tran 0.1n {photon+160n}

.meas tran excess_bias param='ve'
.meas tran rest_v find v(k) at={photon-1n}
.meas tran bottom_v min v(k) from={photon} to={photon+5n}
.meas tran dead_s trig v(trig) val=0.5 rise=1 targ v(k) val='vhv-0.1*ve' rise=1 td={photon}
.meas tran dead_ns param='dead_s*1e9'
.end
