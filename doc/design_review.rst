Design review
=============

The plan had one review before any design work, which read only the specification and the plan.
Each finding below is a concrete failing case, the change made to the plan, and the test or run
that covers it in this repository. A finding whose part is not built yet says so, and its part
stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The nfet follower needs about 1.13 V at its gate for 1 uA into a column sink, while the
       dark level on ``out`` is 0.55 V to 0.75 V, so about 0.5 V of each ramp never reaches
       ``col``.
     - breaks a requirement
     - CH's bottom plate on ``vhb``, raised by about 1 V after sampling, and a PMOS row select
       on the follower's drain side. A ``readout`` bench with an nfet column sink and the rows
       ``col_low_v`` (at least 0.2 V) and ``col_span_v`` (at least 1.05 V).
     - The follower, CH on ``vhb`` and the PMOS row select are in the pixel schematic (see "CTIA
       pixel", section "Devices"). The ``readout`` bench of the sign-off run of ``make test``
       lifts ``vhb`` by 0.8 V after sampling, which the 1/0.5 follower allows (see R27), and
       reads ``col_low_v`` of 0.376, 0.300 and 0.465 V and ``col_span_v`` of 1.355, 1.321 and
       1.393 V at tt, ss_hot and ff_cold on the schematic, with a 1 uA nfet mirror as the column
       sink. ``tests/test_readout.py`` holds the tt span within 5 % of the holds' movement times
       the follower's gain from the operating point.
   * - R2
     - With ``rselb`` off an ideal column sink pulls ``col`` below ground and draws about 1 uA
       from ``vdd`` through the follower, and a shared bias supply adds 10 nA to 30 nA, so the
       amplifier current is misread.
     - blocks sign-off
     - The amplifier's ``vdd`` has its own source, and that source's current is the figure. The
       bias network, built of kit devices that track the corner, hangs on another source. No
       column load is placed except in the ``readout`` bench.
     - The sign-off run of ``make test`` (``signoff run signoff/pixel.toml``), bench
       ``amp_openloop``, row ``core_current``, at tt, ss_hot and ff_cold on the extracted
       netlist (9.55, 9.67 and 9.35 nA). On the pixel, bench ``openloop`` of the same run, row
       ``amp_current`` on the schematic, with the pixel's own ``vdd`` source, the bias network on
       another and no column load: 9.55, 9.67 and 9.36 nA at tt, ss_hot and ff_cold against the
       design value of 10 nA, which the reset settling sets. ``tests/test_pixel_benches.py``
       holds the tt figure within 20 % of the design value. The ``reset`` bench gives each of its
       four pixels a bias network of its own, because through shared bias lines case C's reset
       moved case A's settled ``out`` by 3.2 mV.
   * - R3
     - ngspice's default gmin of 1e-12 S across every BSIM4 junction drifts ``out`` by about
       0.13 mV/us in 10 fF mode, so dark settling reads about 44 us against 20 us.
     - blocks sign-off
     - ``gmin=1e-15`` in the sign-off's ``[spice]`` options, with its reason. Dark settling is
       measured against a line fitted to the last 20 us. MR and MG stay at minimum width.
     - The option is set in ``signoff/pixel.toml`` and applies to every bench of the sign-off
       run of ``make test``. The ``reset`` bench runs at tt, ss_hot and ff_cold in that run and
       fits its line over the last 20 us. One run outside CI rendered the deck with
       ``gmin=1e-12`` (``akin_sizer.settling.simulate`` on a copy of ``build/benches/reset.sp``):
       ``settle_us`` read 6.97, 5.64 and 8.69 us against 6.96, 5.65 and 8.63 us at 1e-15, within
       0.06 us at every corner.
   * - R4
     - The servo that holds ``out`` at 1.65 V still closes the loop at 1 Hz, so a gain read from
       the AC source gives about 60 dB whatever the amplifier's real gain.
     - blocks sign-off
     - The gain is v(out)/v(in) at M1's gate.
     - The sign-off run of ``make test``, bench ``amp_openloop``, which reads the core gain at
       the gate and repeats the reading with the servo corner moved from 1 mHz to 1 uHz. Row
       ``core_servo_shift`` holds the change under 0.1 dB (at most 2.3e-5 dB on the extracted
       netlist). The pixel's ``openloop`` bench reads its gain the same way and prints
       ``servo_shift_db`` (at most 4.4e-5 dB on the schematic in the same run), and
       ``tests/test_pixel_benches.py`` holds it under 0.1 dB at tt. The pixel's gain row has no
       servo-shift row of its own until the layout exists, because a new pixel row would fail on
       the missing layout.
   * - R5
     - The ramp window ends at 1.5 V of travel, so ``swing_v`` can never exceed 1.5 V and the
       capacity rows are out of reach by construction.
     - blocks sign-off
     - Ramps run to 2 V of travel or to saturation, and ``swing_v`` is taken over the whole ramp
       with interpolated end points.
     - ``tests/test_measure.py``: synthetic ramps linear to 1.8 V and bending at 1.4 V give
       1.8 V and 1.4 V. The pixel's ``ramp`` bench runs until ``out`` has travelled 2 V at the
       cap-high corner, and the sign-off run of ``make test`` reads a swing of 2.65, 2.32 and
       2.60 V at tt, ss_hot and ff_cold on the schematic.
   * - R6
     - The inverting amplifier moves ``in`` down, so ``vdet_move_mv`` printed as a difference is
       negative and fails a lone maximum on a healthy pixel.
     - blocks sign-off
     - ``vdet_move_mv`` is the span of ``in``, and currents are printed positive.
     - ``tests/test_measure.py``: a window where ``in`` falls 12 mV and one where it rises 12 mV
       both give 12 mV. The sign-off run of ``make test`` reads 0.34, 1.29 and 0.13 mV on the
       schematic, each positive.
   * - R7
     - In 10 fF mode CF2's top plate floats. After an overexposed frame MG drains it, and after
       reset it leaks about 0.4 nA back into ``in``, about 0.58 V of dark drift.
     - breaks a requirement
     - MGN and MGP tie ``gain_node`` to ``out`` in 10 fF mode.
     - MGN and MGP are in the pixel schematic. The ``reset`` bench's case C releases the reset
       20 us after 1 ms of overexposure and settles in 4.93, 5.65 and 4.28 us at tt, ss_hot and
       ff_cold, and its line over the last 20 us moves 0.03 mV at ss_hot. One run outside CI on
       a copy of the netlist without MGN and MGP settled in 4.46, 5.28 and 3.76 us, but its line
       moved 1.66 mV in 20 us at ss_hot (0.32 mV at tt), the leak back from CF2's floating plate.
       The bench prints that movement as ``drift_c_release_mv``. The fix holds, and the leak in
       the copy is far under the 0.4 nA of the review, because ``in`` clamps at -0.17 V to
       -0.24 V rather than -0.5 V.
   * - R8
     - A doubled mirror ratio gives about 19.3 nA from a 10 nA design, under the 20 nA limit,
       and a sizer that rescales the reference by the ratio cancels the fault.
     - breaks a requirement
     - ``reference_na`` and ``mirror_ratio`` are separate intent values. The current is set by
       the settling need, not by the fault. A fault that is not caught stays listed.
     - The fault ``doubled_mirror_ratio`` of ``signoff/pixel.toml`` sets ``mirror_ratio`` to 2
       in the intent and rebuilds sizes, schematic, testbench and layout, and is judged on the
       pixel's ``amp_current`` row. The sizer keeps the reference at 100 nA and the diode at 10
       units and doubles M4, so the pixel schematic draws 19.12, 19.35 and 18.74 nA at tt, ss_hot
       and ff_cold (a run outside CI on a patched copy), under the 20 nA limit. The clean pixel
       draws 9.67 nA at most, below the 10.6 nA that the plan's second risk names, and the
       ``amp_current`` row fails without the fault until the layout exists, so the fault is not
       caught and stands in ``signoff/pending`` with these figures.
   * - R9
     - With long devices both cascodes at 0.5 um still give 72 dB to 74 dB, so the short-cascode
       fault passes the 60 dB row.
     - breaks a requirement
     - Long cascodes, M1 at the shortest length that meets 66 dB at the worst corner, M4 sized
       by matching. A fault that is not caught stays listed.
     - The fault ``short_cascode`` (see case S3 below). M1 at 0.5 um carries the gain, so the
       core with both cascodes at 0.5 um reads 54.4, 53.8 and 55.6 dB at tt, ss_hot and ff_cold
       on the extracted layout, and ``core_gain`` catches it.
   * - R10
     - In a 4x4 tile the pixels draw 0.16 uA of about 4.2 uA, so a doubled pixel term moves the
       total by 3.8 % and passes 10 %, and with 4 rows and 4 columns a swap of M and N changes
       nothing.
     - breaks a requirement
     - The pixel array, the column loads and the bias hang on separate sources, each held against
       its own term.
     - The ``tile_power`` bench of the sign-off runs the extracted ``pixel_tile`` (4 x 4 by
       abutment) with four column loads and the sizer's bias network at tt, ss_hot and ff_cold
       in every CI run. The pixel array's ``vdd``, the bias network with the column loads'
       reference, and each column sink's return each have a source of their own, and the own
       rows ``power_pixel_error``, ``power_column_error``, ``power_bias_error`` and
       ``power_total_error`` hold each term of ``akin_sizer/power.py`` within 10 % of its branch
       (worst 1.34 %, 3.95 %, 0.29 % and 2.56 %, ss_hot and ff_cold). ``tests/test_power.py``
       fails a doubled pixel term on the pixel term's own comparison, while the total moves by
       only a few percent, and a 3-column, 5-row tile read with rows and columns swapped.
   * - R11
     - ``make layout`` wrote the committed LEF, so the rebuilt check compared the file with
       itself.
     - blocks sign-off
     - The build writes ``build/lef/pixel.lef``, and ``make refresh``, which neither ``make``,
       ``make test`` nor CI runs, refreshes the committed copy.
     - ``make layout`` writes ``build/lef/pixel.lef`` with ``layout/lef.tcl``, and only ``make
       refresh`` copies it to the committed ``lef/pixel.lef``. The sign-off's ``rebuilt`` check
       holds the two equal and its ``lef`` check judges the committed one against the layout,
       both in every CI run. The fault ``stale_lef`` of ``signoff/pixel.toml`` edits the
       committed abstract's size in the sign-off's copy and is caught by ``rebuilt``.
       ``tests/test_lef.py`` holds the built abstract's size, pins, directions and obstructions,
       and makes ``layout/lef.tcl`` fail on a missing port, an extra port, a missing cell and an
       unreadable GDS.
   * - R12
     - The eta patch breaks the weak-inversion check in the fit, which runs first, so the
       prediction check never runs. A fit through the same law would cancel the patch.
     - blocks sign-off
     - The fit has its own slope expression. The fault is judged by the prediction check on the
       sizes of the clean build, with nothing rebuilt.
     - The fit takes eta = 1 / (VT ln 10 S) from the least-squares slope S of log10 ID and uses
       ``physics.py`` for VT alone (``akin_sizer/fit.py``). ``tests/test_fit.py``:
       ``test_fit_recovers_known_eta``, ``test_slope_factor_from_slope_by_hand``,
       ``test_check_inside_and_past_the_limit`` and ``test_fit_command_fails_on_a_miss``. The
       fault ``eta_inverted`` of ``signoff/pixel.toml`` has no build. The sign-off plants the
       patch in its copy of the project, which holds the clean build's sizes, and runs
       ``check-prediction`` on them. Its gm/ID line reads +411 % to +414 % (predicted over
       simulated about 5.3 times, eta squared), and the sign-off's fault run of ``make test``
       counts the fault caught on ``prediction: FAIL gm/ID``.
       ``test_eta_patch_fails_the_gm_over_id_line_on_the_built_sizes`` in
       ``tests/test_prediction.py`` shows the same on a patched copy. The sizer itself is a
       second line of defence: ``make sizes`` refuses the patched law, because the reset need
       falls by eta squared to 1.26 nA to 1.34 nA, which takes 74 to 79 diode units of the
       100 nA reference, over the sizer's 64.
   * - R13
     - ``make`` ran the sign-off, ``make test`` ran it again and CI a third time, and fault
       builds that call ``make`` nest sign-offs.
     - blocks sign-off
     - ``make`` stops at the views, ``make signoff`` runs the sign-off once, ``make test`` runs
       the unit tests and then ``make signoff`` once, and fault builds call narrow targets or
       scripts.
     - The Makefile, and the log of ``.ci/run``, which shows one ``signoff run
       signoff/pixel.toml``. The datasheet and its test without a report are not built yet.
   * - R14
     - A missing ``ff_cold`` table or a table without its temperature is accepted, so eta at
       ss 85 C comes out 2.63 instead of 2.2.
     - breaks a requirement
     - Corners and temperatures come from the locked limits file, and a missing table,
       temperature or length is an error.
     - ``tests/test_fit.py``: ``test_missing_corner_table_fails``,
       ``test_table_without_temperature_fails``, ``test_table_at_the_wrong_temperature_fails``,
       ``test_missing_length_fails``, ``test_garbled_rows_fail``,
       ``test_fit_command_names_a_missing_table``, ``test_check_uses_the_corner_temperature`` and
       ``test_hand_eta_at_ss_hot_matches_fit`` (eta at ss 85 C from two table points with VT typed
       by hand, within 2 % of the fit). ``tests/test_corners.py`` for the limits file, and
       ``test_ngspice_failure_names_the_run`` in ``tests/test_sweep.py``. The sizer reads the
       same tables and ``eta.csv`` through ``akin_sizer/tables.py`` and the corners from the
       limits file: ``tests/test_sizer.py``, ``test_missing_table_fails``,
       ``test_garbled_table_fails``, ``test_eta_without_a_length_fails`` and
       ``test_eta_at_another_temperature_fails``.
   * - R15
     - A ring check that merges tap and li1 passes a 1 um gap in the tap that li1 still bridges.
     - degrades margin
     - The check (``akin_sizer.layout.ring``) needs the tap under psdm alone to close around
       every device, and li1 and met1 over that tap to close as well.
     - ``tests/test_ring.py`` (intact ring, removed segment, tap-only gap bridged by li1, a gap of
       one 5 nm grid step), ``make check`` on the clean ``ctia_amp`` layout and on the clean
       pixel (see R30), and the sign-off fault ``guard_ring_gap``.

Cases of the second review
--------------------------

A second reading of the plan and the specification gave three more cases. None had been simulated
when they were reported.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the row select on the drain side, an unselected follower MF still has its source on
       ``col``. Its gate charge while ``sh`` is high depends on ``col``, and that charge stays on
       ``hold`` once ``sh`` opens, so one pixel's reading depends on what the column did during
       another row's read.
     - breaks a requirement
     - Every ``rselb`` must be high and ``col`` held at ground from before ``sh`` rises until
       after ``sh`` has opened (see ``doc/pixel.rst``). The ``readout`` bench must run a second
       pixel on the same column.
     - ``studies/sample_col.sp`` (tt, 27 C, MF 2/1, 25 fF hold, 2.15 V sampled) reads 2.336 V on
       ``hold`` after sampling with ``col`` at 0 V and 2.060 V with ``col`` at 1.8 V, both read
       with ``col`` at 1.0 V. The case holds. The ``readout`` bench runs two pixels on one
       ``col``, holds ``col`` at ground with every ``rselb`` high until ``sh`` has opened, and
       reads the bright pixel first and then the dark one, both as in the rows above.
   * - S2
     - CI ran the project's own checks only as catchers of planted faults, so a broken ring on
       the clean design could ship while its planted copy counted as caught.
     - breaks a requirement
     - ``make test`` runs every own check on the clean build (``make check``) and fails if it
       fails. The sign-off's fault check counts a catch only when the clean copy passes the same
       command.
     - ``make test`` runs ``make check`` on the clean build in every CI run: the ring check on
       ``ctia_amp`` and on the pixel, the hvntm.3 and capm.10 checks on every built layout, the
       prediction check and the settling table. After the sign-off it runs ``make check-model``
       (the Verilog-A model against the extracted ramps, see R28) and ``make datasheet`` (see
       R31), and fails if either fails. The power model is held against the extracted tile by
       the sign-off's own ``tile_power`` rows in the same run (see R10).
   * - S3
     - The planted short-cascode fault is followed by the sizer's search, which lengthens M1 until
       the gain target is met again, so the gain row can never catch it.
     - breaks a requirement
     - The fault is planted after sizing. It changes only the cascode lengths in the sizes output
       and rebuilds the schematic and layout without a new search.
     - The fault ``short_cascode`` of ``signoff/pixel.toml`` is a patch of
       ``build/sizes/pixel.json`` that sets M2 and M3 to 0.5 um and nothing else, followed by
       ``make schematic benches layout``. ``test_short_cascode_fault_changes_the_cascode_lengths_alone``
       in ``tests/test_sizes.py`` applies it to the sizes of every build and finds only those two
       lengths changed. The sign-off's fault run catches it on ``core_gain`` (54.4, 53.8 and
       55.6 dB at tt, ss_hot and ff_cold).

