===================
The block's cells
===================

Each of the seven cells of the laser driver (bias, linear_transconductor,
current_summer, square_path, cube_path, square_dac and cube_dac) is drawn from
the same schematic element list that writes its netlist. ``python3 -m
selmora.build`` writes build/cells/NAME.gds beside NAME.spice, and the netlist
is the schematic's subcircuit itself, so the block netlist that the benches
simulate is the one that the cells were drawn from. The cells are not yet
assembled into the block; the floorplan in doc/floorplan.md plans where they
go.

How a cell is drawn
===================

The placer (selmora/place.py) takes a cell's schematic and a plan. The plan
puts the cell's devices into groups, one group for each kind and body net, and
each group gets one guard ring: a p-tap ring for NMOS, an n-well with its n-tap
ring for PMOS, or a p-tap ring on an isolated p-well with deep n-well and an
n-tap ring on VDD for an NMOS whose body is its own net (the summer's follower
MF, with its body on G). The ring is labelled with its net and the group it
guards.

Inside a group the devices sit in rows of vertical fingers, one finger width
and length to a row, drawn by the primitives' ``mos.draw_row``. A row is given
as a list of chunks, each a run of fingers of one device, and the placer
chooses for every chunk whether it starts on its source or its drain so that
neighbours share a region wherever they can. Where two neighbours share no net
the diffusion is broken for one finger pitch. This is how the matched sets are
interleaved:

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Cell
     - Devices
     - Arrangement
   * - linear_transconductor
     - ML1, ML2 (80 fingers each)
     - ABBA over BAAB in two rows, chunks of 20 fingers, so both centroids
       fall on the middle of the pair
   * - linear_transconductor
     - MT1, MT2; MFI, MFO0
     - the tails ABBA over BAAB, the fold ABBAABBA in one row
   * - square_path
     - MQ1, MQ2 and MQ3 (twice the width)
     - CABCCBAC, one finger a letter: MQ1 and MQ2 are mirror images about
       the middle, with MQ3 outside and in the middle
   * - square_path
     - MQAC, MQBC; MSMI, MSMO0
     - ABBA
   * - cube_path
     - MC1, MC2 and MC5; MC3, MC4
     - CABCCBAC with six fingers a letter; the cross pair ABBA
   * - square_dac, cube_dac
     - the units of each array and its input device
     - the input device split at both ends of the row, the units in between in
       two-finger elements placed point-symmetric about the middle along the
       ruler sequence (bit 5 every other pair, bit 4 every fourth, and so on),
       bit 1 and the pair of bit 0 with the spare in the two middle places
   * - bias
     - MRN1, MRN2
     - ABBA
   * - current_summer
     - MLEG and its input MGI (ratio 12)
     - MGI in the middle of every leg row, spread from the middle row outward

Each row has one dummy finger at each end. Its gate and both its sides are
tied to the net of the row's end region, so it carries no current and LVS drops
it as a shorted device. The schematic therefore needs no dummy lines, and the
block netlist stays as it was before the cells had layouts. Rows of a group
are separated by a tap strip of the ring's kind, which keeps every diffusion
within the 15 um of LU.2 and LU.3.

Every net of a row has one met2 track in the channel above or below it: gate
nets above, with the poly heads, and the source and drain nets below. A net that
lands on tracks of more than one row, or on a track and a ring, runs out on
those tracks to a met3 strap on each side of the cell, one strap per net. Ports
are labelled on a met2 track of their net, or on the ring's met1 where the net
has no track.

Poly resistors and MIM capacitors (selmora/passive.py) are placed below the
device groups and bring their terminals to met2 tracks in the same way. A p-tap
ring on the cell's ground (the resistors' body net) goes around them, so the
substrate under the resistors is tied where they are. A resistor longer than
40 um is folded into an odd number of straight segments in series. Each
segment adds its own head resistance in the kit's model, so a folded resistor
simulates a few percent above the schematic's single one (F2 below). The
capacitors of one element share a met3 bottom plate in one row.

Wells outside the deep n-well
-----------------------------

The core cells sit on the isolated p-well (VSSA) inside one deep n-well, whose
n-well ring is on VDD. An n-well on any other net inside it would be joined to
the deep n-well, and so to VDD. Three groups have such a well: MR2 in the bias
(on RA) and the PMOS delay switches MDPP and MDPN in the linear transconductor
(on INP and INN). The placer draws these groups last, at the lower edge of the
cell and 10 um below the rest, and the cell records their outlines, so that the
floorplan's deep n-well leaves them out with 4.5 um to spare (nwell.7).

Output legs and summer cascode
==============================

The legs carry the whole laser current, up to 49.80 mA at ff_cold, and are
drawn by selmora/power.py rather than by the placer. Their 204 leg fingers
(MLEG), 17 input fingers (MGI) and 190 cascode fingers (MSC) share one finger
size, 5 um by 0.5 um, and lie in six row pairs. In each pair the cascode row
sits right above the leg row, every cascode finger over a leg finger, so each
cascode source region lies over a leg drain region. A met1 and met2 strap of
0.55 um joins the two, and a met1 and met2 bar between the rows joins every
strap of the pair and the leg drains that have no cascode above them. Each
cascode drain region and each leg source region carries a via stack up to a
met3 plate over its row. The OUT plates rise through via3 into met4 stripes,
which meet in a 20 um met4 spine on each side and a 20 um met4 bar along the
top, where OUT is labelled. The VSS plates rise through via3 and via4 into one
met5 sheet over the array. No leg current runs along li1 past the contact of
one region. The widths and the current in each segment are in
doc/current_density.md. The legs sit in two p-tap rings on VSS, with tap strips
between the row pairs.

Results
=======

RESULTS

Findings
========

The work found the cases below, recorded with their runs in
doc/design_review.rst (F1 to F5).

* The degeneration resistor RDEG of the linear transconductor is 10 um by
  0.5 um. Magic reads the 80 nm at each end of the poly resistor's body as part
  of its contact, so the body it checks is 0.34 um long and fails the width
  rule P+ poly.1a. The kit's own 0.35 by 0.5 um resistor fails the same rule.
  The sizing must move to at least 0.51 um (10.2 by 0.51 um keeps the
  resistance within 1.4 %), which changes the block's schematic figures, so it
  waits for the next sizing and trim run (laser_driver:drc:linear_transconductor
  in signoff/pending).
* Folding the 78 um and 60 um resistors into three segments adds each
  segment's head resistance: 25.88 against 25.12 kOhm for RCS and RCI at tt
  (+3.0 %). LVS does not see it, and the extracted block will.
