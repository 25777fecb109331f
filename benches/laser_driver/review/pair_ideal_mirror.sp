* pair_ideal_mirror: the block at weights zero with its leg replaced by an ideal mirror, two tones as in twotone

.include HEADER
.include NETLIST
.include PROBE
CODES

* Vhold keeps the leg input X at the level it has in the block, and Fleg copies
* the leg ratio times its current into Rload. An ideal mirror forces its current
* whatever it drives, so the laser would add nothing to that current. We leave it
* out, because with a forced current ngspice did not always find the laser's
* operating point.
.options reltol=1e-5 vntol=1e-9 abstol=1e-12 chgtol=1e-18
.param tone = 0.05
.param level = LEG_LEVEL
.param ratio = LEG_RATIO

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp1 INP INP1 dc 0 sin(0 {tone} 200meg)
Vinp2 INP1 0 dc 1.65 sin(1.65 {tone} 210meg)
Vinn1 INN INN1 dc 0 sin(0 {-tone} 200meg)
Vinn2 INN1 0 dc 1.65 sin(1.65 {-tone} 210meg)
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS X Y2 Y3 review_pair
Vhold X 0 dc {level}
Fleg LOAD 0 Vhold {ratio}
Rload LOAD 0 1

.control
save v(load) i(vhold)
tran TRAN_STEP TRAN_STOP TRAN_START TRAN_STEP
wrdata pair_ideal_mirror.txt v(load) i(vhold)
destroy all
.endc
.end
