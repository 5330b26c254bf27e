switching threshold of the sized sensing inverter at tt

.include corner.inc

.param sense_n_w = 0.42
.param sense_p_w = 3.7

vhv hv 0 3.3
vk k 0 1.8
xsensen s k 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={sense_n_w} l=0.5
xsensep s k hv hv sky130_fd_pr__pfet_g5v0d10v5 w={sense_p_w} l=0.5

.dc vk 1 2.6 1m

.meas dc threshold_v when v(s)=v(k)
.meas dc sense_n_w_um param='sense_n_w'
.meas dc sense_p_w_um param='sense_p_w'

.end
