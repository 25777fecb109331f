* lin_mismatch: the linear transconductor's DC current into X at zero input, its bias lines ideal
* Run through signoff sim with a configuration whose linear_transconductor is the cell to compare
* (schematic, per-finger extraction or merged view), with --samples for mismatch. The bias line
* voltages are the schematic's at tt, so that only the cell's own devices vary.
xlin INCM INCM X VBN VBP VBPC VDD 0 linear_transconductor
VDD VDD 0 {vdd}
VCM INCM 0 1.65
VX X 0 1.13
VVBN VBN 0 1.259
VVBP VBP 0 2.0624
VVBPC VBPC 0 1.4059
.control
op
let ix = i(vx)*1e6
echo "ix_ua = $&ix"
.endc
.end
