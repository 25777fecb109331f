* one garbled finger
.subckt garbled D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1
X2 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1 m=2 mult=3
.ends garbled
