=============
Bracket sweep
=============

``make trim`` picks the two weight codes of every corner from a fit to a few
twotone passes. The bracket steps each chosen code by 2 and 4 LSB on both
sides at one corner, with the other code held at its chosen value, and asks
two things of each weight: the signed in-phase residual must turn from
negative to positive across the chosen code, and the chosen code must lie
within 1 LSB of the best code that the sweep finds. W3 is judged on the IM3
pair (190 and 220 MHz) and W2 on the IM2 pair (10 and 410 MHz), because the
square term makes IM2 and hardly touches IM3 (design review T3). This is
also how ``make trim`` sets them. The passes drive INP and INN from ideal
voltage sources.

The bracket is a second set of passes, not a second method. It builds its deck
through ``trim.deck`` and judges the same signed in-phase residual that
``make trim`` fits, so an error in that deck or that residual would reach both.
In the sign-off it runs at tt only. ``make bracket`` runs the seven corners, and
at 3da0a3e's codes it failed at ss_hot, ff_hot and sf_hot (below), so the codes
of those corners are not confirmed.

We judge the signed residual rather than the magnitude because the magnitude
is flat near the best code (R8). With a phase error of 10 degrees, one LSB
at code 32 moves the suppression by 0.004 to 0.12 dB, which is less than the FFT repeats
to, whereas the in-phase residual changes sign at the best code and moves by
a few percent of the product per LSB. Steps of 2 and 4 LSB keep the sign well
clear of that noise.

Passes and judging
==================

The bracket is its own testbench (``bracket`` in selmora/benches.py, the
arithmetic and the deck in selmora/bracket.py). It builds one ngspice deck of
alterparam passes from the twotone bench's circuit, stimulus, tolerances and
transient, through ``trim.deck``, so the two benches cannot drift apart. Each
corner gets 9 passes:

.. list-table::
   :header-rows: 1

   * - Passes
     - W3
     - W2
   * - 1
     - 0
     - 0
   * - 4
     - c3 - 4, c3 - 2, c3 + 2, c3 + 4
     - c2
   * - 4
     - c3
     - c2 - 4, c2 - 2, c2 + 2, c2 + 4

Here c2 and c3 are the corner's codes from trim/codes.toml. There is no pass
at the chosen codes, because the fit gives the products there. The pass at
weights zero is the reference for every suppression and every residual, as
in the twotone bench. A step that leaves -63 to 63 is not simulated, and that
weight then cannot show the turn on that side, so it fails its bracket.

For each weight, every product of its pair is fitted over the 8 stepped passes
as zero + own d + bend d^2 + other e, where d is the weight's own offset from
its code and e the other weight's offset. The fit must have full rank, and it
gives the direction of the correction at each offset. At each stepped pass the
worse product's measured residual is projected on that direction, which gives
the signed in-phase residual. It must be negative at -4 and -2 and positive at
+2 and +4. The best code that the sweep finds is the nearest code to where
these measured residuals cross zero, interpolated between the two steps either
side. The weight's figure is 1.5 less the distance of that crossing from the
chosen code, in LSB, when the residual turns, so it is 0 or more exactly when
the best code lies within 1 LSB. When the residual does not turn, the figure
is -1 or less. ``bracket_margin_lsb`` is the smaller of the two figures, and
the row ``bracket_margin`` holds it at 0 or more.

The first form of the bench took the best code from the fitted magnitude
instead. Near quadrature that curve is flat, and in the first run at tt (below)
the best W2 was decided by 0.0004 dB, which is the coin toss of R8. The
crossing keeps the slope of the signed residual, 2.5 % of the product per LSB
in that run.

The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - bracket_margin_lsb
     - smaller of the two weights' figures, held by the row at 0 or more
   * - w3_best_lsb, w2_best_lsb
     - where the measured in-phase residual crosses zero, in LSB from the
       chosen code (left out when it does not cross)
   * - w3_turns, w2_turns
     - 1 when the residual turns across the code, else 0
   * - w3_residual_minus4_pct and so on
     - worse product's in-phase residual at -4, -2, +2 and +4 LSB, in percent
       of that product at weights zero
   * - repeat_pct
     - largest change from one period to the next over every pass, as in
       the twotone bench

A residual figure is left out when its step lies off the range, and a note
says so. A curve that moves a product by less than 0.1 of itself over the
full range (the rule by which ``make trim`` calls a correction flat), a
missing or garbled pass record, a fit without full rank, a failed ngspice run
or a corner without codes makes the bench exit non-zero with a note and no
figure.

