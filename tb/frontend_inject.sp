towl_frontend injection: avalanche to node X falling through half of VDD

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"
.param photon = 20n

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

* bench bias at the nominal current, and VQ low as the bias cell holds it while ARM is high
xbias vbn vbp vdd vss towl_bench_bias
ibn vdd vbn {inom}
ibp vbp vss {inom}
vq vq 0 0

* armed, window open from 5 ns
varm arm 0 {vdd}
vgate gate 0 pwl(0 0 5n 0 5.1n {vdd})
vin vin 0 0

vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 pwl(0 0 {photon} 0 {photon+10p} 1 {photon+60p} 1 {photon+70p} 0)
xspad k anode trig towl_spad
xdut k gate arm vq vbn vbp p x vdd vhv vss towl_frontend
xload x vin p vdd vss towl_bench_xload

.ic v(k)={vhv}
* KLU gives the same figures here to every printed digit at all five corners (runs K19 and K20)
.options klu
.tran 20p {photon+12n}

.meas tran excess_bias param='ve'
.meas tran aval_to_x_s trig v(trig) val=0.5 rise=1 targ v(x) val='vdd/2' fall=1 td={photon}
.meas tran aval_to_x_ns param='aval_to_x_s*1e9'
.meas tran inject_width_s trig v(x) val='vdd/2' fall=1 td={photon} targ v(x) val='vdd/2' rise=1 td={photon}
.meas tran inject_width_ns param='inject_width_s*1e9'

* every node voltage of the run for tb/voltages.py. The run ends with quit, because ngspice in batch mode
* would otherwise evaluate the .meas lines a second time and report the param ones as failed.
.control
run
set wr_singlescale
set wr_vecnames
wrdata voltages.txt all
rusage
quit
.endc

.end
