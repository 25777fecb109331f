==============
Planted faults
==============

A planted fault is a small patch under ``tests/faults/`` that breaks the laser
driver in a known way. ``signoff run`` applies it with ``patch -p1`` to a copy of
the project, runs the entry's build in that copy and simulates the named row on
the schematic. The fault is caught when the row passes on the clean copy and
fails on the faulted one. The patches are never applied to the tree, and the
product has no switch for them.

Faults of the block
===================

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - Fault
     - Patch
     - What it breaks
     - Row that must catch it
   * - halved_cube_tail
     - ``sizing/laser_driver.toml``, ``signal_tail`` in ``[cube]`` from
       ``[2.0, 1.0, 16]`` to ``[2.0, 1.0, 8]``
     - MT1, the tail shared by the signal pair MC1, MC2 and the common-mode
       device MC5, carries half its current.
     - ``im3_suppression``. Finding R5 also asks that the faulted figure be at
       most 7 dB (3 dB below the row) at every corner, on the schematic with
       the committed codes.
   * - no_startup
     - ``selmora/laser_driver/bias.py``, the line of MSU3 deleted
     - The reference loses the kick that pulls RD1 down while SU is high, so
       nothing but the supply ramp and leakage moves it out of its
       zero-current state.
     - ``startup_time``. Finding S1 asks that such a copy print no
       ``settle_us``.

Both entries in ``signoff/laser_driver.toml`` rebuild with ``python3 -m
selmora.build --out build/cells``. Both patches change a source of the netlist,
and without the build the copy would simulate the netlist built before the
patch.

``tests/test_faults.py`` checks without simulating that every patch applies to
the tree without fuzz, opens with "Deliberate test bug", and has its entry. When
an edit of the sizing or of ``bias.py`` moves the lines around a patch, the test
fails and the patch must be made again against the new file.

Running a fault by hand
=======================

Run the copy from its own root. ``python3 -m selmora...`` then imports the
package from the copy and not the editable install in the main tree.

.. code-block:: sh

   rsync -a --exclude /.git --exclude /build ./ /tmp/faultcopy/
   cd /tmp/faultcopy
   patch -p1 < tests/faults/halved_cube_tail.patch
   python3 -m selmora.build --out build/cells
   signoff sim signoff/laser_driver.toml twotone --schematic --samples 0 --corner tt --out /tmp/faultcopy.sim

``--samples 0`` leaves out the 30 mismatch samples of ``im3_suppression_mc``.
``tests/faults/r5.sh`` repeats R5 on copies of the working tree at all seven
corners, prints the clean and faulted figures side by side with the commit, and
exits with 1 when a corner misses. It runs at most ``JOBS`` (3) ngspice runs at
once and took about 13 minutes on the shared machine:

.. code-block:: sh

   JOBS=3 tests/faults/r5.sh /tmp/r5

Note that ``signoff run signoff/laser_driver.toml --only faults -j 3`` also
simulates every row on a clean copy, the 30 mismatch samples included, and at
ef39881 that part ran on one core and hit the 60-minute time-out. The two fault
copies had finished by then, with the same figures as the hand runs below.

Results
=======

We ran both faults on copies taken at two commits, on the block's schematic
with the trim codes of each commit. At ef39881 the tree was clean, and
``trim/codes.toml`` still held codes made at cea8c45. The copies of adba57d
carried uncommitted changes (a Makefile target, the fault entries and untracked
review files), none of which a bench reads.

halved_cube_tail
----------------

At ef39881 each copy ran ``signoff sim signoff/laser_driver.toml twotone
--schematic --samples 0 --corner tt,ss_hot,ss_cold,ff_cold,ff_hot,sf_hot,fs_cold
-j 2``, and at adba57d ``JOBS=3 tests/faults/r5.sh`` ran the same. The figure is
``im3_supp_db``:

