* ac: input to laser current, with the corner's codes

.include HEADER
.include NETLIST
.include LASER
.include LOAD
CODES

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp INP 0 dc 1.65 ac 0.5
Vinn INN 0 dc 1.65 ac -0.5
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS laser_driver

.control
save i(vlaser)
ALTER_CODES
reset
ac dec 100 1meg 10g
let gain = mag(i(vlaser))
let phase = 180 / pi * cph(i(vlaser))
wrdata ac.txt gain phase
destroy all
.endc
.end
