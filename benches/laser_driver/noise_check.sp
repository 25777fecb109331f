* noise_check: drain current of the devices whose noise read nan, at the corner's codes

.include HEADER
.include NETLIST
.include LASER
.include LOAD
CODES

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp INP 0 1.65
Vinn INN 0 1.65
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS laser_driver

.control
ALTER_CODES
reset
DEVICE_SAVES
op
DEVICE_PRINTS
destroy all
.endc
.end
