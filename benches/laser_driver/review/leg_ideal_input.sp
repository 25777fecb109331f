* leg_ideal_input: an ideal two-tone current into the real leg mirror and laser, at weights zero

.include HEADER
.include NETLIST
.include PROBE
.include LASER
.include LOAD
CODES

* The pair sees no signal, so the only tones are the ideal ones at X, with the
* amplitude and phase that leg_block measured at the leg input. Ishift moves the
* leg's DC for the ac passes.
.options reltol=1e-5 vntol=1e-9 abstol=1e-12 chgtol=1e-18
.param amplitude1 = LEG_AMPLITUDE1
.param amplitude2 = LEG_AMPLITUDE2
.param phase1 = LEG_PHASE1
.param phase2 = LEG_PHASE2
.param shift = 0

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp INP 0 1.65
Vinn INN 0 1.65
Itone1 0 X dc 0 sin(0 {amplitude1} 200meg 0 0 {phase1})
Itone2 0 X dc 0 sin(0 {amplitude2} 210meg 0 0 {phase2})
Ishift 0 X dc {shift} ac 1
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS X XS Y2 Y3 review_probe
Vsense X XS 0

.control
* two tones
save i(vlaser) i(vsense)
tran TRAN_STEP TRAN_STOP TRAN_START TRAN_STEP
wrdata leg_ideal_input.txt i(vlaser) i(vsense)
destroy all

PASSES
.endc
.end
