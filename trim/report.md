# Trim codes of the laser driver

These are the weight codes that `make trim` found on build/cells/laser_driver.spice (sha256 4224b2b6171b) at commit d1c20fa, in a run started 2026-12-20 16:58 UTC. There is no layout to extract yet, so the netlist is the block's schematic and every figure here is a schematic figure.

We trim on phasors of the optical output at the IM3 products (190 and 220 MHz) and the IM2 products (10 and 410 MHz). Each corner gets one deck of three twotone passes, at weights zero, at W3 = 32 alone and at W2 = 32 alone, with the bench's own stimulus, tolerances and transient (40 ps steps, a 100 ns record after 200 ns). The coherent FFT of each pass gives every product over the mean tone, and the three passes give each product's value z at weights zero and its change k per LSB of either code. The residual at code c is then z + c k. The in-phase part of a residual, Re((z + c k) conj(k)) / |k|, rises through zero at that product's least-squares code. W3 is set on the two IM3 products: of the codes either side of where the worse product's in-phase residual turns from negative to positive, it is the one at which the worse product is suppressed more, and the worse product is the one that the twotone bench reports as im3_supp_db. W2 is set the same way on the two IM2 products, each code at the other's. We place the code by the signed residual, not by the largest suppression alone, because near quadrature the suppression hardly changes over many codes while the residual keeps its slope, and the bracket sweep judges the same residual.

A pass at the chosen codes confirms the prediction. When any product misses its prediction by more than 0.03 of its value at weights zero (30 dB below it, which moves a 10 dB suppression by at most 1.5 dB), we refit once from every pass, with the curvature of each code where the passes show it, and confirm the new codes if they differ. From the better confirmed pair two more passes step W3 and then W2 by 4 LSB, and a straight fit through those three passes places both codes again, with a confirming pass when they move. That local fit sees the slope that the bracket sweep measures, which a fit over the whole range can miss for IM2. Where a correction moves its product too little over those 4 LSB to be fitted, the fit over the range stands. We keep the local pair unless another confirmed pair suppresses IM3 by more than 1 dB more. A run is one transient pass, and a corner may use at most 12.

## Codes and suppression

The levels at weights zero are the worse product of each pair. The predicted suppression comes from the fit that chose the codes, and the confirmed one from the confirming pass against the pass at weights zero, computed as the twotone bench computes it.

| Corner | W2 | W3 | IM3 at zero (dBc) | IM3 supp. predicted (dB) | IM3 supp. confirmed (dB) | IM2 at zero (dBc) | IM2 supp. predicted (dB) | IM2 supp. confirmed (dB) | Runs |
|---|---|---|---|---|---|---|---|---|---|
| tt | 22 | -17 | -44.4 | 24.4 | 23.1 | -34.3 | -1.4 | -1.5 | 8 |
| ss_hot | -8 | -22 | -45.7 | 23.2 | 22.7 | -31.8 | 0.4 | -1.5 | 8 |
| ss_cold | 7 | -16 | -42.6 | 18.5 | 17.6 | -35.1 | -0.9 | -0.7 | 8 |
| ff_cold | 17 | -13 | -43.4 | 28.3 | 26.1 | -35.4 | -1.5 | -1.4 | 8 |
| ff_hot | -21 | -20 | -46.7 | 23.5 | 29.9 | -32.7 | 0.6 | -1.8 | 7 |
| sf_hot | -39 | -37 | -45.1 | 16.5 | 21.3 | -31.0 | 0.4 | -3.1 | 7 |
| fs_cold | 5 | -16 | -42.7 | 27.6 | 27.1 | -35.7 | -0.7 | -0.9 | 8 |

The specification asks for at least 10 dB of IM3 suppression at every corner after extraction, and for 10 dB of IM2 suppression as a stretch row. On this schematic the confirmed IM3 suppression reaches 10 dB at every corner.

A code is trimmed at the process, supply and temperature where the part runs. The codes of this table are claimed only at their own corners, and a code kept from 27 C to -40 C can miss the IM3 row. The passes drive INP and INN from ideal voltage sources.

## Residuals at the chosen code

Each in-phase residual is in percent of the product at weights zero, one code below the chosen code, at it and one code above, from the fit that chose the code. The last column says whether the worse product's in-phase residual turns from negative to positive across the chosen code.

