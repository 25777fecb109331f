# Trim codes of the laser driver

These are the weight codes that selmora.trim found on build/xb7/laser_driver.spice (sha256 3c0664a5d26c) at commit ac5032a, in a run started 2026-12-21 05:46 UTC. Every figure here belongs to that netlist.

We trim on phasors of the optical output at the IM3 products (190 and 220 MHz) and the IM2 products (10 and 410 MHz). Each corner gets one deck of three twotone passes, at weights zero, at W3 = 32 alone and at W2 = 32 alone, with the bench's own stimulus, tolerances and transient (40 ps steps, a 100 ns record after 200 ns). The coherent FFT of each pass gives every product over the mean tone, and the three passes give each product's value z at weights zero and its change k per LSB of either code. The residual at code c is then z + c k. The in-phase part of a residual, Re((z + c k) conj(k)) / |k|, rises through zero at that product's least-squares code. W3 is set on the two IM3 products: of the codes either side of where the worse product's in-phase residual turns from negative to positive, it is the one at which the worse product is suppressed more, and the worse product is the one that the twotone bench reports as im3_supp_db. W2 is set the same way on the two IM2 products, each code at the other's. We place the code by the signed residual, not by the largest suppression alone, because near quadrature the suppression hardly changes over many codes while the residual keeps its slope, and the bracket sweep judges the same residual.

A pass at the chosen codes confirms the prediction. When any product misses its prediction by more than 0.03 of its value at weights zero (30 dB below it, which moves a 10 dB suppression by at most 1.5 dB), we refit once from every pass, with the curvature of each code where the passes show it, and confirm the new codes if they differ. From the better confirmed pair two more passes step W3 and then W2 by 4 LSB, and a straight fit through those three passes places both codes again, with a confirming pass when they move. That local fit sees the slope that the bracket sweep measures, which a fit over the whole range can miss for IM2. Where a correction moves its product too little over those 4 LSB to be fitted, the fit over the range stands. We keep the local pair unless another confirmed pair suppresses IM3 by more than 1 dB more. A run is one transient pass, and a corner may use at most 12.

## Codes and suppression

The levels at weights zero are the worse product of each pair. The predicted suppression comes from the fit that chose the codes, and the confirmed one from the confirming pass against the pass at weights zero, computed as the twotone bench computes it.

| Corner | W2 | W3 | IM3 at zero (dBc) | IM3 supp. predicted (dB) | IM3 supp. confirmed (dB) | IM2 at zero (dBc) | IM2 supp. predicted (dB) | IM2 supp. confirmed (dB) | Runs |
|---|---|---|---|---|---|---|---|---|---|
| tt | -60 | -12 | -43.7 | 5.0 | 4.1 | -22.8 | 0.0 | -1.0 | 8 |
| ss_cold | -32 | -11 | -44.2 | 8.9 | 7.3 | -27.9 | -1.0 | -1.9 | 8 |
| ff_cold | -8 | -12 | -44.5 | 11.6 | 11.8 | -29.9 | 0.4 | -1.7 | 8 |
| ff_hot | -63 | -18 | -42.5 | 2.5 | 2.2 | -17.9 | 0.3 | -0.8 | 8 |
| fs_cold | 3 | -13 | -44.2 | 11.1 | 11.2 | -30.1 | -1.3 | -1.4 | 8 |

The specification asks for at least 10 dB of IM3 suppression at every corner after extraction, and for 10 dB of IM2 suppression as a stretch row. On this netlist the confirmed IM3 suppression falls short of 10 dB at tt, ss_cold, ff_hot.

A code is trimmed at the process, supply and temperature where the part runs. The codes of this table are claimed only at their own corners, and a code kept from 27 C to -40 C can miss the IM3 row. The passes drive INP and INN from ideal voltage sources.

## Residuals at the chosen code

Each in-phase residual is in percent of the product at weights zero, one code below the chosen code, at it and one code above, from the fit that chose the code. The last column says whether the worse product's in-phase residual turns from negative to positive across the chosen code.

