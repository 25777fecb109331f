=============
Design review
=============

The plan of the laser-driver output stage was reviewed before any design work
by reviewers who had no part in it and were given only the requirements and
the plan. Every finding below was fixed in the plan, and the table names the
test or run that covers it. The block now exists as a schematic with its
testbenches and trim codes, so the findings about the schematic are settled by
runs on it. The ones that need the layout, the optimiser or the bracket sweep
say so. A bandwidth, modulation or IM3 figure below is from ideal voltage
sources at INP and INN unless its row names a source resistance.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The modulation current was sized to just meet the row at DC (N = 20
       and ±0.5 mA at the leg input, giving 20.0 mA). The row is read at 200
       and 210 MHz, which is above the leg pole (about 355 MHz at ss_hot with
       the 1.5 mA bias), so the laser sees only 16 to 18 mA at ss_hot and
       about 18.5 mA at tt. The ripple limit was set against a 10 mA tone and
       shrinks with the tone that actually arrives.
     - High. modulation_current fails at every corner.
     - The full scale is sized for about 26 mA peak to peak at low frequency
       (±0.65 mA at the mirror input), which leaves at least 22 mA at 210 MHz
       at ss_hot. Headroom and current density are worked at a 45 mA peak,
       and the ripple budget is stated against the tone that reaches the
       laser.
     - R1 of ``make review`` (``make review`` at adba57d, doc/review_runs.rst): imod_pp_ma is 21.94 (ss_hot), 22.48
       (sf_hot) and 29.23 mA (tt), within 0.5 % of the ac gain at 205 MHz
       times the 0.4 V input. The row's 20 mA holds at every corner in the
       sign-off run of adba57d. R1's own aim of 22 mA at ss_hot is missed by
       0.06 mA (selmora:miss:r1_swing_ss_hot).
   * - R2
     - Each DAC mirrored one side of its path, and that side is mostly DC.
       At full code the DACs added about 13 mA to the laser, so the 1 mA bias
       rule allowed codes up to 4 only. At code 4 the cube correction reaches
       1 to 4 uA per product, while the IM3 to cancel is 7 to 27 uA.
     - High. im3_suppression and its mismatch row cannot be met.
     - Each DAC is fed with the difference of the two halves of its path,
       folded through a cascoded PMOS mirror, plus a small fixed offset. The
       third device of the squarer is twice the width. The laser DC may move
       by no more than 1 mA for codes from -63 to +63 on both DACs, and the
       DAC full scale must reach three times the IM3 to cancel at the worst
       corner.
     - R2 of ``make review`` (``make review`` at adba57d, doc/review_runs.rst): the laser DC moves by at most 0.53 mA
       (ss_hot) and 0.43 mA (ff_cold) over -63 to +63 on both DACs. Full code
       reaches 2.94 to 3.13 times the IM3 to cancel at ss_hot and 4.87 to 5.06
       times at ff_cold, so the reach misses 3 by a little at ss_hot with W3 at
       -63 (selmora:miss:r2_reach_ss_hot).
   * - R3
     - With gate-switched DAC units the load on the gate line follows the
       code. The DAC pole sits at 410 MHz at code 63, 1.4 GHz at code 16 and
       3.8 GHz at code 4, and the phase error of the correction spreads by 25
       to 30 degrees. Suppression is then capped at 9.6 dB at code 16 and
       7.5 dB at code 4.
     - High. im3_suppression fails at any corner whose trim lands on a low
       code.
     - Every unit stays biased at every code. A unit that is off steers its
       drain to a dump, which a dump cascode holds at the voltage of the
       summing node, and the gate line sees the same load at every code.
     - R3 of ``make review`` (``make review`` at adba57d, doc/review_runs.rst): the correction of either DAC turns by
       at most 4.1 degrees from code 4 to 63 at 190 and 220 MHz, at ss_hot and
       ff_cold. The ac turn agrees with the twotone turn within 0.2 degrees.
       The finding holds.
   * - R4
     - The pole of the leg mirror follows the square root of the
       instantaneous current and moves by about 40 % over the swing. This
       adds IM3 near -60 dBc that lies 15 to 55 degrees off the axis a real
       weight can cancel. With a well-degenerated pair (-56 dBc) the best
       suppression at ss_hot is 8.8 dB.
     - High. im3_suppression fails at the slow corners.
     - The leg gate line is driven so that its pole is at 800 MHz or more at
       ss_hot and moves by no more than 20 % over the swing. The IM3 of the
       pair must stay at least 15 dB above the floor of the mirror.
     - R4 of ``make review`` (``make review`` at adba57d, doc/review_runs.rst): at ss_hot the leg pole lies at 1043 to
       1233 MHz and moves by 16 % over the swing, which holds, but the pair's
       IM3 lies only 5.1 to 5.8 dB above the leg mirror's (-60.8 and -58.9
       dBc at the leg input, about 55 degrees off the pair's). The 15 dB is
       missed (selmora:miss:r4_leg_floor). The trimmed block still reaches
       23.05 dB at ss_hot, because the correction cancels the sum.
   * - R5
     - The fault as first planned halved the tail fed with the DC copy. That
       can raise the cube term instead of removing it, and with some sizings
       the faulted copy still shows 14.5 dB of suppression, which passes.
     - High. One of the required planted faults goes uncaught.
     - The fault halves the tail of the signal pair, which is the mirror
       that copies I0 + k v^2. On the schematic, with the committed codes,
       the faulted figure must fall at least 3 dB below the row at every
       corner. A corner that misses is listed as a miss.
     - tests/faults/halved_cube_tail.patch, listed as a fault of
       signoff/laser_driver.toml. With the optimiser's sizing and codes, in
       the sign-off run of 3da0a3e, the faulted copy reads 15.12 (tt), 12.24
       (ss_hot), 12.43 (ss_cold), 25.04 (ff_cold), 15.38 (ff_hot), 9.03
       (sf_hot) and 16.92 dB (fs_cold) against 17.55 to 29.93 dB clean (9.49
       to 19.94 dB on the hand sizing at adba57d). The row catches it at sf_hot
       only, so the faults item passes, but R5's 7 dB is missed at all seven
       corners. Each corner is a listed miss (selmora:miss:r5_halved_cube_tail_*),
       because halving MT1 leaves much of the cube term (B10). doc/faults.rst
       has the runs.
   * - R6
     - The guard-ring check only asked that each group lie inside some
       closed ring. The output legs have a double ring, so when either ring
       is cut the other is still closed and the check passes.
     - High. The deleted_guard_segment fault goes uncaught.
     - The ring primitive labels every ring it draws with its net and the
       group it guards. The check requires every labelled ring to be closed,
       with tap, implant and contacts along its whole length.
     - Tests of the check on a double ring with the inner ring cut, with the
       outer ring cut and with both intact, and the deleted_guard_segment
       fault in signoff run. The ``ptap_ring`` primitive of step 1 already
       draws the label on each ring (its net and the group it guards) that
       the check will read. The check, its tests and the fault are not
       written yet and come with step 6 (guard-ring check).
   * - R7
     - About 150 transient runs (twotone as two runs at 7 corners, 60
       mismatch runs, bracket neighbours, ripple, two start-up ramps and two
       simulated faults) at several milliseconds per time point on an
       extracted block of several hundred thick-oxide devices take more than
       60 minutes on 2 cores. The 1 ms ramp alone would take about 29
       minutes.
     - High. CI times out and every gate fails.
     - The record is 100 ns, density is read from the twotone run, the
       bracket passes run inside the twotone deck and the 1 ms ramp moves to
       a make target. The time of one run is measured on the first extracted
       layout before the bench list is fixed, and c or rc extraction is
       chosen from that measurement.
     - The time of one twotone run on the first extracted layout multiplied
       by the run table, and the wall time of the first whole CI run on a
       2-core machine. On the schematic one whole sign-off of the block takes
       125 transient passes (doc/bracket.rst), and .ci/run on two cores took
       2911 s at 9379e16 and 2702 s at e762b93 with the twotone step at 40 ps
       and the bracket row at tt. The extracted layout does not exist yet, so the run table is
       measured again then (selmora:miss:ci_time_margin).
   * - R8
     - With a 10 degree phase floor the suppression curve is flat near the
       best code. At code 32 one LSB changes the result by 0.004 to 0.12 dB,
       which is less than the FFT repeats to on a re-extracted netlist, so a
       harmless change can flip the verdict of the bracket.
     - Medium. The bracket requirement becomes a coin toss.
     - The sweep steps 2 and 4 LSB on both sides and judges the signed
       in-phase residual instead of its magnitude. The chosen code must lie
       within 1 LSB of the best code the sweep finds.
     - The bracket bench (selmora/bracket.py, row bracket_margin at tt,
       ``make bracket`` at every corner) with steps of 2 and 4 LSB, run at tt
       at the bench's step and at half of it (doc/bracket.rst). The 1 LSB
       points come from the fit, not from a pass
       (selmora:miss:bracket_one_lsb). The bracket's first form took the best
       code from the magnitude, and the coin toss showed at once (E1).
   * - R9
     - At 1 V per W the optical node carries the corrected IM3 at 0.2 to
       0.3 uV, while the default ngspice tolerance on that node is about
       2.3 uV, so solver error decides the figure. A hand check of the FFT at
       ordinary levels would not show this.
     - High. im3_suppression, the bracket and the halved-tail margin are
       not really measured.
     - The laser model gives the optical output in volts per milliwatt.
       twotone and bracket set reltol to 1e-5 or less and scale vntol and
       abstol to the signal. The hand check of the FFT runs through ngspice
       at the real levels of the bench.
     - A known cubic at -60 dBc through the laser model compared with
       3/4 a3 A^3, and twotone on one fixed netlist at default and at tight
       tolerances. The hand check exists (tests/test_fft_check.py, within
       0.5 dB at the bench tolerances and at the defaults, figures in
       doc/study/distortion_budget.md). The twotone comparison comes with
       step 4 (block schematic).

