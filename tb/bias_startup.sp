towl_bias start-up from a supply ramp with one line on its bias lines, its idle current with ARM low and high, and the line current at the ends of TUNE

.include "$ROOT/build/bench/towl_bench.spice"
.param ramp = 1u
.param settle = 20u
.param arm_rise = {ramp + settle / 2}
.param low_end = {ramp + settle}
.param high_end = {ramp + settle + 3u}
.param end = {ramp + settle + 6u}

* both rails come up together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vhv vhv 0 pwl(0 0 {ramp} {vhv})
vss vss 0 0
vtune tune 0 pwl(0 0 {ramp} {vdd/2} {low_end} {vdd/2} {low_end+10n} 0 {high_end} 0 {high_end+10n} {vdd})
varm arm 0 pwl(0 0 {arm_rise} 0 {arm_rise+10n} {vdd})
xbias tune arm vbn vbp vq vdd vhv vss towl_bias

* one line on the bias lines, idle at the 25 ns code, on its own supply so that the bias cell's current is read alone
vline vline 0 pwl(0 0 {ramp} {vdd})
vsel0 dsel0 0 pwl(0 0 {ramp} {vdd*code25_bit0})
vsel1 dsel1 0 pwl(0 0 {ramp} {vdd*code25_bit1})
vsel2 dsel2 0 pwl(0 0 {ramp} {vdd*code25_bit2})
xline vss out dsel0 dsel1 dsel2 vbn vbp vline vss towl_line

* a unit's starving nfet on VBN reads the line current, from its own source so that the supplies see none of it
vprobe probe 0 pwl(0 0 {ramp} {vdd/2})
xprobe probe vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35

* the trapezoidal method stalls in the idle line during the 1 us ramp at ff_cold, so the run integrates with gear.
* The longest step is a thousandth of the ramp but never under the 10 ns that the 1 us ramp has always run with,
* because 10 ns steps through the whole 100 us ramp change no figure.
* no klu: 25% faster, but I0's error after the 1 us ramp at ff_cold moves from 0.1249 to 0.1241% (runs SU11, SU20)
.param max_step = {max(10n, ramp / 1000)}
.option method=gear
.tran 10n {end} 0 {max_step}

.meas tran ramp_us param='ramp * 1e6'

* I0 from the voltages across the PTAT and CTAT resistors, before TUNE moves
.meas tran core_ua find par('(v(xbias.a2, xbias.e2) / bias_ptat_ohm + v(xbias.c6) / bias_ctat_ohm) * 1e6') at={low_end - 10n}
.meas tran core_high_ua max par('(v(xbias.a2, xbias.e2) / bias_ptat_ohm + v(xbias.c6) / bias_ctat_ohm) * 1e6') from={ramp + 2u} to={low_end - 10n}
.meas tran core_low_ua min par('(v(xbias.a2, xbias.e2) / bias_ptat_ohm + v(xbias.c6) / bias_ctat_ohm) * 1e6') from={ramp + 2u} to={low_end - 10n}

* the line current at mid TUNE, for the time the bias lines take, then at either end of TUNE
.meas tran line_ua find par('-i(vprobe) * 1e6') at={low_end - 10n}
.meas tran line_high_ua max par('-i(vprobe) * 1e6') from={ramp + 2u} to={low_end - 10n}
.meas tran line_low_ua min par('-i(vprobe) * 1e6') from={ramp + 2u} to={low_end - 10n}
.meas tran tune_low_ua find par('-i(vprobe) * 1e6') at={high_end - 10n}
.meas tran tune_high_ua find par('-i(vprobe) * 1e6') at={end - 10n}
.meas tran idle_arm_low_ua avg par('-(i(vdd) + i(vhv)) * 1e6') from={arm_rise - 2u} to={arm_rise - 1u}
.meas tran idle_arm_high_ua avg par('-(i(vdd) + i(vhv)) * 1e6') from={low_end - 2u} to={low_end - 1u}
.meas tran line_leak_ua avg par('-i(vline) * 1e6') from={low_end - 2u} to={low_end - 1u}
.meas tran vq_low_v find v(vq) at={arm_rise - 1u}
.meas tran vq_high_v find v(vq) at={low_end - 1u}

.end