Findings of the review of the sizer, writer, prediction and pixel work orders
----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The current rule used the output load alone, but during reset MR joins ``in`` to ``out``,
       so the amplifier settles about 125 fF and the reset would take about 50 us.
     - breaks a requirement
     - The design intent carries the detector and feedback capacitances, and the settling model
       uses them.
     - ``design/pixel.toml`` holds 100 fF of detector and 12 fF of load while the pixel resets,
       and the sizer adds M1's gate. The ``reset`` bench sets the model's case (see the sizer's
       reference, section "Reset settling"), and ``tests/test_settling.py`` holds the prediction
       within 30 % of the bench at the corner that sets ``settle_us`` (9.15 us against 8.63 us
       at ff_cold). Against the older studies, which start above the level, the model reads
       5.58 us at 5 nA, against 9 us and 4.05 us; both stay listed misses in
       ``tests/test_sizer.py``.
   * - R17
     - A console script in the sign-off's fault copy loads the original checkout, so the eta fault
       reads as missed.
     - breaks a requirement
     - Every entry point is ``python -m akin_sizer.cli`` from the project's root, and the
       prediction check prints the path of the ``physics.py`` it loaded.
     - The Makefile calls ``build/venv/bin/python -m akin_sizer.cli`` for the sweep, the fit,
       the sizer, the schematic writer and the benches, and ``-m akin_sizer.layout.amplifier``
       for the layout, so the fault builds of ``doubled_mirror_ratio``, ``short_cascode`` and
       ``stale_schematic`` run the copy's own code. ``tests/test_entry_points.py`` finds no call
       of the console script in the Makefile, ``signoff/pixel.toml``, ``.ci/run`` or
       ``tests/faults``. ``check-prediction`` prints the path of the ``physics.py`` that it
       loaded. ``test_eta_patch_fails_the_gm_over_id_line_on_the_built_sizes`` runs it in a
       patched copy of the package and finds the copy's path and the patched law's figures.
   * - R18
     - With the eta patch the sizer reaches the same gm at less current, so a gm comparison on
       an old netlist cancels.
     - breaks a requirement
     - The check renders its decks from the sizes it is given and compares M1's gm/ID.
     - ``python -m akin_sizer.cli check-prediction`` (``akin_sizer/prediction.py``) renders the
       amplifier and the bias network from the sizes file it is given, in its own run folders,
       and compares gm, gm/ID, gain and current at tt, ss_hot and ff_cold. The gm/ID line holds
       ``physics.gm_over_id`` with the fitted eta against M1's simulated gm/ID. ``make check``
       runs it in ``make test`` on the clean build, where every line lies within its limit
       (worst: gm -2.5 %, gm/ID -2.8 %, gain -0.28 dB, current +0.6 %). The unit tests of
       ``tests/test_prediction.py`` cover each limit just past and just inside, on either side,
       the worst corner in either order, a missing corner, an empty result, a garbled ngspice
       line and a hand calculation of the gm prediction at tt. The fault ``eta_inverted`` is
       caught on the gm/ID line in the sign-off's fault run (see R12).
   * - R19
     - The project's own runner kept ngspice's default gmin and ran without hsa, so its gain
       differs from the sign-off's by several dB.
     - breaks a requirement
     - The runner writes the kit's hsa settings and reads the ``[spice]`` options of
       ``signoff/pixel.toml``.
     - ``akin_sizer/ngspice.py``, used by the sweep and by ``akin_sizer/prediction.py``, and
       ``test_run_folder_has_the_kit_settings`` in ``tests/test_sweep.py``.
       ``check-prediction`` runs the sized amplifier and its bias network through the same
       runner at every corner in ``make test``, and
       ``test_runs_have_the_kit_settings_and_the_signoff_options`` in
       ``tests/test_prediction.py`` finds hsa in each of its run folders and ``gmin=1e-15`` in
       each deck.
   * - R20
     - A test comparing the generated schematic with the committed one ran after the build had
       overwritten the committed file.
     - blocks sign-off
     - The writer writes into ``build/``, and only ``make refresh`` refreshes the committed copy.
     - ``python -m akin_sizer.cli schematic`` writes ``build/xschem/ctia_amp.sch`` and its
       symbol, with the intent's digest in a note on the sheet. ``make refresh`` alone copies
       them to ``xschem/``, and two ``[[rebuilt]]`` entries of ``signoff/pixel.toml`` hold the
       committed copies equal to the built ones. No test of the project repeats that comparison.
       The fault ``stale_schematic`` raises ``gain_db`` in the intent and runs
       ``make sizes schematic`` without a refresh, and the sign-off's ``rebuilt`` check catches
       it.

