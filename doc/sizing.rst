==========================
Sizing, trim and mismatch
==========================

The block's sizes come from ``make size``, which searches a few devices of the
hand sizing with Optuna's TPE sampler on the schematic. The codes then come from
``make trim`` on the sized schematic, the bracket sweep steps them at tt in the
sign-off (and at every corner from ``make bracket``), and ``make mc`` runs the twotone bench over mismatch with the typical corner's codes.
This note gives the method of each and the figures of the runs that made the
committed files. Every bench drives INP and INN from ideal voltage sources, so
the bandwidth, modulation and IM3 figures here hold for an ideal source.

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
     - MFI and MFO0, the fold mirror of the linear pair (fingers scale with the length)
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
The twotone passes run through spicelib (``NGspiceSimulator``, with its
compatibility flag left off so that the kit's .spiceinit sets ngspice's
behaviour). Op, ac and ripple run through selmora.benches, which starts
ngspice directly. spicelib could start those decks as well, but going through
selmora.benches means a trial measures them with exactly the code that signoff
runs. ``make trim``, the bracket and ``make mc`` start ngspice directly or
through signoff. Every ngspice run has one thread, and each corner of a trial has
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
(1.43 to 1 against 1.56 to 1 for the hand sizing), which for the first time
leaves room to centre it in the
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
worst-product suppression of the straight line), and the committed codes from
the crossing rule of `Trim`_ below. sizing/report.md lists every trial.

Every trial but four ended on ripple_rejection at sf_hot, the row that the
schematic misses (two ended on im3_suppression at ss_hot and two on the laser
bias at sf_hot). The fold's length did most for it (the trials with a fold of 0.9
or 1.0 um that ended on ripple reach 33.6 to 34.8 dB at sf_hot against 31.8 dB for the hand
sizing),
while a fold and helper both at 1.0 um moved the pair's IM3 so far that the
trimmed suppression fell to 6 dB at ss_hot (trial 3). Trial 18 was kept.

.. list-table::
   :header-rows: 1

   * - Size
     - Hand (trial 0)
     - Kept (trial 18)
   * - fold (MFI, MFO0)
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
-0.174 and the searched 112 fingers were kept. Why the suppression falls with
the higher bias was not looked into. The laser bias row therefore stays missed
at the low end. Both sizings' figures at every corner are in
sizing/report.md.

The trial's figures are not the sign-off's: the codes come from a straight
line through two passes rather than from ``make trim``, IM3 suppression is a
prediction, and the swing is read at weights zero. For the hand sizing at
ss_hot the trial gave 32.37 dB of ripple rejection and 22.17 mA of swing, where
the sign-off run of adba57d, at trim's codes, gave 31.97 dB and 21.94 mA at
ss_hot. The margins before
and after the optimiser in `Margins before and after`_ come from sign-off runs.

Trim
====

``make trim`` (selmora/trim.py, trim/report.md) sets W3 on the two IM3
products and W2 on the two IM2 products, because the square term makes IM2 and
hardly touches IM3. Three twotone passes (weights zero, W3 = 32 alone, W2 = 32
alone) give each product against both codes, and a confirming pass checks the
codes, with one curved refit when the confirmation misses by more than 3 % of
the product. Two more passes then step W3 and W2 by 4 LSB from the better
confirmed pair, and a straight fit through those three passes places the codes
again. This local step came in with this sizing. On the first sizing the fit
over the whole range left W2 at -16 at tt while the bracket sweep measured the
crossing of the residual at -14.2 (doc/bracket.rst). The IM2 products do not
follow a fit over 32 codes there: the curved refit still missed its prediction
by 59 %. Where a correction moves its
product too little over 4 LSB to be fitted (W2 on the 410 MHz product at
ff_hot and sf_hot), the fit over the range stands. In the fit that chose it, each
code sits next to where the in-phase residual of its pair's worse product turns
from negative to positive. The bracket asks the same of the circuit with its own
passes, but through trim's deck and the same residual, so it is not an independent
method (doc/bracket.rst). A corner uses 7 or 8 of its 12 passes.

The run at commit d1c20fa (netlist sha256 4224b2b6171b) took 5 minutes on
seven cores and wrote these codes and confirmed suppressions:

.. list-table::
   :header-rows: 1

   * - Corner
     - W2
     - W3
     - IM3 suppression (dB)
     - IM2 suppression (dB)
   * - tt
     - 22
     - -17
     - 23.1
     - -1.5
   * - ss_hot
     - -8
     - -22
     - 22.7
     - -1.5
   * - ss_cold
     - 7
     - -16
     - 17.6
     - -0.7
   * - ff_cold
     - 17
     - -13
     - 26.1
     - -1.4
   * - ff_hot
     - -21
     - -20
     - 29.9
     - -1.8
   * - sf_hot
     - -39
     - -37
     - 21.3
     - -3.1
   * - fs_cold
     - 5
     - -16
     - 27.1
     - -0.9

W2 cannot help IM2 on this schematic. At every corner the square path's
correction of the 10 MHz product and of the 410 MHz product point nearly
opposite ways (trim/report.md gives the in-phase residuals of +90 to +118 % and
-37 to -108 % at the chosen code), so any code that lowers one raises the
other, and the code only balances the two. That is why W2 lands anywhere from
-39 to +22 and why the IM2 stretch row reads -0.7 to -3.1 dB.

Bench step
==========

