towl_stage with the window closed: a full cathode swing must leave node X and VOUT at rest

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"
.param photon = 20n
.param quiet = 15n
.param end = 110n

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

* line bias and VQ from the bias cell, TUNE at mid range
vtune tune 0 {vdd/2}
xbias tune arm vbn vbp vq vdd vhv vss towl_bias

* armed with GATE low, so the avalanche must not reach the line
varm arm 0 {vdd}
vgate gate 0 0
vin vin 0 0
vsel0 dsel0 0 {vdd*code25_bit0}
vsel1 dsel1 0 {vdd*code25_bit1}
vsel2 dsel2 0 {vdd*code25_bit2}

vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 pwl(0 0 {photon} 0 {photon+10p} 1 {photon+60p} 1 {photon+70p} 0)
xspad k anode trig towl_spad
xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
cload vout 0 20f

.ic v(k)={vhv}
* KLU gives the same figures here to every printed digit at all five corners (runs K13 and K20). On the extracted
* stage it does at tt (K30), and at ss_hot it moves the last of ngspice's digits of cathode_low (K33).
.options klu
.tran 50p {end}

.meas tran excess_bias param='ve'
.meas tran supply param='vdd'
.meas tran cathode_low min v(k) from={photon} to={end}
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
