res_xhigh_po and res_high_po resistance at one resistor corner

.include corner.inc

* quench resistor near VHV with 0.1 V across, body on VSS
vxa10 xa10 0 3.3
vxb10 xb10 0 3.2
xx10 xa10 xb10 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
vxa40 xa40 0 3.3
vxb40 xb40 0 3.2
xx40 xa40 xb40 0 sky130_fd_pr__res_xhigh_po_0p69 l=40

* pull-down resistor near VSS
vha5 ha5 0 0.2
vhb5 hb5 0 0.1
xh5 ha5 hb5 0 sky130_fd_pr__res_high_po_0p35 l=5
vha20 ha20 0 0.2
vhb20 hb20 0 0.1
xh20 ha20 hb20 0 sky130_fd_pr__res_high_po_0p35 l=20

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  op
  let x10 = 0.1 / i(vxb10)
  let x40 = 0.1 / i(vxb40)
  let h5 = 0.1 / i(vhb5)
  let h20 = 0.1 / i(vhb20)
  echo "kit xhigh_ohm_l10 $celsius $&x10"
  echo "kit xhigh_ohm_l40 $celsius $&x40"
  echo "kit high_ohm_l5 $celsius $&h5"
  echo "kit high_ohm_l20 $celsius $&h20"
end
quit 0
.endc

.end
