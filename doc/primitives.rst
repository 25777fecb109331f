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
with an ideal source, until the block's bias generator exists. At 100 uA per unit
of 2 fingers of 12 um by 1 um the mirror devices carry 4.2 uA/um. With 4 um
fingers at the same current and VB 0.4 V from IN, ``signoff sim
signoff/primitives.toml mirror`` at commit c372114 gave an output current change
of 1.4 % at tt and 2.5 % at ss_hot for the 1:20 mirror, because the mirror devices
sat near triode.

Results
=======

``signoff run signoff/primitives.toml`` at commit f2d2881 gave SIGNOFF PASS with
every cell clean in drc, lvs and pex, and these rows. Corners are tt, ss_hot
(2.97 V, 85 C) and ff_cold (3.63 V, -40 C); the offset rows use 30 fixed-seed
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
     - ss_hot
   * - mirror_p1_output_change (OUT 1.2 to 2.0 V below VDD)
     - within 0.5 %
     - 0.343 %
     - ss_hot
