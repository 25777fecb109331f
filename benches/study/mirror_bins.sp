* mirror_bins: a 1:20 cascode mirror written two ways, to show the model bins
* Run from the project root with: ngspice -b benches/study/mirror_bins.sp
* "total" gives each device its total width with nf fingers; "finger" gives the
* finger width with m and mult set to the finger count, as selmora's netlists do.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param w = 4
.param l = 1

Vdd vdd 0 3.3

* total width, nf fingers
Iint vdd int 100u
Bvbt vbt 0 V = v(int) + 0.5
Voutt outt 0 1.2
X1t xit int 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={2*w} l={l} nf=2
X3t int vbt xit 0 sky130_fd_pr__nfet_g5v0d10v5 w={2*w} l={l} nf=2
X2t xot int 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={40*w} l={l} nf=40
X4t outt vbt xot 0 sky130_fd_pr__nfet_g5v0d10v5 w={40*w} l={l} nf=40

* finger width, m fingers
Iinf vdd inf 100u
Bvbf vbf 0 V = v(inf) + 0.5
Voutf outf 0 1.2
X1f xif inf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} m=2 mult=2
X3f inf vbf xif 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} m=2 mult=2
X2f xof inf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} m=40 mult=40
X4f outf vbf xof 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} m=40 mult=40

.control
op
let total_ratio_err_pct = 100 * (-i(voutt) / 2m - 1)
let finger_ratio_err_pct = 100 * (-i(voutf) / 2m - 1)
print total_ratio_err_pct finger_ratio_err_pct
.endc
.end