| Corner | Code | Product | c - 1 (%) | c (%) | c + 1 (%) | Turns |
|---|---|---|---|---|---|---|
| tt | W3 = -12 | im3_low | -8.8 | -2.3 | +4.2 | yes |
|  |  | im3_high | -7.3 | -1.9 | +3.5 |  |
|  | W2 = -60 | im2_low | -100.0 | -97.2 | -94.4 | yes |
|  |  | im2_high | +99.4 | +99.6 | +99.8 |  |
| ss_cold | W3 = -11 | im3_low | -4.4 | +3.5 | +11.3 | yes |
|  |  | im3_high | -5.4 | +2.0 | +9.4 |  |
|  | W2 = -32 | im2_low | -116.7 | -110.7 | -104.7 | yes |
|  |  | im2_high | +15.7 | +15.9 | +16.1 |  |
| ff_cold | W3 = -12 | im3_low | -10.8 | -2.5 | +5.9 | yes |
|  |  | im3_high | -9.7 | -1.6 | +6.6 |  |
|  | W2 = -8 | im2_low | +80.4 | +89.3 | +97.9 | yes |
|  |  | im2_high | -72.2 | -69.0 | -65.8 |  |
| ff_hot | W3 = -18 | im3_low | -10.9 | -7.1 | -3.2 | yes |
|  |  | im3_high | +2.9 | +6.2 | +9.4 |  |
|  | W2 = -63 | im2_low | beyond the range | +8.3 | +9.1 | no, the best code lies beyond the range |
|  |  | im2_high | beyond the range | +30.2 | +30.5 |  |
| fs_cold | W3 = -13 | im3_low | -9.4 | -1.7 | +5.9 | yes |
|  |  | im3_high | -11.2 | -3.6 | +4.1 |  |
|  | W2 = 3 | im2_low | +95.2 | +99.3 | +103.4 | yes |
|  |  | im2_high | -0.8 | +0.1 | +1.0 |  |

## Phase of the correction

The correction is the kept confirming pass less the pass at weights zero. It cancels best at 180 degrees from the product, and the table gives its error against that. A real weight can at best suppress a product by 1 / sin of that error, which the last two columns give for the worse product of each pair.

| Corner | IM3 190 MHz (deg) | IM3 220 MHz (deg) | IM2 10 MHz (deg) | IM2 410 MHz (deg) | IM3 limit (dB) | IM2 limit (dB) |
|---|---|---|---|---|---|---|
| tt | -33.8 | -36.6 | +3.2 | +111.7 | 4.5 | 0.6 |
| ss_cold | -19.6 | -24.5 | +4.7 | +161.1 | 7.6 | 9.8 |
| ff_cold | -12.8 | -14.8 | +7.8 | +140.6 | 11.9 | 3.9 |
| ff_hot | -50.8 | -47.1 | +4.0 | +106.9 | 2.2 | 0.4 |
| fs_cold | -12.8 | -15.9 | +68.7 | -155.0 | 11.2 | 0.6 |

## Fit and confirmation

A miss is the largest error of a prediction over the four products, in percent of each product at weights zero. Settling is the largest change from one period to the next over every pass, as the twotone bench measures it.

| Corner | First codes (W2, W3) | First miss (%) | Refit (W2, W3) | Local (W2, W3) | Kept fit (W2, W3) | Kept miss (%) | Settling (%) |
|---|---|---|---|---|---|---|---|
| tt | (-24, -12) | 67.8 | (-10, -13) | (-60, -12) | local, local | 12.6 | 0.087 |
| ss_cold | (-8, -12) | 60.3 | (-3, -12) | (-32, -11) | local, local | 7.9 | 0.389 |
| ff_cold | (-19, -12) | 100.7 | (-8, -12) | (13, -11) | curved, curved | 65.3 | 0.047 |
| ff_hot | (-63, -16) | 40.7 | (-19, -11) | (-63, -18) | local, local | 3.7 | 0.033 |
| fs_cold | (-10, -13) | 40.4 | (-4, -13) | (3, -13) | local, local | 5.7 | 0.030 |

## How it was run

`make trim` rebuilt the netlist with `python3 -m selmora.build --out build/cells laser_driver` and ran `python3 -m selmora.trim`, which took 32 minutes. Each corner's header loads the kit's models from $PDK_ROOT for its process and passives, with its temperature and supply, as the sign-off command's headers do. Every ngspice run used one thread, and the corners ran in parallel on at most 5 cores. The decks and records stay in build/trim. Neither the bracket sweep nor the sign-off run was part of this run.
