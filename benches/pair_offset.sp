* pair_offset: input-referred offset of the common-centroid pair
* An ideal amplifier drives GB until both drain currents are equal, so the offset is GB - GA.
* Bench elements are ideal on purpose; only the pair is the cell under test.

.param vcm = 1.65
.param itail = 200u
.param rload = 10k

Vdd vdd 0 {vdd}
Vga ga 0 {vcm}
Itail s 0 {itail}
Ra vdd da {rload}
Rb vdd db {rload}
Eloop gb cm db da 1e4
Vcm cm 0 {vcm}

Xdut da db ga gb s 0 pair_abba

.control
op
let vos_mv = 1000 * (v(gb) - v(ga))
let ia_ua = 1e6 * (v(vdd) - v(da)) / 10e3
let ib_ua = 1e6 * (v(vdd) - v(db)) / 10e3
print vos_mv
print ia_ua ib_ua
.endc
.end
