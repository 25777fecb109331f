* two subckts, each with a parallel pair
.subckt first D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X2 S G D VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
.ends first
* between the two
.subckt second D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X2 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
.ends second
.end
