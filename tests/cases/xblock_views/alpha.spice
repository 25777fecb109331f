* alpha, extracted by Magic
.subckt alpha VDD VSSA A B
X0 A B VSSA VSSA nfet ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
C0 A VSSA 1.5e-15
.ends alpha
