==========
Primitives
==========

Every primitive draws thick-oxide devices (sky130_fd_pr__nfet_g5v0d10v5 and
pfet_g5v0d10v5) in klayout.db and returns a cell that knows its ports and its
devices. ``Cell.write`` puts NAME.gds and NAME.spice side by side, and both come
from the same device list, so the netlist cannot drift from the drawing.

Rows
====

All devices are drawn as rows of vertical fingers (``mos.draw_row``). Every
source and drain region between two gates is 0.31 um long and contacted over its
whole width, with li1 and a met1 column on top. Each finger has a poly head with
its contact on one side of the row, chosen by its gate net. Above and below the
row lie channels of horizontal met2 tracks, one track per net and side, and each
met1 column or gate stub runs out to the track of its net and drops a via there.
The row therefore needs nothing but the finger width, the length, a gate net for
each finger and a net for each region, which is how the pair and the mirror
describe their interdigitation.

Dummies sit at both ends of a row with their gate on the body and both sides on
the neighbouring source net, so they carry no current. They are written into the
netlist too and are matched in LVS like any other device. NMOS rows
carry nsdm and hvntm (0.185 um around the diffusion), PMOS rows psdm. The whole
cell lies under hvi.

Two rows that share nets, as in the two-row pair, are joined by met3 straps at
both ends of the rows, one strap per net and side.

Netlists give one instance per finger width, with ``m`` and ``mult`` set to the
finger count. We write it this way because the kit's models are binned on the
instance width: an instance of W = 160 um with nf = 40 picks another bin than the
40 fingers of 4 um that extraction finds. ``ngspice -b
benches/study/mirror_bins.sp`` at commit f2d2881 simulates a 1:20 mirror both
ways at tt, and its ratio error is 15.8 % with total widths and -0.086 % with
finger widths. ``mult`` is read only by the mismatch term of the models, so a
schematic with m = 8 still averages the threshold mismatch over eight fingers.

Guard rings
===========

``ptap_ring`` and ``nwell_ring`` draw a closed ring of tap 0.41 um wide, 0.4 um
clear of everything inside, with its implant, licon and mcon along the whole
length, and li1 and met1 over it. Each ring carries a port label for its net on
met1 and a text "ring KIND NET GROUP" on layer 236/0, which neither the DRC deck
nor Magic reads. The guard-ring check will take the rings it must find from a
list kept apart from the drawing code, and use these labels only to identify
them. ``nwell_ring`` puts the n-well 0.33 um around the tap and, for a PMOS
group, under everything inside the ring.

Pair
====

``pair`` draws MA and MB on a shared source S. A unit is two or more fingers with
a drain between each pair, and units follow a symmetric pattern such as ABBA, so
the centroids of both devices fall on the middle of the row. A gates and drains
leave at the top and B gates and drains at the bottom, so each device sees the
mirror image of the other's wiring. With ``rows=2`` the second row holds the
swapped pattern (ABBA over BAAB), which also puts the centroids at the same
height.

The kit's models give the 5 V nfet a threshold mismatch of 8.2 mV um. Each device
of the signed-off pairs has 8 fingers of 6 um by 3 um, which gives 0.68 mV per
device and 0.97 mV (1 sigma) for the pair's offset. The row asks for at most 5 mV
at 3 sigma.

Mirror
======

``mirror`` is a low-voltage cascode mirror. A unit is one diffusion stack of four
fingers (mirror, cascode, cascode, mirror), with the body rail at both ends and
the drain in the middle, so neighbouring units share their sources. The mirror
gates are on IN and the cascode gates on VB. The node between mirror and cascode
is contacted and joined across units (XI for the input, XO for the output).

A ratio N uses one input unit and N output units when N is even, and two input
units and 2N output units when N is odd, so the input units can sit in the middle
and share the centroid of the output units (for example OOIOO... for 20 and OIIO
for 1).

VB must hold the mirror devices out of triode. The bench drives it 0.5 V from IN
with an ideal source, until the block's bias generator exists, and feeds each
mirror 100 uA. mirror_n20 has one input unit, so it runs at 100 uA per unit of
2 fingers of 12 um by 1 um, and its mirror devices carry 4.2 uA/um. mirror_p1 has
two input units, so it runs at 50 uA per unit (2.1 uA/um), and its figures in
`Results`_ hold at that current. At 100 uA per unit mirror_p1 fails the 0.5 %
output-change row at ss_hot. With 4 um fingers at 100 uA per unit and VB
0.4 V from IN, ``signoff sim
signoff/primitives.toml mirror`` at commit c372114 gave an output current change
of 1.4 % at tt and 2.5 % at ss_hot for the 1:20 mirror, because the mirror devices
sat near triode.

Deep n-well
===========

``deep_nwell`` isolates everything drawn so far. It draws a p-tap ring on the
isolated p-well's net (VSSA in the example cell), puts the deep n-well 1.46 um
past that ring, and lays an n-well band over the deep n-well's edge, from 1.03 um
inside to 0.4 um outside, as Magic's rules ask. The n-tap ring on VDD sits in the
middle of that band. The band's inner edge stays 0.43 um from the p-tap
(hvdifftap.20).

The cell dnw_pair shows it with an NMOS pair whose bodies are on VSSA, beside a
substrate nfet in its own p-tap ring on VSS. Extraction keeps VSS and VSSA
apart, and LVS matches them as separate ports.

Binary array
============

