# Floorplan of the laser-driver block

The block is planned as one deep n-well that holds the whole predistortion core, with the current summer beside it in the substrate. The six core cells (bias, linear_transconductor, square_path, cube_path, square_dac and cube_dac) sit on the isolated p-well, which is tied to VSSA. The current_summer holds the output legs and the summer cascode inside their double p-tap ring on VSS, and it is placed to the right of the deep n-well, so none of the laser current flows under the core. The two DACs and the linear transconductor are stacked against the right edge of the deep n-well, so their outputs meet at the summer's X input after a short run across the isolation gap.

![Floorplan of the laser-driver block](floorplan.png)

The plan is data in selmora/floorplan.py (`PLAN`): each cell with the lower-left corner of its placed outline and its orientation. The module places every cell as the real bounding box of its layout, and from these boxes it computes the deep n-well with its notches, its n-well ring, the outline and the area. The picture above was drawn by the module with klayout's LayoutView:

```
python3 -m selmora.floorplan --png doc/floorplan.png
```

## Cells

The sizes below come from that command, run at commit 5057f1c. The tree had uncommitted changes in selmora/floorplan.py, tests/test_floorplan.py and signoff/pending, and an untracked doc/cell_layouts.rst. Without `--cells` the module draws the cells in memory from sizing/laser_driver.toml through `selmora.laser_driver.layouts()`. The same tree was also built with `python3 -m selmora.build --out /tmp/fp_cells laser_driver`, and `python3 -m selmora.floorplan --cells /tmp/fp_cells` printed the same report from the GDS files.

| Cell | Position (um) | Orientation | Size (um x um) | Area (um2) |
|---|---|---|---|---|
| bias | 3.40, 3.40 | R0 | 110.38 x 407.35 | 44961 |
| linear_transconductor | 233.50, 3.40 | R0 | 134.42 x 217.35 | 29216 |
| square_path | 161.50, 168.00 | R0 | 42.72 x 135.53 | 5790 |
| cube_path | 124.00, 314.00 | R0 | 80.20 x 85.41 | 6850 |
| square_dac | 214.50, 231.00 | R0 | 153.70 x 72.95 | 11212 |
| cube_dac | 214.50, 314.00 | R0 | 153.70 x 75.88 | 11663 |
| current_summer | 377.50, 146.50 | R0 | 91.36 x 205.93 | 18813 |

Together the cells cover 128505 um2. The bias cell is the largest because it holds the six 4 x 20 x 20 um MIM bypass capacitors of the bias lines. The placer stacks its devices (the top 60 um), its poly resistors (the next 180 um) and the capacitors (the lower 153 um) in one column, with MR2 in its n-well on RA 10 um below the capacitors. Its 407 um set the height of the block. The linear transconductor ends the same way, with the n-wells of MDPP (on INP) and MDPN (on INN) at its lower edge.

## Placement

The core is laid out in three columns. The bias takes the left column over the full height. The middle column holds cube_path above square_path, each level with its own DAC, so that the Y and YR outputs of a path reach their DAC across one channel. The right column holds cube_dac, square_dac and linear_transconductor from top to bottom, and all three face the summer.

The X net runs in a vertical lane between the deep n-well and the summer, from the cube DAC down to the linear transconductor. The summer is placed so that its X input sits level with the channel between the linear transconductor and the square DAC, near the middle of that lane. The lower part of the middle column is left free. It serves as the channel for the bias lines to the linear transconductor and the DACs, and for INP and INN on their way up to the square and cube paths.

Neighbouring core cells are kept 10 um apart, which leaves room for 14 met3 straps at the placer's 0.7 um pitch between the straps that each cell already carries on its own sides. The lines that feed the summer from the bias (VCASC, VCI, VBN and VBP) are the longest runs of the plan, because they cross the whole core, about 260 um from the right edge of the bias to the summer. VCASC carries the summer cascode's source swing through its gate capacitance, so it should be routed apart from the X lane.

## Isolation

The deep n-well reaches 3 um past the outer rings of the core cells, and the n-well ring on VDD is a 1.8 um band over its edge, 0.4 um of it outside. Every n-well inside the deep n-well must be on VDD. Magic joins any n-well that touches the deep n-well to it, so an n-well on another net would be shorted to VDD in the extracted netlist. Three core groups have such a well: MR2 in the bias (on RA) and the delay switches MDPP and MDPN in the linear transconductor (on INP and INN).

We therefore cut a notch out of the deep n-well around each of these wells. The notch is the well's outer edge grown by 4.5 um (nwell.7), and the n-well ring follows the notched edge, so the wells on RA, INP and INN sit in the substrate. Both cells sit on the core's lower edge, so the notches open downward. For example, the RA well runs from (16.29, 3.40) to (27.34, 13.42), and its notch takes 20.06 x 17.52 um out of the deep n-well's lower edge. The two wells of the linear transconductor are 2.5 um apart and share one notch of 23.30 x 30.04 um.

