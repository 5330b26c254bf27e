towl_stage delay at every DSEL code and at both ends of TUNE, biased by towl_bias

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/build/bench/towl_stage_tuning.spice"
.include "$ROOT/tb/spad.spice"

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

* front end idle: ARM and GATE low, so the cathode is clamped and the quench is off
varm arm 0 0
vgate gate 0 0
vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 0
xspad k anode trig towl_spad

* the parameters set the first run and later runs set TUNE, DSEL and the pulse with alter. Each run starts from
* its own operating point, so no time is spent while the bias lines settle.
xbias tune arm vbn vbp vq vdd vhv vss towl_bias
vtune tune 0 {level*vdd}
vsel0 dsel0 0 {bit0*vdd}
vsel1 dsel1 0 {bit1*vdd}
vsel2 dsel2 0 {bit2*vdd}
vin vin 0 pwl(0 0 {lead} 0 {lead+100p} {vdd} {lead+width} {vdd} {lead+width+100p} 0)

xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
cload vout 0 20f

.options klu

* on the extracted stage KLU moves the output areas by up to 0.06% and extra_output_ns by up to 0.66 ps, and no
* delay or row figure, in 84 to 116 s a run against 153 to 186 s (run K30 of doc/budget.rst)

* each run's operating point goes straight to gmin stepping, because the direct Newton iteration never converges
* here and only adds 100 iterations a run. The operating points and every figure stay the same to the printed digit
* (run CT4 at tt, -40 C and 1.62 V).
.options noopiter

.end
