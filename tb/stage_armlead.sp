towl_stage re-armed from a clamped cathode: ARM leads GATE by 1.5 dead times, a photon at GATE + 1 ns must reach X

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"
.param arm_rise = 20n
.param photon = 10n

* 1.5 times the 46.79 ns that the second stage gives at ss_hot and Ve = 2.3 V (run G3), rounded down
.param lead = 70n
.param gate_rise = {arm_rise + lead}
.param end = {gate_rise + 15n}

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

* clamped until ARM rises, when VQ falls and the quench turns on
varm arm 0 pwl(0 0 {arm_rise} 0 {arm_rise+100p} {vdd})
vq vq 0 pwl(0 {vhv} {arm_rise} {vhv} {arm_rise+100p} 0)
vgate gate 0 pwl(0 0 {gate_rise} 0 {gate_rise+100p} {vdd})
vtrig trig 0 pwl(0 0 {gate_rise+1n} 0 {gate_rise+1n+10p} 1 {gate_rise+1n+60p} 1 {gate_rise+1n+70p} 0)
xspad k anode trig towl_spad
xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
cload vout 0 20f

* second stage, armed throughout with its window closed, fires once for its own dead time
varmed armed 0 {vdd}
vqon qon 0 0
vshut shut 0 0
vtrigd trigd 0 pwl(0 0 {photon} 0 {photon+10p} 1 {photon+60p} 1 {photon+70p} 0)
xspadd kd anode trigd towl_spad
xdead vin voutd kd shut armed dsel0 dsel1 dsel2 vbn vbp qon vdd vhv vss towl_stage
cloadd voutd 0 20f

.ic v(k)=0 v(kd)={vhv}
* default solver, because KLU moved dead_ns from 49.0141 to 49.0142 at ss_hot and took twice as long (run K16)
.tran 0.1n {end}

.meas tran excess_bias param='ve'
.meas tran supply param='vdd'
.meas tran lead_s trig v(arm) val='vdd/2' rise=1 targ v(gate) val='vdd/2' rise=1
.meas tran dead_s trig v(trigd) val=0.5 rise=1 targ v(kd) val='vhv-0.1*ve' rise=1 td={photon}
.meas tran clamp_v find v(k) at={arm_rise}
.meas tran cathode_at_gate find v(k) when v(gate)='vdd/2' rise=1
.meas tran photon_s when v(trig)=0.5 rise=1

* a lost photon leaves both failed, which the post script reads as not detected
.meas tran x_fall when v(xdut.x)='vdd/2' fall=1 td={gate_rise}
.meas tran aval_to_x_s trig v(trig) val=0.5 rise=1 targ v(xdut.x) val='vdd/2' fall=1 td={gate_rise}
.end
