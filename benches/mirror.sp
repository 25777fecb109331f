* mirror: ratio error and output current change of the cascode mirrors
* The output is swept over the range the block will use: 0.8 to 1.6 V for the
* NMOS ratio-20 mirror (the summing node under the summer cascode) and 1.2 to 2.0 V
* below VDD for the PMOS ratio-1 mirror. The cascode bias is an ideal source 0.5 V
* from IN, because the block's bias generator is not built yet.

.param iin_n = 100u
.param iin_p = 100u

Vdd vdd 0 {vdd}

Iinn vdd inn {iin_n}
Bvbn vbn 0 V = v(inn) + 0.5
Voutn outn 0 1.2
Xn inn outn vbn 0 mirror_n20

Iinp inp 0 {iin_p}
Bvbp vbp 0 V = v(inp) - 0.5
Voutp outp vdd -1.6
Xp inp outp vbp vdd mirror_p1

.control
dc Voutn 0.8 1.6 0.4
let iout = -i(voutn)
let n_ratio_err_pct = 100 * (iout[1] / (20 * 100u) - 1)
let n_change_pct = 100 * (iout[2] - iout[0]) / iout[1]
print n_ratio_err_pct n_change_pct
dc Voutp -2.0 -1.2 0.4
let iout = i(voutp)
let p_ratio_err_pct = 100 * (iout[1] / 100u - 1)
let p_change_pct = 100 * (iout[0] - iout[2]) / iout[1]
print p_ratio_err_pct p_change_pct
.endc
.end
