# What the extracted sign-off will cost in CI

CI must end within 60 minutes on two cores. Today the block signs off on its schematic, and once it has a layout every bench will run on the merged view of its extraction instead (doc/extracted_block.md). This note gives the measured cost of each bench on both netlists, the estimate for the whole extracted sign-off, and the cut that we chose to bring it within the hour. The cut is applied when the block is signed off on its extracted netlist, not before, so the schematic figures of today stay as they are.

## One run of each bench

Each bench was run once at tt with the tt codes, on one core each (`taskset -c 0` for the schematic and `taskset -c 1` for the view, side by side), with `/usr/bin/time` around `signoff sim CONFIG BENCH --corner tt --samples 0 -j 1` at commit 15a699e. Every bench drives INP and INN from ideal voltage sources. The view is the block built from every cell's merged view with the floorplan's wiring (build/xb7/laser_driver.toml, written by `python3 -m selmora.xblock write --cells all --out build/xb7`). The other five cores were busy with the trim on the same netlist and with analysis runs, so the times are upper figures.

| Bench | Schematic (s) | View (s) | View over schematic | Peak memory, schematic and view (MB) |
|---|---|---|---|---|
| op | 9.7 | 15.4 | 1.59 | 113, 150 |
| ac | 2.6 | 3.9 | 1.49 | 112, 148 |
| twotone | 69.7 | 110.4 | 1.58 | 113, 150 |
| ripple | 18.0 | 33.7 | 1.88 | 112, 148 |
| startup | 6.8 | 10.1 | 1.48 | 112, 148 |
| noise | 3.9 | 5.0 | 1.29 | 112, 148 |
| bracket | 300.8 | 551.5 | 1.83 | 112, 148 |

The per-finger netlist (every finger a device, no wiring between cells) took 2236 s and 1.12 GB for the same twotone run (build/perfinger, on one core beside other runs), 20 times the view.

The architecture's first figure for the view was 1.13 times the schematic. Our view runs slower because every dummy stays a device and the view carries about 1400 wiring capacitors. ngspice's own count shows where the time goes. One twotone run at tt takes 65302 Newton iterations on the view against 80396 on the schematic, but each iteration loads 275 MOS instances against 203, and two thirds of the run is spent loading the device models.

## The whole sign-off

One laser_driver sign-off runs these benches (op, ac, twotone, ripple, startup and noise at the seven corners, the twotone bench over 30 mismatch samples at tt, the bracket at tt), and its faults run the twotone bench at seven corners (halved_cube_tail) and the startup bench at seven corners (no_startup). Taking the one-core times above for every corner gives the CPU time of each part.

| Part | Runs | Schematic (CPU s) | View (CPU s) |
|---|---|---|---|
| op | 7 | 68 | 108 |
| ac | 7 | 18 | 27 |
| twotone | 7 | 488 | 773 |
| twotone over mismatch | 30 | 2091 | 3311 |
| ripple | 7 | 126 | 236 |
| startup | 7 | 48 | 71 |
| noise | 7 | 27 | 35 |
| bracket | 1 | 301 | 552 |
| fault halved_cube_tail | 7 | 488 | 773 |
| fault no_startup | 7 | 48 | 71 |
| all | | 3703 | 5957 |

The CI run of 2eb8fac (`.ci/run` on a fresh clone with an empty HOME, pinned to two cores) took 2603 s in all: tests 151 s, the spec check 1668 s, the faults check 451 s, and 333 s for the build, the primitives and the cells' drc, lvs and pex. Its spec check took 1.05 times half of the CPU time in the table, and its faults check 183 s more than half, for the rebuild of the fault copy.

With the same factors, the extracted block's spec check would take about 2690 s and its faults check about 665 s (with about 60 s more to extract the fault copy and write its view). The block's own drc, lvs and pex are not measured yet, since the block has no layout. The seven cells take about 210 s on two cores today, and we take the architecture's estimate of 445 s for the block. That puts the whole CI at about 4290 s, or 71 minutes, with no cut.

## The cut

The transient benches (twotone with its mismatch samples and its fault, the bracket and ripple) are 95 % of the CPU time, so the cut must come from them. We measured the count of Newton iterations of one twotone run at tt, which does not depend on the load of the machine, and its two figures that matter, against the bench as it is (40 ps step, 200 ns of settling before the 100 ns record). Every run used the deck that the sign-off writes, with only the tran line changed, at commit 15a699e.

| Setting | Netlist | Iterations | Change | im3_supp_db | imod_pp_ma |
|---|---|---|---|---|---|
| 40 ps, 200 ns (as it is) | schematic | 80396 | | 23.148 | 28.609 |
| 40 ps, 150 ns | schematic | 67061 | -17 % | 23.009 | 28.607 |
| 50 ps, 150 ns | schematic | 61629 | -23 % | 22.974 | 28.605 |
| 40 ps, 200 ns (as it is) | view | 65302 | | 1.599 | 31.178 |
| 50 ps, 200 ns | view | 60495 | -7 % | 1.571 | 31.175 |
| 40 ps, 150 ns | view | 54757 | -16 % | 1.597 | 31.177 |
| 50 ps, 150 ns | view | 50494 | -23 % | 1.561 | 31.170 |
| 40 ps, 150 ns, fully tied dummies dropped | view | 54295 | -17 % | 1.601 | 31.174 |

The schematic is the harder test, because there the correction cancels the IM3 by 23 dB and the small residual shows numerical error first. With 150 ns of settling the record still repeats the period before it to 0.021 % (the repeat_pct of the bench, the same as at 200 ns), and the 100 ns case could not be judged that way because the period before its record would start at zero. The settling of 100 ns was therefore not taken.

We chose this cut, to be applied with the extracted sign-off:

1. Settling of 150 ns instead of 200 ns and a step of 50 ps instead of 40 ps in the twotone, ripple and bracket benches. At tt it moves IM3 suppression by 0.17 dB on the schematic and 0.04 dB on the view, and the modulation current by 0.02 %, within the 0.2 dB and 0.5 % that a cut may cost. It removes about 23 % of their iterations.
2. The dummies whose four terminals sit on one net dropped from the view (18 of 275 instances). Such a device carries no current and no capacitance to another net, and LVS drops shorted dummies as well. It changes the twotone figures by 0.004 dB and 0.01 %. The time it saves is small (about 6 % of the device loads), and it was not timed on its own.

Together these bring the estimate to about 60 minutes, which leaves no margin. The cut must therefore be measured again on the block's layout. The next cut in line is a truncation-error factor (trtol) of 10 instead of ngspice's 7 in the same benches. On the schematic at tt, with the cut above, it takes the iterations from 61629 to 56215 (30 % below the bench as it is) and reads 23.001 dB and 28.608 mA, so it stays within 0.15 dB of the bench as it is. It was not run on the view. The tests are no candidate, since the whole suite takes 109 s on one core. No cut may touch the 30 mismatch samples or the reltol of 1e-5, which the specification and design review R9 set.
