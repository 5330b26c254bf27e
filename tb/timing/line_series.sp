.param vdd = 1.8
vdd vdd 0 {vdd}
vss vss 0 0

* bench bias at the nominal current, every line at code 4 (near 25 ns at tt)
xbias vbn vbp vdd vss towl_bench_bias
ibn vdd vbn {inom}
ibp vbp vss {inom}
vsel0 dsel0 0 0
vsel1 dsel1 0 0
vsel2 dsel2 0 {vdd}

vin n0 0 pulse(0 {vdd} 5n 100p 100p 2.9n 500n)
x1 n0 n1 dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
x2 n1 n2 dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
x3 n2 n3 dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
x4 n3 n4 dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
x5 n4 n5 dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
x6 n5 n6 dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
x7 n6 n7 dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
x8 n7 n8 dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
cload n8 0 20f

.tran 0.1n 250n
.meas tran delay trig v(n0) val='vdd/2' rise=1 targ v(n8) val='vdd/2' rise=1
.meas tran width trig v(n8) val='vdd/2' rise=1 targ v(n8) val='vdd/2' fall=1
.end
