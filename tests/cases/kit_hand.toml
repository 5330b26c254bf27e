# Round kit figures for the hand calculations in tests/sizing.rs.

temperatures = [-40, 27, 125]

[quench_resistor]
model = "sky130_fd_pr__res_xhigh_po_0p69"
typical = { ohm_per_um = [3000, 3000, 3000], ohm_fixed = [0, 0, 0] }
high = { ohm_per_um = [3450, 3450, 3450], ohm_fixed = [0, 0, 0] }
low = { ohm_per_um = [2550, 2550, 2550], ohm_fixed = [0, 0, 0] }

[quench_resistor_cap]
ff_per_um = 0.1
ff_fixed = 0

[pull_down_resistor]
model = "sky130_fd_pr__res_high_po_0p35"
typical = { ohm_per_um = [1000, 1000, 1000], ohm_fixed = [1000, 1000, 1000] }
high = { ohm_per_um = [1100, 1100, 1100], ohm_fixed = [1100, 1100, 1100] }
low = { ohm_per_um = [900, 900, 900], ohm_fixed = [900, 900, 900] }

[quench_switch]
ohm_square = { tt = [12000, 15000, 19000], ss = [12000, 15000, 19000], ff = [12000, 15000, 19000], sf = [12000, 15000, 19000], fs = [12000, 15000, 19000] }
drain_ff_per_um2 = 1.0

[sense]
nfet_vt = { tt = [0.3, 0.3, 0.3], ss = [0.4, 0.4, 0.4], ff = [0.2, 0.2, 0.2], sf = [0.2, 0.2, 0.2], fs = [0.4, 0.4, 0.4] }
nfet_beta_ua_per_um = { tt = [50, 50, 50], ss = [50, 50, 50], ff = [50, 50, 50], sf = [50, 50, 50], fs = [50, 50, 50] }
pfet_vt = { tt = [0.8, 0.8, 0.8], ss = [0.9, 0.9, 0.9], ff = [0.7, 0.7, 0.7], sf = [0.7, 0.7, 0.7], fs = [0.9, 0.9, 0.9] }
pfet_beta_ua_per_um = { tt = [25, 25, 25], ss = [25, 25, 25], ff = [25, 25, 25], sf = [25, 25, 25], fs = [25, 25, 25] }

[sense_cap]
gate_ff_per_um = 1.5
clamp_drain_ff_per_um = 0.5

[shifter]
nfet_ua_per_um = { tt = 300, ss_hot = 200, ff_cold = 400, sf_cold = 400, fs_hot = 200 }
pfet_ua_per_um = { tt = 30, ss_hot = 20, ff_cold = 50, sf_cold = 15, fs_hot = 45 }

[line]
netlist = "schematic"
tt = { a_ns = 0.1, b_ns_ua = 24, fit_error_pct = 0, mux_ns = 1.0 }
ss_hot = { a_ns = 0.2, b_ns_ua = 24, fit_error_pct = 0, mux_ns = 1.5 }
ff_cold = { a_ns = 0.05, b_ns_ua = 23, fit_error_pct = 0, mux_ns = 0.7 }
sf_cold = { a_ns = 0.15, b_ns_ua = 25, fit_error_pct = 0, mux_ns = 1.1 }
fs_hot = { a_ns = 0.07, b_ns_ua = 26, fit_error_pct = 0, mux_ns = 1.1 }

[bias]
stack = 14
ctat_ua = 0.4
vbe_v = [0.8, 0.65, 0.45]
mirror_n_temperature = [18, 18, 18]
mirror_p_temperature = [18, 18, 18]
mirror_n = { tt = 18, ss_hot = 18, ff_cold = 18, sf_cold = 18, fs_hot = 18 }
mirror_p = { tt = 18, ss_hot = 18, ff_cold = 18, sf_cold = 18, fs_hot = 18 }

[line_temperature]
a_ns = [0.1, 0.1, 0.1]
b_ns_ua = [24, 24, 24]