.. list-table::
   :header-rows: 1

   * - Corner
     - ef39881 clean (dB)
     - ef39881 faulted (dB)
     - adba57d clean (dB)
     - adba57d faulted (dB)
   * - tt
     - 8.82
     - 10.55
     - 22.43
     - 15.11
   * - ss_hot
     - 7.40
     - 9.76
     - 23.05
     - 12.19
   * - ss_cold
     - -5.96
     - -7.34
     - 18.99
     - 11.89
   * - ff_cold
     - 10.89
     - 12.40
     - 33.73
     - 19.94
   * - ff_hot
     - 6.92
     - 8.22
     - 23.68
     - 15.11
   * - sf_hot
     - 2.55
     - 3.25
     - 22.70
     - 9.49
   * - fs_cold
     - 11.56
     - 12.80
     - 29.95
     - 19.09

At adba57d the clean copy meets the 10 dB row at every corner and the faulted
copy misses it at sf_hot only, so the row catches the fault, by 0.5 dB at one
corner. R5 is missed at every corner. The halved tail lowers the suppression by
7.1 to 13.8 dB, but the faulted figure stays between 9.5 and 19.9 dB, well above
the 7 dB that R5 asks for.

At ef39881, with the older codes, the clean copy missed the row at five corners,
and the halved tail raised the suppression by 0.7 to 2.4 dB at six corners and
lowered it by 1.4 dB at ss_cold. No corner could show a catch there.

Note that MT1 is a fixed tail biased from VBN, not the mirror that copies
I0 + k v\ :sup:`2` which the R5 fix describes. Halving it lowers the standing
current of the signal pair, and the faulted copy still corrects IM3 by 9.5 to
19.9 dB at adba57d. R5 needs either a fault that removes more of the
correction or a cube path whose signal tail carries I0 + k v\ :sup:`2`.

no_startup
----------

Each copy ran ``signoff sim signoff/laser_driver.toml startup --schematic
--corner tt,ss_hot,ss_cold,ff_cold,ff_hot,sf_hot,fs_cold`` (``-j 2`` at ef39881,
``-j 3`` at adba57d). The figure is ``settle_us``, and the final laser current
lay within 0.01 mA of the op bias in every run:

.. list-table::
   :header-rows: 1

   * - Corner
     - ef39881 clean (us)
     - ef39881 no start-up (us)
     - adba57d clean (us)
     - adba57d no start-up (us)
   * - tt
     - 0.199
     - 1.538
     - 0.239
     - 0.447
   * - ss_hot
     - 0.318
     - 0.924
     - 0.343
     - 0.508
   * - ss_cold
     - 0.396
     - 2.252
     - 0.454
     - 2.295
   * - ff_cold
     - 0.102
     - 0.316
     - 0.120
     - 0.354
   * - ff_hot
     - 0.045
     - 0.112
     - 0.101
     - 0.124
   * - sf_hot
     - 0.409
     - 0.697
     - 0.461
     - 0.561
   * - fs_cold
     - 0.059
     - 0.288
     - 0.101
     - 0.319

Without MSU3 the block still starts at every corner and prints ``settle_us``
well inside the 10 us row, so the fault is not caught and S1 is not met. The
1 ms ramp at ef39881 (``signoff sim signoff/laser_driver.toml startup_slow
--schematic --samples 0 --corner ss_cold -j 1``) does not show it either, with
77.61 us clean and 77.72 us without MSU3.

We probed the bias core of the ef39881 copy without MSU3 at ss_cold with the
startup deck and three more saved nodes. RD1 follows the 1 us ramp only to
2.09 V while RA reaches 2.97 V, so MR2 is left with about 0.9 V of source-gate
voltage. Its subthreshold current charges RN, and the loop snaps on about 1.7 us
after the ramp ends. The simulated ramp itself therefore starts the reference.
The startup bench would need a start from the zero-current state (an initial
condition with RD1 at VDD, for example) to catch this fault.
