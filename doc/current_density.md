# Current density in the output legs

The laser current enters the block at OUT, flows down through the summer cascode MSC and the legs MLEG, and leaves on VSS. All of it stays inside the current_summer cell, whose legs are drawn by selmora/power.py in six row pairs (doc/cell_layouts.rst). This note gives the width of every metal segment on that path against the largest peak current that the sized schematic shows.

## Peak current

The op bench prints the laser's peak current at full swing (laser_peak_ma). In the sign-off run of commit 2d90420 (`signoff run signoff/laser_driver.toml`, on the schematic) it was:

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|
| laser_peak_ma | 39.07 | 31.78 | 37.99 | 49.80 | 41.63 | 31.36 | 48.99 |

The metal is sized for the largest of these, 49.80 mA at ff_cold.

## Limits

We use the electromigration estimates for the kit's aluminium from Open Circuit Design: 0.65 mA/um on met1 and met2, 1.5 mA/um on met3 and met4 and 2.3 mA/um on met5. Where met1 and met2 are stacked over the same path (the strips over each source and drain region, and the summing bar) their limits add. The two layers have the same thickness and are tied by via arrays over the diffusion and along the whole summing bar, so they share the current about evenly. li1 has no published figure, so li1 carries current only from a region's contacts to the mcon right over them, never along the row.

## Segments

The table below was printed by

```
python3 -m selmora.power --op build/signoff/laser_driver/spec/op
```

at commit 541d9e6, reading the op logs of that run. Each row takes the segment's worst case. A strip over a region carries the current of the two fingers that share the region. A plate or stripe is taken to carry its whole row's current to one end, although its vias spread the current along it. The OUT spines and the OUT bar are each sized for the whole laser current, because the block's OUT route may leave the bar at either end. The summing bar only carries the current of the leg fingers that have no cascode finger above them (at most three in a row), since every other leg drain lies right under a cascode source.

| Segment | Metal | Width (um) | Peak current (mA) | Limit (mA) | Ratio |
|---|---|---|---|---|---|
| cascode drain strip, one region of two fingers | met1 + met2 | 0.55 | 0.52 | 0.72 | 0.73 |
| cascode source strip to the summing bar | met1 + met2 | 0.55 | 0.52 | 0.72 | 0.73 |
| summing bar, leg fingers with no cascode above | met1 + met2 | 1.40 | 0.73 | 1.82 | 0.40 |
| leg drain strip from the summing bar | met1 + met2 | 0.55 | 0.49 | 0.72 | 0.68 |
| leg source strip, one region of two fingers | met1 + met2 | 0.55 | 0.49 | 0.72 | 0.68 |
| OUT plate over a cascode row, all of the row to one end | met3 | 6.21 | 8.39 | 9.31 | 0.90 |
| OUT stripe over a cascode row, all of the row to one end | met4 | 6.21 | 8.39 | 9.31 | 0.90 |
| OUT spine, all of the current (the exit may be on either side) | met4 | 34.00 | 49.80 | 51.00 | 0.98 |
| OUT bar, all of the current | met4 | 34.00 | 49.80 | 51.00 | 0.98 |
| VSS plate over a leg row, all of the row to one end | met3 | 7.21 | 8.30 | 10.81 | 0.77 |
| VSS island over a leg row, all of the row to one end | met4 | 7.21 | 8.30 | 10.81 | 0.77 |
| VSS sheet over the array, all of the current | met5 | 31.46 | 49.80 | 72.36 | 0.69 |

The worst segments are the OUT spines and bar (0.98 of the limit, if all of the current leaves through one spine) and the met3 plate and met4 stripe over each cascode row (0.90). The even split between met1 and met2 in the strips is an assumption. The design review's resistor-ladder estimate of a strip with its vias, made before the summing bar had vias, put 62 % of the strip's current on met1, which is 0.91 of the met1 limit. The block's layout, once assembled, will be held to the current_density row by its density bench after extraction, which this note does not replace.
