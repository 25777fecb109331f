* beta, extracted by Magic
.subckt beta VDD VSS A B C
X0 C A VSS VSS nfet ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
X1 C B VDD VDD pfet ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
C0 C VSS 2.5e-15
.ends beta
