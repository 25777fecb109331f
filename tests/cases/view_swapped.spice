* two fingers with drain and source swapped and unequal areas
.subckt swapped A B G VSS
X1 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=5 w=5 l=1
X2 B G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=6 as=8 ps=10 w=5 l=1
.ends swapped
