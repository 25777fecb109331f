* alpha with its ports swapped
.subckt alpha VDD VSSA B A
X0 A B VSSA VSSA nfet ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
.ends alpha