Findings of the review of the reset, readout and noise work orders
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The own rows ``col_low_v`` and ``col_span_v`` sit on the pixel, which has no layout yet,
       so they would fail as pixel rows that the locked pending list did not hold.
     - blocks sign-off
     - The locked list holds ``pixel:spec:col_low_v`` and ``pixel:spec:col_span_v`` until the
       layout exists, and the schematic items must be met.
     - The rows ``col_low_v`` and ``col_span_v`` of ``signoff/pixel.toml`` fail on the pixel
       until the layout exists and stand in ``signoff/pending``. Their schematic items are met in
       the sign-off run of ``make test`` (least margins 0.100 V and 0.271 V, both at ss_hot).
   * - R22
     - With a 150 nA overexposure left on through the reset, M4 cannot lift ``in``, and case C
       took the junction clamp as its settled level, so a pixel that never resets passed.
     - breaks a requirement
     - The overexposure is ten times the ramp current (1.5 nA), under the amplifier's, and stays
       on through the reset. Its settled level must lie within 50 mV of case A's, or the bench
       fails. ``sh`` stays low while the pixel resets, and the sizer's model follows the case
       that sets ``settle_us``.
     - The ``reset`` bench of the sign-off run of ``make test``: case C's level lies 9.6, 11.2
       and 7.7 mV under case A's at tt, ss_hot and ff_cold. ``tests/test_measure.py`` fails a
       level 51 mV away and passes one 49 mV away, in both senses. The slowest case is C at tt
       and ff_cold and C release at ss_hot, and the sizer now models case C;
       ``tests/test_settling.py`` holds the model within 30 % of the bench at ff_cold, which
       sets ``settle_us``.
   * - R23
     - Case C never released ``rst``, so charge that CF2's plate gives back after the release
       (R7) was never seen.
     - breaks a requirement
     - Case C releases ``rst`` 20 us after it was asserted and continues with case B's dark
       wait and line rule.
     - The ``reset`` bench's ``settle_c_release_us`` (4.93, 5.65 and 4.28 us) and
       ``drift_c_release_mv``, and the run without MGN and MGP under R7.
   * - R24
     - The noise hand figure left out the noise gain, so a healthy bench would miss it by more
       than ten times.
     - blocks sign-off
     - The hand figure multiplies the input noise by the whole capacitance on ``in`` over q,
       with CH on ``out`` or off alike in bench and hand figure.
     - The ``noise`` bench of the sign-off run of ``make test`` reads 152.5, 154.0 and 130.4 e-
       at tt, ss_hot and ff_cold with CH off ``out``. The hand figure at tt, with CH off as well,
       is 181.6 e-, and ``tests/test_noise.py`` holds the bench within 30 % of it (16 % under).
   * - R25
     - A crosstalk row between two pixels on one column could not fail, because with ``col``
       held at ground while sampling the first pixel's ``hold`` keeps fixed charge.
     - minor
     - No such row. Two pixels stay on the column as its load, and the sampling rule belongs to
       the column timing.
     - The ``readout`` bench carries both pixels on ``col`` with its 2.5 pF, and has no
       crosstalk row.
   * - R26
     - Removing the ``hvntm`` shape over M1 or M2 of the built amplifier passes DRC, LVS and the
       ring check, because the sign-off's KLayout deck checks hvntm width and spacing only and
       Magic ignores HVNTM when it reads GDS.
     - breaks a requirement
     - An own check of hvntm.3 (``akin_sizer.layout.rules``) on every built layout, a 'tool:'
       pending row (``rules:pixel:hvntm_3``) and a planted fault that removes the implant.
     - ``make check`` runs the check on ``build/gds/ctia_amp.gds`` in every CI run, where both
       nfet diffusions are enclosed by 0.185 um. ``tests/test_rules.py`` draws its own cases
       (0.185 um passes and 0.180 um fails on each side, an nfet without hvntm fails, a pfet
       without it passes, the broken one of two devices is named in either drawing order, a
       nested cell is flattened, and a missing file, a missing cell and a garbled file fail),
       and removes the implant over M1 and over M2 in copies of the build, each of which fails.
       The sign-off's fault ``missing_tip_implant`` is caught.

