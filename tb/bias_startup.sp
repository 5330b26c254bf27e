towl_bias start-up from a supply ramp with one line on its bias lines, then its idle current with ARM low and high

.include "$ROOT/build/bench/towl_bench.spice"
.param ramp = 1u
.param settle = 20u
.param arm_rise = {ramp + settle / 2}

* both rails come up together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vhv vhv 0 pwl(0 0 {ramp} {vhv})
vss vss 0 0
vtune tune 0 pwl(0 0 {ramp} {vdd/2})
varm arm 0 pwl(0 0 {arm_rise} 0 {arm_rise+10n} {vdd})
xbias tune arm vbn vbp vq vdd vhv vss towl_bias

* one line on the bias lines, idle at the 25 ns code
vsel0 dsel0 0 pwl(0 0 {ramp} {vdd*code25_bit0})
vsel1 dsel1 0 pwl(0 0 {ramp} {vdd*code25_bit1})
vsel2 dsel2 0 pwl(0 0 {ramp} {vdd*code25_bit2})
xline vss out dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line

* a unit's starving nfet on VBN reads the line current, from its own source so that the supplies see none of it
vprobe probe 0 pwl(0 0 {ramp} {vdd/2})
xprobe probe vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35

.tran 10n {ramp + settle}

.meas tran ramp_us param='ramp * 1e6'

* I0 from the voltages across the PTAT and CTAT resistors
.meas tran core_ua find par('(v(xbias.a2, xbias.e2) / bias_ptat_ohm + v(xbias.c6) / bias_ctat_ohm) * 1e6') at={ramp + settle - 10n}
.meas tran core_high_ua max par('(v(xbias.a2, xbias.e2) / bias_ptat_ohm + v(xbias.c6) / bias_ctat_ohm) * 1e6') from={ramp + 2u} to={ramp + settle - 10n}
.meas tran core_low_ua min par('(v(xbias.a2, xbias.e2) / bias_ptat_ohm + v(xbias.c6) / bias_ctat_ohm) * 1e6') from={ramp + 2u} to={ramp + settle - 10n}

* the line current, for the time the bias lines take
.meas tran line_ua find par('-i(vprobe) * 1e6') at={ramp + settle - 10n}
.meas tran line_high_ua max par('-i(vprobe) * 1e6') from={ramp + 2u} to={ramp + settle - 10n}
.meas tran line_low_ua min par('-i(vprobe) * 1e6') from={ramp + 2u} to={ramp + settle - 10n}
.meas tran idle_arm_low_ua avg par('-(i(vdd) + i(vhv)) * 1e6') from={arm_rise - 2u} to={arm_rise - 1u}
.meas tran idle_arm_high_ua avg par('-(i(vdd) + i(vhv)) * 1e6') from={ramp + settle - 2u} to={ramp + settle - 1u}
.meas tran vq_low_v find v(vq) at={arm_rise - 1u}
.meas tran vq_high_v find v(vq) at={ramp + settle - 1u}

.end