``binary_array`` is the magnitude array of a weight DAC. It holds 2**bits - 1
units plus a spare unit that always drains to DUMP. Every unit is two elements,
and an element is two fingers on one drain X, with their gates on the common line
VG. Every element stays biased at every code, so VG carries the same load
whatever the code.

Right under each element, in a switch row of the same pitch, sit its own two
switches with their X region in the middle: MON (gate B<b>) to OUT and MOFF (gate
NB<b>) to DUMP. A short met1 jumper joins the two X regions. Every element then
has the same small X node, whatever its bit, so the pole at X does not move with
the code. The switch gates carry li1 and met1 over the whole finger, which
screens X from OUT. On a working version without the screen (1 um fingers, never
committed), ``signoff sim signoff/primitives.toml dac --corner ss_hot`` found each
X node coupled by 0.12 fF to OUT in the extracted netlist. The elements steered to
DUMP then leaked into OUT, and the output phase at 220 MHz moved by 4.7 degrees
between codes 1 and 63. The same run with the screen found 0.008 fF and 0.17
degrees.

Elements are placed in pairs that are point-symmetric about the middle of the
array, so the centroid of every bit lies on the middle. Splitting units into two
elements is what lets the LSB and the spare have a pair too. The pairs are handed
out along the ruler sequence, so the MSB takes every other pair, bit 4 every
fourth, and so on, which spreads every bit over the array. P-tap strips between
the row pairs keep every n diffusion within 15 um of a tap (LU.2).

The signed-off array has fingers of 2 um by 2 um in four row pairs. With 1 um
lengths (the same working version), ``signoff run signoff/primitives.toml`` found
two of the 30 mismatch samples above the DNL row, the worst at 0.548 LSB. Doubling the length halves the current mismatch of a unit (four times the
area, and a larger overdrive), and the worst sample then reads 0.26 LSB.

Bench memory
============

signoff runs one bench on every core at once, so a bench must not hold more than
it needs. ngspice keeps every plot of a run with all its vectors, and the DAC
bench, with an op and an ac analysis for each of 64 codes, peaked at 2.1 GB
before it destroyed each code's plots once they were printed. Parallel runs were
then lost to the kernel's out-of-memory killer. The table gives the peak resident
size of one run of each bench at commit 5f3a208, measured with ``/usr/bin/time -f
"%M kB %e s" ngspice -b run.sp`` in the run folder that ``signoff sim`` leaves
(``selmora.laser.run_bench`` and ``selmora.fft_check.run`` leave theirs for the
laser and FFT decks).

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Peak memory
     - Time
   * - dac (before the fix)
     - tt, and tt sample 1
     - 2.09 GB
     - 33 s
   * - dac
     - tt, and tt sample 1
     - 0.38 GB
     - 18 s
   * - offset
     - tt
     - 43 MB
     - 0.7 s
   * - mirror
     - tt
     - 94 MB
     - 1.1 s
   * - laser
     - tt
     - 12 MB
     - under 0.1 s
   * - fft_check
     - 27 C
     - 17 MB
     - 1.3 s

The dac_code and dac_phase lines of both runs were equal before and after the
fix. With the fix, ``signoff run signoff/primitives.toml`` ended SIGNOFF PASS while
``signoff sim signoff/primitives.toml dac --samples 60`` ran beside it on the
same eight cores, and neither lost a run.

Results
=======

``signoff run signoff/primitives.toml`` at commit 5355e09 gave SIGNOFF PASS with
every cell clean in drc, lvs and pex, and these rows. Corners are tt, ss_hot
(2.97 V, 85 C) and ff_cold (3.63 V, -40 C). Rows with samples use 30 fixed-seed
mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - pair_offset (pair_abba)
     - within 5 mV at 3 sigma
     - -3.40 mV
     - tt, mean less 3 sigma
   * - pair_two_row_offset (pair_abba_baab)
     - within 5 mV at 3 sigma
     - 2.74 mV
     - tt, mean plus 3 sigma
   * - mirror_n20_ratio
     - within 1 %
     - 0.035 %
     - ss_hot
   * - mirror_n20_output_change (OUT 0.8 to 1.6 V)
     - within 0.5 %
     - 0.254 %
     - ss_hot
   * - mirror_p1_ratio
     - within 1 %
     - 0.148 %
     - ss_hot, at 50 uA per unit
   * - mirror_p1_output_change (OUT 1.2 to 2.0 V below VDD)
     - within 0.5 %
     - 0.343 %
     - ss_hot, at 50 uA per unit; at 100 uA per unit the row fails at ss_hot
   * - dac_dnl, dac_dnl_mc
     - at most 0.5 LSB
     - 0.263 LSB
     - tt, sample 25 (corners without mismatch: 0.0001 LSB)
   * - dac_inl, dac_inl_mc
     - at most 1 LSB
     - 0.160 LSB
     - tt, sample 25
   * - dac_monotonic, dac_monotonic_mc
     - every step rises
     - met in every run
     - every corner and sample
   * - dac_phase
     - at most 2 degrees over codes 1 to 63
     - 0.028 degrees
     - ss_hot

The DNL and INL are computed by benches/dac_post.py from the currents that the
bench prints. tests/test_dac_post.py checks them once against a hand calculation
from the unit currents of sample 25: by superposition the step at code 48 is bit
4 less bits 0 to 3, which gives a DNL of 0.2629 LSB against the script's 0.2630.
