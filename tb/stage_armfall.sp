towl_stage with ARM falling 5 ns before GATE, no photon: the clamp must not send a pulse down the line

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"
.param quiet = 8n
.param gate_rise = 10n
.param window = 19.5n
.param gate_fall = {gate_rise + window}
.param arm_fall = {gate_fall - 5n}
.param end = 90n

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}
vanode anode 0 {vhv - 20 - ve}
vsel0 dsel0 0 {vdd*code25_bit0}
vsel1 dsel1 0 {vdd*code25_bit1}
vsel2 dsel2 0 {vdd*code25_bit2}
vin vin 0 0

* bench bias until the bias cell exists: ideal currents into diode devices, and VQ from an ideal source
xbias vbn vbp vdd vss towl_bench_bias
ibn vdd vbn {inom}
ibp vbp vss {inom}

* armed from the start, ARM falls inside the window and VQ follows it to VHV
varm arm 0 pwl(0 {vdd} {arm_fall} {vdd} {arm_fall+100p} 0)
vq vq 0 pwl(0 0 {arm_fall} 0 {arm_fall+100p} {vhv})
vgate gate 0 pwl(0 0 {gate_rise} 0 {gate_rise+100p} {vdd} {gate_fall} {vdd} {gate_fall+100p} 0)
vtrig trig 0 0
xspad k anode trig towl_spad
xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
cload vout 0 20f

.ic v(k)={vhv}
* default solver, because KLU moved cathode_end from 2.287644e-08 to 2.287639e-08 V at tt (run K17)
.tran 50p {end}

.meas tran excess_bias param='ve'
.meas tran supply param='vdd'
.meas tran lead_s trig v(arm) val='vdd/2' fall=1 targ v(gate) val='vdd/2' fall=1
.meas tran cathode_end find v(k) at={end-1n}
.meas tran x_rest find v(xdut.x) at={quiet}
.meas tran x_high max v(xdut.x) from={quiet} to={end}
.meas tran x_low min v(xdut.x) from={quiet} to={end}
.meas tran vout_rest find v(vout) at={quiet}
.meas tran vout_high max v(vout) from={quiet} to={end}
.meas tran vout_low min v(vout) from={quiet} to={end}

* rising crossings of VOUT, each one a pulse; a quiet stage leaves all four failed
.meas tran vout_up1 when v(vout)='vdd/2' rise=1 td={quiet}
.meas tran vout_up2 when v(vout)='vdd/2' rise=2 td={quiet}
.meas tran vout_up3 when v(vout)='vdd/2' rise=3 td={quiet}
.meas tran vout_up4 when v(vout)='vdd/2' rise=4 td={quiet}
.end
