dead time of the sized front end at tt

.include corner.inc

.param quench_w = 1.68
.param quench_l = 2.61
.param resistor_l = 21.72
.param sense_n_w = 0.42
.param sense_p_w = 3.7
.param clamp_w = 0.42
.param junction = 150f
.param k_load = 25f
.param k_wiring = 8.64f
.param kq_wiring = 5.45f
.param vhv = 3.3
.param ve = 2.8
.param release = 5n

vhv hv 0 {vhv}
xquench q 0 hv hv sky130_fd_pr__pfet_g5v0d10v5 w={quench_w} l={quench_l} ad={0.29*quench_w} pd={2*(quench_w+0.29)}
xresistor q k 0 sky130_fd_pr__res_xhigh_po_0p69 l={resistor_l}
xsensen s k 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={sense_n_w} l=0.5
xsensep s k hv hv sky130_fd_pr__pfet_g5v0d10v5 w={sense_p_w} l=0.5
xclamp k 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={clamp_w} l=0.5 ad={0.29*clamp_w} pd={2*(clamp_w+0.29)}

* the K connection's allowance and the front end's wiring on K and KQ
cload k 0 {k_load}
cwirek k 0 {k_wiring}
cwireq q 0 {kq_wiring}

* SPAD: junction capacitance and an avalanche switch that holds the cathode near VHV - Ve until the release
cj k 0 {junction}
vanode anode 0 {vhv-ve}
saval k anode control 0 avalanche
vcontrol control 0 pwl(0 1 {release} 1 {release+10p} 0)
.model avalanche sw vt=0.5 vh=0 ron=500 roff=1e12

.tran 10p 150n

.meas tran dead trig v(control) val=0.5 fall=1 targ v(k) val='vhv-0.1*ve' rise=1
.meas tran dead_time_ns param='dead*1e9'
.meas tran quench_w_um param='quench_w'
.meas tran quench_l_um param='quench_l'
.meas tran resistor_l_um param='resistor_l'
.meas tran sense_n_w_um param='sense_n_w'
.meas tran sense_p_w_um param='sense_p_w'
.meas tran clamp_w_um param='clamp_w'
.meas tran junction_ff param='junction*1e15'
.meas tran k_load_ff param='k_load*1e15'
.meas tran k_wiring_ff param='k_wiring*1e15'
.meas tran kq_wiring_ff param='kq_wiring*1e15'

.end
