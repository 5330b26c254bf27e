* cells.spice of the same run
* The cells of bench noise
* towl_delay_unit, extracted by Magic
.subckt towl_delay_unit IN OUT VBN VBP VDD VSS
X0 np VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.855 ps=6.57 w=3 l=0.35
X1 nn VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.855 pd=6.57 as=0.855 ps=6.57 w=3 l=0.35
X2 OUT IN nn VSS sky130_fd_pr__nfet_01v8 ad=0.228 pd=2.17 as=0.228 ps=2.17 w=0.8 l=0.15
X3 VDD VBP np VDD sky130_fd_pr__pfet_01v8 ad=0.855 pd=6.57 as=0.42 ps=3.28 w=3 l=0.35
X4 np IN OUT VDD sky130_fd_pr__pfet_01v8 ad=0.456 pd=3.77 as=0.456 ps=3.77 w=1.6 l=0.15
X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 IN OUT 4.306e-17
Cw1 IN VBN 2.014e-17
Cw2 IN VBP 1.791e-17
Cw3 IN VDD 1.2107e-16
Cw4 IN VSS 2.7582e-16
Cw5 IN nn 8.57e-18
Cw6 IN np 1.486e-17
Cw7 OUT VBN 1.02e-18
Cw8 OUT VBP 5.259e-17
Cw9 OUT VDD 3.5406e-16
Cw10 OUT VSS 2.03297e-15
Cw11 OUT nn 2.6283e-16
Cw12 OUT np 3.4884e-16
Cw13 VBN VBP 4.39e-18
Cw14 VBN VDD 5.18e-18
Cw15 VBN VSS 1.14362e-15
Cw16 VBN nn 6.723e-17
Cw17 VBP VDD 1.14944e-15
Cw18 VBP VSS 1.4955e-16
Cw19 VBP np 1.2568e-16
Cw20 VDD VSS 2.8851e-15
Cw21 VDD nn 4.3e-18
Cw22 VDD np 8.0715e-16
Cw23 VSS nn 4.7768e-16
Cw24 VSS np 9.899e-17
Cw25 nn np 5.41e-18
.ends towl_delay_unit
