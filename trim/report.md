# Trim codes of the laser driver

These are the weight codes that `make trim` found on build/cells/laser_driver.spice (sha256 2e12b875d28e) at commit cea8c45 with uncommitted changes in selmora/laser_driver/bias.py, selmora/laser_driver/cube.py, selmora/laser_driver/linear.py, selmora/laser_driver/weight_dac.py, sizing/laser_driver.toml, in a run started 2026-12-20 03:21 UTC. There is no layout to extract yet, so the netlist is the block's schematic and every figure here is a schematic figure.

We trim on phasors of the optical output at the IM3 products (190 and 220 MHz) and the IM2 products (10 and 410 MHz). Each corner gets one deck of three twotone passes, at weights zero, at W3 = 32 alone and at W2 = 32 alone, with the bench's own stimulus, tolerances and transient (20 ps steps, a 100 ns record after 200 ns). The coherent FFT of each pass gives every product over the mean tone, and the three passes give each product's value z at weights zero and its change k per LSB of either code. The residual at code c is then z + c k. W3 is the code from -63 to 63 at which the worse of the two IM3 products is suppressed most, which is the product that the twotone bench reports as im3_supp_db, and W2 is chosen the same way on the two IM2 products, each at the other's code. The in-phase part of a residual, Re((z + c k) conj(k)) / |k|, rises through zero at that product's least-squares code, so at a chosen code inside the range the worse product's in-phase residual is negative one code below and positive one code above.

A pass at the chosen codes confirms the prediction. When any product misses its prediction by more than 0.03 of its value at weights zero (30 dB below it, which moves a 10 dB suppression by at most 1.5 dB), we refit once from every pass, with the curvature of each code where the passes show it, and confirm the new codes if they differ. Of the confirmed pairs we keep the better on IM3, then IM2. A run is one transient pass, and a corner may use at most 12.

## Codes and suppression

The levels at weights zero are the worse product of each pair. The predicted suppression comes from the fit that chose the codes, and the confirmed one from the confirming pass against the pass at weights zero, computed as the twotone bench computes it.

| Corner | W2 | W3 | IM3 at zero (dBc) | IM3 supp. predicted (dB) | IM3 supp. confirmed (dB) | IM2 at zero (dBc) | IM2 supp. predicted (dB) | IM2 supp. confirmed (dB) | Runs |
|---|---|---|---|---|---|---|---|---|---|
| tt | -43 | -20 | -45.4 | 7.5 | 8.1 | -34.7 | -0.2 | -0.4 | 5 |
| ss_hot | -54 | -21 | -45.2 | 1.9 | 1.9 | -31.6 | 0.1 | 0.0 | 5 |
| ss_cold | -4 | -18 | -43.3 | 2.5 | 2.5 | -36.5 | -1.6 | 0.1 | 5 |
| ff_cold | -40 | -16 | -45.1 | 12.2 | 13.8 | -36.5 | 0.5 | -1.9 | 5 |
| ff_hot | -63 | -26 | -46.7 | 9.0 | 6.7 | -31.8 | -2.3 | 1.6 | 5 |
| sf_hot | -37 | -20 | -45.0 | 1.8 | 1.5 | -30.7 | -0.2 | -0.2 | 5 |
| fs_cold | -41 | -19 | -44.1 | 11.9 | 13.0 | -36.4 | 0.7 | -1.2 | 5 |

The specification asks for at least 10 dB of IM3 suppression at every corner after extraction, and for 10 dB of IM2 suppression as a stretch row. On this schematic the confirmed IM3 suppression falls short of 10 dB at tt, ss_hot, ss_cold, ff_hot, sf_hot.

## Residuals at the chosen code

Each in-phase residual is in percent of the product at weights zero, one code below the chosen code, at it and one code above, from the fit that chose the code. The last column says whether the worse product's in-phase residual turns from negative to positive across the chosen code.

