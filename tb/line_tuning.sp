towl_line delay at every DSEL code and at both ends of the bench current

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/build/bench/towl_line_taps.spice"
.param slot = 100n
.param settle = 30n

vdd vdd 0 {vdd}
vss vss 0 0

* bench bias: ideal currents into diode devices, low in slot 0, high in slot 1, nominal after
* the current steps a settling time ahead of each slot because the bias lines carry the gates of every unit
xbias vbn vbp vdd vss towl_bench_bias
ibn vdd vbn pwl(0 {tune_low*inom} {slot-settle} {tune_low*inom} {slot-settle+1n} {tune_high*inom} {2*slot-settle} {tune_high*inom} {2*slot-settle+1n} {inom})
ibp vbp vss pwl(0 {tune_low*inom} {slot-settle} {tune_low*inom} {slot-settle+1n} {tune_high*inom} {2*slot-settle} {tune_high*inom} {2*slot-settle+1n} {inom})

* DSEL steps through codes 0 to 7 in slots 2 to 9, changing only while the line is idle
vsel0 dsel0 0 pulse(0 {vdd} {3*slot} 100p 100p {slot-100p} {2*slot})
vsel1 dsel1 0 pulse(0 {vdd} {4*slot} 100p 100p {2*slot-100p} {4*slot})
vsel2 dsel2 0 pulse(0 {vdd} {6*slot} 100p 100p {4*slot-100p} {8*slot})

* one 3 ns pulse per slot
vin in 0 pulse(0 {vdd} 5n 100p 100p 2.9n {slot})

xdut in out dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
cload out 0 20f

.tran 0.1n 1000n

.meas tran delay0 trig v(in) val='vdd/2' rise=1 td=200n targ v(out) val='vdd/2' rise=1 td=200n
.meas tran width_in0 trig v(in) val='vdd/2' rise=1 td=200n targ v(in) val='vdd/2' fall=1 td=200n
.meas tran width_out0 trig v(out) val='vdd/2' rise=1 td=200n targ v(out) val='vdd/2' fall=1 td=200n
.meas tran delay1 trig v(in) val='vdd/2' rise=1 td=300n targ v(out) val='vdd/2' rise=1 td=300n
.meas tran width_in1 trig v(in) val='vdd/2' rise=1 td=300n targ v(in) val='vdd/2' fall=1 td=300n
.meas tran width_out1 trig v(out) val='vdd/2' rise=1 td=300n targ v(out) val='vdd/2' fall=1 td=300n
.meas tran delay2 trig v(in) val='vdd/2' rise=1 td=400n targ v(out) val='vdd/2' rise=1 td=400n
.meas tran width_in2 trig v(in) val='vdd/2' rise=1 td=400n targ v(in) val='vdd/2' fall=1 td=400n
.meas tran width_out2 trig v(out) val='vdd/2' rise=1 td=400n targ v(out) val='vdd/2' fall=1 td=400n
.meas tran delay3 trig v(in) val='vdd/2' rise=1 td=500n targ v(out) val='vdd/2' rise=1 td=500n
.meas tran width_in3 trig v(in) val='vdd/2' rise=1 td=500n targ v(in) val='vdd/2' fall=1 td=500n
.meas tran width_out3 trig v(out) val='vdd/2' rise=1 td=500n targ v(out) val='vdd/2' fall=1 td=500n
.meas tran delay4 trig v(in) val='vdd/2' rise=1 td=600n targ v(out) val='vdd/2' rise=1 td=600n
.meas tran width_in4 trig v(in) val='vdd/2' rise=1 td=600n targ v(in) val='vdd/2' fall=1 td=600n
.meas tran width_out4 trig v(out) val='vdd/2' rise=1 td=600n targ v(out) val='vdd/2' fall=1 td=600n
.meas tran delay5 trig v(in) val='vdd/2' rise=1 td=700n targ v(out) val='vdd/2' rise=1 td=700n
.meas tran width_in5 trig v(in) val='vdd/2' rise=1 td=700n targ v(in) val='vdd/2' fall=1 td=700n
.meas tran width_out5 trig v(out) val='vdd/2' rise=1 td=700n targ v(out) val='vdd/2' fall=1 td=700n
.meas tran delay6 trig v(in) val='vdd/2' rise=1 td=800n targ v(out) val='vdd/2' rise=1 td=800n
.meas tran width_in6 trig v(in) val='vdd/2' rise=1 td=800n targ v(in) val='vdd/2' fall=1 td=800n
.meas tran width_out6 trig v(out) val='vdd/2' rise=1 td=800n targ v(out) val='vdd/2' fall=1 td=800n
.meas tran delay7 trig v(in) val='vdd/2' rise=1 td=900n targ v(out) val='vdd/2' rise=1 td=900n
.meas tran width_in7 trig v(in) val='vdd/2' rise=1 td=900n targ v(in) val='vdd/2' fall=1 td=900n
.meas tran width_out7 trig v(out) val='vdd/2' rise=1 td=900n targ v(out) val='vdd/2' fall=1 td=900n
.meas tran slot_ns param='slot * 1e9'
.meas tran edge when v(in)='vdd/2' rise=1
.meas tran settle_ns param='settle * 1e9'

.end
