# Distortion budget

This study splits the distortion of the driven laser between the laser and the driver. The block's IM3 row is read in the optical output, so we need to know how much of what we cancel comes from the laser itself. The laser is driven alone by an ideal current first, and then the block's schematic is run into a plain resistor and into the laser model at tt and ss_hot.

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

## The driver into a resistor

`python3 -m selmora.budget driver` runs the block at tt and ss_hot, one corner after the other (`--jobs 2` runs both at once). Each corner gets its own folder under build/budget_driver with the corner header that selmora.trim writes, and two decks. Each deck holds two passes, one with the weights at zero and one with the corner's codes from trim/codes.toml. The decks use the twotone bench's stimulus, tolerances and transient (40 ps steps, a coherent 100 ns record from 200 ns, no window), and every product is read over the mean of the two tones.

In the resistor deck the laser, the bond wire and the pad are taken out, and a plain resistor with a zero-volt sense source is placed from VDD to OUT. The products are read in its current. The resistor is not computed from the model. It is read from the op of the laser deck at weights zero, as the laser's terminal voltage (VDD less OUT) over the laser current. Its load line then passes through the laser's operating point, so the block settles at exactly the same OUT. The command fails when OUT at weights zero differs by more than 1 mV between the two decks.

The run below was made at commit 5c8c061 on build/cells/laser_driver.spice (sha256 4224b2b6171b), the optimiser's sizing with the codes of `make trim`, on one ngspice thread. The operating points are listed first. OUT lowest is the least OUT over the record, and the cascode margin is the least VDS less vdsat of the summer cascode MSC over the record.

