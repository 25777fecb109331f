* ripple: full-scale 200 MHz tone with 50 mV at 10 MHz on VDD, at the corner's codes

.include HEADER
.include NETLIST
.include LASER
.include LOAD
CODES

* The ripple is 50 mV peak. The laser's anode sits on the same VDD, as on the board.
Vdd VDD 0 dc {vdd} sin({vdd} 0.05 10meg)
Vss VSS 0 0
Vssa VSSA 0 0
Vinp INP 0 dc 1.65 sin(1.65 0.1 200meg)
Vinn INN 0 dc 1.65 sin(1.65 -0.1 200meg)
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS laser_driver

.control
ALTER_CODES
reset
save i(vlaser)
tran TRAN_STEP TRAN_STOP TRAN_START TRAN_STEP
wrdata ripple.txt i(vlaser)
destroy all
.endc
.end
