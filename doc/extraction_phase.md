# Where the correction's phase goes in the extracted cells

The cube path cancels the pair's IM3 by adding a current at the leg input X, and W3 sets only its size. Whatever part of the uncorrected IM3 lies across the correction is left over, so the IM3 suppression is limited by the angle between the two. The twotone bench prints that angle as im3_phase_deg, the phase of the correction (coded run less zero-code run) less the phase of the negated zero-code IM3, taken at the worse of the two IM3 products. A negative angle therefore means that the correction lags the IM3 it must cancel, either because the correction itself was delayed or because the uncorrected IM3 turned forward. On the schematic the angle is 3.9 degrees at tt. With every cell taken from its extracted view it is -48.1 degrees, and the suppression falls from 23.1 to 1.9 dB.

This note finds, cell by cell, which node and which capacitance turn the angle. Every run is at tt with the tt codes (W2 = 22, W3 = -17) unless it names a corner, on the views in build/views at commit 15a699e, without the wiring between cells, from ideal voltage sources at INP and INN. The experiments are listed at the end, and each figure names its experiment in brackets.

## One cell at a time

Each row takes one cell from its view and leaves the rest on the schematic [onecell].

| Extracted cell | im3_supp_db | im3_phase_deg | imod_pp_ma | im3_zero_dbc | im2_zero_dbc |
|---|---|---|---|---|---|
| none (schematic) | 23.15 | 3.89 | 28.61 | -45.15 | -34.26 |
| bias | 23.50 | 3.76 | 28.67 | -45.17 | -34.25 |
| linear_transconductor | 12.20 | 9.34 | 27.43 | -46.00 | -33.98 |
| current_summer | 12.83 | -13.00 | 29.69 | -45.07 | -30.38 |
| square_path | 23.31 | 3.83 | 28.64 | -45.16 | -34.34 |
| cube_path | 16.95 | -7.52 | 28.62 | -45.23 | -34.21 |
| square_dac | 26.18 | -1.46 | 29.21 | -45.37 | -32.32 |
| cube_dac | 22.50 | -2.23 | 28.83 | -44.83 | -31.87 |
| all seven | 1.94 | -48.13 | 31.00 | -43.72 | -23.55 |

The single turns add up to -34.5 degrees against -52.0 degrees for the seven together. The bias and the square path turn the angle by less than 0.2 degrees and are not discussed further.

## How the angle was split

We ran the twotone deck again with the X pin of each cell on its own 0 V source, so that the IM3 current each cell hands to X, the current entering the summer and the voltage at X are recorded in the same two transients [tap]. An ac run into X on the same netlist gives the summer's transfer from its input current to the laser current, and with it every current at X can be referred to the laser. The tap deck reproduces the bench's angle on the laser current to 0.02 degrees in the seven configurations where we compared them (none, the five cells discussed below and all seven). The angles below are those of the laser current at 2f2 - f1 = 220 MHz, which on the schematic is 0.9 degrees from the bench's optical figure. Changes agree with the bench to 0.3 degrees. The laser model adds almost nothing of its own, since the IM3 and IM2 of the laser current lie within 0.3 dB of the optical figures. W2 alone moves the IM3 by a product 33 dB below it [none_w2only], and W3 alone gives 21.1 dB of suppression at 5.0 degrees [none_w3only], so the correction is the cube path's.

On the schematic the uncorrected IM3 at 220 MHz has two parts, the pair's IM3 delivered to X (-45.3 dBc) and an IM3 that the summer makes itself (-58.5 dBc, 81 degrees ahead of the pair's) [none]. We call the second part the leg's own IM3. It is the laser's IM3 less the summer's linear response to the IM3 current that enters it. Because it lies nearly in quadrature, it turns the sum by 13 degrees without changing its size much. The codes were trimmed against that sum.

