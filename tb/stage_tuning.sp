towl_stage delay at every DSEL code and at both ends of TUNE, biased by towl_bias

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/build/bench/towl_stage_tuning.spice"
.include "$ROOT/tb/spad.spice"
.param slot = 130n
.param settle = 25n
.param gap = 400n

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

* front end idle: ARM and GATE low, so the cathode is clamped and the quench is off
varm arm 0 0
vgate gate 0 0
vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 0
xspad k anode trig towl_spad

* TUNE moves at the end of slots 0, 1 and 9, and the gap after each lets the bias lines settle
xbias tune arm vbn vbp vq vdd vhv vss towl_bias
vtune tune 0 pwl( 0 0 {0*slot+slot} 0 {0*slot+slot+1n} {vdd} {1*slot+1*gap+slot} {vdd} {1*slot+1*gap+slot+1n} {vdd/2}
+ {9*slot+2*gap+slot} {vdd/2} {9*slot+2*gap+slot+1n} 0)

* slot 0: code 7 at the low end of TUNE with a 4.3 ns pulse, the least w_line that the restorer gives at code 7
* and the low current, because a 3.5 ns pulse dies in the line at ss_hot, 125 C and 1.98 V once the bias
* current follows the high resistor corner
* slot 1: code 0 at the high end with a 3.5 ns pulse (w_line)
* slots 2 to 9: codes 0 to 7 at mid TUNE with 3 ns pulses
* slot 10: code 7 at the low end with a 3 ns pulse
vsel0 dsel0 0 pwl( 0 {vdd} {1*slot+1*gap} {vdd} {1*slot+1*gap+100p} 0
+ {3*slot+2*gap} 0 {3*slot+2*gap+100p} {vdd} {4*slot+2*gap} {vdd} {4*slot+2*gap+100p} 0
+ {5*slot+2*gap} 0 {5*slot+2*gap+100p} {vdd} {6*slot+2*gap} {vdd} {6*slot+2*gap+100p} 0
+ {7*slot+2*gap} 0 {7*slot+2*gap+100p} {vdd} {8*slot+2*gap} {vdd} {8*slot+2*gap+100p} 0
+ {9*slot+2*gap} 0 {9*slot+2*gap+100p} {vdd})
vsel1 dsel1 0 pwl( 0 {vdd} {1*slot+1*gap} {vdd} {1*slot+1*gap+100p} 0
+ {4*slot+2*gap} 0 {4*slot+2*gap+100p} {vdd} {6*slot+2*gap} {vdd} {6*slot+2*gap+100p} 0
+ {8*slot+2*gap} 0 {8*slot+2*gap+100p} {vdd})
vsel2 dsel2 0 pwl( 0 {vdd} {1*slot+1*gap} {vdd} {1*slot+1*gap+100p} 0
+ {6*slot+2*gap} 0 {6*slot+2*gap+100p} {vdd})
vin vin 0 pwl( 0 0
+ {0*slot+5n} 0 {0*slot+5.1n} {vdd} {0*slot+9.3n} {vdd} {0*slot+9.4n} 0
+ {1*slot+1*gap+5n} 0 {1*slot+1*gap+5.1n} {vdd} {1*slot+1*gap+8.5n} {vdd} {1*slot+1*gap+8.6n} 0
+ {2*slot+2*gap+5n} 0 {2*slot+2*gap+5.1n} {vdd} {2*slot+2*gap+8n} {vdd} {2*slot+2*gap+8.1n} 0
+ {3*slot+2*gap+5n} 0 {3*slot+2*gap+5.1n} {vdd} {3*slot+2*gap+8n} {vdd} {3*slot+2*gap+8.1n} 0
+ {4*slot+2*gap+5n} 0 {4*slot+2*gap+5.1n} {vdd} {4*slot+2*gap+8n} {vdd} {4*slot+2*gap+8.1n} 0
+ {5*slot+2*gap+5n} 0 {5*slot+2*gap+5.1n} {vdd} {5*slot+2*gap+8n} {vdd} {5*slot+2*gap+8.1n} 0
+ {6*slot+2*gap+5n} 0 {6*slot+2*gap+5.1n} {vdd} {6*slot+2*gap+8n} {vdd} {6*slot+2*gap+8.1n} 0
+ {7*slot+2*gap+5n} 0 {7*slot+2*gap+5.1n} {vdd} {7*slot+2*gap+8n} {vdd} {7*slot+2*gap+8.1n} 0
+ {8*slot+2*gap+5n} 0 {8*slot+2*gap+5.1n} {vdd} {8*slot+2*gap+8n} {vdd} {8*slot+2*gap+8.1n} 0
+ {9*slot+2*gap+5n} 0 {9*slot+2*gap+5.1n} {vdd} {9*slot+2*gap+8n} {vdd} {9*slot+2*gap+8.1n} 0
+ {10*slot+3*gap+5n} 0 {10*slot+3*gap+5.1n} {vdd} {10*slot+3*gap+8n} {vdd} {10*slot+3*gap+8.1n} 0)

xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
cload vout 0 20f

* KLU gives the same figures to every printed digit here and takes two thirds of the time
.options klu
.tran 0.1n {11*slot+3*gap}

.meas tran slot_ns param='slot * 1e9'
.meas tran settle_ns param='settle * 1e9'
.meas tran gap_ns param='gap * 1e9'
.meas tran supply param='vdd'

.end
