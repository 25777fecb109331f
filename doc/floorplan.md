# Floorplan of the laser-driver block

The block is planned as one deep n-well that holds the whole predistortion core, with the current summer beside it in the substrate. The six core cells (bias, linear_transconductor, square_path, cube_path, square_dac and cube_dac) sit on the isolated p-well, which is tied to VSSA. The current_summer holds the output legs and the summer cascode inside their double p-tap ring on VSS, and it is placed to the right of the deep n-well, so none of the laser current flows under the core. The square DAC and the linear transconductor stand against the right edge of the deep n-well, so their outputs meet at the summer's X input after a short run across the isolation gap, and the cube DAC's output joins them along the channel above the linear transconductor.

![Floorplan of the laser-driver block](floorplan.png)

The plan is data in selmora/floorplan.py (`PLAN`): each cell with the lower-left corner of its placed outline and its orientation. The module places every cell as the real bounding box of its layout, and from these boxes it computes the deep n-well with its notches, its n-well ring, the outline and the area. The picture above was drawn by the module with klayout's LayoutView:

```
python3 -m selmora.floorplan --png doc/floorplan.png
```

## Cells

The sizes below come from that command, run at commit d3e508b with a clean tree. Without `--cells` the module draws the cells in memory from sizing/laser_driver.toml through `selmora.laser_driver.layouts()`; `--cells FOLDER` reads the GDS files that `python3 -m selmora.build` wrote instead.

| Cell | Position (um) | Orientation | Size (um x um) | Area (um2) |
|---|---|---|---|---|
| bias | 3.40, 3.40 | R0 | 98.48 x 409.32 | 40310 |
| square_path | 111.90, 3.40 | R0 | 30.12 x 137.51 | 4142 |
| cube_path | 111.90, 151.00 | R0 | 67.60 x 85.41 | 5774 |
| cube_dac | 111.90, 246.50 | R0 | 126.12 x 109.88 | 13858 |
| linear_transconductor | 248.10, 3.40 | R0 | 122.23 x 219.33 | 26810 |
| square_dac | 248.10, 246.50 | R0 | 126.81 x 107.45 | 13626 |
| current_summer | 385.00, 120.00 | R0 | 110.03 x 221.90 | 24416 |

Together the cells cover 128934 um2. The bias cell is the tallest because it holds the six 4 x 20 x 20 um MIM bypass capacitors of the bias lines. The placer stacks its devices, its poly resistors and the capacitors in one column, with MR2 in its n-well on RA 10 um above the devices at the top edge. Its 409 um set the height of the block. The linear transconductor has the n-wells of MDPP (on INP) and MDPN (on INN) at its lower edge.

## Placement

The core is laid out in three columns. The bias takes the left column over the full height, with its RA well at the core's top edge. The middle column holds square_path at the bottom and cube_path above it, and the right column holds the linear transconductor at the bottom, with its INP and INN wells on the core's lower edge and INP and INN leaving the block right below them. The two DACs sit side by side above the middle and right columns, cube_dac on the left and square_dac on the right. The summer stands beside the right column, outside the deep n-well.

The X net runs from the two DACs and the linear transconductor to the summer's X input across the 7 um between the deep n-well and the summer. The square DAC and the linear transconductor face the summer directly, and the cube DAC's X joins along the channel between the DACs and the linear transconductor. The space above the paths in the middle column is left free for the bias lines to the linear transconductor and the DACs, and for INP and INN on their way up to the square and cube paths.

Neighbouring core cells are kept 10 um apart, which leaves room for 14 met3 straps at the placer's 0.7 um pitch beside the straps that each cell already carries on its own sides. The lines that feed the summer from the bias (VCASC, VCI, VBN and VBP) are the longest runs of the plan, because they cross the whole core, about 280 um from the right edge of the bias to the summer. VCASC carries the summer cascode's source swing through its gate capacitance, so it should be routed apart from X.

## Isolation

The deep n-well reaches 3 um past the outer rings of the core cells, and the n-well ring on VDD is a 1.8 um band over its edge, 0.4 um of it outside. Every n-well inside the deep n-well must be on VDD. Magic joins any n-well that touches the deep n-well to it, so an n-well on another net would be shorted to VDD in the extracted netlist. Three core groups have such a well: MR2 in the bias (on RA) and the delay switches MDPP and MDPN in the linear transconductor (on INP and INN).

We therefore cut a notch out of the deep n-well around each of these wells. The notch is the well's outer edge grown by 4.5 um (nwell.7), and the n-well ring follows the notched edge, so the wells on RA, INP and INN sit in the substrate. The RA well runs from (16.29, 402.70) to (27.34, 412.73) at the bias cell's top, so its notch opens upward from the deep n-well's top edge. The two wells of the linear transconductor, from (257.49, 3.40) to (271.79, 25.94), are 2.5 um apart and share one notch in the lower edge.

The placer leaves 10 um between these wells and the rest of the cell. The notch takes 4.5 um of that, so the rest of the cell sits 5.5 um inside the notched edge, 2.5 um more than the 3 um margin. The ring band lies 0.4 um into the notch, which leaves 4.1 um to the wells against the 2.0 um of nwell.8.

