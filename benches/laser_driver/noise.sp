* noise: laser current noise at 200 MHz, at the corner's codes
*
* The kit gives a fully-on nfet_g5v0d10v5 with no drain current (an inverter's
* pull-down with its input high) a negative thermal noise, which ngspice prints as
* nan for that device and subtracts from the total. The steering switches carry
* current and read normally. selmora.benches therefore sums the devices that read
* a number, and fails the run if a device that reads nan carries current.
*
* Checked once by hand on the schematic of commit afde61f at tt, with W2 at 21 and
* W3 at -42, where seven pull-downs read nan: the same run on a copy of the netlist
* with those devices replaced by their on-resistance (1/gds, 4.72 kohm) gave
* 330.699 pA/rtHz, against 330.699 here.

.include HEADER
.include NETLIST
.include LASER
.include LOAD
CODES

* Hsense turns the laser current into a noiseless voltage, 1 V per A.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vssa VSSA 0 0
Vinp INP 0 dc 1.65 ac 1
Vinn INN 0 dc 1.65
Hsense SENSE 0 Vlaser 1
Xdut VDD VSS VSSA INP INN OUT W2BUS W3BUS laser_driver

.control
ALTER_CODES
reset
noise v(sense) vinp lin 1 NOISE_FREQUENCY NOISE_FREQUENCY 1
setplot noise1
print all > noise.txt
destroy all
.endc
.end
