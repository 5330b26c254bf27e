towl_line delay at every DSEL code and at both ends of the bench current

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/build/bench/towl_line_taps.spice"
.param slot = 110n
.param settle = 25n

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

.tran 0.1n 1210n

.meas tran slot_ns param='slot * 1e9'
.meas tran settle_ns param='settle * 1e9'
.meas tran supply param='vdd'

.meas tran edge_slow when v(in)='vdd/2' rise=1 td=0
.meas tran delay_slow trig v(in) val='vdd/2' rise=1 td=0 targ v(out) val='vdd/2' rise=1 td=0
.meas tran width_in_slow trig v(in) val='vdd/2' rise=1 td=0 targ v(in) val='vdd/2' fall=1 td=0
.meas tran width_out_slow trig v(out) val='vdd/2' rise=1 td=0 targ v(out) val='vdd/2' fall=1 td=0
.meas tran area_slow integ v(out) from=0 to={1*slot}

.meas tran edge_fast when v(in)='vdd/2' rise=1 td={1*slot}
.meas tran delay_fast trig v(in) val='vdd/2' rise=1 td={1*slot} targ v(out) val='vdd/2' rise=1 td={1*slot}
.meas tran width_in_fast trig v(in) val='vdd/2' rise=1 td={1*slot} targ v(in) val='vdd/2' fall=1 td={1*slot}
.meas tran width_out_fast trig v(out) val='vdd/2' rise=1 td={1*slot} targ v(out) val='vdd/2' fall=1 td={1*slot}
.meas tran area_fast integ v(out) from={1*slot} to={2*slot}

.meas tran edge_0 when v(in)='vdd/2' rise=1 td={2*slot}
.meas tran delay_0 trig v(in) val='vdd/2' rise=1 td={2*slot} targ v(out) val='vdd/2' rise=1 td={2*slot}
.meas tran width_in_0 trig v(in) val='vdd/2' rise=1 td={2*slot} targ v(in) val='vdd/2' fall=1 td={2*slot}
.meas tran width_out_0 trig v(out) val='vdd/2' rise=1 td={2*slot} targ v(out) val='vdd/2' fall=1 td={2*slot}
.meas tran area_0 integ v(out) from={2*slot} to={3*slot}

.meas tran edge_1 when v(in)='vdd/2' rise=1 td={3*slot}
.meas tran delay_1 trig v(in) val='vdd/2' rise=1 td={3*slot} targ v(out) val='vdd/2' rise=1 td={3*slot}
.meas tran width_in_1 trig v(in) val='vdd/2' rise=1 td={3*slot} targ v(in) val='vdd/2' fall=1 td={3*slot}
.meas tran width_out_1 trig v(out) val='vdd/2' rise=1 td={3*slot} targ v(out) val='vdd/2' fall=1 td={3*slot}
.meas tran area_1 integ v(out) from={3*slot} to={4*slot}

.meas tran edge_2 when v(in)='vdd/2' rise=1 td={4*slot}
.meas tran delay_2 trig v(in) val='vdd/2' rise=1 td={4*slot} targ v(out) val='vdd/2' rise=1 td={4*slot}
.meas tran width_in_2 trig v(in) val='vdd/2' rise=1 td={4*slot} targ v(in) val='vdd/2' fall=1 td={4*slot}
.meas tran width_out_2 trig v(out) val='vdd/2' rise=1 td={4*slot} targ v(out) val='vdd/2' fall=1 td={4*slot}
.meas tran area_2 integ v(out) from={4*slot} to={5*slot}

.meas tran edge_3 when v(in)='vdd/2' rise=1 td={5*slot}
.meas tran delay_3 trig v(in) val='vdd/2' rise=1 td={5*slot} targ v(out) val='vdd/2' rise=1 td={5*slot}
.meas tran width_in_3 trig v(in) val='vdd/2' rise=1 td={5*slot} targ v(in) val='vdd/2' fall=1 td={5*slot}
.meas tran width_out_3 trig v(out) val='vdd/2' rise=1 td={5*slot} targ v(out) val='vdd/2' fall=1 td={5*slot}
.meas tran area_3 integ v(out) from={5*slot} to={6*slot}

.meas tran edge_4 when v(in)='vdd/2' rise=1 td={6*slot}
.meas tran delay_4 trig v(in) val='vdd/2' rise=1 td={6*slot} targ v(out) val='vdd/2' rise=1 td={6*slot}
.meas tran width_in_4 trig v(in) val='vdd/2' rise=1 td={6*slot} targ v(in) val='vdd/2' fall=1 td={6*slot}
.meas tran width_out_4 trig v(out) val='vdd/2' rise=1 td={6*slot} targ v(out) val='vdd/2' fall=1 td={6*slot}
.meas tran area_4 integ v(out) from={6*slot} to={7*slot}

.meas tran edge_5 when v(in)='vdd/2' rise=1 td={7*slot}
.meas tran delay_5 trig v(in) val='vdd/2' rise=1 td={7*slot} targ v(out) val='vdd/2' rise=1 td={7*slot}
.meas tran width_in_5 trig v(in) val='vdd/2' rise=1 td={7*slot} targ v(in) val='vdd/2' fall=1 td={7*slot}
.meas tran width_out_5 trig v(out) val='vdd/2' rise=1 td={7*slot} targ v(out) val='vdd/2' fall=1 td={7*slot}
.meas tran area_5 integ v(out) from={7*slot} to={8*slot}

.meas tran edge_6 when v(in)='vdd/2' rise=1 td={8*slot}
.meas tran delay_6 trig v(in) val='vdd/2' rise=1 td={8*slot} targ v(out) val='vdd/2' rise=1 td={8*slot}
.meas tran width_in_6 trig v(in) val='vdd/2' rise=1 td={8*slot} targ v(in) val='vdd/2' fall=1 td={8*slot}
.meas tran width_out_6 trig v(out) val='vdd/2' rise=1 td={8*slot} targ v(out) val='vdd/2' fall=1 td={8*slot}
.meas tran area_6 integ v(out) from={8*slot} to={9*slot}

.meas tran edge_7 when v(in)='vdd/2' rise=1 td={9*slot}
.meas tran delay_7 trig v(in) val='vdd/2' rise=1 td={9*slot} targ v(out) val='vdd/2' rise=1 td={9*slot}
.meas tran width_in_7 trig v(in) val='vdd/2' rise=1 td={9*slot} targ v(in) val='vdd/2' fall=1 td={9*slot}
.meas tran width_out_7 trig v(out) val='vdd/2' rise=1 td={9*slot} targ v(out) val='vdd/2' fall=1 td={9*slot}
.meas tran area_7 integ v(out) from={9*slot} to={10*slot}

.meas tran edge_weak when v(in)='vdd/2' rise=1 td={10*slot}
.meas tran delay_weak trig v(in) val='vdd/2' rise=1 td={10*slot} targ v(out) val='vdd/2' rise=1 td={10*slot}
.meas tran width_in_weak trig v(in) val='vdd/2' rise=1 td={10*slot} targ v(in) val='vdd/2' fall=1 td={10*slot}
.meas tran width_out_weak trig v(out) val='vdd/2' rise=1 td={10*slot} targ v(out) val='vdd/2' fall=1 td={10*slot}

.end