Later reviews
=============

A second review of the plan found the cases below. Where the part is not built yet, the rule is written into the pending row of that part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - A driver that never starts passes the start-up row. At ss_cold the
       start-up circuit fails to release the self-biased reference, and after
       the 1 us ramp the laser current is only leakage. Leakage settles at
       once, so startup.settle_us comes out far below 10 us and the row
       passes while the chip has no laser current. A start that stops at a
       wrong stable current passes in the same way. The other benches may
       start from a DC operating point where the solver finds the 30 mA
       state, so they do not show it.
     - High. A dead part passes the start-up row.
     - The startup bench prints no settle_us unless the final laser DC
       current lies within 5 % of the laser bias that the op bench finds at
       the same corner. The row then fails as a missing figure. The same
       test applies to the 1 ms ramp of ``make startup-slow``.
     - The startup bench prints settle_us only when the final laser
       current lies within 5 % of the op bench's bias at that corner. In the
       sign-off run of adba57d every corner settles, 0.10 to 0.46 us. The
       copy without the start-up device (tests/faults/no_startup.patch, a
       fault of signoff/laser_driver.toml) still starts at every corner, 0.12
       to 2.3 us, because the ramp from 0 V lets MR2's subthreshold current
       charge RN and the reference then snaps on. The case therefore does not
       print what S1 asks. It stands in signoff/pending as
       laser_driver:faults:no_startup and selmora:miss:s1_startup_check, and
       the bench needs a start from the zero-current state to see it.
       ``make startup-slow`` gave the 1 ms ramp's figures in
       doc/laser_driver.rst.
   * - S2
     - The guard-ring check takes its list of rings from the labels that the
       ring primitive draws. If the block assembly leaves out the inner
       p-tap ring around the output legs, its label goes with it, the check
       finds only the outer ring, sees it closed around the legs and passes.
       DRC, LVS and extraction see nothing wrong, because the legs still
       have a substrate tap.
     - High. The block can ship without the double ring.
     - The rings that the block needs, each with the group it guards, are
       kept in a list apart from the drawing code, and the check fails when
       a listed ring is missing from the GDS.
     - Not built yet. The rule is written into the pending row of the
       guard-ring check (step 6), whose tests must include a layout with a
       whole ring removed.
   * - S3
     - The op bench reads the quiescent current at the trimmed codes only. An
       off DAC unit dumps its current, which counts as quiescent current, and
       an on unit sends it through the laser, which is subtracted. At codes
       of all zeros every unit dumps, so a block that reads 11.6 mA at a
       trimmed code near 21 draws about 12.3 mA at zero weights.
     - High. quiescent_current passes while the block exceeds 12 mA in a
       documented state, and the optimiser sees the lower figure.
     - The op bench runs with both weights at zero and at the trimmed codes
       and prints the larger current as iq_ma.
     - The op bench runs at weights zero and at the corner's codes and
       prints the larger as iq_ma. In the sign-off run of adba57d the larger
       is 7.36 to 11.04 mA (ff_cold, at weights zero), and the two settings
       differ by at most 0.06 mA (sf_hot), because the balancing arrays keep the same
       number of units on X at every code.
   * - S4
     - The plan's table of primitives gives binary_array a gate switched per
       bit, which the weight DACs reject because the pole then moves with the
       code. An array drawn and signed off that way in step 2 would not fit
       the block.
     - Medium. The array would have to be redrawn, or the block would
       inherit the rejected structure.
     - binary_array has one common gate line, every unit biased at every
       code, and a drain port per bit steered to the output or to a dump.
     - Fixed. binary_array_6b is drawn this way, and each element has its
       own switches under it. The dac bench of signoff/primitives.toml holds
       the output phase at 220 MHz within 2 degrees over codes 1 to 63 at
       ss_hot (0.028 degrees at commit 5355e09), and tests/test_dac.py checks
       that every element has its own X node.

