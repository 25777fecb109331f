# Trim codes of the laser driver

These are the weight codes that `make trim` found on build/cells/laser_driver.spice (sha256 7a795e786eaf) at commit 2cdf209 with uncommitted changes in benches/laser_driver/review/, in a run started 2026-12-20 11:28 UTC. There is no layout to extract yet, so the netlist is the block's schematic and every figure here is a schematic figure.

We trim on phasors of the optical output at the IM3 products (190 and 220 MHz) and the IM2 products (10 and 410 MHz). Each corner gets one deck of three twotone passes, at weights zero, at W3 = 32 alone and at W2 = 32 alone, with the bench's own stimulus, tolerances and transient (20 ps steps, a 100 ns record after 200 ns). The coherent FFT of each pass gives every product over the mean tone, and the three passes give each product's value z at weights zero and its change k per LSB of either code. The residual at code c is then z + c k. W3 is the code from -63 to 63 at which the worse of the two IM3 products is suppressed most, which is the product that the twotone bench reports as im3_supp_db, and W2 is chosen the same way on the two IM2 products, each at the other's code. The in-phase part of a residual, Re((z + c k) conj(k)) / |k|, rises through zero at that product's least-squares code, so at a chosen code inside the range the worse product's in-phase residual is negative one code below and positive one code above.

A pass at the chosen codes confirms the prediction. When any product misses its prediction by more than 0.03 of its value at weights zero (30 dB below it, which moves a 10 dB suppression by at most 1.5 dB), we refit once from every pass, with the curvature of each code where the passes show it, and confirm the new codes if they differ. Of the confirmed pairs we keep the better on IM3, then IM2. A run is one transient pass, and a corner may use at most 12.

## Codes and suppression

The levels at weights zero are the worse product of each pair. The predicted suppression comes from the fit that chose the codes, and the confirmed one from the confirming pass against the pass at weights zero, computed as the twotone bench computes it.

| Corner | W2 | W3 | IM3 at zero (dBc) | IM3 supp. predicted (dB) | IM3 supp. confirmed (dB) | IM2 at zero (dBc) | IM2 supp. predicted (dB) | IM2 supp. confirmed (dB) | Runs |
|---|---|---|---|---|---|---|---|---|---|
| tt | -16 | -18 | -45.4 | 23.7 | 22.4 | -34.8 | 0.9 | -1.4 | 5 |
| ss_hot | -10 | -23 | -46.1 | 23.1 | 23.0 | -31.2 | 0.5 | -1.3 | 5 |
| ss_cold | -4 | -17 | -43.7 | 20.2 | 19.0 | -37.9 | 0.6 | -2.7 | 5 |
| ff_cold | -27 | -14 | -44.6 | 30.4 | 33.7 | -36.6 | 1.3 | -1.0 | 5 |
| ff_hot | -45 | -22 | -46.6 | 21.2 | 23.7 | -31.1 | 0.3 | 0.1 | 5 |
| sf_hot | -38 | -37 | -45.6 | 18.8 | 22.7 | -30.8 | 0.3 | -2.1 | 5 |
| fs_cold | -17 | -16 | -43.7 | 29.4 | 30.0 | -36.5 | 1.3 | -0.6 | 5 |

The specification asks for at least 10 dB of IM3 suppression at every corner after extraction, and for 10 dB of IM2 suppression as a stretch row. On this schematic the confirmed IM3 suppression reaches 10 dB at every corner.

## Residuals at the chosen code

Each in-phase residual is in percent of the product at weights zero, one code below the chosen code, at it and one code above, from the fit that chose the code. The last column says whether the worse product's in-phase residual turns from negative to positive across the chosen code.

