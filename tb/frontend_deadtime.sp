towl_frontend dead time: avalanche until the cathode is back within 10% of Ve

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

* armed, with the window closed so that node X stays high
varm arm 0 {vdd}
vgate gate 0 0
vin vin 0 0

vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 pwl(0 0 {photon} 0 {photon+10p} 1 {photon+60p} 1 {photon+70p} 0)
xspad k anode trig towl_spad
xdut k gate arm vq vbn vbp p x vdd vhv vss towl_frontend
xload x vin p vdd vss towl_bench_xload

.ic v(k)={vhv}
* KLU gives the same figures here to every printed digit at all five corners (runs K18 and K20)
.options klu
.tran 0.1n {photon+160n}

.meas tran excess_bias param='ve'
.meas tran rest_v find v(k) at={photon-1n}
.meas tran bottom_v min v(k) from={photon} to={photon+5n}
.meas tran dead_s trig v(trig) val=0.5 rise=1 targ v(k) val='vhv-0.1*ve' rise=1 td={photon}
.meas tran dead_ns param='dead_s*1e9'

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
