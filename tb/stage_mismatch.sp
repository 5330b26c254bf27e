towl_stage delay at the tt code for 25 ns, one mismatch sample a run

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

* line bias and VQ from the bias cell, TUNE at mid range
vtune tune 0 {vdd/2}
xbias tune arm vbn vbp vq vdd vhv vss towl_bias

* front end idle and clamped, one 3.5 ns pulse into VIN
varm arm 0 0
vgate gate 0 0
vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 0
xspad k anode trig towl_spad
vsel0 dsel0 0 {vdd*code25_bit0}
vsel1 dsel1 0 {vdd*code25_bit1}
vsel2 dsel2 0 {vdd*code25_bit2}
vin vin 0 pwl(0 0 5n 0 5.1n {vdd} 8.6n {vdd} 8.7n 0)
xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
cload vout 0 20f

* KLU gives the same figures here to every printed digit, nominal at all five corners and for the first
* mismatch samples at tt and ss_hot (runs K14 and K20), in a quarter less time, and on the extracted stage for
* nominal and samples 1 and 2 at tt and nominal at ss_hot (K31, K33)
.options klu

* VOUT rises by 34.5 ns at the slowest corner (ss_hot), so the run ends at 45 ns. The figures stayed the same to
* every printed digit against 60 ns, nominal and two samples at tt and ss_hot (run M10).
.tran 50p 45n

.meas tran code param='code25'
.meas tran td_s trig v(vin) val='vdd/2' rise=1 targ v(vout) val='vdd/2' rise=1
.meas tran td_ns param='td_s*1e9'

* node X, a NOR, should switch alike on both edges of VIN
.meas tran x_fall_s trig v(vin) val='vdd/2' rise=1 targ v(xdut.x) val='vdd/2' fall=1
.meas tran x_rise_s trig v(vin) val='vdd/2' fall=1 targ v(xdut.x) val='vdd/2' rise=1
.meas tran x_fall_ps param='x_fall_s*1e12'
.meas tran x_rise_ps param='x_rise_s*1e12'
.meas tran x_skew_ps param='abs(x_rise_s - x_fall_s)*1e12'
.end