| Corner | Code | Product | c - 1 (%) | c (%) | c + 1 (%) | Turns |
|---|---|---|---|---|---|---|
| tt | W3 = -20 | im3_low | -1.6 | +3.0 | +7.5 | yes |
|  |  | im3_high | -4.3 | +0.3 | +4.8 |  |
|  | W2 = -43 | im2_low | -0.6 | +4.2 | +9.0 | yes |
|  |  | im2_high | -2.1 | +0.7 | +3.5 |  |
| ss_hot | W3 = -21 | im3_low | +7.4 | +10.4 | +13.4 | yes |
|  |  | im3_high | -2.5 | +0.4 | +3.3 |  |
|  | W2 = -54 | im2_low | -0.9 | +2.1 | +5.1 | yes |
|  |  | im2_high | -1.7 | -0.4 | +0.9 |  |
| ss_cold | W3 = -18 | im3_low | +3.2 | +6.9 | +10.7 | yes |
|  |  | im3_high | -2.7 | +0.9 | +4.6 |  |
|  | W2 = -4 | im2_low | +115.5 | +118.6 | +121.7 | yes |
|  |  | im2_high | -10.7 | -8.8 | -7.0 |  |
| ff_cold | W3 = -16 | im3_low | -2.7 | +3.1 | +9.0 | yes |
|  |  | im3_high | -3.1 | +2.7 | +8.5 |  |
|  | W2 = -40 | im2_low | -11.7 | -5.5 | +0.7 | yes |
|  |  | im2_high | -6.4 | -2.0 | +2.3 |  |
| ff_hot | W3 = -26 | im3_low | -1.4 | +2.3 | +5.9 | yes |
|  |  | im3_high | -3.8 | -0.2 | +3.4 |  |
|  | W2 = -63 | im2_low | beyond the range | +127.8 | +128.9 | no, the code is at the end of the range |
|  |  | im2_high | beyond the range | +111.6 | +111.9 |  |
| sf_hot | W3 = -20 | im3_low | +8.5 | +11.6 | +14.6 | yes |
|  |  | im3_high | -3.5 | -0.4 | +2.7 |  |
|  | W2 = -37 | im2_low | +60.0 | +62.7 | +65.3 | yes |
|  |  | im2_high | -1.3 | +0.1 | +1.6 |  |
| fs_cold | W3 = -19 | im3_low | -4.2 | +0.8 | +5.9 | yes |
|  |  | im3_high | -4.5 | +0.4 | +5.4 |  |
|  | W2 = -41 | im2_low | -16.0 | -10.4 | -4.9 | yes |
|  |  | im2_high | -4.7 | -0.8 | +3.0 |  |

## Phase of the correction

The correction is the kept confirming pass less the pass at weights zero. It cancels best at 180 degrees from the product, and the table gives its error against that. A real weight can at best suppress a product by 1 / sin of that error, which the last two columns give for the worse product of each pair.

| Corner | IM3 190 MHz (deg) | IM3 220 MHz (deg) | IM2 10 MHz (deg) | IM2 410 MHz (deg) | IM3 limit (dB) | IM2 limit (dB) |
|---|---|---|---|---|---|---|
| tt | -18.9 | -23.1 | +1.8 | +68.9 | 8.1 | 0.6 |
| ss_hot | -45.5 | -53.2 | +1.7 | +76.7 | 1.9 | 0.2 |
| ss_cold | -42.1 | -48.2 | +2.3 | +80.2 | 2.5 | 0.1 |
| ff_cold | -9.3 | -11.6 | +1.7 | +64.4 | 13.9 | 0.9 |
| ff_hot | -22.8 | -27.6 | +2.3 | +54.3 | 6.7 | 1.8 |
| sf_hot | -47.9 | -55.7 | +3.8 | +91.8 | 1.7 | 0.0 |
| fs_cold | -10.6 | -13.0 | +1.4 | +62.2 | 13.0 | 1.1 |

## Fit and confirmation

A miss is the largest error of a prediction over the four products, in percent of each product at weights zero. Settling is the largest change from one period to the next over every pass, as the twotone bench measures it.

| Corner | First codes (W2, W3) | First miss (%) | Refit (W2, W3) | Kept fit (W2, W3) | Kept miss (%) | Settling (%) |
|---|---|---|---|---|---|---|
| tt | (-63, -21) | 144.7 | (-43, -20) | curved, curved | 58.8 | 0.009 |
| ss_hot | (-63, -26) | 66.7 | (-54, -21) | curved, curved | 1.5 | 0.014 |
| ss_cold | (-4, -18) | 62.5 | (45, -17) | straight, straight | 62.5 | 0.213 |
| ff_cold | (-63, -16) | 204.5 | (-40, -16) | curved, curved | 95.5 | 0.008 |
| ff_hot | (-63, -26) | 176.1 | (-59, -24) | straight, straight | 176.1 | 0.010 |
| sf_hot | (-63, -38) | 103.8 | (-37, -20) | curved, curved | 7.0 | 0.254 |
| fs_cold | (-63, -18) | 166.1 | (-41, -19) | curved, curved | 80.6 | 0.007 |

## How it was run

`make trim` rebuilt the netlist with `python3 -m selmora.build --out build/cells laser_driver` and ran `python3 -m selmora.trim`, which took 13 minutes. Each corner's header loads the kit's models from $PDK_ROOT for its process and passives, with its temperature and supply, as the sign-off command's headers do. Every ngspice run used one thread, and the corners ran in parallel on at most 4 cores. The decks and records stay in build/trim. Neither the bracket sweep nor the sign-off run was part of this run.
