* pair_offset: input-referred offset of the common-centroid pairs
* An ideal amplifier drives GB until both drain currents are equal, so the offset is
* GB - GA. Bench elements are ideal on purpose; only the pairs are under test.

.param vcm = 1.65
.param itail = 200u
.param rload = 10k

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}

* one row, ABBA
Vga1 ga1 0 {vcm}
Itail1 s1 0 {itail}
Ra1 vdd da1 {rload}
Rb1 vdd db1 {rload}
Eloop1 gb1 cm db1 da1 1e4
Xone da1 db1 ga1 gb1 s1 0 pair_abba

* two rows, ABBA over BAAB
Vga2 ga2 0 {vcm}
Itail2 s2 0 {itail}
Ra2 vdd da2 {rload}
Rb2 vdd db2 {rload}
Eloop2 gb2 cm db2 da2 1e4
Xtwo da2 db2 ga2 gb2 s2 0 pair_abba_baab

.control
op
let vos_mv = 1000 * (v(gb1) - v(ga1))
let vos_two_mv = 1000 * (v(gb2) - v(ga2))
print vos_mv vos_two_mv
.endc
.end