A reading of the block's work orders
====================================

Before the block's schematic, optimiser and cell-layout work began, one
reviewer read the three work orders against the plan, the lock and the
sign-off command's help. Each finding was fixed in the orders and in the plan
before the work began.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - T1
     - Own rows (laser bias, bracket margin) added while the block has no
       layout fail as missing-layout items, and the locked pending list held
       no row for them, so the sign-off would end FAIL.
     - High. CI red.
     - The locked pending list holds laser_driver:spec:laser_bias and
       laser_driver:spec:bracket_margin.
     - signoff/laser_driver.toml has the laser_bias and bracket_margin rows,
       and both stand in signoff/pending (laser_driver:spec:laser_bias and
       laser_driver:spec:bracket_margin) until they are met after extraction.
   * - T2
     - Bracket passes inside the twotone deck would multiply every mismatch
       sample and fault run by five, about 460 transient runs.
     - High. CI time-out.
     - The bracket is its own bench, run at the corners only.
     - The bracket is its own bench with 9 passes, named by no fault and run
       without samples; the twotone deck keeps its two passes. In the sign-off
       it runs at tt only, and ``make bracket`` runs all seven corners
       (doc/bracket.rst gives the pass count and the CI time).
   * - T3
     - The square code W2 hardly moves IM3, so a bracket on the IM3 residual
       cannot confirm it.
     - High. The bracket fails on a correct design or is decided by solver
       noise.
     - W2 is trimmed on the signed in-phase IM2 residual and W3 on IM3.
     - selmora/trim.py chooses W3 on the IM3 products and W2 on the IM2
       products, and trim/report.md gives the in-phase residuals around each
       chosen code. The bracket judges each weight on its own pair
       (tests/test_bracket.py, and the runs in doc/bracket.rst).
   * - T4
     - A bias window up to 36 mA with metal sized for a fixed 45 mA lets a
       design at the top of the window fail current density after layout.
     - Medium. Layout redone.
     - The metal is sized for the largest peak that the sized schematic
       shows at any corner, and the binding rows bound the top of the bias.
     - The op bench prints laser_peak_ma (58.28 mA at ff_cold in the sign-off run
       of adba57d). The density row comes with the layout.
   * - T5
     - A sizing trial that retrims every corner costs about a hundred
       transient runs, so TPE would stay near random search.
     - High. The optimiser's sizing would be no better than the hand sizing.
     - Hand sizing as trial 0, few variables, the bounding corners, codes
       from a linear fit inside a trial, no mismatch in the objective.
     - ``make size`` (selmora/size.py): six sizes, 24 trials at ss_hot,
       sf_hot and ff_cold, two passes a corner, the best three and the hand
       sizing at every corner. doc/sizing.rst gives the margins before and
       after from two sign-off runs: the worst margin rose from -20 % to
       -15 %.
   * - T6
     - A cell layout with parts on VSS and VSSA and no deep n-well of its own
       is joined through the substrate in per-cell LVS.
     - Medium. LVS fails or hides a short.
     - Each cell ties the substrate to one ground or draws its deep n-well.
     - Per-cell LVS in the layout issue.
   * - T7
     - The weight-change ratio measured on the schematic leaves out
       extraction.
     - Low.
     - Measured once the trim runs on the extracted netlist.
     - The layout issue and after.

Review of the block's schematic
===============================

