==============
Planted faults
==============

A planted fault is a small patch under ``tests/faults/`` that breaks the laser
driver in a known way. ``signoff run`` applies it with ``patch -p1`` to a copy of
the project, runs the entry's build in that copy and simulates the named row on
the schematic. The fault is caught when the row passes on the clean copy and
fails on the faulted one. The patches are never applied to the tree, and the
product has no switch for them. Every bench drives INP and INN from ideal
voltage sources, so the figures here hold for an ideal source.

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

The figures below come from ``signoff run signoff/laser_driver.toml`` at
3da0a3e, on the optimiser's sizing with the codes of ``make trim`` (netlist
sha256 4224b2b6171b), run on three cores. The clean figures are the spec
check's own runs (build/signoff/laser_driver/spec/<bench>/<corner>/command.log),
and the faulted ones come from the fault copies under
build/signoff/laser_driver/faults/<fault>/run/spec. Each fault copy simulates
only its own row, and the fault check took 592 s.

halved_cube_tail
----------------

The figure is ``im3_supp_db`` of the twotone bench at the corner's trim codes,
and R5 asks for at most 7 dB on the faulted copy.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean (dB)
     - Faulted (dB)
     - Change (dB)
     - R5
   * - tt
     - 23.15
     - 15.12
     - -8.03
     - missed by 8.12 dB
   * - ss_hot
     - 22.75
     - 12.24
     - -10.51
     - missed by 5.24 dB
   * - ss_cold
     - 17.55
     - 12.43
     - -5.12
     - missed by 5.43 dB
   * - ff_cold
     - 26.07
     - 25.04
     - -1.03
     - missed by 18.04 dB
   * - ff_hot
     - 29.93
     - 15.38
     - -14.55
     - missed by 8.38 dB
   * - sf_hot
     - 21.30
     - 9.03
     - -12.27
     - missed by 2.03 dB
   * - fs_cold
     - 27.09
     - 16.92
     - -10.17
     - missed by 9.92 dB

signoff reports the fault as caught, because the faulted copy misses the 10 dB
row of ``im3_suppression`` on the schematic at sf_hot (9.03 dB). That is the
only corner where it misses. R5 is missed at every corner. The halved tail
lowers the suppression by 1.0 to 14.6 dB, and the faulted figure stays between
9.03 and 25.04 dB, 2.0 to 18.0 dB above the 7 dB that R5 asks for. On the hand
sizing (the run of adba57d, with its own codes) the faulted copy read 9.49 to
19.94 dB, so the optimiser's sizing and codes leave R5 as far off as before,
and further at ff_cold, where the faulted copy loses only 1.0 dB.

An earlier run at ef39881, with codes made at cea8c45, could show no catch. The
clean copy missed the row at five corners there, and the halved tail raised the
suppression by 0.7 to 2.4 dB at six corners and lowered it by 1.4 dB at ss_cold
(``signoff sim signoff/laser_driver.toml twotone --schematic --samples 0`` at
every corner on each copy).

Note that MT1 is a fixed tail biased from VBN, not the mirror that copies
I0 + k v\ :sup:`2` which the R5 fix describes. Halving it lowers the standing
current of the signal pair, and the faulted copy still corrects IM3 by 9.49 to
19.94 dB. R5 needs either a fault that removes more of the correction or a cube
path whose signal tail carries I0 + k v\ :sup:`2`.

no_startup
----------

The figure is ``settle_us`` of the startup bench on the 1 us supply ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean (us)
     - Without MSU3 (us)
   * - tt
     - 0.231
     - 0.440
   * - ss_hot
     - 0.332
     - 0.500
   * - ss_cold
     - 0.447
     - 2.711
   * - ff_cold
     - 0.112
     - 0.341
   * - ff_hot
     - 0.101
     - 0.113
   * - sf_hot
     - 0.448
     - 0.558
   * - fs_cold
     - 0.026
     - 0.302

The copy without MSU3 printed ``settle_us`` at all seven corners, well inside
the 10 us row. In the run of adba57d on the hand sizing its final laser current
lay within 0.005 mA of the op bias (``bias_ma`` against ``final_ma`` in the same
logs). The block still starts, so
the fault is not caught and S1 is not met. signoff marks the fault check failed
with "spec:startup_time fails without the fault too, so it can catch nothing".
The parent row fails on the clean copy only because there is no layout yet, and
the row on the schematic passes on the faulted copy. signoff asks for the fault
to be listed as ``laser_driver:faults:no_startup`` in signoff/pending until it is
caught.

The same fault at ef39881 (``signoff sim signoff/laser_driver.toml startup
--schematic`` at every corner) settled in 0.11 to 2.25 us without MSU3 against
0.05 to 0.41 us clean. The 1 ms ramp at ef39881 (``signoff sim
signoff/laser_driver.toml startup_slow --schematic --samples 0 --corner ss_cold
-j 1``) does not show it either, with 77.61 us clean and 77.72 us without MSU3.

We probed the bias core of the ef39881 copy without MSU3 at ss_cold with the
startup deck and three more saved nodes. RD1 follows the 1 us ramp only to
2.09 V while RA reaches 2.97 V, so MR2 is left with about 0.9 V of source-gate
voltage. Its subthreshold current charges RN, and the loop snaps on about 1.7 us
after the ramp ends. The simulated ramp itself therefore starts the reference.
The startup bench would need a start from the zero-current state (an initial
condition with RD1 at VDD, for example) to catch this fault.
