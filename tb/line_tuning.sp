towl_line delay at every DSEL code and at both ends of the bench current

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/build/bench/towl_line_tuning.spice"
.param slot = 110n
.param settle = 25n
.param gap = 0

vdd vdd 0 {vdd}
vss vss 0 0

* bench bias: ideal currents into diode devices, stepped a settling time ahead of each slot
* because the bias lines carry the gates of every unit
xbias vbn vbp vdd vss towl_bench_bias
ibn vdd vbn pwl( 0 {tune_low*inom} {1*slot-settle} {tune_low*inom} {1*slot-settle+1n} {tune_high*inom} {2*slot-settle} {tune_high*inom}
+ {2*slot-settle+1n} {inom} {10*slot-settle} {inom} {10*slot-settle+1n} {tune_low*inom})
ibp vbp vss pwl( 0 {tune_low*inom} {1*slot-settle} {tune_low*inom} {1*slot-settle+1n} {tune_high*inom} {2*slot-settle} {tune_high*inom}
+ {2*slot-settle+1n} {inom} {10*slot-settle} {inom} {10*slot-settle+1n} {tune_low*inom})

* slot 0: code 7 at the low current, slot 1: code 0 at the high current, both with 3.5 ns pulses (w_line)
* slots 2 to 9: codes 0 to 7 at the nominal current with 3 ns pulses
* slot 10: code 7 at the low current with a 3 ns pulse
vsel0 dsel0 0 pwl( 0 {vdd} {1*slot} {vdd} {1*slot+100p} 0 {3*slot} 0
+ {3*slot+100p} {vdd} {4*slot} {vdd} {4*slot+100p} 0 {5*slot} 0
+ {5*slot+100p} {vdd} {6*slot} {vdd} {6*slot+100p} 0 {7*slot} 0
+ {7*slot+100p} {vdd} {8*slot} {vdd} {8*slot+100p} 0 {9*slot} 0
+ {9*slot+100p} {vdd})
vsel1 dsel1 0 pwl( 0 {vdd} {1*slot} {vdd} {1*slot+100p} 0 {4*slot} 0
+ {4*slot+100p} {vdd} {6*slot} {vdd} {6*slot+100p} 0 {8*slot} 0
+ {8*slot+100p} {vdd})
vsel2 dsel2 0 pwl( 0 {vdd} {1*slot} {vdd} {1*slot+100p} 0 {6*slot} 0
+ {6*slot+100p} {vdd})
vin in 0 pwl( 0 0 {5n} 0 {5.1n} {vdd} {8.5n} {vdd}
+ {8.6n} 0 {1*slot+5n} 0 {1*slot+5.1n} {vdd} {1*slot+8.5n} {vdd}
+ {1*slot+8.6n} 0 {2*slot+5n} 0 {2*slot+5.1n} {vdd} {2*slot+8n} {vdd}
+ {2*slot+8.1n} 0 {3*slot+5n} 0 {3*slot+5.1n} {vdd} {3*slot+8n} {vdd}
+ {3*slot+8.1n} 0 {4*slot+5n} 0 {4*slot+5.1n} {vdd} {4*slot+8n} {vdd}
+ {4*slot+8.1n} 0 {5*slot+5n} 0 {5*slot+5.1n} {vdd} {5*slot+8n} {vdd}
+ {5*slot+8.1n} 0 {6*slot+5n} 0 {6*slot+5.1n} {vdd} {6*slot+8n} {vdd}
+ {6*slot+8.1n} 0 {7*slot+5n} 0 {7*slot+5.1n} {vdd} {7*slot+8n} {vdd}
+ {7*slot+8.1n} 0 {8*slot+5n} 0 {8*slot+5.1n} {vdd} {8*slot+8n} {vdd}
+ {8*slot+8.1n} 0 {9*slot+5n} 0 {9*slot+5.1n} {vdd} {9*slot+8n} {vdd}
+ {9*slot+8.1n} 0 {10*slot+5n} 0 {10*slot+5.1n} {vdd} {10*slot+8n} {vdd}
+ {10*slot+8.1n} 0)

xdut in out dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
cload out 0 20f

* KLU gives the same judged figures here to every printed digit (run K5 at tt) in two thirds of the time
.options klu
.tran 0.1n 1210n

.meas tran slot_ns param='slot * 1e9'
.meas tran settle_ns param='settle * 1e9'
.meas tran gap_ns param='gap * 1e9'
.meas tran supply param='vdd'

.end
