# The block built from extracted cells

The laser driver has no layout of its own yet, so every row of signoff/laser_driver.toml runs on the schematic. To see what the drawn cells do to the block before it is routed, we build a design-time copy of the block's netlist. The top subckt `laser_driver` is kept as `python3 -m selmora.build` writes it (the last subckt of build/cells/laser_driver.spice), each of the seven cells is replaced by the simulation view of its extraction, and every net that joins two or more cells gets a capacitor to ground for the wire that the floorplan needs. Figures taken on this netlist are design results. They are not a sign-off, and no row reads them.

`python3 -m selmora.xblock write` writes three files to build/xblock:

| File | Contents |
|---|---|
| laser_driver.spice | the cells' subckts, each exactly once, then the unchanged top subckt with the wiring capacitors added before its `.ends` |
| laser_driver.toml | a scratch copy of signoff/laser_driver.toml for `signoff sim` |
| wiring.txt | the table of nets below, with each pin's position |

Each cell's subckt comes from build/views/CELL.spice, which `python3 -m selmora.view` writes from build/extracted/CELL.spice with the parallel fingers merged. `--views build/extracted` takes the extracted netlists as they are, and `--cells` picks the cells that come from the views (`all`, `none`, or a list such as `bias,current_summer`), so that one cell at a time can be extracted while the rest stay on the schematic. A view must define exactly the one subckt with the schematic's ports in the schematic's order, and a missing or different view stops the command. `--no-wiring` leaves the capacitors out, which is how the earlier runs were made.

## Wiring between cells

The nets between cells are found from the top subckt. Every net that lands on two or more instances is wired, and the supplies (VDD, VSS and VSSA) are left out because they run on their own rails. That gives 13 nets: X, VCASC, VCI, VBN, VBP, VBPC, VCM, Y2, YR2, Y3, YR3, INP and INN. SUM, VBNC, OUT and the weight bits each touch only one cell, so they get no capacitor. The runs from the block's ports to the cells are also left out, since the testbenches drive the ports from ideal sources. Every figure here therefore holds for an ideal source at INP and INN.

Each pin's position is the centre of the cell's pin box for that port (the met2 labels of the placer), moved by the cell's placement in `PLAN` (selmora/floorplan.py). The length of a net is the half-perimeter of the box around its pins. This is exact for two and three pins and short of a real route for nets with more pins (VBN, VBP, VBPC, VCI and X), so those figures are a lower bound.

The net is taken to run on met3 straps of the placer's width, 0.33 um at its 0.7 um pitch. The capacitance per um comes from the nominal values in the extract section of the kit's Magic tech file ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech), which states `units microns`, with area capacitance in aF/um2 and perimeter capacitance in aF/um of edge:

| Row | Over the field | Over the wells |
|---|---|---|
| area (`defaultareacap`, `defaultoverlap ... nwell,pwell well`) | 12.37 aF/um2 | 12.37 aF/um2 |
| fringe (`defaultperimeter`, `defaultsideoverlap ... nwell,pwell well`) | 40.99 aF/um | 40.99 aF/um |

A strap of width w therefore has 12.37 w + 2 x 40.99 aF/um, which is 86.06 aF/um (0.086 fF/um) at 0.33 um. The fringe of both edges is most of it, so the width matters little. The coupling to neighbouring straps (74 aF/um at 0.40 um in the same file) is left out, and so are the vias and the stubs from each pin to its strap and the strap's resistance. The nominal values are used at every corner, while the tech file also has low and high capacitance variants.

The part of a net inside the core's deep n-well lies over the isolated p-well, which the core cells' p-tap rings tie to VSSA, so that part's capacitor goes to VSSA. The part outside it lies over the substrate, which the summer's p-tap rings tie to VSS, so it goes to VSS. We take the part inside as the half-perimeter of the net's box clipped to the deep n-well's outline box, and the rest as outside. Only the nets that reach the summer (X, VBN, VBP, VCASC and VCI) have a part outside, from the deep n-well's right edge to the summer's pin. The notches around the wells on RA, INP and INN are counted as inside. Every testbench ties VSS and VSSA to the same ground today, so the split matters only in a bench that separates them.

The nets of the present floorplan (lengths in um, capacitance in fF):