Each cell was then split into its wiring and its junctions by a view without C lines (junctions only, [lin_nocap and so on]) and a view without drain and source areas and perimeters (wiring only, [lin_nojct and so on]). Node by node, a view keeping only the C lines and areas that touch the listed nodes was run [for example sum_w_g]. A view with every C line and area removed is within 0.4 degrees of the schematic [allbare], which is the offset of these partial views (the views' dummy devices keep their gates).

| Extracted cell | Angle change | Uncorrected IM3 turns | Correction turns | Wiring only | Junctions only |
|---|---|---|---|---|---|
| linear_transconductor | +5.4 | -7.0 | -1.6 | +5.3 | +0.0 |
| current_summer | -16.6 | +14.0 | -2.7 | -13.1 | -2.1 |
| cube_path | -11.4 | +0.3 | -11.2 | -7.8 | -3.9 |
| square_dac | -5.2 | +3.8 | -1.4 | -4.5 | -0.6 |
| cube_dac | -6.0 | +8.5 | +2.5 | -4.9 | -0.9 |
| all seven | -51.8 | +36.3 | -15.5 | -35.5 | -8.2 |

Degrees at 220 MHz [tap of each cell's run and of its _nojct and _nocap runs]. Only the cube path acts mainly on the correction. Every other cell acts on the uncorrected IM3, most of them through the node X.

## The node X

X is the source of MGIC and the input of the leg loop (MGIC, XH, MF, G, MGI). Seen from X the loop looks like an inductor up to about 1 GHz, and the capacitance on X resonates with it. On the schematic the X impedance peaks at 1013 MHz [none xres]. Adding 250, 500 and 1000 fF from X to VSS moves the peak to 842, 733 and 610 MHz [xc250, xc500, xc1000], which fits 0.56 pF already on X and about 44 nH. The same capacitors turn the angle by -4.6, -10.5 and -27.5 degrees, faster than in proportion, and the leg's own IM3 rises from -58.5 to -57.2, -55.5 and -51.4 dBc. Capacitance on X takes current from the nonlinear voltage that the loop develops at X, so the leg's own IM3 grows with both the capacitance and that voltage (477 uV of it at 220 MHz on the schematic, 968 uV with the summer's view) [tap]. Every cell that loads X turns the uncorrected IM3 forward in this way.

| Cell | Capacitance its X pin adds at 205 MHz | Wiring | Junctions |
|---|---|---|---|
| linear_transconductor | 288 fF (327 fF on the schematic) | 160 fF | 129 fF |
| square_dac | 275 fF (89 fF) | 240 fF | 36 fF |
| cube_dac | 270 fF (97 fF) | 235 fF | 36 fF |
| current_summer, inside the cell | about 145 fF | 108.5 fF drawn | 43 um2, 292 um |

The first three rows come from the ac run into X [tap of each cell's run and of its _nojct and _nocap runs]. The summer's figure comes from the shift of the X resonance with only its X wiring [sum_w_x, 903 MHz] and is an estimate.

## Linear transconductor (+5.4 degrees)

The extracted transconductor delays the main path, so the pair's IM3 reaches X 6.2 degrees later and the uncorrected IM3 turns back by 7.0 degrees. Its extra load on X turns the correction back by 1.6 degrees. All of it is wiring [lin_nojct +5.3, lin_nocap +0.0].

| Node | Capacitance added | What moves at 205 MHz | Angle |
|---|---|---|---|
| GP, GN (pair gates) | 213 and 208 fF of wiring, of which 32 and 34 fF to the opposite input (beside CGP and CGN), 41 fF between the gates, 43 and 46 fF to VSSA | gate network phase -44.7 to -48.4 degrees, 17 ps more delay, 0.42 dB less gain [tap ac of linear_transconductor, lin_w_gates] | +4.7 [lin_w_gates] |
| D1 (fold diode MFI) | 774 to 1005 fF, of which 165 fF wiring | fold pole 771 to 594 MHz, D1 to X -5.1 degrees, 58 ps [probe of linear_transconductor] | +3.2 [lin_w_d1] |
| S1, S2 (pair sources) | 171 and 173 fF of wiring, 177 um2 of junction each | | +1.7 [lin_w_s] |
| X | 176 fF of X-pin capacitance from wiring alone | X resonance 1013 to 903 MHz | -2.2 [lin_w_x] |

From the inputs to X the main path turns by -6.5 degrees at 205 MHz (53 ps) [tap ac]. The node rows add to +7.4 degrees against +5.3 for all the wiring, because lines between two listed nodes (D1 to S1, 35 fF, for example) count in both rows. The junctions add 129 fF at X and delay the fold and the sources, and the two effects cancel to within 0.1 degree. We did not split them further.

## Current summer (-16.6 degrees)

The summer turns the uncorrected IM3 forward by 14.0 degrees and the correction back by 2.7 degrees. Most of the 2.7 degrees is the summer's own linear phase (-2.1 degrees at 220 MHz), which the uncorrected IM3 shares, so the leg's own IM3 turns the uncorrected IM3 forward by about 16 degrees. It rises from -58.5 to -53.7 dBc and lies 86 degrees ahead of the pair's IM3 [tap of current_summer]. The view raises the loop's inductance at X by about half (about 67 nH against 44 nH) and adds about 145 fF on X, so the X resonance falls from 1013 to 733 MHz and the X impedance at 205 MHz rises from 62 to 76 Ohm [xres].

| Node | Wiring in the view | X resonance | Angle |
|---|---|---|---|
| G (gates of MGI and MLEG) | 341 fF (180 fF to VSS, 48 fF to SUM, 47 fF to VDD, 27 fF to X, 19 fF to XH) | 862 MHz | -6.3 [sum_w_g] |
| XH, XZ (compensation node) | 68 and 38 fF | 924 MHz, X impedance at 205 MHz 62 to 70 Ohm | -3.6 [sum_w_xh] |
| X | 108.5 fF | 903 MHz | -2.4 [sum_w_x] |
| SUM, OUT | 703 and 633 fF, 269 fF of it between them | 968 MHz | -1.8 [sum_w_sumout] |
| junctions, all nodes | | 946 MHz | -2.1 [sum_nocap] |
| junctions on SUM and OUT only | 316 and 164 um2 | | -0.3 [sum_j_sumout] |

The capacitance on G and XH slows the loop and so raises its inductance at X, which is why those two nodes matter more than X itself. The node rows add to -14.1 degrees against -13.1 for all the wiring. The summer's junctions on X, G and XH (43, 12 and 28 um2) give the rest of the -2.1 degrees, which we did not split by node.

## Cube path (-11.4 degrees)

The cube path turns the correction back by 11.2 degrees and leaves the uncorrected IM3 alone [tap of cube_path]. Of the cube current, half enters at CC_X (MC1 and MC4) and goes through the cascode MCC, the fold's diode MPCI at CC, the mirror into Y3 and the DAC. The other half (MC2 and MC3) enters at Y3 directly. Each node is a conductance with a capacitor, read from an ac current into the node [probe].

| Node | Conductance | Capacitance, schematic to view | Junction, wiring share | Pole | Phase of the path to X at 205 MHz |
|---|---|---|---|---|---|
| CC_X (source of MCC) | 2.03 mS | 116 to 228 fF | 67, 49 fF | 2.79 to 1.42 GHz | from CC_X -19.7 to -33.3 degrees, 175 ps more |
| CC (diode of MPCI) | 0.49 mS | 46 to 89 fF | 17, 28 fF | 1.70 to 0.88 GHz | from CC -16.3 to -26.9 degrees |
| Y3 (DAC input MI) | 1.27 mS | 111 to 174 fF | 14, 49 fF | 1.82 to 1.16 GHz | from Y3 -7.9 to -11.5 degrees, 46 ps more |

The shares come from [cube_nocap, cube_nojct]. CC_X carries 60 um2 and 414 um of n diffusion in the view, 31 um2 of it on one dummy device (X77). Since each half carries half the cube current, the correction turns by about the mean of the CC_X and Y3 paths, -8.6 degrees, and the gates add -1.2 degrees (the gate difference at 205 MHz, 16 ps) [tap ac of cube_path]. The tails C1S and C2S (91 and 48 um2 of junction, 56 and 30 fF of wiring) act only on the cubic term, where an ac run cannot see them. In the twotone runs the node sets give -6.5 (CC and CC_X) [cube_fold], -5.6 (Y3) [cube_y], -2.2 (tails) [cube_tails] and -2.0 degrees (gates) [cube_gates]. These add to -16.3 against -11.4 for the whole view, because the sets share lines (Y3 to CC 5.8 fF, Y3 to C1S and C2S 5.5 fF each) and the parts do not add. The junctions give a third of the turn [cube_nocap -3.9, cube_nojct -7.8].

## Square DAC (-5.2 degrees)

The DAC loads X. A unit that is switched to X has its switch gate at VDD while X sits at 1.21 V [probe of none], so the switch is in triode and the unit's drain node hangs on X. Every bit has either its main unit (M_Xk) or its balancing unit (R_Xk) switched to X, so X always carries 63 units' drain nodes per DAC. In the view these nodes carry up to 46 fF of wiring each (M_X5 44 fF and R_X5 46 fF to VSSA, bit 4 about 30 fF), and the DAC's X pin grows from 89 to 364 fF at 205 MHz [tap of square_dac]. With the wiring to the static lines only (VSSA, VDD, VCI and the code lines) the angle turns by -3.6 degrees and the X resonance falls to 862 MHz [sqdac_load]. The couplings between signal nodes give -0.6 [sqdac_couple] and the junctions -0.6 [sqdac_nocap].

## Cube DAC (-6.0 degrees)

The cube DAC loads X in the same way (X pin 97 to 367 fF), and its 48 fF of wiring on Y3 lags the correction further (Y3 111 to 163 fF) [tap and probe of cube_dac]. With the wiring to static lines only the angle turns by -7.9 degrees [cudac_load]. It also leaks. At zero code the whole cube current is dumped, DUMP and the dumped units' drains swing with it, and about 25 fF couple them into the units' drains on the X side and into X (DUMP to R_Xk 12.9 fF, M_Xk to R_Xk 8.5 fF, DUMP and M_Xk to X 3.9 fF). Alone, the cube DAC passes 1.2 % of its Y current to X at zero code on the schematic and 4.8 % in the view at 220 MHz, 2.7 % of it from DUMP to R_Xk alone [dacport]. In the block that leak is -65.6 dBc at the laser, in quadrature with the pair's IM3, and the couplings alone turn the uncorrected IM3 forward by 5.9 degrees and the correction by 10.1 degrees, a net +4.2 [cudac_couple]. Load and leak together give -6.0 degrees, against -7.9 and +4.2 apart. The junctions give -0.9 [cudac_nocap].

## The seven together

The correction turns back by 15.5 degrees with all seven views, close to the sum of the single turns (-14.4). The uncorrected IM3 turns forward by 36.3 degrees against about +20 from the single runs, and all of the extra is at X [tap]. The transconductor and the two DACs add about 830 fF at X, and the summer raises the loop's inductance, so the two multiply. All cells but the summer turn the angle by -20.2 degrees [allbut_sum], and the summer alone by -16.6. Together they give -51.8, so the product term is about -15 degrees. The same 830 fF on X costs about -21 degrees with the summer on the schematic (between xc500 and xc1000) and -41.5 degrees with the summer's view [sumx830, -58.1 in all].

The angle follows the X resonance closely:

| Run | X resonance | Angle change |
|---|---|---|
| none | 1013 MHz | 0 |
| xc250 | 842 MHz | -4.6 |
| square_dac, cube_dac | 823 MHz | -5.2, -6.0 |
| all_nocap | 804 MHz | -8.2 |
| xc500 | 733 MHz | -10.5 |
| current_summer | 733 MHz | -16.6 |
| allbut_sum | 639 MHz | -20.2 |
| xc1000 | 610 MHz | -27.5 |
| all_nojct | 582 MHz | -35.5 |
| all | 519 MHz | -51.8 |
| sumx830 | 519 MHz | -58.1 |

The X resonance comes from an ac current into X from 10 MHz to 3 GHz [xres], the angle from [tap]. The summer's own IM3 puts its row off the line (-16.6 against -10.5 for xc500 at the same resonance). The transconductor is left out of the table, since its own delay turns the angle the other way. The same holds over the corners, with each corner's codes [corners]:

| Corner | X resonance, schematic | im3_phase_deg, schematic | X resonance, all views | im3_phase_deg, all views |
|---|---|---|---|---|
| ff_cold | 1306 MHz | -0.76 | 700 MHz | -15.21 |
| fs_cold | 1277 MHz | 2.50 | 669 MHz | -15.59 |
| ss_cold | 1277 MHz | 7.54 | 653 MHz | -30.39 |
| tt | 1013 MHz | 3.89 | 519 MHz | -48.13 |
| ff_hot | 823 MHz | -1.54 | 452 MHz | -49.26 |
| sf_hot | 823 MHz | -2.62 | 421 MHz | -53.24 |
| ss_hot | 804 MHz | -4.09 | 402 MHz | -70.91 |

At the hot corners the resonance falls onto the second-order products at 410 and 420 MHz. With all views the leg's gain at 410 MHz rises from +1.4 to +6.9 dB at tt [xres], and the IM2 at 410 MHz in the laser current from -34.5 to -23.7 dBc [tap of all].

Split by kind, the junctions alone turn the angle by -8.2 degrees, the wiring alone by -35.5, and the two together by -51.8 [all_nocap, all_nojct, all]. So the junction capacitance that the schematic never had is worth about a sixth of the turn on its own, and another sixth through its interaction with the wiring. At X it is 129 + 36 + 36 fF from the transconductor and the DACs, plus the summer's own 43 um2.

## Peaking

The peaking comes from the same resonance. On the schematic the leg alone, from a current into X, peaks by 5.6 dB at 924 MHz, and the block shows no peak because the input network droops there [none xres, ac]. The ac bench then gives:

| Run | peaking_db | at | bw_mhz |
|---|---|---|---|
| none | 0 | | 1024.4 |
| linear_transconductor, square_dac, cube_dac | 0, 0.01, 0 | | 886.9, 919.1, 915.1 |
| current_summer | 0.80 | 661 MHz | 835.0 |
| allbut_sum | 0.98 | 603 MHz | 731.5 |
| all | 3.81 | 501 MHz | 624.3 |
| xc250, xc500, xc1000 | 0.78, 2.59, 4.97 | 759, 692, 575 MHz | 955.1, 870.5, 747.4 |
| sumx830 | 6.84 | 501 MHz | 656.0 |
| all_nocap, all_nojct | 0.47, 2.44 | 759, 550 MHz | 911.6, 677.5 |

Each cell that loads X moves the resonance down, and the summer both loads X and raises the loop's inductance. With all seven the resonance sits at 519 MHz, the leg alone peaks by 10.0 dB at 507 MHz, and 3.81 dB of it is left after the input network [all xres, ac]. The summer's view with 830 fF on X has its resonance at the same frequency and peaks by 6.84 dB [sumx830]. We put the difference down to the transconductor's view, which lowers the block's bandwidth to 887 MHz by itself, and to the DACs' capacitance sitting behind the switches' resistance, but did not separate the two.

## What was not separated

* The leg's own IM3 was measured as a difference and shown to grow with capacitance on X, G and XH, but we did not separate the current that the loop draws to drive XH and G from the second-order products that the resonance raises near 410 MHz and the leg's square law folds back to 2f2 - f1.
* The summer's junctions were split only into SUM and OUT (-0.3 degrees) and the rest (-1.8), and the transconductor's junctions not at all, because their parts cancel.
* The node sets of each cell share C lines, so their degrees overlap and do not add to the whole cell.
* Only tt was split. The corner table gives the angle and the X resonance, not the parts.
* The wiring between cells (33 fF on X in doc/extracted_block.md) was left out of every run.
* Why all seven peak less than the summer's view with 830 fF on X (see Peaking).

## What this means for a fix

A phase trim alone cannot hold the suppression, because the angle in the extracted block runs from -15 degrees (ff_cold, fs_cold) to -71 degrees (ss_hot). The correction would have to be advanced by about 15 degrees at ff_cold and fs_cold, 30 at ss_cold, 48 at tt, 49 to 53 at ff_hot and sf_hot and 71 at ss_hot, and the hot corners sit near the resonance, where the angle moves fastest. The cube path's own lag (-11 degrees at tt from CC_X, CC and Y3) is RC delay. A lead of about 10 degrees in the cube path, or unloading those nodes, should take most of it out, though we have not split it at the other corners.

The larger part is the X resonance, so the fix should aim at keeping it above about 800 MHz at ss_hot, where the schematic sits today. That needs roughly the schematic's 0.56 pF on X and the schematic's loop speed. The loads are listed above. The two DACs add 545 fF, mostly from unit drain wiring seen through switches in triode. Driving the gates of the on switches from a level below X plus a threshold (about 2 V) instead of VDD would put them in saturation and hide those nodes from X (not tried). The transconductor adds 288 fF, and the summer adds about 145 fF and raises the loop's inductance by half through G (341 fF) and XH (68 fF). The cube DAC's DUMP should also be kept away from the R_Xk straps (12.9 fF today), since its leak changes sign with the cube sign and does not trim out.

## Experiments

Every view folder was written by build/causes/tools/mkview.py (scratch tools, in build/causes/tools, not part of the repository) from build/views/CELL.spice, keeping the C lines and the drain and source areas of the listed nodes, and the netlist by `python3 -m selmora.xblock write --cells CELL --views build/causes/NAME/views --no-wiring --out build/causes/NAME`. Every run was made on one core (`taskset -c 5` or `6`, OMP_NUM_THREADS=1) in build/causes/NAME, at tt unless it names a corner. The working tree at the time differed from 15a699e in documents only.

| Experiment | Netlist against the schematic |
|---|---|
| onecell | one cell from build/views (build/onecell/CELL/run/spec/twotone/tt, the bench runs of the first table) |
| none, CELL, all | no cell, one cell (folder named as the cell) or all seven from build/views |
| none_w2only, none_w3only | schematic, codes W2 = 22, W3 = 0 and W2 = 0, W3 = -17 (SELMORA_CODES) |
| allbare | every view with its C lines and areas removed |
| lin_, sum_, cube_, sqdac_, cudac_ and all_ with nocap or nojct | the view (or all seven) without C lines, or without areas |
| lin_w_gates, lin_w_d1, lin_w_s, lin_w_x | transconductor view, C lines touching GP and GN, D1, S1 and S2, or X, no areas |
| sum_w_g, sum_w_x, sum_w_xh, sum_w_sumout | summer view, C lines touching G, X, XH and XZ, or SUM and OUT, no areas |
| sum_j_sumout | summer view, areas on SUM and OUT only, no C lines |
| cube_gates, cube_tails, cube_fold, cube_y | cube view, C lines and areas on GP and GN, C1S and C2S, CC and CC_X, or Y |
| sqdac_load, cudac_load | DAC view, C lines with one end on VSSA, VDD, VCI or a code line, no areas |
| sqdac_couple, cudac_couple | DAC view, C lines between two signal nodes, no areas |
| allbut_sum | every view but the summer's |
| xc250, xc500, xc1000 | schematic, 250, 500 or 1000 fF from X to VSS inside the summer |
| sumx830 | summer view with 830 fF from X to VSS |
| dacport | the cube DAC alone, Y and YR fed by 188 and 196 uA, X held at 1.13 V, an ac current into Y at codes 0 and -17 |

| Run | Command | Gives |
|---|---|---|
| onecell | `python3 -m selmora.xblock write --cells CELL --no-wiring --out build/onecell/CELL`, then `signoff sim build/onecell/CELL/laser_driver.toml twotone --corner tt --samples 0 -j 1 --out build/onecell/CELL/run` | the first table |
| tap | `python3 build/causes/tools/tap.py build/causes/NAME` | the twotone deck with each cell's X pin on a 0 V source, phasors at 220 MHz, and ac runs from the inputs and into X |
| probe | `python3 build/causes/tools/acprobe.py build/causes/NAME` | ac currents into X, Y3, CC_X, CC, D1, G and XH, 100 to 340 MHz |
| xres | `python3 build/causes/tools/xres.py NAME` | ac current into X from 10 MHz to 3 GHz |
| ac | `signoff sim build/causes/NAME/laser_driver.toml ac --corner tt --samples 0 -j 1 --out build/causes/NAME/run_ac` | the ac bench |
| corners | `signoff sim build/causes/NAME/laser_driver.toml twotone --corner ss_hot,ss_cold,ff_cold,ff_hot,sf_hot,fs_cold --samples 0 -j 1 --out build/causes/NAME/run_corners`, and xres_corner.py with each corner's header and codes, for none and all | the corner table |