The placer leaves 10 um between these wells and the rest of the cell. The notch takes 4.5 um of that, so the rest of the cell sits 5.5 um inside the notched edge, 2.5 um more than the 3 um margin. The ring band lies 0.4 um into the notch, which leaves 4.1 um to the wells against the 2.0 um of nwell.8.

The module finds these wells in the layout itself, from the guard-ring labels on layer 236/0. An n-tap ring labelled "ring ntap NET GROUP" with a NET other than VDD marks such a group, and the notch is cut around the n-well polygon under the label (the label sits on the ring's lower-left corner). This works the same for cells read from GDS and for cells drawn in memory, and the tests check that it finds exactly the boxes that the placer records in `cell.outside`.

The summer contains a small deep n-well of its own (the follower on G, with its n-well ring) and the n-well of the helper source. It is therefore kept at the larger of the two well spacings from the core's deep n-well, which holds whichever way the summer is turned. The summer's p-tap rings lie in the substrate on VSS. The split between VSS and VSSA is only possible because the core's p-well is isolated.

| Spacing | Rule or margin (um) | In the plan (um) |
|---|---|---|
| deep n-well past the core cells | 3.0 | 3.0 |
| n-well ring, width over the deep n-well's edge | 1.8 | 1.8 |
| other n-well to deep n-well (nwell.7) | 4.5 | 4.50 (the wells on RA, INP and INN), 31.71 (the summer's n-well) |
| n-well ring to the wells on RA, INP and INN (nwell.8) | 2.0 | 4.10 |
| rest of a core cell inside the deep n-well | 3.0 | 3.00 at the outer edge, 5.50 from a notch |
| deep n-well to deep n-well (dnwell.2) | 6.3 | 32.12 (the summer's deep n-well), 6.30 to the summer's outline |
| core cell to core cell | 10.0 | 10.05 at the least (square_dac to cube_dac) |

## High current

The peak laser current flows only inside the summer. In the sign-off run of commit 2d90420 (`signoff run signoff/laser_driver.toml`) the op bench reports a laser_peak_ma of 39.07 mA at tt and 49.80 mA at ff_cold. It enters at OUT on the met4 bar along the top of the legs, passes down through the summer cascode MSC and the legs MLEG in their six row pairs, and leaves through the met5 VSS sheet over the legs. OUT and VSS both leave the block on the right side, next to the legs, so the laser's current loop stays short and never crosses the deep n-well. The double p-tap ring around the legs collects the substrate current that they inject before it reaches the core's n-well ring.

## Ports

| Port | Side | Position (um) | Next to |
|---|---|---|---|
| VDD | left | 0.0, 182.1 | bias |
| VSSA | left | 0.0, 232.1 | bias |
| INP | bottom | 275.7, 0.0 | linear_transconductor |
| INN | bottom | 325.7, 0.0 | linear_transconductor |
| W2[6:0] | top | 266.4, 414.1 | DAC column |
| W3[6:0] | top | 316.4, 414.1 | DAC column |
| OUT | right | 468.9, 342.4 | the summer's met4 OUT bar |
| VSS | right | 468.9, 282.5 | the summer's met5 VSS sheet |

The positions are where the plan puts each port on the outline, at the centre of the cell it serves (for OUT and VSS, at the summer's own pin). Ports that would land on the same point are spread 50 um apart. The weight bits enter at the top and run down the channel between the paths and the DACs to the DACs' bit pins at their lower left. The sign bits W2[6] and W3[6] also go to the SGN inputs of the square and cube paths beside that channel.

## Area

The outline runs from the n-well ring's outer edge at the lower left to the summer's right edge. It is 468.86 x 414.14 um, so the block covers 194176 um2 against the core_area row of 250000 um2 at most (77.7 %). The cells take two thirds of it. The rest is the channels, the isolation margins, the free lower part of the middle column and the strip above and below the summer.

## Output legs and metal widths

The metal widths of the output legs are given in doc/current_density.md.

## Checking the plan

tests/test_floorplan.py builds the cells, reads them back from GDS and checks that every cell is placed exactly once, that no two core cells come closer than 10 um and the summer no closer than 6.3 um to the deep n-well, and that the area is the outline's width times its height. For the isolation it checks that the wells on RA, INP and INN lie at least 4.5 um outside the deep n-well and 2.0 um from the ring, and that every other part of every core cell lies at least 3 um inside it. Those parts are the cell's bounding box less each outside well with 10 um around it, together with every well, diffusion and poly shape that is not in an outside well. A deep n-well without its notches fails, and so does a cell whose outside well is reported over its own devices.

A missing GDS file or a cell that the block does not have stops the plan with an error that names it. When a cell grows into a channel, the spacing test fails and `python3 -m selmora.floorplan` prints the pairs that came too close, so the positions in `PLAN` must then be moved. An isolation fault is printed the same way, and either makes the command exit with 1.
