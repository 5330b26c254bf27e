towl_line delay at every DSEL code and at both ends of the bench current

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/build/bench/towl_line_tuning.spice"

vdd vdd 0 {vdd}
vss vss 0 0

* bench bias: ideal currents into diode devices. The parameters set the first run, later runs set the currents,
* DSEL and the pulse with alter, and each starts from its own operating point.
xbias vbn vbp vdd vss towl_bench_bias
ibn vdd vbn {level*inom}
ibp vbp vss {level*inom}
vsel0 dsel0 0 {bit0*vdd}
vsel1 dsel1 0 {bit1*vdd}
vsel2 dsel2 0 {bit2*vdd}
vin in 0 pwl(0 0 {lead} 0 {lead+100p} {vdd} {lead+width} {vdd} {lead+width+100p} 0)

xdut in out dsel0 dsel1 dsel2 vbn vbp vdd vss towl_line
cload out 0 20f

* KLU gives the same judged figures here to every printed digit (run K5 at tt) in two thirds of the time
.options klu

.end
