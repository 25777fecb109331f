# Selmora

Selmora draws analog layout for the SKY130 thick-oxide devices (sky130_fd_pr__nfet_g5v0d10v5 and pfet_g5v0d10v5) run at 3.3 V, and builds a predistorting laser-driver output stage from it. The driver sinks the bias and modulation current of a directly modulated laser. A linear transconductor carries the signal, a square-law path and a cubic-law path (the square times the input) cancel the second- and third-order distortion of driver and laser, binary-weighted current DACs set the weight and sign of each correction, and a cascoded current summer keeps supply ripple out of the laser current.

Every cell is drawn by our own Python code in klayout.db, because the kit's KLayout PCells do not load. Building a cell writes its GDS and, from the same device list, its SPICE netlist beside it in build/cells. A change of predistortion weights is meant to cost a trim run, not a day of layout.

## What is built

| Part | State |
|---|---|
| rules (selmora/rules.py) | SKY130 layers and the rule values the generators draw to, under the rule names of the kit's KLayout deck |
| mos | nfet and pfet g5v0d10v5 with any finger count, finger width from 0.42 um and length from 0.5 um, full-width contacts, gate heads and straps, dummies at each end |
| ptap_ring, nwell_ring | closed tap rings with licon along their whole length, li1 and met1, labelled with their net and the group they guard |
| pair | common-centroid differential pair with dummies, in one row (ABBA) or two (ABBA over BAAB) |
| mirror | low-voltage cascode current mirror, NMOS or PMOS, any integer ratio, units interdigitated about a common centroid |
| deep_nwell | isolated p-well with its p-tap ring, deep n-well, and an n-well ring with its n-tap over the deep n-well's edge |
| binary_array | 6-bit binary-weighted current array, units interdigitated about a common centroid, every element with its own steering switches to OUT or DUMP |
| laser model | models/laser.spice, the circuit form of the rate equations with gain compression and a Shockley junction, optical output in V per mW; its bench holds threshold, slope and relaxation frequency to the hand results of A Predistortion Circuit for Direct Modulated Lasers for Radio over Fiber Applications (Xu, 2010), Sections 2.3.1 and 2.3.2, equations 2.3.14, 2.3.15 and 2.3.29 |
| coherent FFT | selmora/fft.py, tones, IM2, IM3 and spurs of a two-tone record, checked against a known cubic through the laser model |
| distortion budget | doc/study/distortion_budget.md: the laser alone, the driver into a resistor and the driver into the laser, from `python3 -m selmora.budget` and `python3 -m selmora.budget driver` |
| the block's schematic | selmora/laser_driver, written from sizing/laser_driver.toml (from `make size`) by `python3 -m selmora.build` as build/cells/laser_driver.spice and a netlist for each cell (bias, linear_transconductor, current_summer, square_path, cube_path, square_dac, cube_dac); doc/laser_driver.rst explains it and its hand sizing |
| the block's testbenches | op, ac, twotone, ripple, startup and noise in benches/laser_driver, run by `python3 -m selmora.benches NAME` as command benches of signoff/laser_driver.toml; the codes come from trim/codes.toml, or from the file that SELMORA_CODES names |
| sizing | sizing/laser_driver.toml, written by `make size` (selmora/size.py) with sizing/report.md; doc/sizing.rst explains the search and its figures |
| trim codes | trim/codes.toml, written by `make trim` (selmora/trim.py) with trim/report.md |
| bracket sweep | the bracket bench (selmora/bracket.py) and its row bracket_margin; doc/bracket.rst |
| mismatch run | `make mc` (selmora/mc.py), writing trim/mc.md |
| the block's cells | each of the seven cells drawn from its device list by the placer (selmora/place.py), the legs and summer cascode by selmora/power.py, poly resistors and MIM capacitors by selmora/passive.py; written as build/cells/NAME.gds beside NAME.spice and held to drc, lvs and pex in signoff/laser_driver.toml; doc/cell_layouts.rst, doc/current_density.md |
| floorplan | doc/floorplan.md and doc/floorplan.png from `python3 -m selmora.floorplan --png doc/floorplan.png` (selmora/floorplan.py) |
| extracted views | selmora/view.py writes a simulation view of each cell's extraction with the parallel fingers merged into one instance with m and mult (`python3 -m selmora.view`, into build/views) |
| block from extracted cells | selmora/xblock.py builds the block from the views with the floorplan's wiring capacitance between cells, for design runs only; doc/extracted_block.md gives it and its figures, doc/extraction_phase.md where the correction's phase goes, doc/ci_cost.md the cost of the extracted sign-off |
| the block's layout | not assembled yet; until it is, signoff holds the schematic to every row, and every unmet row stands in signoff/pending |

