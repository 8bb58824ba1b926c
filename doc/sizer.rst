Sizer
=====

The sizer turns the design intent of the CTIA pixel's amplifier into device sizes, a bias network
and predicted figures at every corner of ``signoff/pixel.limits.toml``. It reads the device tables
and the fitted slope factors through ``akin_sizer/tables.py``, the corners from the limits file and
the threshold mismatch of both devices from the kit's model files, and it runs no simulation.

::

    build/venv/bin/python -m akin_sizer.cli size design/pixel.toml    # or: make sizes

The output is ``build/sizes/pixel.json``. A target that no length of M1 can meet ends the command
with exit status 1 and the best figure reached, for example
``gain 91.4 dB at ff_cold with M1 at 6 um; the target is 200 dB``.

The schematic writer, the testbench templates and both layout steps read this file, the Python ones
through ``akin_sizer/sizes.py`` and Magic through Tcl's JSON reader. Each refuses a file that lacks
a device of the amplifier (M1 to M4) or of the bias network (PA, PM, NB, NM, PB), or a value of
one, and names the file, the device and the key. The file also names the intent it was sized from
(``intent_file``) with that file's sha256.

Design intent
-------------

``design/pixel.toml`` holds one value for each key below. A missing, unknown or mistyped key, a
value that is not positive, a non-integer ``mirror_ratio`` and a swing that is not under the supply
are errors that name the file and the key.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``current_na``
     - 20
     - most current the amplifier may draw (the specification's limit)
   * - ``reference_na``
     - 100
     - bias reference, the master current of the bias DAC
   * - ``mirror_ratio``
     - 1
     - M4 in units of the reference diode's unit
   * - ``gain_db``, ``margin_db``
     - 66, 6
     - open-loop gain at the worst corner, which holds the margin over the specification's 60 dB
   * - ``swing_v``, ``margin_pct``
     - 1.65, 10
     - output swing above the reset level, which holds the margin over the specification's 1.5 V
   * - ``load_ff``
     - 20
     - ``out`` to ground, the hold capacitor switched in
   * - ``detector_ff``, ``feedback_low_ff``, ``feedback_high_ff``
     - 100, 10, 100
     - detector capacitance and the two feedback capacitors
   * - ``settle_us``, ``settle_mv``, ``settle_factor``
     - 20, 2, 2
     - reset settling in 10 fF mode, with the factor held in hand
   * - ``sigma_mv``
     - 5
     - detector-bias sigma from M1 and M4

Rules
-----

**Current.** While MR joins ``in`` to ``out``, the amplifier is a diode with one pole at
C / gm1, gm1 = ID / (eta VT) from ``physics.py``. C is the detector, the low feedback capacitor,
the load and M1's own gate capacitance from the tables. The model closes the whole step from a
saturated output (the supply) down to the reset level, to within ``settle_mv``, and the current is
the least that does so in ``settle_us / settle_factor`` at the worst corner. The reference
diode is made of D units of M4's size, with D the largest count whose unit current still meets the
need, so the amplifier current is ``mirror_ratio`` times ``reference_na`` / D. The reference is
never rescaled by the mirror ratio, so a doubled ratio doubles the current. A current over
``current_na`` is a miss.

**Matching.** The detector-bias sigma is M1's threshold term and M4's current error seen through
M1, eta VT (gm/ID)4 sigma(VT4), in quadrature. The threshold mismatch A/sqrt(W L) is read from
``sw_mm_vth0_*`` in the kit's ``models_global.spice``, after checking that ``models_fet.spice``
still divides it by ``sqrt(l*w*mult)`` in um. The two areas are split to make the total gate area
least, with (gm/ID)4 taken from the tables at M4's operating point and the worst corner.

**Lengths.** M2, M3 and M4 are at the longest table length (8 um). M1 gets the shortest table
length at which every target below is met. M1 must also stay where the law that predicts its gm
holds: its table gm/ID at the operating point within 5 % of 1/(eta VT) at every corner, and its
current density under the top of the fitted weak-inversion band.

**Widths.** Cascodes sit at the highest density where their gm/ID keeps 80 % of 1/(eta VT). Every
finger lies between 1 um and 3 um, the model bin of the tables' 2 um device, so that the tables
describe it, and on the 5 nm grid. A wider device is split into fingers (``fingers`` in the output,
``nf`` in the netlist).

**Bias network.** The reference current sinks from PA, a diode of D units of M4's size, which sets
``vbp``. PM, a number of M4 units, feeds the diode NB that sets ``vbnc``. NM, a copy of NB, feeds
the diode PB that sets ``vbpc``. The branch count and the sizes of NB and PB are searched over
1 to 32 units, widths of 1 um to 2.5 um and every table length, for the most headroom at the worst
corner. The network serves the whole array, so its current does not count against the pixel.

**Headroom.** With ``out`` at the reset level and at the reset level plus ``swing_v``, every
stacked device keeps at least 4 VT of drain-source voltage at every corner.

**Gain.** gm1 times the NMOS and PMOS cascode output resistances in parallel, each
ro + ro' + gms ro ro', where gms = gm + gmb of the cascode and gmb comes from the change of VGS with
VSB in the tables. gds, gm/ID of the other devices and every node voltage come from the tables at
the operating point, interpolated in VDS and VSB.

Output
------

``build/sizes/pixel.json`` holds the generating command, the SHA-256 of every file read (intent,
limits, tables, ``eta.csv`` and the kit's ``models_global.spice``), the intent, the chosen current
and the settling need behind it, the devices of the amplifier and of the bias network (name,
model, W, L, units, fingers and nodes), the terms of the detector-bias sigma, and for each corner
the predicted gm and gm/ID of M1, gain, amplifier current, reset level, highest linear output,
settling time, input voltage, bias voltages, internal node voltages and drain-source voltages at
both ends of the swing. The lengths of M1 that were rejected are listed with the reason.

Results
-------

From ``make sizes`` on the committed intent and tables. The current is 100 nA / 13 = 7.69 nA,
the least unit that settles the reset, which needs 7.37 nA at ss_hot.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Units, fingers
   * - M1
     - nfet_g5v0d10v5
     - 14.1
     - 0.5
     - 1, 5
   * - M2
     - nfet_g5v0d10v5
     - 1
     - 8
     - 1, 1
   * - M3
     - pfet_g5v0d10v5
     - 2.43
     - 8
     - 1, 1
   * - M4
     - pfet_g5v0d10v5
     - 1.425
     - 8
     - 1, 1
   * - PA, PM
     - pfet_g5v0d10v5
     - 1.425
     - 8
     - 13 and 32, 1
   * - NB, NM
     - nfet_g5v0d10v5
     - 1.5
     - 8
     - 1, 1
   * - PB
     - pfet_g5v0d10v5
     - 1
     - 8
     - 1, 1

.. list-table::
   :header-rows: 1

   * - Corner
     - gm1 (nS)
     - Gain (dB)
     - Current (nA)
     - Reset level (V)
     - Highest linear output (V)
     - Settling (us)
   * - tt, 27 C
     - 123.1
     - 81.70
     - 7.321
     - 0.430
     - 2.892
     - 8.17
   * - ss_hot, 85 C
     - 104.8
     - 81.82
     - 7.414
     - 0.340
     - 2.835
     - 9.58
   * - ff_cold, -40 C
     - 155.2
     - 82.14
     - 7.168
     - 0.544
     - 2.958
     - 6.52

The predicted detector-bias sigma is 5.00 mV (M1 3.09 mV, M4 3.93 mV). The reference diode's term
is 1.09 mV. It appears only where each Monte Carlo sample draws its own bias network, which the
chip does not. M1 goes to the shortest table length because the weak-inversion law still holds
there at this density. The gain target does not bind, since every M1 length of the benchmark's
grid reads over 80 dB with 8 um cascodes.

Prediction check
----------------

``python -m akin_sizer.cli check-prediction build/sizes/pixel.json`` holds the sizer's predictions
against ngspice at every corner of the locked limits file. It renders its own deck from the sizes
file that it is given (the amplifier and the sizer's bias network as kit devices, each unit its own
instance, with the bench servo holding ``out`` at 1.65 V), so it never simulates a netlist older
than the sizes. Each corner is one run through the project's runner, with the kit's hsa settings,
seed 1 and the ``[spice]`` options of ``signoff/pixel.toml``. ``make check``, and so ``make test``,
runs it on the clean build before the sign-off, and a miss fails the target.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Limit
   * - gm of M1
     - sizer, ID / (eta VT) at the predicted current
     - ``@m...[gm]`` of M1's units at the operating point
     - 20 % of the simulated value
   * - gm/ID of M1
     - ``physics.gm_over_id`` with the fitted eta at the corner's temperature, computed when the
       check runs
     - gm over ``@m...[id]`` of M1
     - 20 %
   * - gain
     - sizer
     - v(out)/v(in) at M1's gate, 1 Hz, ``out`` at 1.65 V within 1 mV
     - 3 dB
   * - current
     - sizer
     - current of the amplifier's own ``vdd`` source
     - 20 %

The gm/ID line cannot be cancelled by any choice of current, and it is computed by the
``physics.py`` that the check loaded, whose path the check prints. A corner with no prediction or
no result, an ngspice error and a line that cannot be read fail the check. The run of
``make test`` in ``.ci/run`` on a fresh clone read:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm predicted / simulated (nS)
     - gm/ID predicted / simulated (1/V)
     - Gain predicted / simulated (dB)
     - Current predicted / simulated (nA)
   * - tt
     - 123.14 / 126.30
     - 16.818 / 17.310
     - 81.70 / 81.98
     - 7.321 / 7.296
   * - ss_hot
     - 104.82 / 107.42
     - 14.138 / 14.524
     - 81.82 / 81.87
     - 7.414 / 7.396
   * - ff_cold
     - 155.24 / 158.59
     - 21.658 / 22.255
     - 82.14 / 82.08
     - 7.168 / 7.126

The fitted eta reads gm/ID 2.7 % to 2.8 % under ngspice at each corner, so the gm prediction is low by
the same share. ``test_gm_prediction_by_hand_at_tt`` in ``tests/test_prediction.py`` recomputes the
tt figure from the tt current, eta = 2.29879 from ``tables/eta.csv`` and kT/q at 27 C.

The fault ``eta_inverted`` writes eta in place of 1/eta in ``physics.gm_over_id``. On the built
sizes the check's gm/ID line then reads +411 % to +414 % (eta squared, about 5.3), as
``test_eta_patch_fails_the_gm_over_id_line_on_the_built_sizes`` shows on a patched copy of the
package. The sign-off's fault run does not reach the check, because ``make sizes`` refuses the
patched law first. The law cuts the reset need by eta squared to 1.26 nA to 1.34 nA, which the
100 nA reference serves only with 74 to 79 diode units, over the sizer's 64. The sign-off counts a
failed build as no catch, so the fault stays listed in ``signoff/pending``.

The settling model was set beside two studies of the hand-sized core (M1 2/2, ideal 10 fF and
100 fF, minimum reset switch, from 2.1 V at ss 85 C). It reads 26.4, 17.6, 10.5 and 6.6 us at 2, 3,
5 and 8 nA. The study behind the work order read 22, 15, 9 and 5.6 us. The project's own deck,
``studies/reset_settle.sp``, reads 10.05, 6.75, 4.05 and 2.52 us, because MR puts CF1's charge on
the detector node and ``out`` starts about 27 mV from its level. The model is kept, because an
overexposed pixel starts its reset with ``in`` below ground, where M1 is off and M4 slews the node
up. The ``reset`` bench of the pixel will measure all three cases.

Benchmark
---------

``benchmarks/sizing.py``, run by hand, times the sizer against a brute-force ngspice grid over M1's
ten table lengths and cascode lengths of 2, 4 and 8 um, at the three corners (90 runs of operating
point and AC, one thread each). On this 8-core machine with 8 workers the sizer took 4.18 s and
the grid 6.67 s, a ratio of 1.6. Both picked M1 at 0.5 um with 8 um cascodes (81.87 dB simulated
at the worst corner). Cascodes at 2 um read about 38 dB at every M1 length.
