* startup: VDD ramp from 0 V with no input, at the corner's codes, after an op at full VDD

.include HEADER
.include NETLIST
.include LASER
.include LOAD
SUPPLY_CODES

* The code inputs come from logic on the same rail, so they follow VDD up. The
* inputs sit at their 1.65 V common mode throughout.
Vdd VDD 0 dc {vdd} pwl(0 0 RAMP_TIME {vdd})
Vss VSS 0 0
Vssa VSSA 0 0
Vinp INP 0 1.65
Vinn INN 0 1.65
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS laser_driver

.control
ALTER_CODES
reset
save v(vdd) i(vlaser)

* laser bias at full VDD
op
let laser_ma = 1000 * i(vlaser)
echo "bias_ma = $&laser_ma"
destroy all

* ramp from 0 V
* The op at 0 V that starts the ramp goes through ngspice's gmin and source stepping,
* because the laser model carries no current to settle its photon node. Their warnings
* are expected.
tran TRAN_STEP TRAN_STOP 0 TRAN_MAX
wrdata startup.txt v(vdd) i(vlaser)
destroy all
.endc
.end
