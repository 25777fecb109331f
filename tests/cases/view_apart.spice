* fingers that differ from X1 in one thing each, and X8, which is X1 swapped
.subckt apart D G S VSS VDD
X1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1
X2 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5.005 l=1
X3 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1.005
X4 D G S VDD sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1
X5 D VDD S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1
X6 D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1
X7 D G S VSS sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1
X8 S G D VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1
.ends apart
