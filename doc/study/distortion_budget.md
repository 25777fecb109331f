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

`python3 -m selmora.budget driver` runs the block at tt and ss_hot, one corner after the other (`--jobs 2` runs both at once). Each corner gets its own folder under build/budget_driver with the corner header that selmora.trim writes, and two decks. Each deck holds two passes, one with the weights at zero and one with the corner's codes from trim/codes.toml. The decks use the twotone bench's stimulus, tolerances and transient (20 ps steps, a coherent 100 ns record from 200 ns, no window), and every product is read over the mean of the two tones.

In the resistor deck the laser, the bond wire and the pad are taken out, and a plain resistor with a zero-volt sense source is placed from VDD to OUT. The products are read in its current. The resistor is not computed from the model. It is read from the op of the laser deck at weights zero, as the laser's terminal voltage (VDD less OUT) over the laser current. Its load line then passes through the laser's operating point, so the block settles at exactly the same OUT. The command fails when OUT at weights zero differs by more than 1 mV between the two decks.

The run below was made at commit 796d99a on build/cells/laser_driver.spice (sha256 7a795e786eaf), the netlist that trim/codes.toml was found on. The command also named the untracked sizing/laser_driver.hand.toml, which the build does not read. The run took 10 minutes on one ngspice thread. The operating points are listed first. OUT lowest is the least OUT over the record, and the cascode margin is the least VDS less vdsat of the summer cascode MSC over the record.

