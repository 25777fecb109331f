==========================
Sizing, trim and mismatch
==========================

The block's sizes come from ``make size``, which searches a few devices of the
hand sizing with Optuna's TPE sampler on the schematic. The codes then come from
``make trim`` on the sized schematic, the bracket sweep checks them, and
``make mc`` runs the twotone bench over mismatch with the typical corner's codes.
This note gives the method of each and the figures of the runs that made the
committed files.

The search
==========

The hand sizing (sizing/laser_driver.hand.toml, explained in doc/laser_driver.rst)
is trial 0. Six sizes are searched, each on a grid that holds its hand value.

.. list-table::
   :header-rows: 1

   * - Variable
     - Device
     - Range
     - Why
   * - fold_length
     - MF, the fold mirror of the linear pair (fingers scale with the length)
     - 0.5 to 1.0 um in 0.1 um
     - the fold's output conductance carries supply ripple into X
   * - helper_length
     - MHX, the helper source at XH (fingers scale with the length)
     - 0.5 to 1.0 um in 0.1 um
     - the same, into the leg loop
   * - bias_source_fingers
     - MB and its cascode MBC, the leg's DC
     - 104 to 132 in 4
     - laser bias, swing and quiescent current
   * - reference_resistor_length
     - RREF
     - 12.5 to 14.5 um in 0.25 um
     - every current of the block
   * - delay_capacitor_side
     - CGP and CGN of the delay network
     - 15 to 19 um in 0.5 um
     - the lag of the pair's IM3 against the cube path's correction
   * - degeneration_length
     - RDEG
     - 0.5 to 1.0 um in 0.05 um
     - the pair's IM3 and its transconductance

A trial builds its netlist and runs at ss_hot, sf_hot and ff_cold, which bound
the rows on the schematic (modulation and ripple at ss_hot and sf_hot, the laser
bias at sf_hot and ff_cold, quiescent current at ff_cold). At each corner one
ngspice deck holds two twotone passes, at weights zero and at W2 = W3 = 32. A
straight line through the two gives each product against its own code, and the
codes are set on it as ``make trim`` sets them (W2 stays at 0 when its line is
flat, because IM2 gates nothing). The op, ac and ripple benches of the sign-off
then run at those codes. The trial's IM3 suppression is the line's prediction at
the codes, and its modulation current is the swing of the pass at weights zero.
The twotone passes run through spicelib (``NGspiceSimulator``), and op, ac and
ripple run through selmora.benches, the code that signoff runs, which starts
ngspice itself. Every ngspice run has one thread, and each corner of a trial has
a folder of its own under build/size.

The score of a trial is its worst normalised margin over modulation_current,
bandwidth, im3_suppression, ripple_rejection, quiescent_current and laser_bias,
taken from signoff/laser_driver.toml and its limits, less 0.02 times the largest
quiescent current over its 12 mA limit. A margin is (figure - min) / min or
(max - figure) / max, so -0.2 on ripple_rejection means 32 dB against 40. The
mismatch row is left out. The trials are asked in batches of six, so that the
18 corner runs of a batch share six cores, and told in order, so the run repeats
with its seed. TPE draws the first six trials (the hand sizing and five at random)
and models the rest, with the constant liar keeping the trials of one batch apart.
After the fixed count of trials, the best three distinct trials and the hand
sizing run at the other four corners, and the one with the best score over all
seven is written to sizing/laser_driver.toml, with the command, seed and trial
count in its first lines.

