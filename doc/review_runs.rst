===========
Review runs
===========

The laser driver's signal takes two routes to the laser. The linear pair's
difference current enters the leg input X of the current summer, whose leg
mirror copies it N = 12 times into the laser (``ratio`` in ``[summer]`` of
sizing/laser_driver.toml). The square and cube paths feed the inputs Y2 and Y3
of the two weight DACs, which steer a signed share of that current into the same
node X, so every correction goes through the same leg.
Four findings of the design review (R1 to R4 in doc/design_review.rst) are
about how well that works on the schematic: the swing that reaches the laser,
whether the codes move the laser's DC, whether a correction keeps its phase at
every magnitude, and whether the leg mirror adds distortion of its own. Each
names a run, and ``selmora.review`` makes those runs and judges them. Unless
a run says otherwise, it drives INP and INN from ideal voltage sources.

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

The run of the frozen design
============================

The figures below come from ``make review`` on the frozen design, at commit
adba57d with uncommitted changes. The first line of build/review/review.txt
reads:

.. code-block:: text

   selmora.review on build/cells/laser_driver.spice (sha256 7a795e786eaf) at commit adba57d with uncommitted changes in signoff/laser_driver.toml, signoff/pending, sizing/laser_driver.toml, 12 runs in 5.3 minutes

Those changes are the ``[[fault]]`` entries, the pending list and two comments in
the sizing file, so the netlist is the one that ``make trim`` used for the
committed trim/codes.toml and that ``signoff run signoff/laser_driver.toml``
simulated on the same tree. The changes were committed as a713f48 while the run
was going, which alters no netlist source, so the figures hold for a713f48. The 12 runs took 5.3 minutes on a shared machine,
at most three at once.