The schematic departs from the plan in its bias, its delay network, its leg
mirror, its sign switching and its DAC input, so it was reviewed again at
commit ef39881 by one reviewer who had no part in it, by reading and hand
calculation only. The design then changed (commits bd32ba4 to adba57d), and
the last column gives the run that covers each finding on the committed
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B1
     - The delay switches of the linear pair had their NMOS gates and PMOS
       wells on VDD, so the 10 MHz ripple moved the delay resistance by about
       5 % at tt and 7 % at ss_hot and put sidebands on the tones at 190 and
       210 MHz (about -46 dBc at tt and -38 dBc at ss_hot by hand).
     - High. ripple_rejection at the 2.97 V corners.
     - The NMOS gates sit on VDDF, VDD through a 0.35 by 50 um xhigh_po
       resistor and 1.6 pF of MIM, and each PMOS switch has its own n-well on
       its input. The NMOS switch is now a single 2 um finger, so the PMOS
       sets the delay.
     - The ripple bench: spur_190_ua at tt fell from 86 to 24 uA when the
       filter went in (dev runs on the schematic before commit b5e988c), and
       spur_190_ua and spur_210_ua at 24 to 39 uA over the seven corners in the sign-off run of adba57d.
   * - B2
     - The fold's output device and the helper source MHX feed X without a
       cascode. MHX runs out of headroom at 2.97 V, so its conductance,
       about 0.4 mS in triode, reaches the laser ten or more times over.
     - High. ripple_rejection, laser_bias and im3_suppression at the 2.97 V
       corners.
     - Not fixed. An output cascode on the fold cut the 10 MHz transfer from
       5.3 to 3.7 mA/V at tt, and a longer MHX to 2.4 mA/V with both, but
       each moved the IM3 that the cube path must match by 20 to 90 degrees
       at the hot corners, so both were taken out again. The ripple row
       stands in signoff/pending with its figure.
     - The ripple bench at every corner (rejection_db 31.97 dB at ss_hot, the least) and
       selmora:miss:ripple_supply_paths.
   * - B3
     - The reference core stacks two PMOS Vsg under VDD, so at ss_cold and
       2.97 V MRN2 has 0 to 0.13 V and leaves saturation. The reference then
       follows VDD through RREF.
     - High. ripple_rejection and laser_bias at ss_cold.
     - Not fixed in this step. The ripple row and the miss
       selmora:miss:reference_headroom_ss_cold stand in signoff/pending.
     - The ripple bench at ss_cold (33.61 dB at ss_cold in the sign-off run of adba57d).
   * - B4
     - The switch delay is nonlinear near the switches' threshold at 2.97 V
       and does not track the correction's lag: trim/report.md at cea8c45
       showed phase errors of -42 to -56 degrees at the 2.97 V corners and -9
       to -13 degrees at the fast ones.
     - High. im3_suppression and im3_suppression_mc.
     - The C of the delay now comes from the opposite input, which makes the
       network a first-order all-pass for the difference, so the switches can
       be larger for the same delay and cost no bandwidth. The PMOS switches
       sit on their own wells and the NMOS is almost gone, so the R follows
       the PMOS and the temperature. This is the setting whose correction
       phase lies within -3.9 to +5.9 degrees at every corner.
     - The correction phase per corner in trim/report.md and im3_phase_deg of
       the twotone bench in the sign-off run of adba57d.
   * - B5
     - The leg input MGI carried 2.66 mA +-1.6 mA, so its gm moved by -37 to
       +27 % over the swing, and the loop closing at X had about 30 degrees
       of phase margin.
     - High. im3_suppression, im3_suppression_mc and the bandwidth's peaking.
     - The leg ratio went from 10 to 12, which lowers the swing at MGI for the
       same laser swing. The leg's own IM3 and pole are measured by R4.
     - R4 in doc/review_runs.rst, and peaking_db of the ac bench.
   * - B6
     - The sign-off needs 110 to 150 transient passes at 1.3 to 1.5 core
       minutes each, which is 75 to 110 minutes on 2 cores.
     - High. CI time-out.
     - The sign-off takes 44 twotone runs of two passes (7 corners, 30
       samples, 7 faulted corners). One run takes about 108 s on two
       cores, and the whole CI run 3152 s (52.5 minutes) on two cores of this
       machine (taskset), from a fresh clone of a713f48 with an empty HOME, of
       which the faults check took 667 s. The margin to 60 minutes is small.
     - The CI run on a fresh clone on two cores (closing note of this
       issue).
   * - B7
     - trim/codes.toml came from an older netlist, and tt sat at 8.1 dB, so
       no mismatch sample could pass.
     - Medium. im3_suppression_mc, the bracket and R2.
     - make trim was run again on the committed netlist; trim/report.md gives
       its digest, which must equal the build's.
     - trim/report.md of adba57d.
   * - B8
     - The cascode lines VCASC and VCI settle with about 100 ns through 25
       kOhm and 3.2 pF, and the twotone settle is 200 ns. A drift of 0.25 %
       over the record leaks about -62 dBc into the IM3 bins.
     - Medium. The validity of im3_suppression and the bracket.
     - No change. The twotone bench prints repeat_pct, the change of the
       record against the period before it, 0.012 % at worst in the
       sign-off run, against the 0.25 % of the finding.
     - repeat_pct of twotone at every corner.
   * - B9
     - The square DAC's offset (one finger) was smaller than the square term
       at the peak, so its input diode fell to about 5 uA.
     - Medium. bracket_margin and the IM2 stretch row.
     - The square offset is three fingers, and the balancing copy is wider to
       match the path's DC at zero input.
     - The op sweep of R2 (DC shift) in doc/review_runs.rst.
   * - B10
     - Halving MT1 leaves the faulted copy at 7.0 to 7.3 dB at ff_cold and
       fs_cold by hand, at the edge of R5's 7 dB.
     - Medium. The fault's margin.
     - No design change. The fault runs at every corner.
     - The faults item of signoff run and doc/faults.rst (R5). In the
       sign-off run of adba57d the faulted copy reads 19.94 dB at ff_cold and
       19.09 dB at fs_cold, far above the hand figure. Read against the clean
       copy, the faulted one keeps about 0.67 (sf_hot) to 0.9 (ff_cold) of the
       cube term, more than the 0.6 by hand, so the fault misses R5 at every
       corner.
   * - B11
     - The dump cascodes were 0.42 and 0.84 um wide, so DUMP sat near 0.1 to
       0.3 V and the off units were in triode.
     - Low to medium. A small return of R3 and the quiescent budget.
     - The dump cascodes are 2 um (square DAC) and two fingers of 5 um (cube
       DAC).
     - R3 in doc/review_runs.rst.
   * - B12
     - The VBPF line had no user, a comment gave the DAC input as one to one,
       MR2's n-well on RA must sit outside the deep n-well, and the ripple
       bench holds the code bits on ideal sources.
     - Low.
     - VBPF and its devices are removed, and the comment is corrected. The
       n-well of MR2 and the code bits that follow a noisy rail are for the
       layout of the next issue.
     - The netlist of adba57d. The layout issue's LVS and extraction.

A review of the final schematic
===============================