Cost and where it runs
======================

The bracket runs at the corners only, with no mismatch samples, and no fault
names it, so the twotone bench keeps its two passes for the 30 samples (T2).
In the whole sign-off the row runs at tt alone, which adds 9 transient passes
to the 116 of the other benches and faults (op 7, twotone 14, mismatch 60,
ripple 7, startup 7, and the faults' 14 twotone and 7 startup passes), 125 in
all. All seven corners would add 54 more, and the whole CI already took 50 to
53 minutes on two cores before the bracket came in, so ``make bracket`` runs
all seven corners outside CI and fails when a corner prints no
``bracket_margin_lsb``. The nine passes run one after the other in one ngspice
process, and at the bench's 40 ps step they took 5 minutes at tt on the
shared machine. The bench has a time-out of 30 minutes.

The same sweep runs outside signoff with its own command line, which writes a
markdown table to the work folder::

   python3 -m selmora.bracket --corners tt --step-scale 0.5 --work build/bracket_half

``--step-scale`` multiplies the twotone bench's time step, and ``--jobs`` sets
how many corners run at once (one ngspice thread each). The headers come from
selmora.corners, as in ``make trim``, and the run takes a copy of the netlist
at the start.

Runs on the optimiser's sizing
==============================

The sign-off run of 3da0a3e (netlist sha256 4224b2b6171b, codes W2 = 22,
W3 = -17 at tt from ``make trim``) ran the bracket at tt at the bench's 40 ps
step. The half-step run is the command line above at 3da0a3e, with a 20 ps
step.

.. list-table::
   :header-rows: 1

   * - Figure
     - 40 ps (sign-off run)
     - 20 ps (command line)
   * - bracket_margin_lsb
     - 1.122
     - 1.12
   * - W3 = -17: crossing, turns, figure
     - +0.106, yes, +1.39
     - +0.09, yes, +1.41
   * - W3 residual at -4, -2, +2, +4 (%)
     - -28.00, -15.08, +13.57, +26.18
     - -27.88, -14.95, +13.66, +26.24
   * - W2 = 22: crossing, turns, figure
     - -0.378, yes, +1.12
     - -0.38, yes, +1.12
   * - W2 residual at -4, -2, +2, +4 (%)
     - -86.51, -84.44, +123.83, +129.42
     - -86.52, -84.43, +123.80, +129.39

Halving the step moves every residual by at most 0.13 percentage points and
leaves the crossings within 0.02 LSB, so the 40 ps step is fine enough for the
bracket. W3 turns cleanly, with its crossing 0.1 LSB above the code. W2 turns
only because the worse IM2 product changes across the code: below it the
410 MHz product is worse and lies 84 % of itself short of its own crossing,
above it the 10 MHz product is worse and lies 124 % past its own. The code
balances the two products, which is all that W2 can do here (doc/sizing.rst),
and the interpolated crossing lands 0.38 LSB below the code. This is listed
(selmora:miss:bracket_w2_balance).

``make bracket`` at 3da0a3e's codes ran the bracket at every corner (two at
once, 40 ps, after the sign-off run) and failed, because two corners printed no
figure:

.. list-table::
   :header-rows: 1

   * - Corner
     - W2, W3
     - W3 crossing (LSB)
     - W2 crossing (LSB)
     - bracket_margin_lsb
   * - tt
     - 22, -17
     - +0.11
     - -0.38
     - +1.12
   * - ss_hot
     - -8, -22
     - +0.43
     - does not turn
     - -1
   * - ss_cold
     - 7, -16
     - +0.15
     - -0.13
     - +1.35
   * - ff_cold
     - 17, -13
     - -0.37
     - -0.76
     - +0.74
   * - ff_hot
     - -21, -20
     - not judged
     - flat
     - no figure
   * - sf_hot
     - -39, -37
     - not judged
     - flat
     - no figure
   * - fs_cold
     - 5, -16
     - +0.15
     - -0.81
     - +0.69

