towl_delay_unit chain at the low, nominal and high bench current

.include "$ROOT/build/bench/towl_bench.spice"
.param period = 25n
.param segment = 50n

vdd vdd 0 {vdd}
vss vss 0 0

* bench bias: ideal currents into diode devices, stepped through the tune range
xbias vbn vbp vdd vss towl_bench_bias
ibn vdd vbn pwl(0 {tune_low*inom} {segment} {tune_low*inom} {segment+1n} {inom} {2*segment} {inom} {2*segment+1n} {tune_high*inom})
ibp vbp vss pwl(0 {tune_low*inom} {segment} {tune_low*inom} {segment+1n} {inom} {2*segment} {inom} {2*segment+1n} {tune_high*inom})

vin n0 0 pulse(0 {vdd} 5n 100p 100p 3n {period})
x1 n0 n1 vbn vbp vdd vss towl_delay_unit
x2 n1 n2 vbn vbp vdd vss towl_delay_unit
x3 n2 n3 vbn vbp vdd vss towl_delay_unit
x4 n3 n4 vbn vbp vdd vss towl_delay_unit
x5 n4 n5 vbn vbp vdd vss towl_delay_unit
x6 n5 n6 vbn vbp vdd vss towl_delay_unit
x7 n6 n7 vbn vbp vdd vss towl_delay_unit
x8 n7 n8 vbn vbp vdd vss towl_delay_unit
x9 n8 n9 vbn vbp vdd vss towl_delay_unit
x10 n9 n10 vbn vbp vdd vss towl_delay_unit
x11 n10 n11 vbn vbp vdd vss towl_delay_unit
x12 n11 n12 vbn vbp vdd vss towl_delay_unit
x13 n12 n13 vbn vbp vdd vss towl_delay_unit
x14 n13 n14 vbn vbp vdd vss towl_delay_unit
x15 n14 n15 vbn vbp vdd vss towl_delay_unit
x16 n15 n16 vbn vbp vdd vss towl_delay_unit

* KLU gives the same figures here to every printed digit at all five corners (runs K10 and K20)
.options klu
.tran 10p 150n

.meas tran rise_low trig v(n4) val='vdd/2' rise=1 td={20n} targ v(n12) val='vdd/2' rise=1 td={20n}
.meas tran fall_low trig v(n4) val='vdd/2' fall=1 td={20n} targ v(n12) val='vdd/2' fall=1 td={20n}
.meas tran tu_low_ns param='(rise_low + fall_low) / 16 * 1e9'
.meas tran rise_nom trig v(n4) val='vdd/2' rise=1 td={segment+20n} targ v(n12) val='vdd/2' rise=1 td={segment+20n}
.meas tran fall_nom trig v(n4) val='vdd/2' fall=1 td={segment+20n} targ v(n12) val='vdd/2' fall=1 td={segment+20n}
.meas tran tu_nom_ns param='(rise_nom + fall_nom) / 16 * 1e9'
.meas tran rise_high trig v(n4) val='vdd/2' rise=1 td={2*segment+20n} targ v(n12) val='vdd/2' rise=1 td={2*segment+20n}
.meas tran fall_high trig v(n4) val='vdd/2' fall=1 td={2*segment+20n} targ v(n12) val='vdd/2' fall=1 td={2*segment+20n}
.meas tran tu_high_ns param='(rise_high + fall_high) / 16 * 1e9'
.meas tran inom_ua param='inom * 1e6'
.meas tran low_fraction param='tune_low'
.meas tran high_fraction param='tune_high'

.end
