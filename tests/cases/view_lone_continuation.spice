* a continuation line under a comment
.subckt lone D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
* note
+ m=2
.ends lone
