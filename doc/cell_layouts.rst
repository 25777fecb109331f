=================
The block's cells
=================

Each of the seven cells of the laser driver (bias, linear_transconductor,
current_summer, square_path, cube_path, square_dac and cube_dac) is drawn from
the same schematic element list that writes its netlist. ``python3 -m
selmora.build`` writes build/cells/NAME.gds beside NAME.spice, and the netlist
is the schematic's subcircuit itself, so the block netlist that the benches
simulate is the one that the cells were drawn from. The cells are not yet
assembled into the block. doc/floorplan.md plans where they go, and
doc/current_density.md gives the metal of the output legs.

How a cell is drawn
===================

The placer (selmora/place.py) takes a cell's schematic and a plan. The plan
puts the cell's devices into groups, one group for each kind and body net, and
each group gets one guard ring: a p-tap ring for NMOS, an n-well with its n-tap
ring for PMOS, or a p-tap ring on an isolated p-well with deep n-well and an
n-tap ring on VDD for an NMOS whose body is its own net (the summer's follower
MF, with its body on G). Every ring is labelled with its net and the group it
guards. The groups are stacked in one column, with the poly resistors and MIM
capacitors below them inside a p-tap ring of their own on the cell's ground.

Inside a group the devices sit in rows of vertical fingers, one finger width
and length to a row, drawn by the primitives' ``mos.draw_row``. A row is given
as a list of chunks, each a run of fingers of one device, and the placer
chooses for every chunk whether it starts on its source or its drain so that
neighbours share a region wherever they can. Where two neighbours share no net
the diffusion is broken for one finger pitch. The matched sets are written as
letter patterns, and a count that does not split evenly over its letters is
refused, because the pattern would lose its common centroid. The sizing's
counts give:

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Cell
     - Devices
     - Arrangement
   * - linear_transconductor
     - ML1, ML2 (80 fingers each)
     - ABBA over BAAB in two rows, chunks of 20 fingers
   * - linear_transconductor
     - MT1, MT2 (64 each)
     - ABBA over BAAB, chunks of 16
   * - linear_transconductor
     - MFI, MFO0 (29 each)
     - ABBAABBA in one row; 29 does not divide by four, so this one pattern
       is split as evenly as it goes (chunks of 8, 7, 7 and 7) and the
       centroids lie 0.33 um apart
   * - square_path
     - MQ1, MQ2 and MQ3 (2, 2 and 4)
     - CABCCBAC, one finger a letter, so MQ1 and MQ2 are mirror images about
       the middle with MQ3 outside and in the middle
   * - square_path
     - MQAC, MQBC; MSMI, MSMO0
     - ABBA
   * - cube_path
     - MC1, MC2 and MC5 (12, 12 and 24); MC3, MC4
     - CABCCBAC with six fingers a letter; the cross pair ABBA
   * - square_dac, cube_dac
     - the 64 units of each array and its input device (32)
     - the input device split over both ends of the row, the units in between
       in two-finger elements placed point-symmetric about the middle along
       the ruler sequence (bit 5 every other pair, bit 4 every fourth, and so
       on), bit 1 and the pair of bit 0 with the spare in the two middle places
   * - bias
     - MRN1, MRN2 (4 each)
     - ABBA
   * - current_summer
     - MLEG (204) and its input MGI (17)
     - MGI in the middle of every leg row, three fingers in five rows and two
       in one, spread from the middle rows outward

Each row has one dummy finger at each end. Its gate and both its sides are
tied to the net of the row's end region, so it carries no current and LVS drops
it as a shorted device. The schematic therefore needs no dummy lines, and the
block netlist stays as it was before the cells had layouts. The price is a
little gate and junction capacitance on the end net (G3 below). Rows of a group
are separated by a tap strip of the ring's kind, which keeps every diffusion
within the 15 um of LU.2 and LU.3.

