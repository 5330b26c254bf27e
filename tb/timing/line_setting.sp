.param vdd = 1.8
vdd vdd 0 {vdd}
vss vss 0 0

* bench bias at the nominal current, DSEL at code 7 so the pulse runs the whole chain
xbias vbn vbp vdd vss towl_bench_bias
ibn vdd vbn {inom}
ibp vbp vss {inom}
vsel0 dsel0 0 {vdd}
vsel1 dsel1 0 {vdd}
vsel2 dsel2 0 {vdd}

vin in 0 pulse(0 {vdd} 5n 100p 100p 2.9n 200n)
xdut in out dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
cload out 0 20f

.tran 0.1n 100n
.meas tran delay trig v(in) val='vdd/2' rise=1 targ v(out) val='vdd/2' rise=1
.end
