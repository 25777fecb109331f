* gamma, extracted by Magic
.subckt gamma VDD VSSA B C
X0 B C VSSA VSSA nfet ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
C0 B VSSA 3.5e-15
.ends gamma