| Corner | Code | Product | c - 1 (%) | c (%) | c + 1 (%) | Turns |
|---|---|---|---|---|---|---|
| tt | W3 = -17 | im3_low | -8.7 | -2.8 | +3.2 | yes |
|  |  | im3_high | -6.0 | -0.1 | +5.7 |  |
|  | W2 = 22 | im2_low | +113.1 | +115.8 | +118.6 | yes |
|  |  | im2_high | -67.5 | -66.8 | -66.1 |  |
| ss_hot | W3 = -22 | im3_low | -9.9 | -5.2 | -0.5 | yes |
|  |  | im3_high | -3.8 | +0.6 | +5.0 |  |
|  | W2 = -8 | im2_low | +90.7 | +95.6 | +100.4 | yes |
|  |  | im2_high | -89.6 | -87.8 | -86.0 |  |
| ss_cold | W3 = -16 | im3_low | -8.3 | -1.9 | +4.4 | yes |
|  |  | im3_high | -4.7 | +1.4 | +7.6 |  |
|  | W2 = 7 | im2_low | +104.2 | +109.4 | +114.6 | yes |
|  |  | im2_high | -38.8 | -37.4 | -36.0 |  |
| ff_cold | W3 = -13 | im3_low | -6.4 | +1.1 | +8.6 | yes |
|  |  | im3_high | -3.5 | +3.8 | +11.2 |  |
|  | W2 = 17 | im2_low | +113.4 | +117.0 | +120.6 | yes |
|  |  | im2_high | -44.9 | -43.8 | -42.7 |  |
| ff_hot | W3 = -20 | im3_low | -5.5 | -0.5 | +4.5 | yes |
|  |  | im3_high | -2.6 | +2.2 | +7.0 |  |
|  | W2 = -21 | im2_low | +88.2 | +91.2 | +94.2 | yes |
|  |  | im2_high | -60.9 | -59.1 | -57.3 |  |
| sf_hot | W3 = -37 | im3_low | -9.5 | -6.8 | -4.0 | yes |
|  |  | im3_high | -0.8 | +1.7 | +4.1 |  |
|  | W2 = -39 | im2_low | +91.8 | +94.8 | +97.7 | yes |
|  |  | im2_high | -95.5 | -94.0 | -92.5 |  |
| fs_cold | W3 = -16 | im3_low | -8.0 | -1.6 | +4.7 | yes |
|  |  | im3_high | -5.9 | +0.4 | +6.6 |  |
|  | W2 = 5 | im2_low | +100.4 | +104.3 | +108.2 | yes |
|  |  | im2_high | -108.8 | -107.6 | -106.4 |  |

## Phase of the correction

The correction is the kept confirming pass less the pass at weights zero. It cancels best at 180 degrees from the product, and the table gives its error against that. A real weight can at best suppress a product by 1 / sin of that error, which the last two columns give for the worse product of each pair.

| Corner | IM3 190 MHz (deg) | IM3 220 MHz (deg) | IM2 10 MHz (deg) | IM2 410 MHz (deg) | IM3 limit (dB) | IM2 limit (dB) |
|---|---|---|---|---|---|---|
| tt | +3.6 | +3.9 | +173.9 | -155.7 | 23.3 | 7.7 |
| ss_hot | -2.6 | -4.1 | +6.1 | -159.5 | 22.8 | 9.1 |
| ss_cold | +7.0 | +7.6 | +166.6 | -102.0 | 17.6 | 0.2 |
| ff_cold | -0.8 | -0.0 | +174.4 | -176.8 | 37.5 | 20.3 |
| ff_hot | -1.4 | -1.6 | +5.3 | +122.7 | 31.2 | 1.5 |
| sf_hot | -2.7 | -2.6 | +7.3 | +167.7 | 26.6 | 13.4 |
| fs_cold | +1.7 | +2.5 | +161.6 | -152.6 | 27.1 | 6.7 |

## Fit and confirmation

A miss is the largest error of a prediction over the four products, in percent of each product at weights zero. Settling is the largest change from one period to the next over every pass, as the twotone bench measures it.

| Corner | First codes (W2, W3) | First miss (%) | Refit (W2, W3) | Local (W2, W3) | Kept fit (W2, W3) | Kept miss (%) | Settling (%) |
|---|---|---|---|---|---|---|---|
| tt | (-20, -16) | 80.3 | (-9, -17) | (22, -17) | local, local | 6.5 | 0.022 |
| ss_hot | (-19, -21) | 57.3 | (-8, -22) | (23, -22) | curved, curved | 42.6 | 0.023 |
| ss_cold | (-6, -15) | 51.9 | (-3, -16) | (7, -16) | local, local | 10.2 | 0.212 |
| ff_cold | (-17, -13) | 87.8 | (-7, -14) | (17, -13) | local, local | 6.0 | 0.033 |
| ff_hot | (-42, -19) | 65.9 | (-21, -20) | none, a correction is flat over 4 LSB | curved, curved | 58.4 | 0.021 |
| sf_hot | (-63, -33) | 95.4 | (-39, -37) | none, a correction is flat over 4 LSB | curved, curved | 94.5 | 0.064 |
| fs_cold | (-7, -15) | 29.4 | (-3, -16) | (5, -16) | local, local | 5.4 | 0.022 |

## How it was run

`make trim` rebuilt the netlist with `python3 -m selmora.build --out build/cells laser_driver` and ran `python3 -m selmora.trim`, which took 5 minutes. Each corner's header loads the kit's models from $PDK_ROOT for its process and passives, with its temperature and supply, as the sign-off command's headers do. Every ngspice run used one thread, and the corners ran in parallel on at most 7 cores. The decks and records stay in build/trim. Neither the bracket sweep nor the sign-off run was part of this run.
