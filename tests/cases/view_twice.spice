* two subckts of the same name
.subckt twice D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
.ends twice
.subckt twice D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends twice
