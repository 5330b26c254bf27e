bias cell devices at one locked corner: pnp emitter voltage and the stacked line mirrors

.include corner.inc

vdd vdd 0 {vdd}

* emitter of one pnp_05v5 at the core's CTAT current
ie 0 e 0.4u
xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

* nfet diode of 14 starving nfets in series, and one starving nfet on its gate with its drain at VDD / 2
idn vdd dn0 2.8u
xdn0 dn0 dn0 dn1 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn1 dn1 dn0 dn2 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn2 dn2 dn0 dn3 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn3 dn3 dn0 dn4 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn4 dn4 dn0 dn5 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn5 dn5 dn0 dn6 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn6 dn6 dn0 dn7 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn7 dn7 dn0 dn8 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn8 dn8 dn0 dn9 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn9 dn9 dn0 dn10 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn10 dn10 dn0 dn11 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn11 dn11 dn0 dn12 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn12 dn12 dn0 dn13 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xdn13 dn13 dn0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
vsn sn 0 {vdd/2}
xsn sn dn0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35

* the same for the pfets
idp dp0 0 2.8u
xdp0 dp0 dp0 dp1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp1 dp1 dp0 dp2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp2 dp2 dp0 dp3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp3 dp3 dp0 dp4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp4 dp4 dp0 dp5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp5 dp5 dp0 dp6 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp6 dp6 dp0 dp7 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp7 dp7 dp0 dp8 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp8 dp8 dp0 dp9 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp9 dp9 dp0 dp10 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp10 dp10 dp0 dp11 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp11 dp11 dp0 dp12 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp12 dp12 dp0 dp13 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
xdp13 dp13 dp0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2
vsp sp 0 {vdd/2}
xsp sp dp0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2

.control
set num_threads=1
op
let nratio = -i(vsn) / 2.8u
let pratio = i(vsp) / 2.8u
echo "kit mirror_n 0 $&nratio"
echo "kit mirror_p 0 $&pratio"
foreach celsius -40 27 125
  option temp=$celsius
  op
  let vbe = v(e)
  let nratio = -i(vsn) / 2.8u
  let pratio = i(vsp) / 2.8u
  echo "kit vbe $celsius $&vbe"
  echo "kit mirror_n_temperature $celsius $&nratio"
  echo "kit mirror_p_temperature $celsius $&pratio"
end
quit 0
.endc

.end
