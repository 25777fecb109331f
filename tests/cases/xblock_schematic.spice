* made-up block for tests/test_xblock.py: three cells and the top, as selmora.build writes them

.subckt alpha VDD VSSA A B
XMA1 A B VSSA VSSA nfet L=1 W=1 m=1 mult=1
.ends alpha

.subckt beta VDD VSS A B C
XMB1 C A VSS VSS nfet L=1 W=1 m=1 mult=1
XMB2 C B VDD VDD pfet L=1 W=1 m=1 mult=1
.ends beta

.subckt gamma VDD VSSA B
+ C
XMG1 B C VSSA VSSA nfet L=1 W=1 m=1 mult=1
.ends gamma

.subckt laser_driver VDD VSS VSSA IN OUT
XA VDD VSSA IN NB alpha
XB VDD VSS IN NB OUT beta
XG VDD VSSA NB
+ LONE gamma
.ends laser_driver