| Net | Pins | Length | Inside | Outside | To VSSA | To VSS |
|---|---|---|---|---|---|---|
| VBP | XBIAS, XLIN, XSUMMER, XSQ, XCU | 473.3 | 409.7 | 63.6 | 35.26 | 5.48 |
| VBPC | XBIAS, XLIN, XSQ, XCU | 304.5 | 304.5 | 0.0 | 26.20 | 0 |
| VBN | XBIAS, XLIN, XSUMMER, XSQ, XCU | 500.0 | 424.4 | 75.6 | 36.52 | 6.51 |
| VCASC | XBIAS, XSUMMER | 550.8 | 487.3 | 63.5 | 41.94 | 5.46 |
| VCI | XBIAS, XSUMMER, XSQ, XCU, XDAC2, XDAC3 | 609.5 | 559.4 | 50.1 | 48.14 | 4.31 |
| INP | XLIN, XSQ, XCU | 287.9 | 287.9 | 0.0 | 24.77 | 0 |
| INN | XLIN, XSQ, XCU | 301.9 | 301.9 | 0.0 | 25.98 | 0 |
| X | XLIN, XSUMMER, XDAC2, XDAC3 | 387.5 | 338.2 | 49.3 | 29.11 | 4.25 |
| Y2 | XSQ, XDAC2 | 459.6 | 459.6 | 0.0 | 39.55 | 0 |
| YR2 | XSQ, XDAC2 | 432.3 | 432.3 | 0.0 | 37.20 | 0 |
| VCM | XSQ, XCU | 244.9 | 244.9 | 0.0 | 21.08 | 0 |
| Y3 | XCU, XDAC3 | 215.2 | 215.2 | 0.0 | 18.52 | 0 |
| YR3 | XCU, XDAC3 | 216.5 | 216.5 | 0.0 | 18.63 | 0 |

Together that is 403 fF to VSSA and 26 fF to VSS. Y2 and YR2 are long because square_path sits at the bottom of the middle column and square_dac at the top of the right one.

## Running a bench

`make xblock` builds the block's cells, extracts them (`signoff extract signoff/laser_driver.toml`, with its logs in build/xblock/extract), writes the views and then the netlist and configuration from every view with the wiring. The scratch configuration is signoff/laser_driver.toml without its `[library]` and its `[[fault]]` entries, with the `laser_driver` cell on build/xblock/laser_driver.spice and `minutes = 180` on the twotone and bracket benches. `signoff validate` checks it at the end of the target.

`make xblock-sim` rewrites the netlist for the settings below, runs one bench with `signoff sim` into build/xblock/run_BENCH and prints each corner's figures from its command.log. A corner without figures fails the target. For example:

```
make xblock-sim BENCH=ac CORNERS=tt,ss_hot XJOBS=2
make xblock-sim BENCH=ac XCELLS=current_summer XWIRING=0
```

| Variable | Default | Meaning |
|---|---|---|
| BENCH | ac | the bench, one of the configuration's |
| CORNERS | tt | corners with commas between them |
| XJOBS | 2 | cores for `signoff sim` and `signoff extract` |
| XCELLS | all | cells from the views: all, none or a list with commas |
| XVIEWS | build/views | folder of the views, or build/extracted |
| XWIRING | 1 | 0 leaves the wiring capacitance out |
| XCODES | (none) | a codes file, passed to the benches as SELMORA_CODES in place of trim/codes.toml |

`signoff sim` reports the rows as "on the schematic" because the scratch cell has no layout, but the netlist it simulates is this one.

## Trim

`make xblock-trim` runs `python3 -m selmora.trim` on build/xblock/laser_driver.spice, with its work in build/xblock/trim, and writes trim/xblock_codes.toml and trim/xblock_report.md. trim/codes.toml stays the codes of the netlist that signoff simulates. The trim takes the netlist as the last `make xblock` or `make xblock-sim` wrote it, so it should be rewritten with the intended XCELLS and XWIRING first. A bench then uses those codes with `XCODES=trim/xblock_codes.toml`.

## The view against the per-finger netlist

The view must give the figures of the netlist it comes from. The twotone bench ran whole (both passes) at tt with the tt codes on the block with every cell from its view and on the block with every cell from `signoff extract`'s netlist as it is, a device for every finger, both with no wiring between cells, at commit 2eb8fac with the views of 15a699e's selmora.view (build/onecell/all and build/perfinger). A second pair extracted the square DAC alone, the cell that leaves the correction best aligned (26 dB), so that a small residual would show an error of the view.

