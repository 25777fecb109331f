* laser: dc and ac response of the laser model against the thesis's hand results
* selmora.laser runs it in a folder of its own, with the model's path filled in.

.include MODEL

Ibias 0 anode dc 30m ac 1m
Xlaser anode 0 optical laser

.control
dc Ibias 0 50m 0.25m
wrdata laser_dc.txt v(optical)
ac dec 400 1e8 3e10
let gain = mag(v(optical))
wrdata laser_ac.txt gain
.endc
.end
