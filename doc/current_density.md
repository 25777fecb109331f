# Current density in the output legs

The laser current enters the block at OUT, flows down through the summer cascode MSC and the legs MLEG, and leaves on VSS. All of it stays inside the current_summer cell, whose legs are drawn by selmora/power.py in six row pairs (doc/cell_layouts.rst). This note gives the width of every metal segment on that path against the largest peak current that the sized schematic shows.

## Peak current

Two benches print the laser's peak current as laser_peak_ma: the op bench at full swing and the twotone bench, which takes the larger peak of its zero-code and coded runs. The two differ slightly, so the metal is sized for the larger of the two benches over every corner. In the sign-off run of commit 00b27ed (`signoff run signoff/laser_driver.toml`, on the schematic) both benches peak at ff_cold:

| Bench | Corner | laser_peak_ma |
|---|---|---|
| op | ff_cold | 49.80 |
| twotone | ff_cold | 50.03 |

The table below is therefore taken at 50.03 mA, the twotone bench at ff_cold.

## Limits

The limits are our own electromigration figures for the kit's aluminium, since the kit under $PDK_ROOT gives none: 0.65 mA/um on met1 and met2, 1.5 mA/um on met3 and met4 and 2.3 mA/um on met5. Where met1 and met2 are stacked over the same path (the strips over each source and drain region, and the summing bar) their limits add. The two layers have the same thickness and are tied by via arrays over the diffusion and along the whole summing bar, so they share the current about evenly. We set no figure for li1, so li1 carries current only from a region's contacts to the mcon right over them, never along the row.

## Segments

The table is printed by

```
python3 -m selmora.power --op build/signoff/laser_driver/spec/op --twotone build/signoff/laser_driver/spec/twotone
```

which reads laser_peak_ma from the command.log of every run in both folders, takes the greatest, and names the bench and run it came from. The twotone folder also holds the mismatch samples at tt (tt_sample_1 and so on), and these count towards the peak as well. A run with no log, or with the figure missing, printed twice or not a number, fails the command, as does a corner that only one of the benches ran. The command also exits with an error when any segment carries more than its limit.

Each row takes the segment's worst case. A strip over a region carries the current of the two fingers that share the region. A plate or stripe is taken to carry its whole row's current to one end, although its vias spread the current along it. The OUT spines and the OUT bar are each sized for the whole laser current, because the block's OUT route may leave the bar at either end. The summing bar only carries the current of the leg fingers that have no cascode finger above them (at most three in a row), since every other leg drain lies right under a cascode source.

The table below was printed by that command from the sign-off run of 00b27ed with the lock's response_peaking row copied in (netlist sha256 4224b2b6171b, the same netlist as 00b27ed), which gives the two peaks above. The previous edition was printed at commit 541d9e6 against the op bench's 49.80 mA alone.

| Segment | Metal | Width (um) | Peak current (mA) | Limit (mA) | Ratio |
|---|---|---|---|---|---|
| cascode drain strip, one region of two fingers | met1 + met2 | 0.55 | 0.53 | 0.72 | 0.74 |
| cascode source strip to the summing bar | met1 + met2 | 0.55 | 0.53 | 0.72 | 0.74 |
| summing bar, leg fingers with no cascode above | met1 + met2 | 1.40 | 0.74 | 1.82 | 0.40 |
| leg drain strip from the summing bar | met1 + met2 | 0.55 | 0.49 | 0.72 | 0.69 |
| leg source strip, one region of two fingers | met1 + met2 | 0.55 | 0.49 | 0.72 | 0.69 |
| OUT plate over a cascode row, all of the row to one end | met3 | 6.21 | 8.43 | 9.31 | 0.91 |
| OUT stripe over a cascode row, all of the row to one end | met4 | 6.21 | 8.43 | 9.31 | 0.91 |
| OUT spine, all of the current (the exit may be on either side) | met4 | 34.00 | 50.03 | 51.00 | 0.98 |
| OUT bar, all of the current | met4 | 34.00 | 50.03 | 51.00 | 0.98 |
| VSS plate over a leg row, all of the row to one end | met3 | 7.21 | 8.34 | 10.81 | 0.77 |
| VSS island over a leg row, all of the row to one end | met4 | 7.21 | 8.34 | 10.81 | 0.77 |
| VSS sheet over the array, all of the current | met5 | 31.46 | 50.03 | 72.36 | 0.69 |

The worst segments are the OUT spines and bar (0.98 of the limit, if all of the current leaves through one spine) and the met3 plate and met4 stripe over each cascode row (0.91). The even split between met1 and met2 in the strips is an assumption. The design review's resistor-ladder estimate of a strip with its vias, made before the summing bar had vias, put 62 % of the strip's current on met1, which is 0.91 of the met1 limit. The block's layout, once assembled, will be held to the current_density row by its density bench after extraction, which this note does not replace.