| Figure | All cells, view | All cells, per finger | Square DAC alone, view | Square DAC alone, per finger |
|---|---|---|---|---|
| im3_supp_db | 1.941 | 1.939 | 26.178 | 26.223 |
| im3_phase_deg | -48.131 | -48.131 | -1.463 | -1.471 |
| imod_pp_ma | 31.0038 | 31.0025 | 29.2088 | 29.2084 |
| im3_coded_dbc | -45.660 | -45.664 | -71.839 | -71.884 |
| run time on one core (s) | 154 | 2236 | 76 | 267 |
| peak memory (MB) | 150 | 1097 | 117 | 285 |

The view agrees within 0.05 dB of IM3 suppression, 0.01 degrees of angle and 0.005 % of modulation current, well inside the 0.5 dB, 2 degrees and 0.1 % that we hold it to. The run times were taken beside other runs, so they are upper figures.

The mismatch must also hold, because the kit scales each device's sigma with one over the square root of its mult. One DC figure of one cell was run over 30 mismatch samples at tt: the linear transconductor's current into X (held at 1.13 V) at zero input, with its bias lines held at their schematic values so that only the cell's own devices vary (benches/study/lin_mismatch.sp, through `signoff sim` with `--samples 30`, in build/linmm).

| Netlist | Mean (uA) | Sigma (uA) |
|---|---|---|
| schematic | 2450.06 | 11.26 |
| per-finger extraction | 2454.86 | 10.74 |
| view | 2450.80 | 12.71 |

The view's sigma lies 18 % above the per-finger one, inside the spread of two sigmas from 30 samples each (about 0.73 to 1.37 at 90 %). The merged devices of this cell carry 29 to 112 fingers, so a view that kept one finger's mismatch for each would read five to ten times the sigma.

## Seven corners

The block with every cell from its view and with the wiring (build/xb7, `python3 -m selmora.xblock write --cells all --out build/xb7` at 15a699e) ran op, ac and twotone at every corner with the codes of trim/codes.toml, which were trimmed on the schematic (`signoff sim build/xb7/laser_driver.toml op ac twotone --corner ... -j 3`). The schematic's figures come from the sign-off run of 00b27ed with the lock copied in.

| Corner | im3_supp_db schematic | im3_supp_db view | Angle schematic (deg) | Angle view (deg) | imod_pp_ma view | bw_mhz view | peaking_db view | laser_bias_ma view |
|---|---|---|---|---|---|---|---|---|
| tt | 23.15 | 1.60 | 3.9 | -50.7 | 31.18 | 620.0 | 3.94 | 24.84 |
| ss_hot | 22.75 | 0.19 | -4.1 | -72.9 | 25.72 | 474.8 | 2.49 | 21.11 |
| ss_cold | 17.55 | 4.32 | 7.5 | -32.5 | 30.64 | 754.6 | 2.56 | 23.18 |
| ff_cold | 26.07 | 9.82 | -0.8 | -16.5 | 40.62 | 839.4 | 5.71 | 30.09 |
| ff_hot | 29.93 | 1.93 | -1.5 | -50.4 | 32.39 | 554.0 | 5.93 | 27.38 |
| sf_hot | 21.30 | 1.50 | -2.6 | -54.9 | 25.63 | 490.5 | 1.73 | 20.32 |
| fs_cold | 27.09 | 8.64 | 2.5 | -16.9 | 39.62 | 806.1 | 6.77 | 29.93 |

The schematic's own figures of the same benches, from the same sign-off run:

| Corner | imod_pp_ma | bw_mhz | peaking_db | laser_bias_ma | iq_ma |
|---|---|---|---|---|---|
| tt | 28.61 | 1024.4 | 0.00 | 24.95 | 8.48 |
| ss_hot | 21.55 | 706.7 | 0.00 | 21.17 | 7.07 |
| ss_cold | 29.58 | 396.5 | 0.00 | 23.25 | 7.71 |
| ff_cold | 39.54 | 1440.8 | 0.00 | 30.25 | 10.42 |
| ff_hot | 28.52 | 840.3 | 0.00 | 27.52 | 9.54 |
| sf_hot | 22.05 | 743.8 | 0.00 | 20.41 | 7.70 |
| fs_cold | 38.24 | 1396.5 | 0.00 | 30.06 | 9.73 |

