# Distortion budget

This study splits the distortion of the driven laser between the laser and the driver. The block's IM3 row is read in the optical output, so we need to know how much of what we cancel comes from the laser itself. This first part covers the laser alone. The driver into a resistor and the two together come with the block schematic.

## The laser model

models/laser.spice is the circuit form of the rate equations of the predistortion thesis (Sections 2.2.2 and 2.3, equations 2.2.13 and 2.2.14), with gain compression of the form (1 + delta P)^-1/2, the square-root transform of the photon node (equation 2.2.19, dy = 1e-10), the Shockley junction of equation 2.2.21 and 5 ohm in series. Its optical output gives 1 V per mW. Every parameter of Table 2.1 of the thesis is stated in the file.

The photon node is written with a linear capacitor and the right side of 2.2.14 divided by 2 (v(p) + dy), which is the same equation. A ddt() in a behavioural source would be simpler, but ngspice leaves it out of the ac analysis, and the first version of the model showed no relaxation peak for that reason.

`python3 -m selmora.laser` at commit 4054cb0 gave the figures below. The test suite holds each one to its tolerance (tests/test_laser.py).

| Figure | Model | Thesis | Tolerance |
|---|---|---|---|
| threshold | 7.833 mA | 7.9 mA (equation 2.3.14) | 3 % |
| slope | 0.05722 W/A | 0.0575 W/A (equation 2.3.15) | 3 % |
| relaxation oscillation at 30 mA | 8.24 GHz | 8.35 GHz (equation 2.3.29) | 10 % |

The slope and the relaxation frequency sit a little low because the thesis's hand results leave out gain compression.

## The FFT and its hand check

selmora/fft.py takes a transient record, resamples it uniformly over a window that holds a whole number of periods of every product (100 ns, one period of the 10 MHz tone spacing, from 200 ns on) and reads the tones and products from a plain FFT with no window.

The hand check (benches/fft_check.sp, run by `python3 -m selmora.fft_check`) drives the laser model with 30 mA plus x + a3 x^3, where x is two tones of 6.5 mA at 200 and 210 MHz (26 mA peak to peak) and a3 = 31.56 /A2. The cubic's IM3 is 3/4 a3 A^3 against a tone of A + 9/4 a3 A^3, which is -60.03 dBc. At commit 4054cb0 the FFT read the figures below. tests/test_fft_check.py holds both products within 0.5 dB of the hand value.

| Run | IM3 at 190 MHz (dBc) | IM3 at 220 MHz (dBc) |
|---|---|---|
| hand value | -60.03 | -60.03 |
| bench tolerances (reltol 1e-5, vntol 1e-9, abstol 1e-15), largest step 5 ps | -59.91 | -59.86 |
| ngspice's default tolerances, largest step 5 ps | -59.91 | -59.86 |
| ngspice's default tolerances and step control (tran 100p 300n) | -59.90 | -59.87 |

The default tolerances change nothing at these levels. The optical node gives 1 V per mW, so a product at -60 dBc of the full-scale tone is about 0.37 mV, far above ngspice's default vntol of 1 uV. The tighter tolerances stay in the benches because the corrected IM3 of the block will lie 10 dB or more further down.

The laser's own IM3 lies 34 dB below the cubic's (see below), so it can move the check by at most 0.17 dB, which is about the 0.1 to 0.16 dB seen.

## The laser alone

`python3 -m selmora.budget` at commit 4054cb0 drove the laser model with an ideal two-tone current at 200 and 210 MHz and read the optical output. The rows at 20 mA peak to peak use the smallest swing that the modulation-current row allows.

| Bias (mA) | Tones (mA peak to peak) | IM2 at 10 MHz (dBc) | IM2 at 410 MHz (dBc) | IM3 at 190 MHz (dBc) | IM3 at 220 MHz (dBc) |
|---|---|---|---|---|---|
| 30 | 26 | -104.4 | -67.6 | -95.9 | -93.6 |
| 30 | 20 | -107.0 | -70.4 | -101.4 | -99.1 |
| 20 | 26 | -59.4 | -46.2 | -53.9 | -52.8 |
| 20 | 20 | -95.2 | -57.6 | -81.7 | -79.4 |

At the nominal 30 mA bias the laser is nearly linear at 200 MHz: its IM3 lies near -94 dBc, so the IM3 that the cube path has to cancel is almost all the driver's own. The IM2 at 410 MHz (-68 dBc) is the laser's largest product. At 20 mA bias the full-scale swing reaches down to 7 mA, below the 7.8 mA threshold, and the clipping raises IM3 to -53 dBc. The block must therefore hold its bias well above threshold plus half the swing at every corner.