After the changes that answered B1 to B12 (the all-pass delay, the PMOS delay
switches on their own wells, the cascodes in the square and cube paths, the leg
ratio of 12), a second reviewer who had no part in the design read the block at
a713f48 with the logs of the sign-off run of adba57d, by reading and hand
calculation only. None of its findings is fixed in this issue, and each stands
in signoff/pending as a miss.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - The netlist writer gives no drain and source areas or perimeters, so
       every bench runs without junction capacitance. Layout adds about
       0.33 pF at X against about 0.25 pF now, which moves the MGIC pole in the
       leg loop from about 1.5 to 0.7 GHz. The leg alone already peaks 7.3 dB
       at ff_cold.
     - High. bandwidth, im3_suppression and im3_suppression_mc after
       extraction.
     - Not fixed. The writer should give AD, AS, PD and PS from the mos
       generator's geometry, and the leg loop be compensated against the real
       X. This comes with the cell layouts (selmora:miss:junction_capacitance).
     - The ac bench and twotone on the extracted block.
   * - C2
     - The PMOS delay switch has its gate on VSSA and its well on its input,
       so its R follows the input common mode. At ss_cold 100 mV less common
       mode raises R by about 25 % and moves the linear path's IM3 by about 8
       degrees by hand, and no bench varies the common mode.
     - High for a real part, medium for the rows. im3_suppression and
       im3_suppression_mc.
     - Not fixed (selmora:miss:input_common_mode). A switch gate referred to
       VCM would remove it, and the datasheet must state the common-mode range.
     - twotone at tt, ss_cold and sf_hot with the inputs at 1.55 and 1.75 V.
   * - C3
     - The delay network is a lag network once the pair's gate is counted,
       and each input sees about 3.1 pF. With 50 Ohm in series with each input
       the block misses the bandwidth row at ss_hot, sf_hot and ss_cold and
       the modulation row at ss_hot and sf_hot.
     - Medium to high. modulation_current and bandwidth with a real source.
     - Not fixed (selmora:miss:source_impedance). The Ports table of
       doc/laser_driver.rst claims the rows from at most 25 Ohm on each input.
     - Runs Z25 (seven corners) and Z50 (ss_hot, sf_hot, ss_cold) of
       doc/laser_driver.rst: ac and twotone with 25 and 50 Ohm in series with
       each input.
   * - C4
     - Suppression is limited by phase at every corner (the phase limit in
       trim/report.md equals the confirmed figure), and the codes set only
       magnitude. The 30 samples spread the phase from -1.1 to +6.5 degrees,
       and extraction is estimated to add 4 to 6 degrees of lag on the cube
       side.
     - Medium. im3_suppression and im3_suppression_mc after extraction.
     - Not fixed (selmora:miss:phase_trim). A 2 to 3 bit phase trim in the
       delay network, searched by make trim, would answer it.
     - make trim on the extracted netlist, and the mismatch row there.
   * - C5
     - The PMOS delay switches' n-wells on INP and INN cannot sit inside the
       deep n-well, which Magic joins to every n-well, and the linear
       transconductor has no VSS port for the p-tap around them outside it.
     - Medium. Per-cell LVS and the isolation of VSSA.
     - For the cell layout (selmora:miss:switch_wells): a VSS port, or the
       switches in a cell of their own outside the deep n-well with their
       rings on the required-ring list.
     - Per-cell DRC and LVS of the linear transconductor.
   * - C6
     - The cascodes under the square and cube halves sit at VCI less a Vgs,
       about 1.35 V at tt, above Y2 (0.97 V) and Y3 (1.05 V), so the one on the
       Y side is in triode and the halves keep 0.46 V of drain difference. The
       comments claimed equal drain voltages.
     - Medium. laser_bias (the DC shift with code), the IM2 stretch row, and
       im3_suppression at sf_hot.
     - The comments now say what the cascodes do. A line that follows a
       replica of the DAC input plus one Vgs would place them properly
       (selmora:miss:square_cascode_triode, selmora:miss:cascode_line).
     - The saturation check at every corner with both signs of W2 and W3.

Findings of the sizing, trim and bracket work
=============================================

These came up while the optimiser, the bracket sweep, the mismatch target and
the driver parts of the distortion study were built and run. They were found
by runs and by the tests, not by a separate reviewer. The work did not change
the block's architecture (only sizes, codes and the way the codes are placed),
so no fresh review was held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - E1
     - The first form of the bracket took the best code from the fitted
       magnitude. Near quadrature that curve is flat, and at tt on the hand
       sizing +2 beat +1 by 0.0004 dB, which decided a figure of -1 against 0.
     - Medium. The bracket row becomes the coin toss of R8.
     - The best code is now the nearest code to where the measured in-phase
       residual crosses zero, and the figure is 1.5 less the crossing's
       distance from the code.
     - tests/test_bracket.py (best offset just inside and just past 1.5 LSB on
       either side, both products worse in turn, a residual just on the wrong
       side); the bracket runs in doc/bracket.rst.
   * - E2
     - ``make trim`` fitted W2 over the whole range, and the IM2 products do
       not move in a straight line over 32 codes. At tt on the hand sizing it
       kept W2 = -16 with a 59 % miss of its prediction, while the bracket
       measured the crossing at -14.2.
     - High for the bracket row.
     - Two more passes step each code by 4 LSB from the better confirmed pair,
       and a straight fit through them places the codes again. A local fit
       that finds a correction flat over 4 LSB leaves the fit over the range.
     - tests/test_trim.py (a curved world, a flat local fit, steps at the ends
       of the range); trim/report.md of the run at d1c20fa.
   * - E3
     - A trial's codes came from one pass with both codes at 32, and at
       ff_cold on the hand sizing W2's line moved the 10 MHz product by 0.097
       of itself, under the 0.1 by which trim calls a correction flat. The
       hand sizing's trial failed, and ``make size`` would have stopped.
     - Medium. The optimiser cannot run.
     - In a trial W2 stays at 0 when its line is flat, because IM2 gates
       nothing. A flat W3 still fails the trial.
     - tests/test_size.py (a flat square code and a flat cube code).
   * - E4
     - The score is the worst margin, so with ripple_rejection unmet every
       other row may sink to the same margin. The kept trial lowered the laser
       bias to 21.0 mA at sf_hot.
     - Medium. laser_bias.
     - ``make size`` ends with a centring step on the bias source's fingers,
       kept when it costs no more than 0.01 of score. It met laser_bias at
       every corner but lowered the fitted IM3 suppression to 10.6 dB at
       ss_cold, so it was not kept, and the row stays missed
       (selmora:miss:size_worst_margin).
     - sizing/report.md (centring table); tests/test_size.py (centring in both
       orders, at the limits of the count, with no biases).
   * - E5
     - The resistor in the driver-into-resistor study matches the laser only at
       DC. At the tone peak it pulls OUT down by 0.55 V where the laser pulls
       55 to 75 mV, and the summer cascode keeps 0.027 V at ss_hot on the
       optimiser's sizing (0.08 V on the hand sizing), so the driver's output
       changes with the load.
     - Low. The study's resistor rows.
     - Not fixed. A resistor of the laser's small-signal size on a DC level
       would avoid it (selmora:miss:budget_resistor_swing).
     - doc/study/distortion_budget.md, resistor-less-laser rows.
   * - E6
     - At a 40 ps step in place of 20 ps the twotone bench's IM3 suppression
       moved by 0.08 dB at tt, and at 100 ns of settling in place of 200 ns by
       0.12 dB, but with 100 ns the bench cannot hold the record against a
       settled period before it.
     - Low. CI time against bench accuracy.
     - The twotone step is 40 ps, which takes about 18 % off every twotone,
       bracket, mismatch and fault run. The settling stays 200 ns.
     - The runs in doc/sizing.rst (Bench step), and the bracket at 20 ps
       against 40 ps at tt in doc/bracket.rst.
   * - E7
     - In sample 66 of the 300 mismatch samples at tt the twotone pass at the
       codes settles in the block's off state (laser 0.2 uA, -0.40 dB of IM3
       suppression), while the op bench finds the same sample on. The off
       state is still a DC solution, as in S1.
     - High for a real part, which might not start; medium for the rows,
       whose 30 samples hold.
     - Not fixed. The start-up circuit must leave no off state at any
       sample (selmora:miss:mc_off_state).
     - ``make mc SAMPLES=300`` (trim/mc.md, doc/sizing.rst).

