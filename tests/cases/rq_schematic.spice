* towl_test_rq schematic as towl writes it at the default configuration, kept for the resistor check

.subckt towl_test_rq KQ K
XRQ KQ K VSS sky130_fd_pr__res_xhigh_po_0p69 L=26.39 mult=1
.ends towl_test_rq
