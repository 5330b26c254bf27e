eight towl_stage in series at the tt code for 25 ns on one bias cell, one 3 ns pulse through the column

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

* one bias cell for the column, TUNE at mid range
vtune tune 0 {vdd/2}
xbias tune arm vbn vbp vq vdd vhv vss towl_bias

* front ends idle and clamped
varm arm 0 0
vgate gate 0 0
vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 0
vsel0 dsel0 0 {vdd*code25_bit0}
vsel1 dsel1 0 {vdd*code25_bit1}
vsel2 dsel2 0 {vdd*code25_bit2}

vin s0 0 pulse(0 {vdd} 5n 100p 100p 2.9n 500n)
xspad1 k1 anode trig towl_spad
xstage1 s0 s1 k1 gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
xspad2 k2 anode trig towl_spad
xstage2 s1 s2 k2 gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
xspad3 k3 anode trig towl_spad
xstage3 s2 s3 k3 gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
xspad4 k4 anode trig towl_spad
xstage4 s3 s4 k4 gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
xspad5 k5 anode trig towl_spad
xstage5 s4 s5 k5 gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
xspad6 k6 anode trig towl_spad
xstage6 s5 s6 k6 gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
xspad7 k7 anode trig towl_spad
xstage7 s6 s7 k7 gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
xspad8 k8 anode trig towl_spad
xstage8 s7 s8 k8 gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
cload s8 0 20f

* the pulse leaves stage 8 by some 220 ns at tt; the slow corners need a later stop (--at stop=350n)
.param stop = 250n
.options klu
.tran 0.1n {stop}

.meas tran code param='code25'
.meas tran delay trig v(s0) val='vdd/2' rise=1 targ v(s8) val='vdd/2' rise=1
.meas tran width_in trig v(s0) val='vdd/2' rise=1 targ v(s0) val='vdd/2' fall=1
.meas tran width trig v(s8) val='vdd/2' rise=1 targ v(s8) val='vdd/2' fall=1
.meas tran delay_ns param='delay*1e9'
.meas tran width_ns param='width*1e9'
.meas tran width_ratio param='width/width_in'
.end
