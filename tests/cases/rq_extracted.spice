* towl_test_rq in the form that signoff extract writes, written for the resistor check
.subckt towl_test_rq KQ K
X0 K KQ untied_substrate sky130_fd_pr__res_xhigh_po_0p69 l=26.39
Cw0 K untied_substrate 7.0029e-16
Cw1 KQ untied_substrate 2.03018e-15
Rsubstrate untied_substrate 0 1m
.ends towl_test_rq
