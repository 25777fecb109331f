* op: quiescent current and laser bias at weights zero and at the corner's codes, and the laser's peak at full swing

.include HEADER
.include NETLIST
.include LASER
.include LOAD
CODES

* The sines are idle in op, so the two operating points see the inputs at 1.65 V.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp INP 0 dc 1.65 sin(1.65 0.1 200meg)
Vinn INN 0 dc 1.65 sin(1.65 -0.1 200meg)
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS laser_driver

.control
* weights zero
save i(vdd) i(vlaser)
op
let laser_ma = 1000 * i(vlaser)
let iq_ma = -1000 * i(vdd) - laser_ma
echo "zero_laser_ma = $&laser_ma"
echo "zero_iq_ma = $&iq_ma"
destroy all

* corner's codes
ALTER_CODES
reset
save i(vdd) i(vlaser)
op
let laser_ma = 1000 * i(vlaser)
let iq_ma = -1000 * i(vdd) - laser_ma
echo "coded_laser_ma = $&laser_ma"
echo "coded_iq_ma = $&iq_ma"
destroy all

* full-scale 200 MHz tone
tran TRAN_STEP TRAN_STOP 0 TRAN_STEP
wrdata peak.txt i(vlaser)
destroy all
.endc
.end
