* bias excerpt, extracted by Magic: the first 36 devices and three wiring capacitors
.subckt bias VDD VSS VSSA VBP VBPC VBN VBNC VCASC VCI
X0 bx0 VBNC VBP VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=1
X1 su su su VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.0651 pd=0.73 as=0.2604 ps=2.92 w=0.42 l=20
X2 VSSA rn VBPC VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=1
X3 VBPC rn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=1
X4 VSSA VBN VBN VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=1
X5 rd1 rn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=1
X6 VBNC VSSA sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X7 rcs net_0_3_n213_875 VSSA sky130_fd_pr__res_high_po w=1 l=26
X8 VBPC VDD sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X9 VBN VSSA sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X10 VBP VBNC bx0 VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=1
X11 VCI VCI VCI VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.248 pd=1.91 as=0.992 ps=7.64 w=1.6 l=0.5
X12 VCASC VCASC rcs VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.496 pd=3.82 as=0.248 ps=1.91 w=1.6 l=0.5
X13 VBNC VSSA sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X14 bx2 VBPC VCASC VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.55 pd=10.62 as=0.775 ps=5.31 w=5 l=0.5
X15 VBN VBPC bx1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.5
X16 VBPC VDD sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X17 VBN VSSA sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X18 VBNC VSSA sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X19 VCI VCI rci VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.248 pd=1.91 as=0.496 ps=3.82 w=1.6 l=0.5
X20 VBPC rn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=1
X21 VBPC VDD sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X22 rn rn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=1
X23 VBN VSSA sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X24 VSSA su rd1 VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=1
X25 su VSSA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=20
X26 VBP VBNC bx0 VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=1.55 ps=10.62 w=5 l=1
X27 bx3 VBPC VCI VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.55 pd=10.62 as=0.775 ps=5.31 w=5 l=0.5
X28 VCASC VBPC bx2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.5
X29 rcs rcs rcs VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.496 pd=3.82 as=0.992 ps=7.64 w=1.6 l=0.5
X30 bx1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.5
X31 VBP VDD sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X32 VSSA rn rn VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=1
X33 rn rn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=1
X34 bxp VBPC VBP VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.55 pd=10.62 as=0.775 ps=5.31 w=5 l=0.5
X35 VDD VBP bx1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.775 pd=5.31 as=1.55 ps=10.62 w=5 l=0.5
Cw0 VBN VBNC 3.01786e-15
Cw1 VBN VBP 2.113e-14
Cw2 VBN VBPC 3.28294e-15
.ends bias
