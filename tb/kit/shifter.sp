g5v0d10v5 level-shifter drive at one locked corner

.include corner.inc

vdd vdd 0 {vdd}
vhv hv 0 3.3
vhalf half 0 {vdd/2}

* nfet with its gate on the 3.3 V node, pfet with source and well on VDD and gate at VSS
vnfull nfull 0 {vdd}
vnhalf nhalf 0 {vdd/2}
xnfull nfull hv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xnhalf nhalf hv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
vpfull pfull 0 0
vphalf phalf 0 {vdd/2}
xpfull pfull 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
xphalf phalf 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5

.control
set num_threads=1
op
let nfet = -(i(vnfull) + i(vnhalf)) / 2 / 0.42
let pfet = (i(vpfull) + i(vphalf)) / 2 / 3
echo "kit shifter_nfet_a_per_um 0 $&nfet"
echo "kit shifter_pfet_a_per_um 0 $&pfet"
quit 0
.endc

.end