The whole CI took 50 to 53 minutes on two cores before the bracket row came
in, and the row adds 9 twotone passes at tt. To keep the hour, the twotone
bench's largest step went from 20 to 40 ps. One deck of two passes (weights
zero, and W2 = -16, W3 = -18) on the sized schematic at tt (netlist sha256
4224b2b6171b), run through ``trim.deck`` with one thread each on the shared
machine, gave:

.. list-table::
   :header-rows: 1

   * - Step, settling
     - IM3 suppression (dB)
     - IM2 suppression (dB)
     - Swing (mA)
     - Repeat (%)
     - Wall time (s)
   * - 20 ps, 200 ns (before)
     - 18.805
     - -2.631
     - 28.610
     - 0.010
     - 104
   * - 40 ps, 200 ns (now)
     - 18.728
     - -2.626
     - 28.610
     - 0.021
     - 85
   * - 20 ps, 100 ns
     - 18.684
     - -2.630
     - 28.612
     - 47.9
     - 72

Shorter settling would save more, but at 100 ns the period before the record
still holds the start, so the bench's repeat check (47.9 %) cannot tell a
settled record from one that is not. The bracket's half-step run (doc/bracket.rst)
compares 40 ps with 20 ps on the committed codes.

Margins before and after
========================

Each margin below is the row's worst figure over the seven corners as a
fraction of its limit, from two whole sign-off runs of signoff/laser_driver.toml
on the schematic: the hand sizing with its trim codes (the run of adba57d) and
the optimiser's sizing with the codes of ``make trim`` (the run of 3da0a3e).
Between them lie 24 trials and 2 centring candidates (415 transient passes in
``make size``) and 54 passes of ``make trim``.

.. list-table::
   :header-rows: 1

   * - Row
     - Hand sizing
     - Margin
     - Optimiser's sizing
     - Margin
   * - modulation_current (at least 20 mA)
     - 21.94 mA, ss_hot
     - +9.7 %
     - 21.55 mA, ss_hot
     - +7.8 %
   * - bandwidth (at least 250 MHz)
     - 445.9 MHz, ss_cold
     - +78 %
     - 396.5 MHz, ss_cold
     - +59 %
   * - im3_suppression (at least 10 dB)
     - 18.99 dB, ss_cold
     - +90 %
     - 17.55 dB, ss_cold
     - +76 %
   * - im3_suppression_mc (30 samples at tt)
     - 16.58 dB
     - +66 %
     - 16.10 dB (sample 28)
     - +61 %
   * - ripple_rejection (at least 40 dB)
     - 31.97 dB, ss_hot
     - -20 %
     - 34.95 dB, ss_hot
     - -13 %
   * - quiescent_current (at most 12 mA)
     - 11.04 mA, ff_cold
     - +8.0 %
     - 10.42 mA, ff_cold
     - +13 %
   * - startup_time (at most 10 us)
     - 0.461 us, sf_hot
     - +95 %
     - 0.448 us, sf_hot
     - +96 %
   * - laser_bias (24 to 36 mA, own row)
     - 24.44 to 38.16 mA
     - -6.0 % (ff_cold)
     - 20.41 to 30.25 mA
     - -15 % (sf_hot)
   * - bracket_margin (at least 0 LSB at tt, own row)
     - not built
     -
     - 1.12 LSB
     - met

The worst margin of all rose from -20 % to -15 %, but it moved from ripple to
the laser bias. In the trial's own figures the kept sizing had -12.5 % on the
laser bias against -12.9 % on ripple. With the sign-off's codes the bias at
sf_hot came out 0.6 mA lower (20.41 against 21.01 mA) than the trial's fitted
codes gave, so the bias row now sets the worst margin. Mismatch at tt: 30
samples with the tt codes gave a mean of 22.23 dB and a spread (one sigma) of
4.41 dB, against 21.60 and 3.01 dB on the hand sizing.

Mismatch
========

``make mc SAMPLES=300 MC_JOBS=5`` at 3da0a3e (netlist sha256 4224b2b6171b, tt
codes W2 = 22, W3 = -17) ran the twotone bench over 300 fixed-seed mismatch
samples at tt, each with the tt codes and no retrim, and wrote trim/mc.md. It
took about 90 minutes on five cores beside other runs. Its first 30 samples are
the sign-off row's 30 and gave the same figures (worst 16.10 dB, mean 22.23 dB,
one sigma 4.41 dB).

.. list-table::
   :header-rows: 1

   * - Figure
     - 300 samples
     - Without sample 66
   * - Worst sample
     - sample 66, -0.40 dB
     - sample 200, 12.63 dB
   * - Mean
     - 20.55 dB
     - 20.62 dB
   * - Standard deviation
     - 3.92 dB
     - 3.73 dB
   * - Samples below 10 dB
     - 1
     - 0

Sample 66 is not a distortion figure. In its pass at the codes the laser
current is 0.2 uA over the whole record (build/mc/spec/twotone/tt_sample_66),
so the operating point that ngspice found after the codes were set is the
block's off state, with the reference not running. The op bench on the same
sample (``signoff sim signoff/laser_driver.toml op --corner tt --samples 66``)
found the block on, with 25.05 mA of laser bias at the codes, so both states
solve the circuit's DC equations in that sample, and which one the bench lands
in depends on the solver's path. The start-up device is meant to leave the
off state no solution at all, and this sample shows it does not. It belongs
with finding S1 (the block also starts without MSU3) and is listed as
selmora:miss:mc_off_state. Every other sample holds the 10 dB, the least at
12.63 dB.