The score is the worst margin, so once one row cannot be met (ripple_rejection
on this schematic) the search is free to let every other row sink towards that
margin. The first search did exactly that with the laser bias: the kept trial
lowered the bias source from 120 to 112 fingers and left the bias at 21 mA at
ss_hot and sf_hot. Its spread over the corners had narrowed at the same time
(1.43 to 1 against 1.56 to 1 for the hand sizing, because the longer fold
follows VDD less), which for the first time leaves room to centre it in the
24 to 36 mA window. So ``make size`` ends with a second step,
``python3 -m selmora.size --centre``. It reads the laser bias of the kept
sizing from the op bench at weights zero at every corner, sets the bias
source's fingers (and its cascode's, in proportion) where the bias, taken as
proportional to them, lies deepest inside its window, and runs both sizings at
every corner as a trial does. The centred sizing is kept when its score is no
more than 0.01 below the searched one's and its laser-bias margin is larger.

The search on the schematic
===========================

``make size`` ran at commit 796d99a (the hand sizing file and the optimiser
were not committed yet, so its files name that commit with uncommitted changes)
with 24 trials, seed 11 and six workers. The search took 4 rounds of 18 corner
runs, and the finalists (trials 18, 7 and 12, and the hand sizing) ran at the
other four corners. Together that is 88 corner runs of 4 ngspice decks each,
352 transient passes, in about 50 minutes of wall time on the shared machine.
The trial codes in this run came from trim's rule as it stood then (the largest
worst-product suppression of the straight line), which on a straight line puts
the code at the same place as the crossing rule used now, except where the
line is flat (see `Trim`_). sizing/report.md lists every trial.

Every trial but two ended on ripple_rejection at sf_hot, the row that the
schematic misses. The fold's length did most for it (trials with a fold of 0.9
or 1.0 um reach 34 to 35 dB at sf_hot against 32 dB for the hand sizing),
while a fold and helper both at 1.0 um moved the pair's IM3 so far that the
trimmed suppression fell to 6 dB at ss_hot (trial 3). Trial 18 was kept.

.. list-table::
   :header-rows: 1

   * - Size
     - Hand (trial 0)
     - Kept (trial 18)
   * - fold (MF)
     - [5.0, 0.5, 16]
     - [5.0, 0.9, 29]
   * - helper_source (MHX)
     - [5.0, 0.5, 16]
     - [5.0, 0.8, 26]
   * - bias_source and bias_cascode (MB, MBC)
     - 120 and 46 fingers
     - 112 and 43 fingers
   * - reference_resistor (RREF)
     - [1.0, 13.5]
     - [1.0, 13.5]
   * - delay_capacitor (CGP, CGN)
     - [17.0, 17.0, 1]
     - [19.0, 19.0, 1]
   * - degeneration (RDEG)
     - [10.0, 0.5]
     - [10.0, 0.5]

At all seven corners trial 18 scores -0.147 against -0.223 for the hand
sizing. Its worst ripple rises from 31.8 to 34.8 dB, and its quiescent current
falls by 0.3 to 0.6 mA, but its laser bias falls to 21.0 mA at sf_hot and
21.3 mA at ss_hot, below the 24 mA of the laser_bias row, where the hand sizing
lay above 36 mA at ff_cold and fs_cold. The centring step then tried 130
fingers. It put the laser bias at 24.8 to 35.4 mA at every corner, which meets
the row, but it lowered the fitted IM3 suppression at every corner (10.6 dB at
ss_cold, 12.4 dB at tt) and the ripple by about 1 dB, so its score fell to
-0.174 and the searched 112 fingers were kept. A higher bias moves the laser's
own operating point and the phase of the IM3 to cancel, and the delay network,
sized at 112 fingers, no longer matches it. The laser bias row therefore stays
missed at the low end. Both sizings' figures at every corner are in
sizing/report.md.

The trial's figures are not the sign-off's: the codes come from a straight
line through two passes rather than from ``make trim``, IM3 suppression is a
prediction, and the swing is read at weights zero. For the hand sizing at
ss_hot the trial gave 32.37 dB of ripple rejection, 22.17 mA of swing and
24.83 mA of laser bias, where the sign-off run of adba57d, at trim's codes,
gave 31.97 dB, 21.94 mA and 24.44 mA at its worst corners. The margins before
and after the optimiser in `Margins before and after`_ come from sign-off runs.
