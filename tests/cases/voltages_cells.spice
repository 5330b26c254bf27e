* written for tests/test_voltages.py: a thin inverter from A to Y, a thick one from B to H in its own
* subcircuit, a resistor, a wiring capacitor and a cell that the bench instantiates outside xdut
.subckt fixture_thick IN OUT VHV VSS
XHN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
XHP OUT IN VHV VHV sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1
.ends fixture_thick

.subckt fixture_cell A B Y VDD VHV VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP Y A VDD VDD
+ sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.15 nf=1
XI B H VHV VSS fixture_thick
XR H Y VSS sky130_fd_pr__res_xhigh_po_0p69 L=10 mult=1
Cw0 H Y 1.5e-16
.ends fixture_cell

.subckt fixture_load IN VDD VSS
XLN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends fixture_load
