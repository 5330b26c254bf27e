g5v0d10v5 quench switch and sensing inverter figures at one process corner

.include corner.inc

vhv hv 0 3.3

* quench switch: gate at VSS, source and well on VHV, 0.1 V across
vquench quench 0 3.2
xquench quench 0 hv hv sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=3

* square law of the sensing inverter devices: input at 1.6 and 2.1 V, output at VHV/2
vlow low 0 1.6
vhigh high 0 2.1
vnlow nlow 0 1.65
vnhigh nhigh 0 1.65
vplow plow 0 1.65
vphigh phigh 0 1.65
xnlow nlow low 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xnhigh nhigh high 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xplow plow low hv hv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
xphigh phigh high hv hv sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  op
  let quench = 0.1 / i(vquench) * 1.68 / 3
  let nlow = -i(vnlow) / 0.42
  let nhigh = -i(vnhigh) / 0.42
  let plow = i(vplow) / 3
  let phigh = i(vphigh) / 3
  echo "kit quench_ohm_sq $celsius $&quench"
  echo "kit nfet_a_per_um_at_1v6 $celsius $&nlow"
  echo "kit nfet_a_per_um_at_2v1 $celsius $&nhigh"
  echo "kit pfet_a_per_um_at_1v6 $celsius $&plow"
  echo "kit pfet_a_per_um_at_2v1 $celsius $&phigh"
end
quit 0
.endc

.end
