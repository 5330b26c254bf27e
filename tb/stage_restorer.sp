towl_stage width restorer: single pulses, pairs and the longest code, one self-contained slot each

.include "$ROOT/build/bench/towl_bench.spice"
.include "$ROOT/tb/spad.spice"
.param slot = 60n
.param long = 140n
.param settle = 25n
.param slow = {15*slot}
.param fast = {slow + long}
.param end = {fast + long}

vdd vdd 0 {vdd}
vss vss 0 0
vhv vhv 0 {vhv}

* front end idle: ARM and GATE low, so the cathode is clamped and the quench is off
varm arm 0 0
vgate gate 0 0
vq vq 0 {vhv}
vanode anode 0 {vhv - 20 - ve}
vtrig trig 0 0
xspad k anode trig towl_spad

* bench bias until the bias cell exists: ideal currents into diode devices, nominal for the 25 ns code, then
* the low and the high current at code 7, each stepped a settling time ahead of its pulse
xbias vbn vbp vdd vss towl_bench_bias
ibn vdd vbn pwl(0 {inom} {slow} {inom} {slow+1n} {tune_low*inom} {fast} {tune_low*inom} {fast+1n} {tune_high*inom})
ibp vbp vss pwl(0 {inom} {slow} {inom} {slow+1n} {tune_low*inom} {fast} {tune_low*inom} {fast+1n} {tune_high*inom})
vsel0 dsel0 0 pwl(0 {vdd*code25_bit0} {slow} {vdd*code25_bit0} {slow+100p} {vdd})
vsel1 dsel1 0 pwl(0 {vdd*code25_bit1} {slow} {vdd*code25_bit1} {slow+100p} {vdd})
vsel2 dsel2 0 pwl(0 {vdd*code25_bit2} {slow} {vdd*code25_bit2} {slow+100p} {vdd})

* slots at the 25 ns code: single pulses of 1.2 to 6 ns, a lone 3.5 ns pulse, then a 4 ns and a 3.5 ns pulse
* whose leading edges are 5.5 ns apart, and the same pair at other gaps for the recovery time; code 7 last
vin vin 0 pwl(0 0 {5n} 0 {5n+100p} {vdd} {5n+1.2n} {vdd} {5n+1.2n+100p} 0 {1*slot+5n} 0 {1*slot+5n+100p} {vdd}
+ {1*slot+5n+1.5n} {vdd} {1*slot+5n+1.5n+100p} 0 {2*slot+5n} 0 {2*slot+5n+100p} {vdd} {2*slot+5n+2n} {vdd}
+ {2*slot+5n+2n+100p} 0 {3*slot+5n} 0 {3*slot+5n+100p} {vdd} {3*slot+5n+3n} {vdd} {3*slot+5n+3n+100p} 0
+ {4*slot+5n} 0 {4*slot+5n+100p} {vdd} {4*slot+5n+6n} {vdd} {4*slot+5n+6n+100p} 0 {5*slot+5n} 0
+ {5*slot+5n+100p} {vdd} {5*slot+5n+3.5n} {vdd} {5*slot+5n+3.5n+100p} 0 {6*slot+5n} 0 {6*slot+5n+100p} {vdd}
+ {6*slot+5n+4n} {vdd} {6*slot+5n+4n+100p} 0 {6*slot+5n+5.5n} 0 {6*slot+5n+5.5n+100p} {vdd}
+ {6*slot+5n+5.5n+3.5n} {vdd} {6*slot+5n+5.5n+3.5n+100p} 0 {7*slot+5n} 0 {7*slot+5n+100p} {vdd}
+ {7*slot+5n+4n} {vdd} {7*slot+5n+4n+100p} 0 {7*slot+5n+5n} 0 {7*slot+5n+5n+100p} {vdd}
+ {7*slot+5n+5n+3.5n} {vdd} {7*slot+5n+5n+3.5n+100p} 0 {8*slot+5n} 0 {8*slot+5n+100p} {vdd}
+ {8*slot+5n+4n} {vdd} {8*slot+5n+4n+100p} 0 {8*slot+5n+6n} 0 {8*slot+5n+6n+100p} {vdd}
+ {8*slot+5n+6n+3.5n} {vdd} {8*slot+5n+6n+3.5n+100p} 0 {9*slot+5n} 0 {9*slot+5n+100p} {vdd}
+ {9*slot+5n+4n} {vdd} {9*slot+5n+4n+100p} 0 {9*slot+5n+6.25n} 0 {9*slot+5n+6.25n+100p} {vdd}
+ {9*slot+5n+6.25n+3.5n} {vdd} {9*slot+5n+6.25n+3.5n+100p} 0 {10*slot+5n} 0 {10*slot+5n+100p} {vdd}
+ {10*slot+5n+4n} {vdd} {10*slot+5n+4n+100p} 0 {10*slot+5n+6.5n} 0 {10*slot+5n+6.5n+100p} {vdd}
+ {10*slot+5n+6.5n+3.5n} {vdd} {10*slot+5n+6.5n+3.5n+100p} 0 {11*slot+5n} 0 {11*slot+5n+100p} {vdd}
+ {11*slot+5n+4n} {vdd} {11*slot+5n+4n+100p} 0 {11*slot+5n+6.75n} 0 {11*slot+5n+6.75n+100p} {vdd}
+ {11*slot+5n+6.75n+3.5n} {vdd} {11*slot+5n+6.75n+3.5n+100p} 0 {12*slot+5n} 0 {12*slot+5n+100p} {vdd}
+ {12*slot+5n+4n} {vdd} {12*slot+5n+4n+100p} 0 {12*slot+5n+7n} 0 {12*slot+5n+7n+100p} {vdd}
+ {12*slot+5n+7n+3.5n} {vdd} {12*slot+5n+7n+3.5n+100p} 0 {13*slot+5n} 0 {13*slot+5n+100p} {vdd}
+ {13*slot+5n+4n} {vdd} {13*slot+5n+4n+100p} 0 {13*slot+5n+7.5n} 0 {13*slot+5n+7.5n+100p} {vdd}
+ {13*slot+5n+7.5n+3.5n} {vdd} {13*slot+5n+7.5n+3.5n+100p} 0 {14*slot+5n} 0 {14*slot+5n+100p} {vdd}
+ {14*slot+5n+4n} {vdd} {14*slot+5n+4n+100p} 0 {14*slot+5n+8.5n} 0 {14*slot+5n+8.5n+100p} {vdd}
+ {14*slot+5n+8.5n+3.5n} {vdd} {14*slot+5n+8.5n+3.5n+100p} 0 {slow+settle+5n} 0 {slow+settle+5n+100p} {vdd}
+ {slow+settle+5n+3.5n} {vdd} {slow+settle+5n+3.5n+100p} 0 {fast+settle+5n} 0 {fast+settle+5n+100p} {vdd}
+ {fast+settle+5n+3.5n} {vdd} {fast+settle+5n+3.5n+100p} 0)

