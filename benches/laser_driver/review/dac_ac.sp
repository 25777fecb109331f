* dac_ac: small-signal current at a DAC's input Y to the laser current, one ac pass for each code

.include HEADER
.include NETLIST
.include PROBE
.include LASER
.include LOAD
CODES

* The inputs sit at their common mode. Each pass puts 1 A of ac into one DAC's
* input, so the laser current reads in A/A.
.param inject2 = 0
.param inject3 = 0
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp INP 0 1.65
Vinn INN 0 1.65
Iinject2 0 Y2 dc 0 ac {inject2}
Iinject3 0 Y3 dc 0 ac {inject3}
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS X XS Y2 Y3 review_probe
Vsense X XS 0

.control
PASSES
.endc
.end
