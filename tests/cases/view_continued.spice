* a finger and a resistor written over two lines each
.subckt continued D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2
+ as=1 ps=2 w=5 l=1
X2 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=5 l=1
X3 D S VSS sky130_fd_pr__res_high_po
+ w=1 l=26
.ends continued