Findings of the review of the repair, pixel layout, views and tile work orders
------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The readout at -40 C and 3.0 V must be kept as rows, but new own rows on the pixel fail
       while it has no layout, the project may add only 'tool:' rows to the pending list, and
       ``at`` on the existing rows would stop judging them at 3.3 V and 85 C, where their margin
       is least.
     - blocks sign-off
     - Two new own rows, ``col_low_cold_v`` and ``col_span_cold_v``, with
       ``at = {temp = -40, vdd = 3.0}``. The locked list holds ``pixel:spec:col_low_cold_v``
       and ``pixel:spec:col_span_cold_v`` until the layout exists.
     - Both rows are in ``signoff/pixel.toml``, beside ``col_low_v`` and ``col_span_v``, which
       still run at 3.3 V and the corners' own temperatures. In the sign-off run of ``make test``
       both are met on the extracted pixel at -40 C and 3.0 V at every corner:
       ``col_low_cold_v`` 0.349, 0.349 and 0.351 V and ``col_span_cold_v`` 1.341, 1.325 and
       1.358 V at tt, ss_hot and ff_cold (0.442, 0.427 and 0.457 V and 1.363, 1.342 and
       1.388 V on the schematic), and the pixel's rows have left the pending list. Before the follower became 1/0.5 and the lift 0.8 V, B's ``hold`` rose
       0.35 V to 0.37 V over the supply there and the readings were refused (see "CTIA pixel",
       section "Readout through the follower"). The stretch rows ``hold_over_supply`` and
       ``hold_over_supply_cold`` print the highest ``hold`` less the supply during the reads
       (-103, -44 and -160 mV at -40 C and 3.0 V after extraction, +28, +66 and -5 mV on the
       schematic), and goals record them.
   * - R28
     - The Verilog-A ramp held against a healthy pixel fails. The sizer's headroom bound is not
       the output clip (0.31 V off at tt and ff_cold), the 10 fF ramp starts 114 mV to 184 mV
       above the reset level because MR's charge lands on CF1, and one capacitance set misses
       the slope by 15 % to 21 % at the cap corners.
     - blocks sign-off
     - One parameter set per corner from the kit's corner ca and dw plus the extracted plate
       coupling. The reset level is compared while ``rst`` is asserted, the release pedestal is
       in the model, the 10 fF ramp is compared from its level at t0 and the output limit is
       one-sided. No parameter comes from the ramp it is compared with.
     - ``make check-model``, run by ``make test`` after the sign-off in every CI run, holds the
       model's ramp against the sign-off's extracted ramps at tt, ss_hot and ff_cold: reset
       level within 20 mV (worst +8.6 mV at ss_hot, 110 fF mode), slope within 2 % (worst
       +0.09 %), model limit at or under the linear end (0.29 V to 0.38 V under). The library
       ``build/models/ctia_integrator.lib.spice`` is written by ``python -m akin_sizer.cli
       model`` from the kit's MIM parameters at each corner's cap setting, the drawn sizes and
       plate coupling of ``signoff extract``, the sizer's gain, reset level and ``out_max_v``, and
       MR's charge by hand ("CTIA pixel", section "Behavioural model"). ``tests/test_model.py`` fails a missing
       and a garbled parameter, a doubled capacitance and a swapped mode (on synthetic ramps and
       on the model at tt), and checks the model's slope and reset level at tt against a hand
       calculation.
   * - R29
     - The faults ``doubled_mirror_ratio`` and ``short_cascode`` rebuild the core at another size,
       so a pixel drawn from a fixed table around a fixed core loses its pins and is judged
       mis-wired, or its build fails and the fault counts as not caught.
     - breaks a requirement
     - The pixel takes the core's outline and pins from the core's own GDS and places the rest
       around it. Both faults must still give a pixel clean in LVS and stay judged on their rows.
     - ``akin_sizer.layout.pixel`` reads the core's outline and labelled pins from
       ``build/gds/ctia_amp.gds`` (see "CTIA pixel", section "Layout"). In copies of the project
       with each fault built, ``signoff run signoff/pixel.toml --only drc,lvs`` passed both
       cells: the doubled mirror's core is 46.71 um x 10.87 um and its pixel 47.38 um x
       26.37 um, and the short cascodes' core is 15.12 um x 10.40 um in the 30.80 um x 25.90 um
       pixel. The first of these runs failed the doubled mirror's pixel build on a met3 clash of
       the ``in`` and ``vbnc`` jogs, and the ``vbnc`` jog was moved 0.8 um higher. In the
       sign-off run of ``make test`` both faults build, ``short_cascode`` is caught by
       ``core_gain`` and ``doubled_mirror_ratio`` is judged on ``amp_current`` of the extracted
       pixel, where it stays listed as not caught (19.12, 19.35 and 18.73 nA at tt, ss_hot and
       ff_cold, under 20 nA).
   * - R30
     - The ring check run on the clean pixel GDS fails, because it takes every gate of the
       hierarchy as a device to enclose and the switches and follower lie outside the core's
       ring. Run on the core alone it misses pixel-level shapes that bridge or cut the ring.
     - blocks sign-off
     - On the pixel the devices to enclose come from the ``ctia_amp`` subcell and the tap, li1
       and met1 shapes from the flattened pixel.
     - ``python -m akin_sizer.layout.ring build/gds/pixel.gds --devices-from ctia_amp``, run by
       ``make check``, closes around the core's 9 gates on the clean pixel. ``tests/test_ring.py``
       holds a subcell ring with a gate outside it at pixel level (passes with
       ``--devices-from``, fails without), a ring cut in the subcell, a subcell gate outside its
       own ring, pixel-level tap, li1 and met1 shapes that bridge a gap, rotated and mirrored
       placements, and a missing or unplaced subcell, which fails. The sign-off's fault
       ``guard_ring_gap`` is caught.
   * - R31
     - A datasheet stale-check at 1 % fails on another machine with the design unchanged,
       because some figures sit at the solver's resolution (servo shift 2e-5 dB, INL 0.0017 %
       at ff_cold with 6 % sample scatter).
     - blocks sign-off
     - A figure may differ by the larger of 1 % of itself and 1 % of its row's limit.
     - ``make datasheet``, run by ``make test`` after the sign-off in every CI run, writes
       ``build/doc/datasheet.rst`` from that run and compares it with the committed
       ``doc/datasheet.rst`` by ``python -m akin_sizer.cli compare``, with that tolerance.
       ``tests/test_datasheet.py`` holds a figure just inside and just past it, a tiny INL that
       moves by more than 1 % of itself within 1 % of its limit, a changed text cell, unequal
       figures in both orders and the ignored run line.
