===========
Review runs
===========

The laser driver's signal takes two routes to the laser. The linear pair's
difference current enters the leg input X of the current summer, whose leg
mirror copies it ten times into the laser. The square and cube paths feed the
inputs Y2 and Y3 of the two weight DACs, which steer a signed share of that
current into the same node X, so every correction goes through the same leg.
Four findings of the design review (R1 to R4 in doc/design_review.rst) are
about how well that works on the schematic: the swing that reaches the laser,
whether the codes move the laser's DC, whether a correction keeps its phase at
every magnitude, and whether the leg mirror adds distortion of its own. Each
names a run, and ``selmora.review`` makes those runs and judges them.

Running them
============

``make review`` rebuilds the block's netlist and runs all four.
``python3 -m selmora.review R2`` runs one finding (any list of R1 to R4 may be
given). At most three ngspice runs go at once (``REVIEW_JOBS`` or ``--jobs``),
each on one thread, in a folder of its own under build/review. Each finding's
figures are printed and written to build/review/R1.txt to R4.txt, and all of
them to build/review/review.txt. The command exits with 1 when a finding fails
its limit or cannot be judged, and a failed run leaves only the findings that
need it unjudged.

The run takes a copy of build/cells/laser_driver.spice at the start and uses
it throughout, so a rebuild during the run changes nothing. Its first line
names the copy's sha256, the commit and the design files that differ from it.
The corner headers come from ``selmora.corners.write_header``, as in
``make trim``. R1 compares them line by line with the header.spice that
signoff writes for its own runs and fails on any difference. The weight codes
are set by alterparam and reset passes, one deck per corner where the passes
share a circuit. There is no mismatch in any run, and the headers carry
signoff's fixed seed of 1.

The tests in tests/test_review.py hold every figure just past its limit, check
the phase of IM3 against a cubic with a known delay, worked by hand, and run
one small ngspice deck that checks the sine phase and the complex records the
runs rely on.

The first run
=============

The figures below come from ``make review`` on the working tree at commit
ef39881 with uncommitted changes (block.py, cube.py, linear.py and square.py
under selmora/laser_driver, sizing/laser_driver.toml and
signoff/laser_driver.toml), netlist sha256 e0b8497a5302, with the codes of
trim/codes.toml as committed. Those design changes were committed soon after
as bd32ba4, and a clean export of bd32ba4 builds the same netlist, so the
figures hold for bd32ba4. The 12 runs took 5.6 minutes on a shared machine.
The design was still changing while this was written, so these are a first
run and ``make review`` is meant to be rerun at the end.

