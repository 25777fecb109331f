* ac: input to laser current, with the corner's codes

.include HEADER
.include NETLIST
.include LASER
.include LOAD
CODES

* 1 V differential, so the laser current reads in A/V
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp INP 0 dc 1.65 ac 0.5
Vinn INN 0 dc 1.65 ac 0.5 180
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS laser_driver

.control
ALTER_CODES
reset
save i(vlaser)
ac dec 50 100k 10g
let gain = mag(i(vlaser))
wrdata ac.txt gain
destroy all
.endc
.end
