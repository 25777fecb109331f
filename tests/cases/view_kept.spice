* capacitors, resistors, an unknown model and devices with nf, all parallel pairs
.subckt kept A B VSS
X1 A B sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 A B sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 A B VSS sky130_fd_pr__res_high_po w=1 l=26
X4 A B VSS sky130_fd_pr__res_high_po w=1 l=26
X5 A B A VSS nokit_nfet w=5 l=1
X6 A B A VSS nokit_nfet w=5 l=1
X7 A B A VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=2
X8 A B A VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=2
Cw0 A B 3.01786e-15
Cw1 A B 3.01786e-15
.ends kept