The module finds these wells in the layout itself, from the guard-ring labels on layer 236/0. An n-tap ring labelled "ring ntap NET GROUP" with a NET other than VDD marks such a group, and the notch is cut around the n-well polygon under the label (the label sits on the ring's lower-left corner). This works the same for cells read from GDS and for cells drawn in memory, and the tests check that it finds exactly the boxes that the placer records in `cell.outside`.

The summer contains a small deep n-well of its own (the follower on G, with its n-well ring) and the n-well of the helper source. It is therefore kept at least at the larger of the two well spacings from the core's deep n-well (7.08 um to its outline, 45.10 um to its n-well and 45.50 um to its deep n-well), which holds whichever way the summer is turned. The summer's p-tap rings lie in the substrate on VSS. The split between VSS and VSSA is only possible because the core's p-well is isolated.

| Spacing | Rule or margin (um) | In the plan (um) |
|---|---|---|
| deep n-well past the core cells | 3.0 | 3.0 |
| n-well ring, width over the deep n-well's edge | 1.8 | 1.8 |
| other n-well to deep n-well (nwell.7) | 4.5 | 4.50 (the wells on RA, INP and INN), 45.10 (the summer's n-well) |
| n-well ring to the wells on RA, INP and INN (nwell.8) | 2.0 | 4.10 |
| rest of a core cell inside the deep n-well | 3.0 | 3.00 at the outer edge, 5.50 from a notch |
| deep n-well to deep n-well (dnwell.2) | 6.3 | 45.50 (the summer's deep n-well), 7.08 to the summer's outline |
| core cell to core cell | 10.0 | 10.02 at the least (bias to cube_dac) |

## High current

The peak laser current flows only inside the summer. In the sign-off run of commit 2d90420 (`signoff run signoff/laser_driver.toml`) the op bench reports a laser_peak_ma of 39.07 mA at tt and 49.80 mA at ff_cold. It enters at OUT on the 34 um met4 bar along the top of the legs, passes down through the summer cascode MSC and the legs MLEG in their six row pairs, and leaves through the met5 VSS sheet over the legs. OUT and VSS both leave the block on the right side, next to the legs, so the laser's current loop stays short and never crosses the deep n-well. The double p-tap ring around the legs collects the substrate current that they inject before it reaches the core's n-well ring.

## Ports

| Port | Side | Position (um) | Next to |
|---|---|---|---|
| VDD | left | 0.0, 183.1 | bias |
| VSSA | left | 0.0, 233.1 | bias |
| INP | bottom | 284.2, 0.0 | linear_transconductor |
| INN | bottom | 334.2, 0.0 | linear_transconductor |
| W2[6:0] | top | 311.5, 416.1 | square_dac |
| W3[6:0] | top | 175.0, 416.1 | cube_dac |
| OUT | right | 495.0, 324.9 | the summer's met4 OUT bar |
| VSS | right | 495.0, 258.0 | the summer's met5 VSS sheet |

The positions are where the plan puts each port on the outline, at the centre of the cell it serves (for OUT and VSS, at the summer's own pin). Ports that would land on the same point are spread 50 um apart. The weight bits enter at the top, above their own DAC, and run down to the DACs' bit pins. The sign bits W2[6] and W3[6] also go on to the SGN inputs of the square and cube paths in the middle column.

## Area

The outline runs from the n-well ring's outer edge at the lower left to the summer's right edge. It is 495.03 x 416.12 um, so the block covers 205994 um2 against the core_area row of 250000 um2 at most (82.4 %). The cells take 63 % of it. The rest is the channels, the isolation margins, the free part of the middle column and the strip above and below the summer. The bias cell's one column of devices, resistors and capacitors sets the height, so placing its capacitors beside its devices would shrink the block and shorten the bias lines (design review G4).

## Output legs and metal widths

The metal widths of the output legs are given in doc/current_density.md.

## Checking the plan

tests/test_floorplan.py builds the cells, reads them back from GDS and checks that every cell is placed exactly once, that no two core cells come closer than 10 um and the summer no closer than 6.3 um to the deep n-well, and that the area is the outline's width times its height. For the isolation it checks that the wells on RA, INP and INN lie at least 4.5 um outside the deep n-well and 2.0 um from the ring, and that every other part of every core cell lies at least 3 um inside it. Those parts are the cell's bounding box less each outside well with 10 um around it, together with every well, diffusion and poly shape that is not in an outside well. A deep n-well without its notches fails, and so does a cell whose outside well is reported over its own devices. Every p-tap ring of a core cell must be on VSSA, since any p-tap inside the deep n-well lands on the one isolated p-well; a ring labelled with another net fails.

A missing GDS file or a cell that the block does not have stops the plan with an error that names it. When a cell grows into a channel, the spacing test fails and `python3 -m selmora.floorplan` prints the pairs that came too close, so the positions in `PLAN` must then be moved. An isolation fault is printed the same way, and either makes the command exit with 1.
