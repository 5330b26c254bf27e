towl_stage delay at the tt code for 25 ns and mid TUNE from the bias cell, at -40, 27 and 125 C

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

vtune tune 0 {vdd/2}
varm arm 0 0
xbias tune arm vbn vbp vq vdd vhv vss towl_bias

* front end clamped, one 3.5 ns pulse into VIN once any pulse of the stage's own start has left, because each
* temperature starts from its own operating point and the one-shot latch may come up set
vgate gate 0 0
vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 0
xspad k anode trig towl_spad
vsel0 dsel0 0 {vdd*code25_bit0}
vsel1 dsel1 0 {vdd*code25_bit1}
vsel2 dsel2 0 {vdd*code25_bit2}
vin vin 0 pwl(0 0 60n 0 60.1n {vdd} 63.6n {vdd} 63.7n 0)
* each run ends at 105 ns, 15 ns after VOUT rises at the slowest corner, with the figures of 120 ns at tt and
* ss_hot to every printed digit (run D10)
xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
cload vout 0 20f

* KLU gives the same figures here to every printed digit at all five corners (runs K15 and K20), and on the
* extracted stage at tt and ss_hot (K30, K33)
.options klu
.control
option temp=27
tran 50p 105n
let half = v(vdd)[0] / 2
meas tran delay trig v(vin) val=$&half rise=1 targ v(vout) val=$&half rise=1 td=55n
let room_ns = delay * 1e9
print room_ns

option temp=-40
tran 50p 105n
let half = v(vdd)[0] / 2
meas tran delay trig v(vin) val=$&half rise=1 targ v(vout) val=$&half rise=1 td=55n
let cold_ns = delay * 1e9
print cold_ns

option temp=125
tran 50p 105n
let half = v(vdd)[0] / 2
meas tran delay trig v(vin) val=$&half rise=1 targ v(vout) val=$&half rise=1 td=55n
let hot_ns = delay * 1e9
print hot_ns

* ngspice prints its own run time only when asked, once a control block has run
rusage
.endc

.end