| Corner | Load | Weights | W2 | W3 | Resistor (ohm) | VDD (V) | OUT at the op (V) | Load current (mA) | OUT lowest (V) | Cascode margin (V) | Settling (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | resistor | zero | 0 | 0 | 40.46 | 3.300 | 2.2917 | 24.922 | 1.733 | 0.438 | 0.024 |
| tt | resistor | codes | 22 | -17 | 40.46 | 3.300 | 2.2905 | 24.950 | 1.740 | 0.443 | 0.026 |
| tt | laser | zero | 0 | 0 | none | 3.300 | 2.2917 | 24.922 | 2.218 | 0.846 | 0.021 |
| tt | laser | codes | 22 | -17 | none | 3.300 | 2.2915 | 24.951 | 2.219 | 0.846 | 0.020 |
| ss_hot | resistor | zero | 0 | 0 | 55.19 | 2.970 | 1.8105 | 21.009 | 1.259 | 0.027 | 0.025 |
| ss_hot | resistor | codes | -8 | -22 | 55.19 | 2.970 | 1.8021 | 21.163 | 1.256 | 0.024 | 0.020 |
| ss_hot | laser | zero | 0 | 0 | none | 2.970 | 1.8105 | 21.009 | 1.755 | 0.421 | 0.022 |
| ss_hot | laser | codes | -8 | -22 | none | 2.970 | 1.8098 | 21.165 | 1.755 | 0.421 | 0.021 |

The products in the resistor current are given below.

| Corner | Load | Weights | Signal | IM2 at 10 MHz (dBc) | IM2 at 410 MHz (dBc) | IM3 at 190 MHz (dBc) | IM3 at 220 MHz (dBc) |
|---|---|---|---|---|---|---|---|
| tt | resistor | zero | resistor current | -35.6 | -34.3 | -44.8 | -44.6 |
| tt | resistor | codes | resistor current | -34.7 | -33.2 | -65.0 | -63.3 |
| ss_hot | resistor | zero | resistor current | -31.6 | -32.1 | -43.1 | -42.7 |
| ss_hot | resistor | codes | resistor current | -33.6 | -30.4 | -54.0 | -53.0 |

At weights zero the driver alone gives IM3 near -45 dBc at tt and -43 dBc at ss_hot, and IM2 of -31 to -36 dBc. The codes remove 18.7 dB of the worse IM3 product at tt and 10.3 dB at ss_hot. They move the IM2 products by -2.0 to +1.7 dB.

Note that the resistor matches the laser at DC only. At the peak of the current a resistor of 40 to 55 ohm pulls OUT down by 0.55 V, where the laser pulls it down by 55 to 75 mV, because the laser's incremental resistance is far below its static one. At ss_hot the lowest OUT leaves MSC only 0.027 V above vdsat, against 0.42 V with the laser, so with the resistor the summer cascode is at the edge of triode at the peak. The driver's output current is then no longer independent of its load, as the next section shows.

## The driver and the laser

The laser deck is the twotone bench's own circuit, with the pad, bond wire and laser model of benches/laser_driver/load.inc. The products are read both in the optical output and in the laser current. Two more rows are formed from the phasors, each taken over its own mean tone. The optical output less the laser current is what the laser itself adds to the current it is given. The resistor current less the laser current is how much the driver's output changes when the laser is replaced by the resistor. These figures come from the same run as the tables above.

| Corner | Load | Weights | Signal | IM2 at 10 MHz (dBc) | IM2 at 410 MHz (dBc) | IM3 at 190 MHz (dBc) | IM3 at 220 MHz (dBc) |
|---|---|---|---|---|---|---|---|
| tt | laser | zero | optical output | -39.6 | -34.3 | -45.4 | -45.2 |
| tt | laser | zero | laser current | -39.6 | -34.5 | -45.3 | -45.1 |
| tt | laser | codes | optical output | -38.2 | -33.3 | -69.0 | -68.3 |
| tt | laser | codes | laser current | -38.2 | -33.5 | -67.6 | -66.5 |
| tt | laser | zero | optical less laser current | -92.6 | -61.3 | -87.1 | -84.6 |
| tt | laser | codes | optical less laser current | -92.1 | -61.6 | -82.8 | -80.7 |
| tt | resistor and laser | zero | resistor less laser current | -44.2 | -44.9 | -68.2 | -68.4 |
| tt | resistor and laser | codes | resistor less laser current | -44.2 | -45.1 | -69.5 | -69.8 |
| ss_hot | laser | zero | optical output | -38.1 | -31.8 | -46.2 | -45.7 |
| ss_hot | laser | zero | laser current | -38.1 | -32.2 | -46.2 | -45.7 |
| ss_hot | laser | codes | optical output | -43.5 | -30.3 | -69.0 | -68.5 |
| ss_hot | laser | codes | laser current | -43.5 | -30.6 | -70.4 | -71.3 |
| ss_hot | laser | zero | optical less laser current | -89.9 | -59.0 | -84.5 | -82.1 |
| ss_hot | laser | codes | optical less laser current | -92.7 | -59.6 | -81.8 | -79.7 |
| ss_hot | resistor and laser | zero | resistor less laser current | -37.1 | -36.4 | -53.1 | -53.1 |
| ss_hot | resistor and laser | codes | resistor less laser current | -36.9 | -36.6 | -52.8 | -52.8 |

The IM3 in the optical output is the driver's. At weights zero it equals the IM3 of the laser current within 0.1 dB at both corners. The codes take the worse optical IM3 product from -45.2 to -68.3 dBc at tt and from -45.7 to -68.5 dBc at ss_hot (23.1 and 22.8 dB, close to the 23.1 and 22.7 dB of trim/report.md). The laser's own IM3 lies at -85 to -87 dBc at tt and -82 to -85 dBc at ss_hot, 8 to 13 dB higher than on the hand sizing, because the optimiser's sizing biases the laser lower (24.9 mA at tt and 21.0 mA at ss_hot, against 30.1 and 24.6 mA). With the codes it rises to about -80 dBc and stays 11 to 14 dB below the residual, so the laser begins to matter for the correction, though it does not yet limit it.

The IM2 at 10 MHz is the driver's (the laser adds -90 to -93 dBc). At 410 MHz the laser adds its largest product, -59 to -61 dBc, 27 dB below the optical IM2. The codes lower the IM2 at 10 MHz by 5.4 dB at ss_hot and raise it by 1.4 dB at tt, and raise the IM2 at 410 MHz by 1.0 and 1.5 dB, because on this schematic no W2 code reduces both products at once (trim/report.md, doc/sizing.rst). It is the driver, not the laser, that holds IM2 up.

The driver's output depends on its load more than a current source would. At tt the resistor changes the driver's IM3 by a product near -69 dBc, about as large as the residual once the codes are set, and its IM2 by a product at -44 dBc. At ss_hot the change reaches -53 dBc in IM3 and -36 dBc in IM2, so the resistor shows 3 dB more IM3 at weights zero and a residual of -53.0 dBc against -71.3 dBc in the laser current. The codes found on the laser therefore do not carry over to a resistor load. We put the difference down to the 0.55 V swing at OUT acting on MSC, which is near triode at the peak at ss_hot, and have not separated its output conductance from its drain capacitance. The resistor deck also has no pad or bond wire, but these are linear and add no products of their own. For the distortion budget of the block the laser deck is the one to use, and the resistor is only a fair stand-in for the driver's IM3 at tt before correction (selmora:miss:budget_resistor_swing).

The first run of this command, at commit 796d99a on the hand sizing with its codes and a 20 ps step, gave the same picture with a laser 50 dB below the residual IM3, and the resistor's lowest OUT 0.48 V down.