W3 turns within 0.5 LSB of its code wherever it was judged. W2 is the weak
code. At ss_hot ``make trim`` kept its curved fit (W2 = -8), because the local
pair (W2 = 23) gave more than 1 dB less IM3 suppression, and the bracket finds
no turn there. At ff_hot and sf_hot W2 moves the 410 MHz product by only 0.089
and 0.034 of itself over the whole range, below the 0.1 by which a correction
is called flat, so the bench stops without a figure and W3 is not judged
either. Each of the three corners is a listed miss
(selmora:miss:bracket_w2_ss_hot, selmora:miss:bracket_w2_flat_ff_hot,
selmora:miss:bracket_w2_flat_sf_hot). The sign-off row runs at tt, where the
bracket is met.

First runs at tt
================

The first two runs used the hand sizing, its codes and the first form of the
bench, with the twotone step still at 20 ps. Both used
build/cells/laser_driver.spice with sha256 7a795e786eaf, the netlist from which
the codes of adba57d were made (W2 = -16, W3 = -18 at tt), at commit 796d99a
with uncommitted changes. These were the bracket itself
(selmora/bracket.py, the entry in selmora/benches.py, signoff/laser_driver.toml,
a comment in selmora/trim.py) and files of other work. The netlist's digest is
the one that the trim report of adba57d names, so none of them entered the netlist. The nominal run is
``signoff sim signoff/laser_driver.toml bracket --corner tt -j 1 --out
build/bracket_tt``, and the half-step run is the command line above.

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 ps (signoff sim)
     - 10 ps (command line)
   * - bracket_margin_lsb
     - -1
     - -1
   * - W3 = -18: best offset, turns, figure
     - 0, yes, +1
     - 0, yes, +1
   * - W3 residual at -4, -2, +2, +4 (%)
     - -27.75, -15.19, +11.68, +24.19
     - -27.73, -15.18, +11.68, +24.20
   * - W3 residual at -1, +1 from the fit (%)
     - -8.94, +5.53
     - -8.93, +5.54
   * - W3 suppression of the worse IM3 at the code, from the fit
     - 22.43 dB
     - 22.44 dB
   * - W2 = -16: best offset, turns, figure
     - +2, yes, -1
     - +2, yes, -1
   * - W2 residual at -4, -2, +2, +4 (%)
     - -14.38, -9.49, +0.47, +5.48
     - -14.39, -9.50, +0.50, +5.52
   * - W2 residual at -1, +1 from the fit (%)
     - -7.01, -2.04
     - -7.01, -2.02
   * - W2 suppression of the worse IM2 at the code, from the fit
     - -1.357 dB
     - -1.358 dB
   * - repeat_pct
     - 0.010
     - 0.008
   * - wall time, one thread
     - 12.5 minutes
     - 19 minutes

signoff reported ``row bracket_margin, missed on the schematic: -1 LSB (at
least 0) at tt``, and the command line exited with 1 for the same reason.
Its table is build/bracket_half/bracket.md.

Halving the time step moves every residual by at most 0.042 percentage
points, and every product's phasor by at most 0.031 % of its value at weights
zero. The best offsets, the turns and the figures are the same, so the bench's
20 ps step is fine enough for the bracket. The sweep has no pass at 1 LSB, so
the 1 LSB points that R8 asks for come from the fit, and they agree between
the two runs within 0.02 points.

W3 is bracketed cleanly. The fitted in-phase residuals cross zero at +0.43 LSB
(190 MHz) and +0.11 LSB (220 MHz), and the worse product is suppressed by
22.4 dB at the code and 19.1 and 20.6 dB one code either side.

W2 fails its bracket, and with it the row. The worse product of the IM2 pair
is the 410 MHz one at every step, and its correction lies 106 degrees off the
product, so the pair's suppression is -1.36 dB and changes by less than
0.02 dB over the whole sweep. The best offset comes from that flat curve, and
+2 beats +1 by only 0.0004 dB in both runs, so the figure of -1 against 0 is
decided by the coin toss that R8 warns of. The in-phase residual does not
share the problem. It moves by 2.5 % of the product per LSB, is +0.47 % at +2
(+0.50 % at half the step) and crosses zero at +1.8 LSB in both runs, so it
also puts the best W2 at tt at -14, two codes above the committed -16. The
miss therefore lies with W2's fit in ``make trim`` on an IM2 correction that
is close to quadrature (trim/report.md gives +106 degrees at 410 MHz at tt),
not with the solver. The 10 MHz product is suppressed by about 10 dB at the
code and does not decide the figure.

These two runs led to the crossing rule above and to the local refit in
``make trim`` (E1 and E2 in doc/design_review.rst).
