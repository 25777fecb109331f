* load: the laser on the same VDD as the block, behind the bond wire and pad
Cpad OUT VSS 0.5p
Lbond OUT CATHODE 1n
Vlaser LASER_K CATHODE 0
Xlaser VDD LASER_K OPTICAL laser