xdut vin vout k gate arm dsel0 dsel1 dsel2 vbn vbp vq vdd vhv vss towl_stage
cload vout 0 20f

.tran 50p {end}

.meas tran supply param='vdd'
.meas tran slot_ns param='slot * 1e9'
.meas tran long_ns param='long * 1e9'
.meas tran settle_ns param='settle * 1e9'

* per slot: input edge, delays and widths at VIN, LO (the restorer input) and VOUT, rising crossings of
* VOUT and LO, which the post script keeps where they fall inside the slot, and the output area

.meas tran edge_w12 when v(vin)='vdd/2' rise=1 td=0
.meas tran width_in_w12 trig v(vin) val='vdd/2' rise=1 td=0 targ v(vin) val='vdd/2' fall=1 td=0
.meas tran lo_up1_w12 when v(xdut.lo)='vdd/2' rise=1 td=0
.meas tran delay_lo_w12 trig v(vin) val='vdd/2' rise=1 td=0 targ v(xdut.lo) val='vdd/2' rise=1 td=0
.meas tran width_lo_w12 trig v(xdut.lo) val='vdd/2' rise=1 td=0 targ v(xdut.lo) val='vdd/2' fall=1 td=0
.meas tran delay_w12 trig v(vin) val='vdd/2' rise=1 td=0 targ v(vout) val='vdd/2' rise=1 td=0
.meas tran width_out_w12 trig v(vout) val='vdd/2' rise=1 td=0 targ v(vout) val='vdd/2' fall=1 td=0
.meas tran up1_w12 when v(vout)='vdd/2' rise=1 td=0
.meas tran up2_w12 when v(vout)='vdd/2' rise=2 td=0
.meas tran area_w12 integ v(vout) from=0 to={1*slot}