Findings of the cell layout work
================================

These came up while the seven cells were drawn and checked. They were found by
the checks, the tests and the runs named in the last column. The cells follow
the plan's block, isolation and budgets, so the architecture did not change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - F1
     - The degeneration resistor RDEG of the linear transconductor is 10 um by
       0.5 um. Magic counts 80 nm at each end of a poly resistor's body as
       contact, so the body it checks is 0.34 um long and fails P+ poly.1a
       (0.35 um). The kit's own 0.35 by 0.5 um resistor fails the same rule,
       and 0.51 um passes.
     - Medium. DRC of linear_transconductor.
     - Not fixed here, because the block's schematic figures must stay as they
       are. The sizing must move to at least 0.51 um (10.2 by 0.51 um keeps the
       resistance within 1.4 %) with a new trim
       (laser_driver:drc:linear_transconductor/P+poly.1a in signoff/pending).
     - The drc check of signoff/laser_driver.toml (run of 2d90420); the scratch
       runs of 10 x 0.51 and 0.35 x 0.51 um resistors, which pass.
   * - F2
     - Resistors over 40 um are folded into three segments in series, and each
       segment brings its own head resistance in the kit's model. RCS and RCI
       (78 um) simulate 25.88 against 25.12 kOhm at tt (+3.0 %), which moves
       the summing node's and the input cascodes' levels by about 30 mV by
       hand (3 % of the 1.1 V across each).
     - Low. The extracted block's levels.
     - Not fixed (selmora:miss:folded_resistors). Straight bodies would make
       the bias cell about 40 um taller.
     - The ngspice comparison of the folded and straight 78 um resistor at tt.
   * - F3
     - The n-wells of MR2 (on RA) and of the PMOS delay switches (on INP and
       INN) would be joined to the core's deep n-well, and so to VDD, if their
       cells sat inside it (design review C5).
     - High. The block's LVS and the reference.
     - The placer draws such groups at the cell's upper or lower edge, 10 um
       from the rest (MR2 at the top of the bias, the switches at the bottom of
       the linear transconductor), and the floorplan's deep n-well leaves a
       notch around each with 4.5 um to spare. The p-tap on VSS around them
       comes with the block assembly (selmora:miss:switch_wells).
     - tests/test_floorplan.py (the wells outside the deep n-well, the VDD
       band clear of them, every other part inside); per-cell LVS.
   * - F4
     - With an even input count in a leg row the left half of the leg ends on
       the summing node, so the row needs a break before the input where an
       odd half would need none.
     - Low. One finger pitch a row.
     - Not fixed (selmora:miss:leg_even_input_break). The sizing's 17 input
       fingers give odd counts in five of the six rows.
     - tests/test_power.py (an even input count, a listed miss).
   * - F5
     - The first fault build on the drawn cells failed: the no_startup patch
       removed MSU3 from the schematic, and the bias cell's layout plan still
       named it, so the fault copy could not build and the fault was not
       simulated.
     - Medium. A planted fault goes unjudged.
     - The patch now removes MSU3 from the layout plan too, so the fault copy
       is a bias without its kick device in schematic and layout.
     - The faults check of signoff/laser_driver.toml; the patch applied and
       built on a copy of 890e45e.

Review of the cell layouts
==========================

