* beta with a second subckt beside it
.subckt beta VDD VSS A B C
X0 C A VSS VSS helper
.ends beta
.subckt helper D G S B
.ends helper
