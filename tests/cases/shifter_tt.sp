rise and fall delay of the sized level shifter at tt

.include corner.inc

.param shift_n_w = 0.42
.param shift_p_w = 4.45

vhv hv 0 3.3
vdd vdd 0 {vdd}

* S swings 0 to 3.3 V with 20 ps edges, so that each delay shows the drive of one device and not the time that S
* takes to reach that device's threshold
vs s 0 pwl(0 0 2n 0 2.02n 3.3 12n 3.3 12.02n 0)
xshiftn out s 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={shift_n_w} l=0.5
xshiftp out s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={shift_p_w} l=0.5

* the thin inverter that gives SL
xthinn sl out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xthinp sl out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.tran 1p 20n

.meas tran fall trig v(s) val=1.65 rise=1 targ v(out) val='vdd/2' fall=1
.meas tran rise trig v(s) val=1.65 fall=1 targ v(out) val='vdd/2' rise=1
.meas tran fall_ns param='fall*1e9'
.meas tran rise_ns param='rise*1e9'
.meas tran shift_n_w_um param='shift_n_w'
.meas tran shift_p_w_um param='shift_p_w'

.end