The cell layouts were reviewed by one reviewer who had no part in them, at the
first drawing (every joined track then ran across the whole cell to straps on
both sides). The reviewer read the plan, the work order and the code, built
and rendered the cells, ran ``signoff extract`` on them and small ngspice
decks on the extracted DACs and bias, and solved the OUT spines and the strips
as resistor networks. DRC, LVS and block-level simulation were not part of
the review. The last column gives the run at 541d9e6 after the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - G1
     - Once extracted, the weight DACs' low codes are not binary and their
       phase moves with the code: the square DAC's code 1 gave 6.3 LSB and
       the zero code 6.8 LSB, with +4 to +18 degrees over codes 1 to 32,
       against 0.97 LSB and -1.6 to -4.6 degrees on the schematic. Each bit
       node carried 68 to 86 fF, mostly to its neighbours, and the dump,
       held by one small cascode, swings about 2.7 times Y, so an off bit
       couples the dump into one that is on.
     - High. The phase rule of the correction and the meaning of weight
       zero.
     - Partly fixed. Bit nodes are strapped over their own group instead of
       across the cell, and their tracks are laid at 1 um with a VSSA line
       between every two. Code 1 is now 1.66 LSB at +6.3 degrees and code 2
       1.82 LSB at +9.0 degrees (square DAC), 1.20 and 1.27 LSB (cube DAC),
       and from code 8 up within 1 %. The rest needs the schematic: each
       element with its own drain node (as in the binary_array primitive), or
       a quieter dump (selmora:miss:dac_low_code_coupling).
     - ``make dac-ac`` (selmora/dac_ac.py, tests/test_dac_ac.py).
   * - G2
     - The OUT spines were sized for half of the laser current each, but the
       floorplan takes OUT off one end of the bar, where the review's
       resistor solve put 29.97 mA of 49.80 mA in one 20 um spine (1.00 of
       its limit).
     - Medium. Electromigration at OUT.
     - Spines and bar are 34 um, each sized for the whole peak (0.98 of the
       met4 limit), so the exit may be anywhere on the bar.
     - doc/current_density.md; tests/test_power.py (the spine against the
       hand calculation).
   * - G3
     - X carried 218 fF of wiring in the summer and 210 fF in the linear
       transconductor, with 78 fF from X to G across the loop that CC and RZ
       compensate, and G carried 398 fF, because every joined track ran
       across the whole cell.
     - Medium. The leg loop and the leg pole.
     - Tracks run only to one strap beside the cell, and a ground track
       lies between G and X below the legs: X 108.5 fF in the summer (27.1 fF
       to G), 173 fF in the linear transconductor, G 341 fF. The loop's phase
       margin on the extracted summer is still to be checked
       (selmora:miss:leg_loop_extracted).
     - ``signoff extract`` at 541d9e6 (doc/cell_layouts.rst).
   * - G4
     - In the extracted bias the ripple on VBN rose from -41.4 to -34.8 dB,
       through 42 fF from VBP, because the bias lines run as long straps to
       the bypass capacitors 250 to 400 um below the devices.
     - Medium. ripple_rejection, already missed on the schematic.
     - Partly fixed: VBN to VBP is 21.1 fF with straps on one side. The
       capacitors still sit below the devices, and the extracted bias
       ripple was not rerun (selmora:miss:bias_line_coupling).
     - ``signoff extract`` at 541d9e6.
   * - G5
     - A finger count that does not split evenly over a pattern's letters
       was drawn without error and lost the common centroid (the square pair
       at 3 fingers, 0.81 um between the centroids; the linear pair at 82
       fingers, 1.35 um).
     - Medium. Matching for another sizing.
     - Patterns refuse such a count. The fold's 29 fingers are split on
       purpose as evenly as they go, 0.33 um apart, and say so.
     - tests/test_place.py (a split just past even), tests/test_cells.py
       (odd counts of every matched set fail).
   * - G6
     - The linear pair's extracted parasitics were unequal (GP to S1 73.6 fF
       against GN to S2 53.9 fF, INN to VDDF 36.3 fF against 0.4 fF), which
       unbalances the delay network and the pair.
     - Low to medium. IM2 and the delay of the correction.
     - Partly fixed by the shorter tracks (56.0 against 46.1 fF, 12.8 against
       0.3 fF). RDEG and the delay capacitors still sit below the devices
       (selmora:miss:linear_pair_wiring).
     - ``signoff extract`` at 541d9e6.
   * - G7
     - The met1 and met2 strips and the summing bar had vias only over the
       diffusion, so the current does not share evenly between the layers; the
       review's ladder solve put 62 % on met1 (0.91 of its limit).
     - Low to medium. Electromigration in the strips.
     - Vias now run along the whole summing bar. The split with them was not
       solved again, and doc/current_density.md says so.
     - doc/current_density.md.
   * - G8
     - MR2's well on RA sat 370 um from MR1, so RA, RD1 and RN carried about
       200 fF each; the wells on INP, INN and RA sit in untapped substrate; the
       follower's isolated p-well is a junction from G to VDD that the
       schematic lacks; nothing refuses a core cell's p-tap ring on a net
       other than VSSA.
     - Low.
     - MR2's well is at the top of the bias, next to the reference (RA 41.1 fF
       in all). The p-tap around the outside wells comes with the block
       (selmora:miss:switch_wells), the follower's junction is listed
       (selmora:miss:follower_well_junction), and the floorplan now refuses a
       core cell's p-tap ring on any net but VSSA.
     - ``signoff extract`` at 541d9e6; tests/test_floorplan.py (the rings of
       the core cells, and a stray ring on VSS that fails).
   * - G9
     - Dummies tie gate, drain and source to the row's end net, which loads
       that net and which LVS cannot see if wrong; diffusion breaks next to
       matched fingers have no dummy poly; matched sets share rows with other
       devices; the leg rows have no dummies; MGI's rows give it a centroid
       about 2.5 um off in y; MU1 sits 1.2 um off the array's middle.
     - Low. Matching and small loads.
     - Not fixed. Dummies tied to the rail would need dummy lines in the
       schematic, which would change the block netlist.
     - None yet.
   * - G10
     - VSS is also labelled on the legs' rings and on a met2 track, so the
       block could land the laser's return on them; two groups of the linear
       transconductor gave their dummies one name; the draft note had a
       placeholder and stale claims.
     - Low.
     - doc/cell_layouts.rst names the met5 sheet as the return; dummy names
       carry the count of devices before them; the note was rewritten.
     - doc/cell_layouts.rst.

A reading after the cells were extracted
========================================

With the seven cells drawn and clean, each cell's netlist from ``signoff
extract`` was put in place of its schematic and the block's benches were run at
tt (and the ac bench at ss_cold and ff_cold) with the committed codes, at
00b27ed with no wiring between cells. The plan was changed as below. The
views of U2 and U3 are built. The other fixes are not built yet, so each of
those findings stands open with the row or miss that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - U1
     - Extraction turns the correction from 3.9 to -48.2 degrees off the IM3
       it must cancel at tt, so IM3 suppression falls from 23.1 to 1.9 dB and
       no W3 code from -8 to -63 passes 3 dB.
     - High. im3_suppression after extraction.
     - A per-corner phase trim in the all-pass ahead of the linear pair, set
       by ``make trim``, holding the angle within 10 degrees at every corner.
       Not built yet (selmora:miss:phase_trim).
     - The twotone angle and suppression at every corner on the block built
       from extracted cells, then on the extracted block. Not run yet.
   * - U2
     - Magic writes every finger as a device, so one twotone pass on the
       extracted cells runs 26 times slower than on the schematic and takes
       1.1 GB.
     - High. CI time once the block has a layout.
     - A simulation view with exactly parallel fingers merged, given to
       signoff as ``extracted``, with "c" extraction for sign-off. The view
       is written by selmora.view and used by the block built from extracted
       cells; signoff does not take it yet, because the block has no layout
       (selmora:miss:ci_time_margin).
     - tests/test_view.py; the twotone bench at tt on the view and on the
       per-finger netlist, 154 s against 2236 s and within 0.05 dB
       (doc/extracted_block.md).
   * - U3
     - A merged view that counts fingers with m alone keeps each instance at
       one finger's mismatch, since the kit scales sigma with mult.
     - High. im3_suppression_mc on false mismatch.
     - The view writes m and mult.
     - The linear transconductor's DC current into X over 30 samples at tt:
       sigma 12.71 uA on the view, 10.74 uA per finger, 11.26 uA on the
       schematic (doc/extracted_block.md).
   * - U4
     - The leg loop peaks once extracted (3.8 dB at tt, 2.5 dB at ss_cold,
       5.5 dB at ff_cold, none on the schematic), and no row saw it.
     - Medium. Ringing, and a phase that moves with the corner.
     - The own row response_peaking (ac.peaking_db at most 1 dB) is now in
       signoff/laser_driver.limits.toml and runs on the schematic until the
       block has a layout (selmora:miss:leg_loop_extracted).
     - The ac bench at every corner in the sign-off.
   * - U5
     - Moving one cell's VDD alone gives 13 to 134 mA/V at the laser against
       3.65 mA/V when all move together, so the ripple rejection rests on
       cancellation that wiring can upset.
     - High. ripple_rejection after extraction.
     - Each source that feeds the summing node must reject VDD by itself.
       Not built yet (laser_driver:spec:ripple_rejection/schematic).
     - The ac transfer from VDD at 10 MHz, path by path. Not run yet.