Every net of a row has one met2 track in the channel above or below it: gate
nets above, with the poly heads, and the source and drain nets below. A net
whose tracks all lie in one group and overlap is joined by one met3 strap over
that group, placed where it clears the tracks' vias and the other straps by
1.4 um, so its tracks need no extension. Every other net (one that spans groups,
reaches a passive or lands on a ring) runs out on its tracks to one met3 strap
beside the column, on the side nearer to its tracks. Ports are labelled on a
met2 track of their net, or on the ring's met1 where the net has no track.

In the weight DACs each bit node (M_X0 to M_X5 and M_XS, and R_X0 to R_XS)
reaches a track below its unit row and one below its switch row. The tracks of
these rows are laid at 1 um instead of 0.5 um, with a met2 line on VSSA
between every two neighbours, because a bit that is on would otherwise pick up
the swing of the dump through its neighbour, which is off.

Poly resistors and MIM capacitors (selmora/passive.py) bring their terminals
to met2 tracks in the same way. A resistor longer than 40 um is folded into an
odd number of straight segments in series (F2 below). The capacitors of one
element share a met3 bottom plate in one row.

Wells outside the deep n-well
-----------------------------

The core cells sit on the isolated p-well (VSSA) inside one deep n-well, whose
n-well ring is on VDD. An n-well on any other net inside it would be joined to
the deep n-well, and so to VDD. Three groups have such a well: MR2 in the bias
(on RA) and the PMOS delay switches MDPP and MDPN in the linear transconductor
(on INP and INN). The placer draws such a group at the upper or the lower edge
of its cell, 10 um from the rest, and the cell records its outline, so that
the floorplan's deep n-well leaves a notch around it with 4.5 um to spare
(nwell.7). MR2 sits at the top of the bias cell, next to the reference it
belongs to, and the delay switches at the bottom of the linear transconductor.

Output legs and summer cascode
==============================

The legs carry the whole laser current, up to 50.03 mA at ff_cold, and are
drawn by selmora/power.py rather than by the placer. Their 204 leg fingers
(MLEG), 17 input fingers (MGI) and 190 cascode fingers (MSC) share one finger
size, 5 um by 0.5 um, and lie in six row pairs. In each pair the cascode row
sits right above the leg row, every cascode finger over a leg finger, so each
cascode source region lies over a leg drain region. A met1 and met2 strap of
0.55 um joins the two, and a met1 and met2 bar with vias along its length
joins every strap of the pair and the leg drains that have no cascode above
them. Each cascode drain region and each leg source region carries a via stack
up to a met3 plate over its row. The OUT plates rise through via3 into met4
stripes, which meet in a 34 um met4 spine on each side and a 34 um met4 bar
along the top, where OUT is labelled. Each spine and the bar can carry the
whole peak, so the block's OUT route may leave the bar anywhere. The VSS plates
rise through via3 and via4 into one met5 sheet over the array, where VSS is
labelled for the laser's return. No leg current runs along li1 past the
contacts of one region.

Below each leg row lie three tracks, G next to the poly heads, then VSS, then
X, so that the ground track stands between the leg's gate line and its input.
The legs sit in two p-tap rings on VSS, with tap strips between the row pairs.

Results
=======

The cells were built at commit 541d9e6 and each was put through signoff's drc,
lvs and pex on its own, one check at a time on one core (``signoff run CONFIG
--only CHECK -j 1`` on a configuration that lists the one cell). The times
include signoff's own start of about a second. The area is the cell's bounding
box.

.. list-table::
   :header-rows: 1
   :widths: 24 18 12 8 8 8 22

   * - Cell
     - Size (um)
     - Area (um2)
     - drc (s)
     - lvs (s)
     - pex (s)
     - Result
   * - bias
     - 98.48 x 409.32
     - 40310
     - 21.4
     - 4.9
     - 3.3
     - drc, lvs and pex pass
   * - linear_transconductor
     - 122.23 x 219.33
     - 26810
     - 21.4
     - 5.4
     - 4.7
     - drc fails P+ poly.1a (RDEG, F1); lvs and pex pass
   * - current_summer
     - 110.03 x 221.90
     - 24416
     - 27.6
     - 8.8
     - 8.2
     - drc, lvs and pex pass
   * - square_path
     - 30.12 x 137.51
     - 4142
     - 10.4
     - 2.4
     - 2.5
     - drc, lvs and pex pass
   * - cube_path
     - 67.60 x 85.41
     - 5774
     - 12.7
     - 3.3
     - 3.2
     - drc, lvs and pex pass
   * - square_dac
     - 126.81 x 107.44
     - 13626
     - 11.9
     - 2.7
     - 3.1
     - drc, lvs and pex pass
   * - cube_dac
     - 126.11 x 109.88
     - 13858
     - 13.0
     - 3.4
     - 3.2
     - drc, lvs and pex pass

