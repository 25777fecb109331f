* laser: behavioural directly modulated laser, the circuit form of the rate equations
* Pins: anode, cathode, optical output (1 V per mW). A testbench element only.
*
* Rate equations in circuit form after the predistortion thesis (Z. Xu, Carleton
* University, 2010), Section 2.2.2, equations 2.2.13 and 2.2.14, with the carrier
* density scaled to a current (node c, in A) and the photon density to the optical
* power (2.2.9). Node p holds the square root of the optical power (2.2.19), which
* keeps the simulator on the solution with positive power. The junction voltage is
* the Shockley form of 2.2.21.
*
* Parameters, from Table 2.1 of the thesis unless noted:
*   wavelength             1.3 um
*   active volume          24e-18 m3
*   transparency density   1.0e24 m-3
*   confinement factor     0.16
*   gain coefficient vg g  3.04e-12 m3/s
*   spontaneous emission   5e-5
*   photon lifetime        1.0 ps
*   electron lifetime      1.5 ns
*   gain compression       2.3e-23 m3
*   photon escape time     1.33 ps
*   junction Is            3e-10 A
*   junction ideality      2
*   series resistance      5 ohm (our choice, typical of a packaged DFB laser)
*   dy                     1e-10 (2.2.19)
* The bond wire and pad (1 nH, 0.5 pF) belong to each testbench's load, not here.

.subckt laser anode cathode optical
.param q = 1.602176634e-19
.param planck = 6.62607015e-34
.param light = 2.99792458e8
.param wavelength = 1.3e-6
.param volume = 24e-18
.param transparency = 1.0e24
.param confinement = 0.16
.param gain = 3.04e-12
.param beta = 5e-5
.param tau_photon = 1.0e-12
.param tau_electron = 1.5e-9
.param compression = 2.3e-23
.param tau_escape = 1.33e-12
.param saturation = 3e-10
.param ideality = 2
.param series = 5
.param dy = 1e-10

* scaled constants, equations 2.2.10, 2.2.12 and 2.2.15 to 2.2.18
.param photon_energy = {planck * light / wavelength}
.param c1 = {tau_electron}
.param c2 = {2 * tau_escape * q / (confinement * photon_energy)}
.param g2 = {c2 / tau_photon}
.param ag = {2 * tau_electron * gain * tau_escape / (photon_energy * volume)}
.param ctr = {transparency * q * volume / tau_electron}
.param deltan = {compression * 2 * tau_escape / (photon_energy * volume)}

* terminals: series resistance, then the junction, whose current feeds node c
Rseries anode junction {series}
Vsense junction sensed 0
Bjunction sensed cathode V = {ideality} * 8.617333262e-5 * (temper + 273.15) * ln(max(v(c), 1e-15) / {saturation})
Fdrive 0 c Vsense 1

* carrier node, equation 2.2.13
Ccarrier c 0 {c1}
Rcarrier c 0 1
Bstimulated_c c 0 I = {ag} * (v(c) - {ctr}) * (v(p) + {dy}) * (v(p) + {dy}) / sqrt(1 + {deltan} * (v(p) + {dy}) * (v(p) + {dy}))

* photon node, equation 2.2.14 with P = (v(p) + dy)^2
* dP/dt = 2 (v(p) + dy) dv(p)/dt, so a plain capacitor C2 on p takes the right side
* divided by 2 (v(p) + dy). We keep the capacitor linear because ngspice drops a
* ddt() in a B source from its ac analysis, which would hide the relaxation peak.
Cphoton p 0 {c2}
Bphoton 0 p I = ({beta} * v(c) - {g2} * (v(p) + {dy}) * (v(p) + {dy})
+ + {ag} * (v(c) - {ctr}) * (v(p) + {dy}) * (v(p) + {dy}) / sqrt(1 + {deltan} * (v(p) + {dy}) * (v(p) + {dy})))
+ / (2 * (v(p) + {dy}))

* optical output in volts per milliwatt
Boptical optical 0 V = 1000 * (v(p) + {dy}) * (v(p) + {dy})
.ends laser