.. list-table::
   :header-rows: 1

   * - Finding
     - Limit
     - Result
   * - R1
     - imod_pp_ma at least 20 mA at ss_hot, sf_hot and tt, and 22 mA at
       ss_hot (R1's full scale)
     - fails at ss_hot on the 22 mA (21.94 mA), holds on the 20 mA at all
       three corners
   * - R2
     - laser DC within 1 mA of weights zero from -63 to 63 on both DACs, and
       the cube DAC's full scale at least 3 times the IM3 to cancel, at ss_hot
       and ff_cold
     - fails on the reach (least 2.94 at ss_hot), holds on the DC (largest
       shift +0.53 mA)
   * - R3
     - phase of each DAC's correction within 10 degrees over codes 4 to 63 at
       190 and 220 MHz, at ss_hot and ff_cold
     - holds (largest spread 4.11 degrees)
   * - R4
     - the pair's IM3 at least 15 dB above the leg mirror's at ss_hot, leg
       pole at least 800 MHz and moving by at most 20 % over the swing
     - fails on the IM3 margin (5.1 dB), holds on the pole (1176 MHz, moving
       16.1 %)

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
     - 25.20
     - 54.83
     - 21.93
     - 21.94
   * - sf_hot
     - 25.87
     - 56.14
     - 22.46
     - 22.48
   * - tt
     - 32.33
     - 73.41
     - 29.37
     - 29.23

The hand estimate agrees with the twotone figure within 0.5 % at every corner,
so the swing is lost in the small-signal response and not to compression. At
ss_hot and sf_hot the gain at 205 MHz lies 1.2 dB below the low-frequency gain
(0.8 dB at tt), and even the low-frequency swing at ss_hot (25.2 mA) is short of
R1's 26 mA. imod_pp_ma meets 20 mA at all three corners, but at ss_hot it
falls 0.06 mA short of R1's 22 mA, so the finding does not hold. The
sign-off run of the same tree reads the same three figures.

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
     - 24.55
     - +0.15
     - +0.38
     - +0.53
   * - ff_cold
     - 38.30
     - -0.24
     - -0.19
     - -0.43

Every shift is the same for either sign and grows in proportion to the
magnitude, and the two DACs add. The largest shift is 0.53 mA, so the DC part
holds. As a second simulation of the shift, the pass at the trimmed codes
(W2 = -10 and W3 = -23 at ss_hot, -27 and -14 at ff_cold) is held against the
op bench (run by signoff) at both corners. They agree to the last printed digit
(+0.1624 mA at ss_hot and -0.1459 mA at ff_cold).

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
     - 26.99
     - 84.41
     - 81.72
     - 3.03
   * - ss_hot
     - 220 MHz
     - 27.87
     - 84.99
     - 81.87
     - 2.94
   * - ff_cold
     - 190 MHz
     - 59.70
     - 302.29
     - 295.59
     - 4.95
   * - ff_cold
     - 220 MHz
     - 60.92
     - 303.98
     - 296.52
     - 4.87

The least reach is 2.94 at ss_hot (220 MHz, W3 at -63), just under 3, so R2
fails on the reach. ff_cold holds with 4.87. The same passes give the twotone
bench's correction phase (im3_phase_deg, in the optical output) at full code:
+178.3 and -3.2 degrees at ss_hot for W3 at 63 and -63, and -177.9 and +2.6
degrees at ff_cold. The sign that cancels is the one near 0, which is the
negative one at both corners as in the trim codes, and the full-scale
correction lies within 3.2 degrees of the IM3 it must cancel. At ss_hot that
sign reaches 3.03 and 2.94 times the two products.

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
     - 3.70
     - 4.11
     - 1.21 to 1.57
   * - ss_hot
     - W3
     - 1.27
     - 1.46
     - 0.44 to 0.56
   * - ff_cold
     - W2
     - 3.13
     - 3.54
     - 0.48 to 0.66
   * - ff_cold
     - W3
     - 0.95
     - 1.09
     - 0.20 to 0.26

The phase moves steadily with the code, by at most 4.11 degrees from code 4
to 63, so R3 holds. The response at code 0 is the DAC's feedthrough,
expressed in codes of its full-scale response. The square DAC passes 1.2 to
1.6 codes at ss_hot with every unit dumped, which the subtraction removes from
the spread but which still reaches the laser.

To check the method, we compare the turn of the correction from code 16 to
code 63 in the ac with the same turn in time domain. The reach deck of R2 has
passes at W3 = 0, 16 and 63, and the turn there is the angle of
(P63 - P0) less that of (P16 - P0) for each IM3 product P of the laser
current. The two agree within 0.15 degrees. At ss_hot the ac gives 0.86 and
1.01 degrees at 190 and 220 MHz against 0.97 and 1.16 in time domain, and at
ff_cold 0.62 and 0.72 against 0.63 and 0.73. The run fails when they differ by
more than 3 degrees.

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
  N times its current into a resistor, with N read from the sizing file. The
  laser is left out because a forced current does not care what it drives,
  and with a forced current ngspice did not always find the laser's operating
  point.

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
     - 5.598
     - -46.3
     - -46.1
     - -146.5
     - -142.8
   * - block, leg input
     - 0.511
     - -47.3
     - -47.3
     - -160.2
     - -157.5
   * - ideal input into the real leg, laser current
     - 5.842
     - -52.8
     - -52.2
     - -78.4
     - -76.7
   * - ideal input into the real leg, leg input
     - 0.533
     - -60.8
     - -58.9
     - -53.9
     - -55.7
   * - pair into the ideal mirror, mirror output
     - 5.871
     - -47.0
     - -47.1
     - -169.9
     - -169.9

The pair's IM3 lies 5.8 dB (190 MHz) and 5.1 dB (220 MHz) above the leg
mirror's, short of 15 dB by about 10 dB, so R4 fails on this schematic. The
mirror's own IM3 lies at -78 and -77 degrees, near quadrature to the axis,
which is the memory that the finding describes. The leg's bandwidth is 1176 MHz at the
quiescent current (1.746 mA into X, with X at 1.068 V) and 1043 and 1233 MHz at
±1.021 mA, a move of 16.1 %, so the pole part of the rule holds.

Note that the ideal tones reach the leg input 4.4 % larger than the pair's do
in the block (0.533 against 0.511 mA), which makes the mirror's IM3 read about
0.7 dB high. That does not change the verdict. Even with ideal tones at X, the
current that enters the leg carries IM3 at -59 to -61 dBc, so part of the
mirror's distortion is already at its input.