.meas tran edge_w15 when v(vin)='vdd/2' rise=1 td={1*slot}
.meas tran width_in_w15 trig v(vin) val='vdd/2' rise=1 td={1*slot} targ v(vin) val='vdd/2' fall=1 td={1*slot}
.meas tran lo_up1_w15 when v(xdut.lo)='vdd/2' rise=1 td={1*slot}
.meas tran delay_lo_w15 trig v(vin) val='vdd/2' rise=1 td={1*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={1*slot}
.meas tran width_lo_w15 trig v(xdut.lo) val='vdd/2' rise=1 td={1*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={1*slot}
.meas tran delay_w15 trig v(vin) val='vdd/2' rise=1 td={1*slot} targ v(vout) val='vdd/2' rise=1 td={1*slot}
.meas tran width_out_w15 trig v(vout) val='vdd/2' rise=1 td={1*slot} targ v(vout) val='vdd/2' fall=1 td={1*slot}
.meas tran up1_w15 when v(vout)='vdd/2' rise=1 td={1*slot}
.meas tran up2_w15 when v(vout)='vdd/2' rise=2 td={1*slot}
.meas tran area_w15 integ v(vout) from={1*slot} to={2*slot}

.meas tran edge_w20 when v(vin)='vdd/2' rise=1 td={2*slot}
.meas tran width_in_w20 trig v(vin) val='vdd/2' rise=1 td={2*slot} targ v(vin) val='vdd/2' fall=1 td={2*slot}
.meas tran lo_up1_w20 when v(xdut.lo)='vdd/2' rise=1 td={2*slot}
.meas tran delay_lo_w20 trig v(vin) val='vdd/2' rise=1 td={2*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={2*slot}
.meas tran width_lo_w20 trig v(xdut.lo) val='vdd/2' rise=1 td={2*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={2*slot}
.meas tran delay_w20 trig v(vin) val='vdd/2' rise=1 td={2*slot} targ v(vout) val='vdd/2' rise=1 td={2*slot}
.meas tran width_out_w20 trig v(vout) val='vdd/2' rise=1 td={2*slot} targ v(vout) val='vdd/2' fall=1 td={2*slot}
.meas tran up1_w20 when v(vout)='vdd/2' rise=1 td={2*slot}
.meas tran up2_w20 when v(vout)='vdd/2' rise=2 td={2*slot}
.meas tran area_w20 integ v(vout) from={2*slot} to={3*slot}

.meas tran edge_w30 when v(vin)='vdd/2' rise=1 td={3*slot}
.meas tran width_in_w30 trig v(vin) val='vdd/2' rise=1 td={3*slot} targ v(vin) val='vdd/2' fall=1 td={3*slot}
.meas tran lo_up1_w30 when v(xdut.lo)='vdd/2' rise=1 td={3*slot}
.meas tran delay_lo_w30 trig v(vin) val='vdd/2' rise=1 td={3*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={3*slot}
.meas tran width_lo_w30 trig v(xdut.lo) val='vdd/2' rise=1 td={3*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={3*slot}
.meas tran delay_w30 trig v(vin) val='vdd/2' rise=1 td={3*slot} targ v(vout) val='vdd/2' rise=1 td={3*slot}
.meas tran width_out_w30 trig v(vout) val='vdd/2' rise=1 td={3*slot} targ v(vout) val='vdd/2' fall=1 td={3*slot}
.meas tran up1_w30 when v(vout)='vdd/2' rise=1 td={3*slot}
.meas tran up2_w30 when v(vout)='vdd/2' rise=2 td={3*slot}
.meas tran area_w30 integ v(vout) from={3*slot} to={4*slot}

.meas tran edge_w60 when v(vin)='vdd/2' rise=1 td={4*slot}
.meas tran width_in_w60 trig v(vin) val='vdd/2' rise=1 td={4*slot} targ v(vin) val='vdd/2' fall=1 td={4*slot}
.meas tran lo_up1_w60 when v(xdut.lo)='vdd/2' rise=1 td={4*slot}
.meas tran delay_lo_w60 trig v(vin) val='vdd/2' rise=1 td={4*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={4*slot}
.meas tran width_lo_w60 trig v(xdut.lo) val='vdd/2' rise=1 td={4*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={4*slot}
.meas tran delay_w60 trig v(vin) val='vdd/2' rise=1 td={4*slot} targ v(vout) val='vdd/2' rise=1 td={4*slot}
.meas tran width_out_w60 trig v(vout) val='vdd/2' rise=1 td={4*slot} targ v(vout) val='vdd/2' fall=1 td={4*slot}
.meas tran up1_w60 when v(vout)='vdd/2' rise=1 td={4*slot}
.meas tran up2_w60 when v(vout)='vdd/2' rise=2 td={4*slot}
.meas tran area_w60 integ v(vout) from={4*slot} to={5*slot}

.meas tran edge_lone when v(vin)='vdd/2' rise=1 td={5*slot}
.meas tran width_in_lone trig v(vin) val='vdd/2' rise=1 td={5*slot} targ v(vin) val='vdd/2' fall=1 td={5*slot}
.meas tran lo_up1_lone when v(xdut.lo)='vdd/2' rise=1 td={5*slot}
.meas tran delay_lo_lone trig v(vin) val='vdd/2' rise=1 td={5*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={5*slot}
.meas tran width_lo_lone trig v(xdut.lo) val='vdd/2' rise=1 td={5*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={5*slot}
.meas tran delay_lone trig v(vin) val='vdd/2' rise=1 td={5*slot} targ v(vout) val='vdd/2' rise=1 td={5*slot}
.meas tran width_out_lone trig v(vout) val='vdd/2' rise=1 td={5*slot} targ v(vout) val='vdd/2' fall=1 td={5*slot}
.meas tran up1_lone when v(vout)='vdd/2' rise=1 td={5*slot}
.meas tran up2_lone when v(vout)='vdd/2' rise=2 td={5*slot}
.meas tran area_lone integ v(vout) from={5*slot} to={6*slot}

.meas tran edge_pair when v(vin)='vdd/2' rise=1 td={6*slot}
.meas tran width_in_pair trig v(vin) val='vdd/2' rise=1 td={6*slot} targ v(vin) val='vdd/2' fall=1 td={6*slot}
.meas tran lo_up1_pair when v(xdut.lo)='vdd/2' rise=1 td={6*slot}
.meas tran delay_lo_pair trig v(vin) val='vdd/2' rise=1 td={6*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={6*slot}
.meas tran width_lo_pair trig v(xdut.lo) val='vdd/2' rise=1 td={6*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={6*slot}
.meas tran delay_pair trig v(vin) val='vdd/2' rise=1 td={6*slot} targ v(vout) val='vdd/2' rise=1 td={6*slot}
.meas tran width_out_pair trig v(vout) val='vdd/2' rise=1 td={6*slot} targ v(vout) val='vdd/2' fall=1 td={6*slot}
.meas tran spacing_pair trig v(vin) val='vdd/2' rise=1 td={6*slot} targ v(vin) val='vdd/2' rise=2 td={6*slot}
.meas tran lo_up2_pair when v(xdut.lo)='vdd/2' rise=2 td={6*slot}
.meas tran gap_lo_pair trig v(xdut.lo) val='vdd/2' fall=1 td={6*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={6*slot}
.meas tran delay2_lo_pair trig v(vin) val='vdd/2' rise=2 td={6*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={6*slot}
.meas tran delay2_pair trig v(vin) val='vdd/2' rise=2 td={6*slot} targ v(vout) val='vdd/2' rise=2 td={6*slot}
.meas tran up1_pair when v(vout)='vdd/2' rise=1 td={6*slot}
.meas tran up2_pair when v(vout)='vdd/2' rise=2 td={6*slot}
.meas tran up3_pair when v(vout)='vdd/2' rise=3 td={6*slot}
.meas tran area_pair integ v(vout) from={6*slot} to={7*slot}

.meas tran edge_gap100 when v(vin)='vdd/2' rise=1 td={7*slot}
.meas tran width_in_gap100 trig v(vin) val='vdd/2' rise=1 td={7*slot} targ v(vin) val='vdd/2' fall=1 td={7*slot}
.meas tran lo_up1_gap100 when v(xdut.lo)='vdd/2' rise=1 td={7*slot}
.meas tran delay_lo_gap100 trig v(vin) val='vdd/2' rise=1 td={7*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={7*slot}
.meas tran width_lo_gap100 trig v(xdut.lo) val='vdd/2' rise=1 td={7*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={7*slot}
.meas tran delay_gap100 trig v(vin) val='vdd/2' rise=1 td={7*slot} targ v(vout) val='vdd/2' rise=1 td={7*slot}
.meas tran width_out_gap100 trig v(vout) val='vdd/2' rise=1 td={7*slot} targ v(vout) val='vdd/2' fall=1 td={7*slot}
.meas tran spacing_gap100 trig v(vin) val='vdd/2' rise=1 td={7*slot} targ v(vin) val='vdd/2' rise=2 td={7*slot}
.meas tran lo_up2_gap100 when v(xdut.lo)='vdd/2' rise=2 td={7*slot}
.meas tran gap_lo_gap100 trig v(xdut.lo) val='vdd/2' fall=1 td={7*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={7*slot}
.meas tran delay2_lo_gap100 trig v(vin) val='vdd/2' rise=2 td={7*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={7*slot}
.meas tran delay2_gap100 trig v(vin) val='vdd/2' rise=2 td={7*slot} targ v(vout) val='vdd/2' rise=2 td={7*slot}
.meas tran up1_gap100 when v(vout)='vdd/2' rise=1 td={7*slot}
.meas tran up2_gap100 when v(vout)='vdd/2' rise=2 td={7*slot}
.meas tran up3_gap100 when v(vout)='vdd/2' rise=3 td={7*slot}
.meas tran area_gap100 integ v(vout) from={7*slot} to={8*slot}

.meas tran edge_gap200 when v(vin)='vdd/2' rise=1 td={8*slot}
.meas tran width_in_gap200 trig v(vin) val='vdd/2' rise=1 td={8*slot} targ v(vin) val='vdd/2' fall=1 td={8*slot}
.meas tran lo_up1_gap200 when v(xdut.lo)='vdd/2' rise=1 td={8*slot}
.meas tran delay_lo_gap200 trig v(vin) val='vdd/2' rise=1 td={8*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={8*slot}
.meas tran width_lo_gap200 trig v(xdut.lo) val='vdd/2' rise=1 td={8*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={8*slot}
.meas tran delay_gap200 trig v(vin) val='vdd/2' rise=1 td={8*slot} targ v(vout) val='vdd/2' rise=1 td={8*slot}
.meas tran width_out_gap200 trig v(vout) val='vdd/2' rise=1 td={8*slot} targ v(vout) val='vdd/2' fall=1 td={8*slot}
.meas tran spacing_gap200 trig v(vin) val='vdd/2' rise=1 td={8*slot} targ v(vin) val='vdd/2' rise=2 td={8*slot}
.meas tran lo_up2_gap200 when v(xdut.lo)='vdd/2' rise=2 td={8*slot}
.meas tran gap_lo_gap200 trig v(xdut.lo) val='vdd/2' fall=1 td={8*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={8*slot}
.meas tran delay2_lo_gap200 trig v(vin) val='vdd/2' rise=2 td={8*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={8*slot}
.meas tran delay2_gap200 trig v(vin) val='vdd/2' rise=2 td={8*slot} targ v(vout) val='vdd/2' rise=2 td={8*slot}
.meas tran up1_gap200 when v(vout)='vdd/2' rise=1 td={8*slot}
.meas tran up2_gap200 when v(vout)='vdd/2' rise=2 td={8*slot}
.meas tran up3_gap200 when v(vout)='vdd/2' rise=3 td={8*slot}
.meas tran area_gap200 integ v(vout) from={8*slot} to={9*slot}

.meas tran edge_gap225 when v(vin)='vdd/2' rise=1 td={9*slot}
.meas tran width_in_gap225 trig v(vin) val='vdd/2' rise=1 td={9*slot} targ v(vin) val='vdd/2' fall=1 td={9*slot}
.meas tran lo_up1_gap225 when v(xdut.lo)='vdd/2' rise=1 td={9*slot}
.meas tran delay_lo_gap225 trig v(vin) val='vdd/2' rise=1 td={9*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={9*slot}
.meas tran width_lo_gap225 trig v(xdut.lo) val='vdd/2' rise=1 td={9*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={9*slot}
.meas tran delay_gap225 trig v(vin) val='vdd/2' rise=1 td={9*slot} targ v(vout) val='vdd/2' rise=1 td={9*slot}
.meas tran width_out_gap225 trig v(vout) val='vdd/2' rise=1 td={9*slot} targ v(vout) val='vdd/2' fall=1 td={9*slot}
.meas tran spacing_gap225 trig v(vin) val='vdd/2' rise=1 td={9*slot} targ v(vin) val='vdd/2' rise=2 td={9*slot}
.meas tran lo_up2_gap225 when v(xdut.lo)='vdd/2' rise=2 td={9*slot}
.meas tran gap_lo_gap225 trig v(xdut.lo) val='vdd/2' fall=1 td={9*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={9*slot}
.meas tran delay2_lo_gap225 trig v(vin) val='vdd/2' rise=2 td={9*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={9*slot}
.meas tran delay2_gap225 trig v(vin) val='vdd/2' rise=2 td={9*slot} targ v(vout) val='vdd/2' rise=2 td={9*slot}
.meas tran up1_gap225 when v(vout)='vdd/2' rise=1 td={9*slot}
.meas tran up2_gap225 when v(vout)='vdd/2' rise=2 td={9*slot}
.meas tran up3_gap225 when v(vout)='vdd/2' rise=3 td={9*slot}
.meas tran area_gap225 integ v(vout) from={9*slot} to={10*slot}

.meas tran edge_gap250 when v(vin)='vdd/2' rise=1 td={10*slot}
.meas tran width_in_gap250 trig v(vin) val='vdd/2' rise=1 td={10*slot} targ v(vin) val='vdd/2' fall=1 td={10*slot}
.meas tran lo_up1_gap250 when v(xdut.lo)='vdd/2' rise=1 td={10*slot}
.meas tran delay_lo_gap250 trig v(vin) val='vdd/2' rise=1 td={10*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={10*slot}
.meas tran width_lo_gap250 trig v(xdut.lo) val='vdd/2' rise=1 td={10*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={10*slot}
.meas tran delay_gap250 trig v(vin) val='vdd/2' rise=1 td={10*slot} targ v(vout) val='vdd/2' rise=1 td={10*slot}
.meas tran width_out_gap250 trig v(vout) val='vdd/2' rise=1 td={10*slot} targ v(vout) val='vdd/2' fall=1 td={10*slot}
.meas tran spacing_gap250 trig v(vin) val='vdd/2' rise=1 td={10*slot} targ v(vin) val='vdd/2' rise=2 td={10*slot}
.meas tran lo_up2_gap250 when v(xdut.lo)='vdd/2' rise=2 td={10*slot}
.meas tran gap_lo_gap250 trig v(xdut.lo) val='vdd/2' fall=1 td={10*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={10*slot}
.meas tran delay2_lo_gap250 trig v(vin) val='vdd/2' rise=2 td={10*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={10*slot}
.meas tran delay2_gap250 trig v(vin) val='vdd/2' rise=2 td={10*slot} targ v(vout) val='vdd/2' rise=2 td={10*slot}
.meas tran up1_gap250 when v(vout)='vdd/2' rise=1 td={10*slot}
.meas tran up2_gap250 when v(vout)='vdd/2' rise=2 td={10*slot}
.meas tran up3_gap250 when v(vout)='vdd/2' rise=3 td={10*slot}
.meas tran area_gap250 integ v(vout) from={10*slot} to={11*slot}

.meas tran edge_gap275 when v(vin)='vdd/2' rise=1 td={11*slot}
.meas tran width_in_gap275 trig v(vin) val='vdd/2' rise=1 td={11*slot} targ v(vin) val='vdd/2' fall=1 td={11*slot}
.meas tran lo_up1_gap275 when v(xdut.lo)='vdd/2' rise=1 td={11*slot}
.meas tran delay_lo_gap275 trig v(vin) val='vdd/2' rise=1 td={11*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={11*slot}
.meas tran width_lo_gap275 trig v(xdut.lo) val='vdd/2' rise=1 td={11*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={11*slot}
.meas tran delay_gap275 trig v(vin) val='vdd/2' rise=1 td={11*slot} targ v(vout) val='vdd/2' rise=1 td={11*slot}
.meas tran width_out_gap275 trig v(vout) val='vdd/2' rise=1 td={11*slot} targ v(vout) val='vdd/2' fall=1 td={11*slot}
.meas tran spacing_gap275 trig v(vin) val='vdd/2' rise=1 td={11*slot} targ v(vin) val='vdd/2' rise=2 td={11*slot}
.meas tran lo_up2_gap275 when v(xdut.lo)='vdd/2' rise=2 td={11*slot}
.meas tran gap_lo_gap275 trig v(xdut.lo) val='vdd/2' fall=1 td={11*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={11*slot}
.meas tran delay2_lo_gap275 trig v(vin) val='vdd/2' rise=2 td={11*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={11*slot}
.meas tran delay2_gap275 trig v(vin) val='vdd/2' rise=2 td={11*slot} targ v(vout) val='vdd/2' rise=2 td={11*slot}
.meas tran up1_gap275 when v(vout)='vdd/2' rise=1 td={11*slot}
.meas tran up2_gap275 when v(vout)='vdd/2' rise=2 td={11*slot}
.meas tran up3_gap275 when v(vout)='vdd/2' rise=3 td={11*slot}
.meas tran area_gap275 integ v(vout) from={11*slot} to={12*slot}

.meas tran edge_gap300 when v(vin)='vdd/2' rise=1 td={12*slot}
.meas tran width_in_gap300 trig v(vin) val='vdd/2' rise=1 td={12*slot} targ v(vin) val='vdd/2' fall=1 td={12*slot}
.meas tran lo_up1_gap300 when v(xdut.lo)='vdd/2' rise=1 td={12*slot}
.meas tran delay_lo_gap300 trig v(vin) val='vdd/2' rise=1 td={12*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={12*slot}
.meas tran width_lo_gap300 trig v(xdut.lo) val='vdd/2' rise=1 td={12*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={12*slot}
.meas tran delay_gap300 trig v(vin) val='vdd/2' rise=1 td={12*slot} targ v(vout) val='vdd/2' rise=1 td={12*slot}
.meas tran width_out_gap300 trig v(vout) val='vdd/2' rise=1 td={12*slot} targ v(vout) val='vdd/2' fall=1 td={12*slot}
.meas tran spacing_gap300 trig v(vin) val='vdd/2' rise=1 td={12*slot} targ v(vin) val='vdd/2' rise=2 td={12*slot}
.meas tran lo_up2_gap300 when v(xdut.lo)='vdd/2' rise=2 td={12*slot}
.meas tran gap_lo_gap300 trig v(xdut.lo) val='vdd/2' fall=1 td={12*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={12*slot}
.meas tran delay2_lo_gap300 trig v(vin) val='vdd/2' rise=2 td={12*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={12*slot}
.meas tran delay2_gap300 trig v(vin) val='vdd/2' rise=2 td={12*slot} targ v(vout) val='vdd/2' rise=2 td={12*slot}
.meas tran up1_gap300 when v(vout)='vdd/2' rise=1 td={12*slot}
.meas tran up2_gap300 when v(vout)='vdd/2' rise=2 td={12*slot}
.meas tran up3_gap300 when v(vout)='vdd/2' rise=3 td={12*slot}
.meas tran area_gap300 integ v(vout) from={12*slot} to={13*slot}

.meas tran edge_gap350 when v(vin)='vdd/2' rise=1 td={13*slot}
.meas tran width_in_gap350 trig v(vin) val='vdd/2' rise=1 td={13*slot} targ v(vin) val='vdd/2' fall=1 td={13*slot}
.meas tran lo_up1_gap350 when v(xdut.lo)='vdd/2' rise=1 td={13*slot}
.meas tran delay_lo_gap350 trig v(vin) val='vdd/2' rise=1 td={13*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={13*slot}
.meas tran width_lo_gap350 trig v(xdut.lo) val='vdd/2' rise=1 td={13*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={13*slot}
.meas tran delay_gap350 trig v(vin) val='vdd/2' rise=1 td={13*slot} targ v(vout) val='vdd/2' rise=1 td={13*slot}
.meas tran width_out_gap350 trig v(vout) val='vdd/2' rise=1 td={13*slot} targ v(vout) val='vdd/2' fall=1 td={13*slot}
.meas tran spacing_gap350 trig v(vin) val='vdd/2' rise=1 td={13*slot} targ v(vin) val='vdd/2' rise=2 td={13*slot}
.meas tran lo_up2_gap350 when v(xdut.lo)='vdd/2' rise=2 td={13*slot}
.meas tran gap_lo_gap350 trig v(xdut.lo) val='vdd/2' fall=1 td={13*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={13*slot}
.meas tran delay2_lo_gap350 trig v(vin) val='vdd/2' rise=2 td={13*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={13*slot}
.meas tran delay2_gap350 trig v(vin) val='vdd/2' rise=2 td={13*slot} targ v(vout) val='vdd/2' rise=2 td={13*slot}
.meas tran up1_gap350 when v(vout)='vdd/2' rise=1 td={13*slot}
.meas tran up2_gap350 when v(vout)='vdd/2' rise=2 td={13*slot}
.meas tran up3_gap350 when v(vout)='vdd/2' rise=3 td={13*slot}
.meas tran area_gap350 integ v(vout) from={13*slot} to={14*slot}

.meas tran edge_gap450 when v(vin)='vdd/2' rise=1 td={14*slot}
.meas tran width_in_gap450 trig v(vin) val='vdd/2' rise=1 td={14*slot} targ v(vin) val='vdd/2' fall=1 td={14*slot}
.meas tran lo_up1_gap450 when v(xdut.lo)='vdd/2' rise=1 td={14*slot}
.meas tran delay_lo_gap450 trig v(vin) val='vdd/2' rise=1 td={14*slot} targ v(xdut.lo) val='vdd/2' rise=1 td={14*slot}
.meas tran width_lo_gap450 trig v(xdut.lo) val='vdd/2' rise=1 td={14*slot} targ v(xdut.lo) val='vdd/2' fall=1 td={14*slot}
.meas tran delay_gap450 trig v(vin) val='vdd/2' rise=1 td={14*slot} targ v(vout) val='vdd/2' rise=1 td={14*slot}
.meas tran width_out_gap450 trig v(vout) val='vdd/2' rise=1 td={14*slot} targ v(vout) val='vdd/2' fall=1 td={14*slot}
.meas tran spacing_gap450 trig v(vin) val='vdd/2' rise=1 td={14*slot} targ v(vin) val='vdd/2' rise=2 td={14*slot}
.meas tran lo_up2_gap450 when v(xdut.lo)='vdd/2' rise=2 td={14*slot}
.meas tran gap_lo_gap450 trig v(xdut.lo) val='vdd/2' fall=1 td={14*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={14*slot}
.meas tran delay2_lo_gap450 trig v(vin) val='vdd/2' rise=2 td={14*slot} targ v(xdut.lo) val='vdd/2' rise=2 td={14*slot}
.meas tran delay2_gap450 trig v(vin) val='vdd/2' rise=2 td={14*slot} targ v(vout) val='vdd/2' rise=2 td={14*slot}
.meas tran up1_gap450 when v(vout)='vdd/2' rise=1 td={14*slot}
.meas tran up2_gap450 when v(vout)='vdd/2' rise=2 td={14*slot}
.meas tran up3_gap450 when v(vout)='vdd/2' rise=3 td={14*slot}
.meas tran area_gap450 integ v(vout) from={14*slot} to={15*slot}

.meas tran edge_slow when v(vin)='vdd/2' rise=1 td={slow}
.meas tran width_in_slow trig v(vin) val='vdd/2' rise=1 td={slow} targ v(vin) val='vdd/2' fall=1 td={slow}
.meas tran lo_up1_slow when v(xdut.lo)='vdd/2' rise=1 td={slow}
.meas tran delay_lo_slow trig v(vin) val='vdd/2' rise=1 td={slow} targ v(xdut.lo) val='vdd/2' rise=1 td={slow}
.meas tran width_lo_slow trig v(xdut.lo) val='vdd/2' rise=1 td={slow} targ v(xdut.lo) val='vdd/2' fall=1 td={slow}
.meas tran delay_slow trig v(vin) val='vdd/2' rise=1 td={slow} targ v(vout) val='vdd/2' rise=1 td={slow}
.meas tran width_out_slow trig v(vout) val='vdd/2' rise=1 td={slow} targ v(vout) val='vdd/2' fall=1 td={slow}
.meas tran up1_slow when v(vout)='vdd/2' rise=1 td={slow}
.meas tran up2_slow when v(vout)='vdd/2' rise=2 td={slow}
.meas tran area_slow integ v(vout) from={slow} to={fast}

.meas tran edge_fast when v(vin)='vdd/2' rise=1 td={fast}
.meas tran width_in_fast trig v(vin) val='vdd/2' rise=1 td={fast} targ v(vin) val='vdd/2' fall=1 td={fast}
.meas tran lo_up1_fast when v(xdut.lo)='vdd/2' rise=1 td={fast}
.meas tran delay_lo_fast trig v(vin) val='vdd/2' rise=1 td={fast} targ v(xdut.lo) val='vdd/2' rise=1 td={fast}
.meas tran width_lo_fast trig v(xdut.lo) val='vdd/2' rise=1 td={fast} targ v(xdut.lo) val='vdd/2' fall=1 td={fast}
.meas tran delay_fast trig v(vin) val='vdd/2' rise=1 td={fast} targ v(vout) val='vdd/2' rise=1 td={fast}
.meas tran width_out_fast trig v(vout) val='vdd/2' rise=1 td={fast} targ v(vout) val='vdd/2' fall=1 td={fast}
.meas tran up1_fast when v(vout)='vdd/2' rise=1 td={fast}
.meas tran up2_fast when v(vout)='vdd/2' rise=2 td={fast}
.meas tran area_fast integ v(vout) from={fast} to={end}
.end