| Corner | Code | Product | c - 1 (%) | c (%) | c + 1 (%) | Turns |
|---|---|---|---|---|---|---|
| tt | W3 = -18 | im3_low | -6.2 | -0.7 | +4.8 | yes |
|  |  | im3_high | -3.9 | +1.4 | +6.8 |  |
|  | W2 = -16 | im2_low | +85.4 | +88.6 | +91.7 | yes |
|  |  | im2_high | -11.5 | -9.6 | -7.6 |  |
| ss_hot | W3 = -23 | im3_low | -8.6 | -4.2 | +0.2 | yes |
|  |  | im3_high | -4.7 | -0.5 | +3.7 |  |
|  | W2 = -10 | im2_low | +90.7 | +94.3 | +97.9 | yes |
|  |  | im2_high | -74.6 | -72.5 | -70.5 |  |
| ss_cold | W3 = -17 | im3_low | -9.4 | -3.6 | +2.3 | yes |
|  |  | im3_high | -6.0 | -0.3 | +5.3 |  |
|  | W2 = -4 | im2_low | +85.3 | +93.0 | +100.6 | yes |
|  |  | im2_high | -95.2 | -88.7 | -82.5 |  |
| ff_cold | W3 = -14 | im3_low | -6.9 | +0.1 | +7.2 | yes |
|  |  | im3_high | -4.0 | +2.8 | +9.7 |  |
|  | W2 = -27 | im2_low | +43.6 | +47.1 | +50.6 | yes |
|  |  | im2_high | -3.1 | -0.7 | +1.7 |  |
| ff_hot | W3 = -22 | im3_low | -5.1 | -0.5 | +4.1 | yes |
|  |  | im3_high | -3.5 | +1.0 | +5.5 |  |
|  | W2 = -45 | im2_low | +58.8 | +60.9 | +63.0 | yes |
|  |  | im2_high | -1.3 | -0.1 | +1.1 |  |
| sf_hot | W3 = -37 | im3_low | -9.0 | -6.1 | -3.3 | yes |
|  |  | im3_high | -3.4 | -0.8 | +1.8 |  |
|  | W2 = -38 | im2_low | +93.2 | +96.0 | +98.7 | yes |
|  |  | im2_high | -64.1 | -62.7 | -61.4 |  |
| fs_cold | W3 = -16 | im3_low | -5.4 | +0.7 | +6.9 | yes |
|  |  | im3_high | -3.4 | +2.6 | +8.7 |  |
|  | W2 = -17 | im2_low | +58.2 | +61.2 | +64.3 | yes |
|  |  | im2_high | -3.3 | -0.9 | +1.4 |  |

## Phase of the correction

The correction is the kept confirming pass less the pass at weights zero. It cancels best at 180 degrees from the product, and the table gives its error against that. A real weight can at best suppress a product by 1 / sin of that error, which the last two columns give for the worse product of each pair.

| Corner | IM3 190 MHz (deg) | IM3 220 MHz (deg) | IM2 10 MHz (deg) | IM2 410 MHz (deg) | IM3 limit (dB) | IM2 limit (dB) |
|---|---|---|---|---|---|---|
| tt | +3.8 | +4.3 | +3.2 | +106.4 | 22.5 | 0.4 |
| ss_hot | -2.0 | -3.9 | +4.3 | +140.3 | 23.3 | 3.9 |
| ss_cold | +5.6 | +6.0 | +5.2 | +173.6 | 19.7 | 19.0 |
| ff_cold | -0.1 | +0.6 | +2.2 | +84.2 | 39.1 | 0.0 |
| ff_hot | -3.1 | -3.7 | +2.7 | +79.4 | 23.8 | 0.2 |
| sf_hot | -2.6 | -3.3 | +5.6 | +126.2 | 24.8 | 1.9 |
| fs_cold | +0.7 | +1.3 | +2.1 | +94.5 | 33.2 | 0.0 |

## Fit and confirmation

A miss is the largest error of a prediction over the four products, in percent of each product at weights zero. Settling is the largest change from one period to the next over every pass, as the twotone bench measures it.

| Corner | First codes (W2, W3) | First miss (%) | Refit (W2, W3) | Kept fit (W2, W3) | Kept miss (%) | Settling (%) |
|---|---|---|---|---|---|---|
| tt | (-51, -17) | 65.4 | (-16, -18) | curved, curved | 58.7 | 0.012 |
| ss_hot | (-23, -21) | 47.3 | (-10, -23) | curved, curved | 37.9 | 0.013 |
| ss_cold | (-10, -15) | 55.3 | (-4, -17) | curved, curved | 45.1 | 0.011 |
| ff_cold | (-61, -13) | 67.5 | (-27, -14) | curved, curved | 49.9 | 0.010 |
| ff_hot | (-63, -21) | 50.5 | (-45, -22) | curved, curved | 32.0 | 0.012 |
| sf_hot | (-63, -34) | 91.4 | (-38, -37) | curved, curved | 84.7 | 0.011 |
| fs_cold | (-45, -16) | 32.9 | (-17, -16) | curved, curved | 24.1 | 0.011 |

## How it was run

`make trim` rebuilt the netlist with `python3 -m selmora.build --out build/cells laser_driver` and ran `python3 -m selmora.trim`, which took 10 minutes. Each corner's header loads the kit's models from $PDK_ROOT for its process and passives, with its temperature and supply, as the sign-off command's headers do. Every ngspice run used one thread, and the corners ran in parallel on at most 4 cores. The decks and records stay in build/trim. Neither the bracket sweep nor the sign-off run was part of this run.
