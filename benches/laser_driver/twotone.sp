* twotone: 200 and 210 MHz, weights zero and the corner's codes in one run, so a
* mismatch sample is shared. Each tone is 100 mV differential, so the two sum to the
* full scale of 400 mV peak to peak. The corrected IM3 lies a fraction of a
* microvolt below the tones on the optical node, so the tolerances are tightened.

.include HEADER
.include NETLIST
.include LASER
.include LOAD
CODES
.options reltol=1e-5 vntol=1e-9 abstol=1e-12 chgtol=1e-18
.param tone = 0.05

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp1 INP INP1 dc 0 sin(0 {tone} 200meg)
Vinp2 INP1 0 dc 1.65 sin(1.65 {tone} 210meg)
Vinn1 INN INN1 dc 0 sin(0 {-tone} 200meg)
Vinn2 INN1 0 dc 1.65 sin(1.65 {-tone} 210meg)
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS laser_driver

.control
save v(optical) i(vlaser)
tran 5p 200n 0 5p
wrdata zero.txt v(optical) i(vlaser)
destroy all
ALTER_CODES
reset
tran 5p 200n 0 5p
wrdata coded.txt v(optical) i(vlaser)
destroy all
.endc
.end