The quiescent current of the block built from extracted cells lies 0.002 to 0.015 mA above the schematic's. Its modulation current is 2 to 4 mA higher, because the response peaks near the tones, and its bandwidth is lower except at ss_cold, where the schematic's 396.5 MHz is the edge of a dip (selmora:miss:response_dip).

Every corner misses the im3_suppression row, because the correction lies 16 to 73 degrees off the IM3 it must cancel. Extraction turns it by 16 and 19 degrees at the fast cold corners and by 69 degrees at ss_hot, always in the same direction. The response peaks by 1.7 to 6.8 dB at every corner, so response_peaking fails as well, while the bandwidth and the modulation current keep a wide margin. The laser bias is the schematic's to within 0.2 mA.

With the codes trimmed on this block (`python3 -m selmora.trim --netlist build/xb7/laser_driver.spice --corners tt,ss_cold,ff_cold,ff_hot,fs_cold --codes trim/xblock_codes.toml --report trim/xblock_report.md` at ac5032a, which is `make xblock-trim` on five corners) the same benches read as below (`SELMORA_CODES=trim/xblock_codes.toml signoff sim build/xb7/laser_driver.toml op ac twotone ...`). The trim failed at ss_hot and sf_hot when it ran on all seven corners: W2 moves the 410 MHz IM2 product by only 0.076 and 0.050 of itself at full scale there, so its correction is called flat and no code is fitted, and trim then writes nothing. The five corners were therefore trimmed on their own, and ss_hot and sf_hot have no codes on this block.

| Corner | W2, W3 | im3_supp_db | Angle (deg) | imod_pp_ma | bw_mhz | peaking_db | laser_bias_ma |
|---|---|---|---|---|---|---|---|
| tt | -60, -12 | 4.09 | -36.0 | 31.31 | 618.8 | 3.91 | 24.82 |
| ss_hot | none | | | | | | |
| ss_cold | -32, -11 | 7.29 | -24.2 | 30.62 | 753.2 | 2.51 | 23.29 |
| ff_cold | -8, -12 | 11.92 | -14.4 | 40.55 | 841.5 | 5.76 | 30.14 |
| ff_hot | -63, -18 | 2.22 | -49.3 | 32.50 | 554.2 | 5.83 | 26.96 |
| sf_hot | none | | | | | | |
| fs_cold | 3, -13 | 11.23 | -15.8 | 39.57 | 804.1 | 6.72 | 29.90 |

A weight sets only the size of the correction, so the trim can gain only where the angle is small. It reaches the 10 dB of the row at ff_cold and fs_cold, where extraction turned the correction least, and 2 to 7 dB elsewhere. W2 runs to -60 and -63 at tt and ff_hot, because it moves the IM3's angle a little as well, which the trim uses. The figures at the trimmed codes are those of the confirming passes in trim/xblock_report.md to within 0.1 dB. These codes belong to this design-time block and are not read by the sign-off.

## One cell at a time

The table of each cell extracted alone, and the causes of the turn, are in doc/extraction_phase.md.

## First ac runs

The ac bench at tt, with the tt codes of trim/codes.toml, on the working tree at commit 2eb8fac with other changes uncommitted:

| Netlist | bw_mhz | gain_ms | peaking_db |
|---|---|---|---|
| schematic (`XCELLS=none XWIRING=0`) | 1024.4 | 81.27 | 0 |
| schematic with wiring | 1018.9 | 81.27 | 0 |
| every view, no wiring | 624.3 | 81.33 | 3.81 |
| every view with wiring | 620.0 | 81.33 | 3.94 |
| build/extracted with wiring | 619.9 | 81.33 | 3.93 |

The wiring costs about 4 MHz of bandwidth and adds 0.13 dB of peaking. Almost all of the change from the schematic comes from the cells themselves, and it puts the block over the 1 dB of the response_peaking row. With one cell from its view and the rest on the schematic, no wiring, only the current_summer peaks by more than 0.01 dB (0.80 dB, 835 MHz). The linear transconductor and the two DACs together give 1.08 dB, all cells but the summer 0.98 dB, and those three with the summer 3.88 dB, so the peaking comes from the parasitic capacitance on X at the summer's input.
