* leg_block: the block at weights zero with the leg input current measured, two tones as in twotone

.include HEADER
.include NETLIST
.include PROBE
.include LASER
.include LOAD
CODES

* Stimulus and tolerances of benches/laser_driver/twotone.sp, held equal by tests/test_review.py.
.options reltol=1e-5 vntol=1e-9 abstol=1e-12 chgtol=1e-18
.param tone = 0.05

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp1 INP INP1 dc 0 sin(0 {tone} 200meg)
Vinp2 INP1 0 dc 1.65 sin(1.65 {tone} 210meg)
Vinn1 INN INN1 dc 0 sin(0 {-tone} 200meg)
Vinn2 INN1 0 dc 1.65 sin(1.65 {-tone} 210meg)
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS X XS Y2 Y3 review_probe
Vsense X XS 0

.control
* leg input level
save v(x) i(vsense) i(vlaser)
op
let x_volts = v(x)
let leg_input_amps = i(vsense)
let laser_amps = i(vlaser)
echo "x_volts = $&x_volts"
echo "leg_input_amps = $&leg_input_amps"
echo "laser_amps = $&laser_amps"
destroy all

* two tones
save i(vlaser) i(vsense)
tran TRAN_STEP TRAN_STOP TRAN_START TRAN_STEP
wrdata leg_block.txt i(vlaser) i(vsense)
destroy all
.endc
.end
