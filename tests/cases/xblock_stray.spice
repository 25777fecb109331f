.subckt alpha VDD VSSA A B
XMA1 A B VSSA VSSA nfet L=1 W=1 m=1 mult=1
.ends alpha
RSTRAY IN VSSA 1k
.subckt laser_driver VDD VSSA IN
XA VDD VSSA IN IN alpha
.ends laser_driver