The whole sign-off run of commit 2d90420 (``signoff run
signoff/laser_driver.toml -j 5``), on the first drawing of the cells, took
34 s for drc, 38 s for lvs and 37 s for pex of the seven cells together. Every
schematic row gave the same figure as the run of 3da0a3e before the cells had
layouts, each from ideal voltage sources at INP and INN: 21.55 mA of
modulation at ss_hot, 396.5 MHz at ss_cold, 17.55 dB of IM3 suppression at
ss_cold, 16.10 dB over mismatch (tt sample 28), 34.95 dB of ripple rejection at ss_hot, 10.42 mA quiescent at ff_cold, 0.448 us of
start-up at sf_hot, a laser bias of 20.41 to 30.25 mA and a bracket margin of
1.12 LSB at tt. The block netlist that ``python3 -m selmora.build`` writes is
byte for byte the one of 0432307, before this work, and so is every cell's
netlist.

Extracted parasitics
--------------------

``signoff extract`` at 541d9e6 gives the wiring that matters most to the
circuit. Beside it are the review's figures for the first drawing, in which
every joined track ran across the whole cell to straps on both sides.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Quantity
     - First drawing
     - 541d9e6
   * - X in current_summer, total (fF)
     - 218
     - 108.5
   * - X to G in current_summer (fF)
     - 78
     - 27.1
   * - G in current_summer, total (fF)
     - 398
     - 341
   * - VBN to VBP in bias (fF)
     - 42
     - 21.1
   * - RA in bias, total (fF)
     - about 200
     - 41.1
   * - GP to S1 against GN to S2 in linear_transconductor (fF)
     - 73.6, 53.9
     - 56.0, 46.1
   * - M_X0 in square_dac, total (fF)
     - 68 to 86
     - 20.9, of which 11.9 to VSSA
   * - square_dac code 1 step at 205 MHz (LSB, degrees)
     - 6.3, about +18
     - 1.66, +6.3
   * - cube_dac code 1 step at 205 MHz (LSB, degrees)
     - 3.1, +19 to +29
     - 1.20, +8.1

The DAC rows come from ``make dac-ac`` at 541d9e6 (selmora/dac_ac.py): an
ngspice AC run at 205 MHz of each DAC at tt, 27 C, with X held at 1.1 V, VCI at
2.8 V and an AC current into Y, stepped over the codes 0, each single bit and
63, on the extracted cell against its schematic (0.97 LSB and -4.6 degrees at
code 1 for the square DAC, 1.00 LSB and -1.4 degrees for the cube DAC). The
worst extracted codes are code 2 of the square DAC (1.82 LSB a unit at +9.0
degrees) and code 2 of the cube DAC (1.27 LSB at +12.0 degrees); from code 8
up every step lies within 1 % and 1 degree. The LSB codes are still off once
extracted, because a unit carries only about 3 uA and the dump, held by one
small cascode, swings about 2.7 times Y, so even a few femtofarads from an off
bit node reach a bit that is on (G1 below).

Findings
========

The findings of this work and of its review are recorded with their runs in
doc/design_review.rst (F1 to F5 and G1 to G10). The ones that stay open are in
signoff/pending. In short: RDEG's 0.5 um length fails Magic's resistor width
rule and waits for the next sizing (F1); the folded resistors simulate about
3 % high once extracted (F2); the DAC's low codes are not yet binary once
extracted (G1); and the extracted levels, the leg loop and the bias ripple
must be checked on the extracted block in the next issue.
