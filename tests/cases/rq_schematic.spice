* towl_test_rq netlist written by towl 0.1.0

.subckt towl_test_rq KQ K
XRQ KQ K VSS sky130_fd_pr__res_xhigh_po_0p69 L=26.39 mult=1
.ends towl_test_rq
