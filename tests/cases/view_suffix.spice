* a dummy row as Magic writes it, with scale suffixes on large and small values
.subckt suffix VSS
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.62 pd=4.62 as=189.41 ps=1.30632k w=2 l=1
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2m pd=4.62 as=189.41 ps=1306.32 w=2 l=1
.ends suffix