| Corner | Load | Weights | W2 | W3 | Resistor (ohm) | VDD (V) | OUT at the op (V) | Load current (mA) | OUT lowest (V) | Cascode margin (V) | Settling (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | resistor | zero | 0 | 0 | 34.32 | 3.300 | 2.2655 | 30.146 | 1.789 | 0.504 | 0.016 |
| tt | resistor | codes | -16 | -18 | 34.32 | 3.300 | 2.2644 | 30.176 | 1.786 | 0.502 | 0.014 |
| tt | laser | zero | 0 | 0 | none | 3.300 | 2.2655 | 30.146 | 2.191 | 0.838 | 0.010 |
| tt | laser | codes | -16 | -18 | none | 3.300 | 2.2653 | 30.176 | 2.191 | 0.839 | 0.010 |
| ss_hot | resistor | zero | 0 | 0 | 47.95 | 2.970 | 1.7928 | 24.553 | 1.311 | 0.081 | 0.015 |
| ss_hot | resistor | codes | -10 | -23 | 47.95 | 2.970 | 1.7851 | 24.713 | 1.307 | 0.077 | 0.014 |
| ss_hot | laser | zero | 0 | 0 | none | 2.970 | 1.7928 | 24.553 | 1.738 | 0.418 | 0.012 |
| ss_hot | laser | codes | -10 | -23 | none | 2.970 | 1.7919 | 24.716 | 1.737 | 0.418 | 0.011 |

The products in the resistor current are given below.

| Corner | Load | Weights | Signal | IM2 at 10 MHz (dBc) | IM2 at 410 MHz (dBc) | IM3 at 190 MHz (dBc) | IM3 at 220 MHz (dBc) |
|---|---|---|---|---|---|---|---|
| tt | resistor | zero | resistor current | -34.7 | -33.1 | -45.0 | -44.8 |
| tt | resistor | codes | resistor current | -40.5 | -32.4 | -65.1 | -63.7 |
| ss_hot | resistor | zero | resistor current | -31.5 | -28.9 | -43.8 | -43.6 |
| ss_hot | resistor | codes | resistor current | -33.7 | -28.2 | -56.2 | -55.4 |

At weights zero the driver alone gives IM3 near -45 dBc at tt and -44 dBc at ss_hot, and IM2 of -29 to -35 dBc. The codes remove 19 dB of IM3 at tt and 12 dB at ss_hot. They lower the IM2 at 10 MHz by 6 and 2 dB and leave the IM2 at 410 MHz 0.7 dB higher.

Note that the resistor matches the laser at DC only. At the peak of the current a resistor of 34 to 48 ohm pulls OUT down by 0.48 V, where the laser pulls it down by 55 to 75 mV, because the laser's incremental resistance is far below its static one. At ss_hot the lowest OUT leaves MSC only 0.08 V above vdsat, against 0.42 V with the laser. MSC stays in saturation, but the driver's output current is no longer independent of its load, as the next section shows.

## The driver and the laser

The laser deck is the twotone bench's own circuit, with the pad, bond wire and laser model of benches/laser_driver/load.inc. The products are read both in the optical output and in the laser current. Two more rows are formed from the phasors, each taken over its own mean tone. The optical output less the laser current is what the laser itself adds to the current it is given. The resistor current less the laser current is how much the driver's output changes when the laser is replaced by the resistor. These figures come from the same run as the tables above.

| Corner | Load | Weights | Signal | IM2 at 10 MHz (dBc) | IM2 at 410 MHz (dBc) | IM3 at 190 MHz (dBc) | IM3 at 220 MHz (dBc) |
|---|---|---|---|---|---|---|---|
| tt | laser | zero | optical output | -37.9 | -34.8 | -45.5 | -45.4 |
| tt | laser | zero | laser current | -37.9 | -35.0 | -45.5 | -45.3 |
| tt | laser | codes | optical output | -48.2 | -33.4 | -68.4 | -67.8 |
| tt | laser | codes | laser current | -48.2 | -33.6 | -68.1 | -67.3 |
| tt | laser | zero | optical less laser current | -95.7 | -65.4 | -95.2 | -93.8 |
| tt | laser | codes | optical less laser current | -100.2 | -66.9 | -91.9 | -89.9 |
| tt | resistor and laser | zero | resistor less laser current | -45.2 | -45.1 | -68.9 | -69.0 |
| tt | resistor and laser | codes | resistor less laser current | -45.1 | -45.5 | -68.0 | -68.3 |
| ss_hot | laser | zero | optical output | -37.0 | -31.2 | -46.4 | -46.1 |
| ss_hot | laser | zero | laser current | -37.0 | -31.5 | -46.3 | -46.1 |
| ss_hot | laser | codes | optical output | -41.9 | -29.9 | -70.2 | -69.1 |
| ss_hot | laser | codes | laser current | -41.9 | -30.1 | -71.0 | -70.3 |
| ss_hot | laser | zero | optical less laser current | -93.5 | -62.4 | -97.1 | -95.1 |
| ss_hot | laser | codes | optical less laser current | -96.4 | -62.9 | -89.3 | -87.4 |
| ss_hot | resistor and laser | zero | resistor less laser current | -38.1 | -37.4 | -55.2 | -55.4 |
| ss_hot | resistor and laser | codes | resistor less laser current | -37.9 | -37.6 | -54.8 | -54.9 |

The IM3 in the optical output is the driver's. At weights zero it equals the IM3 of the laser current within 0.1 dB at both corners, and the laser's own IM3 lies near -95 dBc, 50 dB further down, in line with the laser alone above. The codes take the optical IM3 from -45.4 to -67.8 dBc at tt and from -46.1 to -69.1 dBc at ss_hot (22.4 and 23.0 dB, as in trim/report.md). Everything they remove is the driver's IM3. The laser's own IM3 rises to about -90 dBc with the codes but stays 18 dB or more below the residual, so the laser does not yet limit the correction.

The IM2 at 10 MHz is also the driver's (the laser adds -94 to -100 dBc). At 410 MHz the laser adds its largest product, -62 to -67 dBc, which moves the optical IM2 by only 0.2 to 0.3 dB. The codes lower the IM2 at 10 MHz by 10.3 dB at tt and 4.9 dB at ss_hot, and raise the IM2 at 410 MHz by 1.4 and 1.3 dB, because on this schematic no W2 code reduces both products at once (trim/report.md). The laser's share at 410 MHz is 30 dB below the driver's, so it is not the laser that holds IM2 up either.

The driver's output depends on its load more than a current source would. At tt the resistor changes the driver's IM3 by a product at -69 dBc, which is 0.5 dB at weights zero but as large as the residual once the codes are set, and its IM2 by a product at -45 dBc. At ss_hot the change reaches -55 dBc in IM3 and -38 dBc in IM2, so the resistor shows 2.5 dB more IM3 at weights zero and a residual of -55.4 dBc against -70.3 dBc with the laser. The codes found on the laser therefore do not carry over to a resistor load. We put the difference down to the 0.48 V swing at OUT acting on MSC, through its output conductance and its drain capacitance, and have not separated the two. The resistor deck also has no pad or bond wire, but these are linear and add no products of their own. For the distortion budget of the block the laser deck is the one to use, and the resistor is only a fair stand-in for the driver's IM3 at tt before correction.
