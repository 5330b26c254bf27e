front-end capacitance on the SPAD cathode and behind the quench resistor

.include corner.inc

.param swing_start = 1n
.param swing_end = 11n

vhv hv 0 3.3

* each cathode load swings from VHV - Ve to VHV at Ve = 2.8 V, slowly enough to be quasi-static
vsense sense 0 pwl(0 0.5 {swing_start} 0.5 {swing_end} 3.3)
xsensen sout sense 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xsensep sout sense hv hv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5

* clamp drain drawn as a 0.29 um contacted diffusion
vclamp clamp 0 pwl(0 0.5 {swing_start} 0.5 {swing_end} 3.3)
xclamp clamp 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 pd=1.42

* quench resistor with both ends moving together
vpoly10 poly10 0 pwl(0 0.5 {swing_start} 0.5 {swing_end} 3.3)
xpoly10 poly10 poly10 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
vpoly30 poly30 0 pwl(0 0.5 {swing_start} 0.5 {swing_end} 3.3)
xpoly30 poly30 poly30 0 sky130_fd_pr__res_xhigh_po_0p69 l=30

* quench switch on, drain side seen at 1 MHz
vquench quench 0 dc 3.2 ac 1
xquench quench 0 hv hv sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=3 ad=0.4872 pd=3.94

.control
set num_threads=1
tran 10p 12n
meas tran qsense integ i(vsense) from=0 to=12n
meas tran qclamp integ i(vclamp) from=0 to=12n
meas tran qpoly10 integ i(vpoly10) from=0 to=12n
meas tran qpoly30 integ i(vpoly30) from=0 to=12n
let sense = -qsense / 2.8 / 3.42
let clamp = -qclamp / 2.8 / 0.42
let poly10 = -qpoly10 / 2.8
let poly30 = -qpoly30 / 2.8
echo "kit sense_gate_f_per_um 27 $&sense"
echo "kit clamp_drain_f_per_um 27 $&clamp"
echo "kit xhigh_f_l10 27 $&poly10"
echo "kit xhigh_f_l30 27 $&poly30"
ac lin 1 1meg 1meg
let quench = -imag(i(vquench)) / (2 * pi * 1e6) / (1.68 * 3)
echo "kit quench_drain_f_per_um2 27 $&quench"
quit 0
.endc

.end
