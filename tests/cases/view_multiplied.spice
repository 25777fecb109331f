* fingers that already carry m, one with mult
.subckt multiplied D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=2 l=1 m=2 mult=2
X2 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=8 as=4 ps=8 w=2 l=1 m=3
X3 S G D VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=7 ps=14 w=2 l=1
.ends multiplied
