* twotone: 200 and 210 MHz, weights zero and the corner's codes in one deck, so a
* mismatch sample is shared. Each tone is 100 mV differential, so the two sum to the
* full scale of 400 mV peak to peak.

.include HEADER
.include NETLIST
.include LASER
.include LOAD
CODES

* The corrected IM3 lies near -60 dBc, finer than ngspice's default tolerances resolve,
* so we tighten reltol and scale vntol and abstol to the signal.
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
* A reset forgets the save list, so every reset is followed by its own save.

* weights zero
save v(optical) i(vlaser)
tran TRAN_STEP TRAN_STOP TRAN_START TRAN_STEP
wrdata zero.txt v(optical) i(vlaser)
destroy all

* corner's codes
ALTER_CODES
reset
save v(optical) i(vlaser)
tran TRAN_STEP TRAN_STOP TRAN_START TRAN_STEP
wrdata coded.txt v(optical) i(vlaser)
destroy all
.endc
.end