.. list-table::
   :header-rows: 1

   * - Finding
     - Limit
     - Result
   * - R1
     - imod_pp_ma at least 20 mA at ss_hot, sf_hot and tt, and 22 mA at
       ss_hot (the plan's full scale)
     - fails at ss_hot (14.90 mA) and sf_hot (17.39 mA)
   * - R2
     - laser DC within 1 mA of weights zero from -63 to 63 on both DACs, and
       the cube DAC's full scale at least 3 times the IM3 to cancel, at ss_hot
       and ff_cold
     - holds (largest shift +0.43 mA, least reach 4.61)
   * - R3
     - phase of each DAC's correction within 10 degrees over codes 4 to 63 at
       190 and 220 MHz, at ss_hot and ff_cold
     - holds (largest spread 2.44 degrees)
   * - R4
     - the pair's IM3 at least 15 dB above the leg mirror's at ss_hot, leg
       pole at least 800 MHz and moving by at most 20 % over the swing
     - fails on the IM3 margin (9.7 dB), holds on the pole

R1: modulation current
======================

signoff runs its own ac and twotone benches on the frozen netlist, with
``signoff sim build/review/netlist/laser_driver.toml ac twotone --schematic
--corner C --samples 0 -j 1``. That configuration is signoff/laser_driver.toml
with the schematic line pointed at the copy. ``--samples 0`` keeps the
mismatch row's 30 samples out. imod_pp_ma is the twotone bench's own figure.
The hand estimate is the ac bench's gain from the differential input to the
laser current at 205 MHz (read between the sweep's points in log gain against
log frequency) times the full-scale input of 0.4 V peak to peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low-frequency swing (mA pp)
     - Gain at 205 MHz (mS)
     - Hand estimate (mA pp)
     - imod_pp_ma (mA)
   * - ss_hot
     - 20.50
     - 36.86
     - 14.74
     - 14.90
   * - sf_hot
     - 21.58
     - 43.84
     - 17.54
     - 17.39
   * - tt
     - 26.42
     - 59.59
     - 23.84
     - 23.84

The hand estimate agrees with the twotone figure within 1 % at every corner,
so the swing is lost in the small-signal response and not to compression. At
ss_hot the gain at 205 MHz lies 2.9 dB below the low-frequency gain, and even
the low-frequency swing (20.5 mA) is short of the plan's 26 mA. The finding
does not hold on this schematic.

R2: laser DC and the reach of the cube DAC
==========================================

The DC deck is benches/laser_driver/op.sp's circuit (inputs idle at 1.65 V)
with one op pass for each setting: W2 at -63, -32, -16, 0, 16, 32 and 63 with
W3 at 0, the same for W3, both DACs at the four combinations of ±63, and the
corner's trimmed codes. The reach deck is benches/laser_driver/twotone.sp's
circuit with four passes (W3 at 0, 63, -63 and 16, W2 at 0). Each IM3 product
is read as a phasor in the laser current by the coherent FFT over the bench's
100 ns record after 200 ns, and its reach is the change from weights zero to
full code over the product at weights zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Laser at weights zero (mA)
     - W2 at ±63 (mA)
     - W3 at ±63 (mA)
     - Both at ±63 (mA)
   * - ss_hot
     - 30.94
     - +0.12
     - +0.31
     - +0.43
   * - ff_cold
     - 47.51
     - -0.20
     - -0.15
     - -0.36

Every shift is the same for either sign and grows in proportion to the
magnitude, and the two DACs add. The largest shift is 0.43 mA, so the DC part
holds. As a second simulation of the shift, the pass at the trimmed codes is
held against the op bench (run by signoff) at both corners. They agree to the
last printed digit (+0.2073 mA at ss_hot and -0.1675 mA at ff_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Product
     - IM3 at weights zero (uA)
     - Change at W3 = 63 (uA)
     - Change at W3 = -63 (uA)
     - Least reach
   * - ss_hot
     - 190 MHz
     - 8.06
     - 67.45
     - 65.44
     - 8.12
   * - ss_hot
     - 220 MHz
     - 7.53
     - 67.39
     - 65.20
     - 8.66
   * - ff_cold
     - 190 MHz
     - 52.43
     - 247.86
     - 243.74
     - 4.65
   * - ff_cold
     - 220 MHz
     - 52.97
     - 248.77
     - 244.28
     - 4.61

The least reach is 4.61 at ff_cold, above 3, so R2 holds. The same passes
give the twotone bench's correction phase (im3_phase_deg, in the optical
output) at full code: -151.9 and +32.5 degrees at ss_hot for W3 at 63 and -63,
and +176.8 and -4.2 degrees at ff_cold. The sign that cancels is the one near
0, so at ss_hot the full-scale correction lies 32.5 degrees off the IM3 it
must cancel.

R3: phase of the correction over the code
=========================================

We inject 1 A of ac current into a DAC's input Y (Y2 for W2, Y3 for W3) and
read the laser current, with that DAC at 0, 4, 16, 32 and 63, the other at 0
and the inputs at their common mode (benches/laser_driver/review/dac_ac.sp).
Y2 and Y3 are inner nets of the block, so the deck uses a copy of the block's
top cell that brings them out as ports (review_probe, written by the run into
build/review/netlist/probe.spice). The correction of a code is its response
less the response at code 0, as in the twotone bench, which takes the
correction as the coded run less the run at weights zero. The sign is not
stepped because the sign switches sit in the paths, ahead of Y, so the DAC
sees the same input at either sign.

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC
     - Spread at 190 MHz (deg)
     - Spread at 220 MHz (deg)
     - Response at code 0 (codes)
   * - ss_hot
     - W2
     - 2.17
     - 2.44
     - 0.57 to 0.63
   * - ss_hot
     - W3
     - 1.66
     - 1.90
     - 0.11 to 0.17
   * - ff_cold
     - W2
     - 1.94
     - 2.21
     - 0.37 to 0.40
   * - ff_cold
     - W3
     - 1.38
     - 1.59
     - 0.07

The phase moves steadily with the code, by at most 2.44 degrees from code 4
to 63, so R3 holds. The response at code 0 is the DAC's feedthrough,
expressed in codes of its full-scale response. The square DAC passes about
0.6 of a code at ss_hot with every unit dumped, which the subtraction removes
from the spread but which still reaches the laser.

To check the method, we compare the turn of the correction from code 16 to
code 63 in the ac with the same turn in time domain. The reach deck of R2 has
passes at W3 = 0, 16 and 63, and the turn there is the angle of
(P63 - P0) less that of (P16 - P0) for each IM3 product P of the laser
current. The two agree within 0.14 degrees (ss_hot: 1.09 against 1.10 at
190 MHz, 1.26 against 1.27 at 220 MHz; ff_cold: 0.92 against 1.04 and 1.07
against 1.21). The run fails when they differ by more than 3 degrees.

R4: distortion of the leg mirror
================================

Three decks at ss_hot, all at weights zero, each with the twotone bench's
stimulus, tolerances and record:

* leg_block.sp is the block with a 0 V source between X and the summer's
  input (review_probe again). It gives the current into the leg, its tones
  and the level of X.
* leg_ideal_input.sp holds the inputs at the common mode and puts two ideal
  current tones into X, at the amplitude and phase that leg_block measured.
  Everything else is the real block, so the leg sees its real DC and the real
  load on X. Three ac passes then read the leg's bandwidth (X to laser
  current) with its input current moved by minus the tones' peak, zero, and
  plus the peak.