A reading of the extraction work orders
=======================================

One reviewer who had no part in them read the four work orders that follow the
reading above, against the plan, the lock and the sign-off command's help. The
fixes are in the orders and the plan. The timing of V1 and the comparison of V5
are done, and the rest is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - V1
     - A short run on the merged view takes 1.64 times the schematic, not
       1.1, and the whole block's drc, lvs and pex, the view in every fault
       copy, the phase code's bracket passes and the density bench were in
       no estimate.
     - High. CI past its hour.
     - Each bench was timed on the view at tt, and the cut was chosen from
       those times and from ngspice's iteration counts: 150 ns of settling
       and a 50 ps step in the transient benches, and fully tied dummies
       dropped from the view, to be applied with the extracted sign-off.
     - doc/ci_cost.md (1.3 to 1.9 times the schematic per bench, about 71
       minutes without the cut and 60 with it); the whole CI on the block's
       layout is not run yet.
   * - V2
     - A cascode shorted in the layout alone makes the extracted view fail
       its match, so the ripple row cannot be simulated on it.
     - High. Half of shorted_summer_cascode uncaught.
     - Two patches: a layout short that fails lvs, and a short in the device
       list that fails ripple_rejection (selmora:fault:shorted_summer_cascode).
     - Both fault entries in the sign-off. Not written yet.
   * - V3
     - Centring the laser bias with today's 1.48 to 1 spread lifts the peak
       from 49.80 to about 55 mA, past the 51 mA that the OUT spines and bar
       carry.
     - High. current_density at ff_cold after the bias fix.
     - The bias work resizes the legs' metal for the largest peak after
       extraction (selmora:miss:laser_bias_spread).
     - The metal table, then the density row. Not run yet.
   * - V4
     - A phase code chosen by ``make trim`` but confirmed by no sweep; three
       steps off it caps suppression near 11.7 dB while the W3 bracket still
       passes.
     - Medium. An unconfirmed code.
     - The bracket is to step the phase code by 1 and 2 steps and judge the
       quadrature residual. Not built yet.
     - The bracket row at tt and ``make bracket``. Not run yet.
   * - V5
     - A 50 ns waveform comparison within 0.1 % cannot see a view error that
       turns the correction by 4 degrees (about 3 uA, 6 dB of suppression).
     - Medium. Every IM3 figure rests on the view.
     - The full twotone deck at tt on the view and on the per-finger netlist:
       suppression within 0.5 dB, angle within 2 degrees, swing within 0.1 %.
     - That comparison, on the whole block and on the square DAC alone
       (26 dB of suppression): within 0.05 dB, 0.01 degrees and 0.005 %
       (doc/extracted_block.md).

A reading of the checks at 00b27ed
==================================

Single lines of our own checks were changed in a scratch copy and their tests
run again, and the documents' figures were held against a sign-off of the same
commit. Every figure that names a run matched, but the changed lines below
passed their tests, and some sentences claimed more than was run. Each new
test was shown to fail on the line it guards, changed in a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - H1
     - In ``make trim``, keeping the best pair always, a slack of 100 dB or
       the worst pair all passed the tests, whose only check restated the
       rule.
     - Medium. A wrong code kept with no failing test.
     - The two picks are now ``trim.better_pair`` and ``trim.kept_pair``,
       tested on made-up lists.
     - tests/test_trim.py (a local pair 0.99 and 1.01 dB below, first and in
       the middle; two pairs alike in IM3 to 0.1 dB decided by IM2, in both
       orders).
   * - H2
     - The legs' metal table passed its tests when it took the last segment,
       the corner with the lowest peak, or a limit of 9 mA/um. It also read
       the op bench's peak alone (49.80 mA at ff_cold at 00b27ed), below the
       twotone bench's 50.03 mA.
     - Medium. A metal width past its limit with no failing test.
     - ``python3 -m selmora.power`` takes the greatest peak of both benches
       and names the bench and corner. doc/current_density.md says so.
     - tests/test_power.py (two segments in both orders, each metal's limit,
       a ratio of 1.0005 failing and 1.0 passing, the corner printed).
   * - H3
     - Edges of load_codes, echoed, the bracket's crossing and exit,
       repeat_pct, the optimiser's picks, trim's command line and report,
       and the limits readers had no test. ``dac_ac.read_current`` passed
       nan, and ``floorplan.area_limit`` read ``true`` as 1 and passed inf.
     - Low to medium.
     - Tests for each; nan, inf and a garbled limits row are now refused.
     - tests/test_bench.py, test_bracket.py, test_trim.py, test_size.py,
       test_dac_ac.py, test_mc.py, test_floorplan.py, test_benches.py.
   * - H4
     - Assertions that could not fail or restated the code: peaking_db at
       least 0, iq_ma equal to the max it is built from, a line repeating
       the DAC rows' limits, an FFT tone checked only for being positive and
       figures compared with themselves.
     - Low.
     - Each replaced by a hand value that a wrong line would change.
     - tests/test_benches.py, test_dac_post.py, test_fft.py.
   * - H5
     - The misses bench_source_stepping and leg_even_input_break had no
       failing case that named them.
     - Low.
     - Strict xfail cases whose reasons start with the row's name.
     - tests/test_bench.py, tests/test_power.py.
   * - H6
     - Documents called the bracket independent, gave the hand sizing's
       figures as today's, quoted runs without a commit or command, said
       signoff ran our benches on extracted netlists, cited sources without
       title and section, and named the fold MF.
     - Low.
     - Each sentence narrowed to its run, or the figure given as ours.
     - doc/bracket.rst, doc/sizing.rst, doc/laser_driver.rst, README.md,
       doc/current_density.md, signoff/pending.
