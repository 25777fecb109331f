* op: quiescent current and laser bias at weights zero and at the corner's codes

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
save i(vdd) i(vlaser)
op
let laser_ma = 1000 * i(vlaser)
let iq_ma = -1000 * i(vdd) - laser_ma
echo "zero_laser_ma = $&laser_ma"
echo "zero_iq_ma = $&iq_ma"
destroy all
ALTER_CODES
reset
op
let laser_ma = 1000 * i(vlaser)
let iq_ma = -1000 * i(vdd) - laser_ma
echo "coded_laser_ma = $&laser_ma"
echo "coded_iq_ma = $&iq_ma"
destroy all
.endc
.end