* pair_ideal_mirror.sp is the block without its summer (review_pair). A
  voltage source holds X at the level from leg_block, and an F source copies
  ten times its current into a resistor. The laser is left out because a
  forced current does not care what it drives, and with a forced current
  ngspice did not always find the laser's operating point.

IM3 is given in dBc of the mean tone of the same signal, and its phase against
the axis of a memoryless nonlinearity (2 angle(tone 1) - angle(tone 2) for the
190 MHz product). A memoryless compressing cubic gives 180 degrees, and memory
turns the product away from that axis.

.. list-table::
   :header-rows: 1

   * - Case
     - Tone (mA)
     - IM3 190 MHz (dBc)
     - IM3 220 MHz (dBc)
     - Phase 190 MHz (deg)
     - Phase 220 MHz (deg)
   * - block, laser current
     - 3.795
     - -53.5
     - -54.0
     - +173.3
     - +177.5
   * - block, leg input
     - 0.432
     - -53.7
     - -54.3
     - +165.0
     - +167.7
   * - ideal input into the real leg, laser current
     - 3.920
     - -62.8
     - -63.9
     - -98.3
     - -96.0
   * - ideal input into the real leg, leg input
     - 0.446
     - -70.4
     - -68.9
     - -59.5
     - -60.9
   * - pair into the ideal mirror, mirror output
     - 4.176
     - -53.2
     - -53.7
     - +162.8
     - +164.4

The pair's IM3 lies 9.7 dB (190 MHz) and 10.2 dB (220 MHz) above the leg
mirror's, short of 15 dB, so R4 fails on this schematic. The mirror's own IM3
lies about 96 degrees off the axis, in quadrature, which is the memory that
the finding describes. The leg's bandwidth is 1313 MHz at the quiescent
current (2.87 mA into X) and 1268 and 1334 MHz at ±0.863 mA, a move of 5.1 %,
so the pole part of the rule holds.

Note that the ideal tones reach the leg input 3.4 % larger than the pair's do
in the block (0.446 against 0.432 mA), which makes the mirror's IM3 read about
0.6 dB high. That does not change the verdict. Even with ideal tones at X, the
current that enters the leg carries IM3 at -69 to -70 dBc, so part of the
mirror's distortion is already at its input.