doc/primitives.rst explains how the cells are drawn and gives their signed-off figures. The signed-off primitive cells are listed in selmora/build.py and signoff/primitives.toml.

| Cell | Contents |
|---|---|
| nfet_w0p42_l0p5_nf1, pfet_w0p42_l0p5_nf1 | one finger at the least width and length |
| nfet_w2_l0p5_nf4, pfet_w2_l0p5_nf4 | four fingers of 2 um, one dummy at each end |
| pair_abba | pair of 8 fingers each, W = 6 um, L = 3 um, pattern ABBA |
| pair_abba_baab | the same devices in two rows, ABBA over BAAB |
| mirror_n20 | NMOS cascode mirror 1:20, fingers of 12 um by 1 um, the ratio of the block's output legs |
| mirror_p1 | PMOS cascode mirror 1:1, fingers of 12 um by 1 um |
| dnw_pair | the one-row pair on an isolated p-well (VSSA) in deep n-well, beside a substrate nfet on VSS |
| binary_array_6b | 6-bit array, units of 4 fingers of 2 um by 2 um, in four row pairs |

## Tools

The machine must have the kit (sky130A under $PDK_ROOT), ngspice, Magic, Netgen and KLayout, and the sign-off command `signoff`, which the project needs and does not carry. `signoff` is our sign-off. It runs the kit's KLayout DRC deck and Magic's rules, Magic extraction with netgen LVS, parasitic extraction, and our testbenches over the corners, and holds each figure against the specification. A cell's benches run on its extracted netlist once it has a layout. The block has none yet, so today its benches run on its schematic, and those figures are first estimates. signoff does not check antennas, and it runs the density and fill rules only on a cell marked as a finished tile, which none of ours is. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Set-up on a fresh machine

Two commands do everything:

```
make          # build every layout and netlist from source and sign off both configurations
make test     # the tests
```

Both install the package and its Python needs (klayout, numpy, optuna, spicelib, pytest) with pip first.

Other targets, each run on its own and recorded where its figures are used:

| Target | Does |
|---|---|
| make size | device sizes of the block from Optuna's TPE sampler, a fixed count of trials on the schematic, writing sizing/laser_driver.toml and sizing/report.md from the hand sizing in sizing/laser_driver.hand.toml |
| make trim | the weight codes at every corner on the schematic, W2 on IM2 and W3 on IM3, at most 12 transient runs a corner, writing trim/codes.toml and trim/report.md |
| make bracket | the bracket sweep at every corner (the sign-off row runs it at tt only), failing when a corner prints no bracket_margin_lsb |
| make mc SAMPLES=300 | the twotone bench over SAMPLES mismatch samples at tt with the tt codes, writing trim/mc.md |
| make review | the runs of the design review's findings R1 to R4 (doc/review_runs.rst) |
| make startup-slow | the 1 ms supply ramp at every corner; fails when a corner prints no settle_us |
| make dac-ac | the step and phase of each weight-DAC code at 205 MHz, schematic against extracted cell (selmora/dac_ac.py) |
| make xblock | extracts the seven cells, writes their views and the block built from them with its scratch configuration in build/xblock |
| make xblock-sim BENCH=twotone CORNERS=tt | one bench on that block at the chosen corners (XCELLS picks the cells from views, XWIRING=0 leaves out the wiring, XCODES=FILE gives the benches another codes file through SELMORA_CODES) |
| make xblock-trim | the weight codes on that block, written to trim/xblock_codes.toml and trim/xblock_report.md so that trim/codes.toml stays the codes of the netlist that signoff simulates |

CI runs .ci/run, which calls `make test` and then `make signoff`, and prints signoff/pending at the end.

## Sign-off configurations

| Configuration | Signs off |
|---|---|
| signoff/primitives.toml | every primitive cell through drc, lvs and pex, the pairs' offset rows, the mirrors' ratio and output-change rows, and the array's DNL, INL, monotonicity and phase rows |
| signoff/laser_driver.toml | the block's seven cells through drc, lvs and pex, and the block against the specification table and its own rows laser_bias, response_peaking and bracket_margin (at tt), on its schematic until it has a layout, with the planted faults halved_cube_tail and no_startup; SIGNOFF OPEN while rows stand in signoff/pending |

The limits files signoff/*.limits.toml are the locked specification and are never edited. signoff/pending lists every unmet row and every part not built yet.

## Layout of the repository

| Folder | Holds |
|---|---|
| selmora/ | the library |
| benches/ | ngspice testbenches and their post-processing |
| models/ | the behavioural laser, a testbench element only |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design notes, and the design review table in doc/design_review.rst |
| tests/ | pytest; tests/cases for inputs we write, tests/fixtures for files taken from elsewhere, tests/faults for planted faults |
