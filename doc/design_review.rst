=============
Design review
=============

The plan of the laser-driver output stage was reviewed before any design work
by reviewers who had no part in it and were given only the requirements and
the plan. Every finding below was fixed in the plan, and the table names the
test or run that must cover it. So far the project holds only primitives (signed
off through ``signoff run signoff/primitives.toml``), so none of the block's
testbenches exist yet and each row names the step of the order of work in the
Selmora architecture that will bring its test.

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
     - imod_pp_ma from twotone on the schematic at ss_hot, sf_hot and tt,
       with the ac gain at 205 MHz times the low-frequency swing as a hand
       cross-check. Not written yet. It comes with step 4 (block schematic
       and sizing optimiser).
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
     - An op study stepping W2 and W3 over the whole range in both signs at
       ss_hot and ff_cold that prints the shift of the laser DC, and twotone
       at full code in both signs printing the correction beside the
       uncorrected IM3. Not written yet. Both come with step 4 (block
       schematic and sizing optimiser).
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
     - ac from the DAC input to the laser current at codes 4, 16, 32 and 63
       at ss_hot, and the twotone correction phase within 10 degrees at every
       magnitude at 190 and 220 MHz at ss_hot and ff_cold. Not written yet.
       Both come with step 4 (block schematic and sizing optimiser).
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
     - The distortion-budget study, which feeds an ideal linear current into
       the real leg mirror and laser at ss_hot and prints the magnitude and
       phase of each IM3 product, next to the pair driving an ideal mirror.
       The laser-alone part of the study exists
       (doc/study/distortion_budget.md). The leg-mirror part needs the block's
       leg and comes with step 4.
   * - R5
     - The fault as first planned halved the tail fed with the DC copy. That
       can raise the cube term instead of removing it, and with some sizings
       the faulted copy still shows 14.5 dB of suppression, which passes.
     - High. One of the required planted faults goes uncaught.
     - The fault halves the tail of the signal pair, which is the mirror
       that copies I0 + k v^2. On the schematic, with the committed codes,
       the faulted figure must fall at least 3 dB below the row at every
       corner. A corner that misses is listed as a miss.
     - The halved_cube_tail patch applied to a copy with twotone on the
       schematic at every corner, and the fault entry in signoff run. Not
       written yet. The schematic run comes with step 4 and the fault entry
       with step 6 (planted faults).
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
       2-core machine. Neither exists yet. Both come with step 5 (block
       layout and extraction).
   * - R8
     - With a 10 degree phase floor the suppression curve is flat near the
       best code. At code 32 one LSB changes the result by 0.004 to 0.12 dB,
       which is less than the FFT repeats to on a re-extracted netlist, so a
       harmless change can flip the verdict of the bracket.
     - Medium. The bracket requirement becomes a coin toss.
     - The sweep steps 2 and 4 LSB on both sides and judges the signed
       in-phase residual instead of its magnitude. The chosen code must lie
       within 1 LSB of the best code the sweep finds.
     - The bracket at tt with steps of 1, 2 and 4 LSB, at the nominal time
       step and at half of it, compared. Not written yet. It comes with
       step 5 (per-corner trim and bracket sweep).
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
     - Not built yet. The rule is written into the pending row of the
       startup bench, and the bench comes with step 4 (block schematic and
       sizing optimiser). The tests of its post-processing must include a
       stuck start (final current at leakage) and a final current just
       outside 5 %, and both must print no settle_us.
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
     - Not built yet. The rule is written into the pending row of
       quiescent_current, and the op bench comes with step 4.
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
