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
     - 12
     - ``out`` to ground while the pixel resets, with ``sh`` low, so the hold capacitor is off
   * - ``detector_ff``, ``feedback_low_ff``, ``feedback_high_ff``
     - 100, 10, 100
     - detector capacitance and the two feedback capacitors
   * - ``settle_us``, ``settle_mv``, ``settle_factor``
     - 20, 2, 2
     - reset settling in 10 fF mode, with the factor held in hand
   * - ``bright_na``, ``clamp_v``
     - 1.5, -0.24
     - detector current of an overexposure held through the reset (ten times the 10 fF ramp
       current), and the voltage at which MR and MG hold ``in`` under it
   * - ``sigma_mv``
     - 5
     - detector-bias sigma from M1 and M4

Rules
-----

**Current.** The current is set by the reset after an overexposure, the slowest case of the
``reset`` bench at two of the three corners. Before the reset ``in`` sits at ``clamp_v`` and
``out`` at the supply. MR joins them at the charge-weighted mean of the detector and M1's gate at
``clamp_v`` and of ``load_ff`` at the supply, below the reset level. M4's current less
``bright_na`` then lifts the node until M1 takes over near the level. With x the node's distance
from its level, C the detector, the load and M1's gate, and Is the amplifier current less the
detector's,

.. math::

   C \frac{dx}{dt} = I_s \left(1 - e^{x / \eta V_T}\right)

which takes C eta VT / Is times ln((exp(u0 / eta VT) - 1) / (exp(u1 / eta VT) - 1)) to close a
step u0 below the level to u1 = ``settle_mv``. A small step settles as one pole at C / gm1 with
gm1 = Is / (eta VT) from ``physics.py``, and a large one as the slew C u0 / Is plus about
ln(eta VT / u1) time constants. The same law from above, where M1 pulls the node down ever faster,
gives C eta VT / Is times ln((1 - exp(-u0 / eta VT)) / (1 - exp(-u1 / eta VT))). The low feedback
capacitor does not count, because MR shorts it. The current is the least that meets
``settle_us / settle_factor`` at the worst corner. The reference diode is made of D units of M4's
size, with D the largest count whose unit current still meets the need, so the amplifier current is
``mirror_ratio`` times ``reference_na`` / D. The reference is never rescaled by the mirror ratio,
so a doubled ratio doubles the current. A current over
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
corner. The network sets the bias as the benches run it, one network for each pixel, on a source of
its own, so its current does not count against the pixel. Alone it cannot bias an array whose
pixels integrate and reset together (see "CTIA pixel", section "Bias lines in an array").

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

From ``make sizes`` on the committed intent and tables. The current is 100 nA / 10 = 10 nA, the
least unit that settles the reset, which needs 9.29 nA at ff_cold.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Units, fingers
   * - M1
     - nfet_g5v0d10v5
     - 13.875
     - 0.5
     - 1, 5
   * - M2
     - nfet_g5v0d10v5
     - 1
     - 8
     - 1, 1
   * - M3
     - pfet_g5v0d10v5
     - 3.16
     - 8
     - 1, 2
   * - M4
     - pfet_g5v0d10v5
     - 1.365
     - 8
     - 1, 1
   * - PA, PM
     - pfet_g5v0d10v5
     - 1.365
     - 8
     - 10 and 32, 1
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
     - 161.0
     - 82.50
     - 9.575
     - 0.446
     - 2.852
     - 7.96
   * - ss_hot, 85 C
     - 137.0
     - 82.78
     - 9.688
     - 0.358
     - 2.791
     - 7.19
   * - ff_cold, -40 C
     - 203.4
     - 82.80
     - 9.390
     - 0.556
     - 2.925
     - 9.15

The predicted detector-bias sigma is 5.00 mV (M1 3.11 mV, M4 3.91 mV). The reference diode's term
is 1.24 mV. It appears only where each Monte Carlo sample draws its own bias network, as the
benches do, and is common to every pixel that shares a network. M1 goes to the shortest table
length because the weak-inversion law still holds there at this density. The gain target does not
bind, since every M1 length of the benchmark's grid reads over 80 dB with 8 um cascodes.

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
no result, an ngspice error and a line that cannot be read fail the check. ``make check`` on the
build of the present intent read:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm predicted / simulated (nS)
     - gm/ID predicted / simulated (1/V)
     - Gain predicted / simulated (dB)
     - Current predicted / simulated (nA)
   * - tt
     - 161.04 / 165.33
     - 16.819 / 17.302
     - 82.50 / 82.65
     - 9.575 / 9.554
   * - ss_hot
     - 136.97 / 140.41
     - 14.138 / 14.517
     - 82.78 / 82.46
     - 9.688 / 9.672
   * - ff_cold
     - 203.38 / 208.11
     - 21.658 / 22.244
     - 82.80 / 82.84
     - 9.390 / 9.356

The fitted eta reads gm/ID 2.6 % to 2.8 % under ngspice at each corner, so the gm prediction is low by
the same share. ``test_gm_prediction_by_hand_at_tt`` in ``tests/test_prediction.py`` recomputes the
tt figure from the tt current, eta = 2.29879 from ``tables/eta.csv`` and kT/q at 27 C.

The fault ``eta_inverted`` writes eta in place of 1/eta in ``physics.gm_over_id``. On the built
sizes the check's gm/ID line then reads +411 % to +414 % (eta squared, about 5.3), as
``test_eta_patch_fails_the_gm_over_id_line_on_the_built_sizes`` shows on a patched copy of the
package. The sign-off's fault run does not reach the check, because ``make sizes`` refuses the
patched law first. The cascode rule then asks a gm/ID of 69.2 1/V at L = 8 um, which the tt table
never reaches. The sign-off counts a failed build as no catch, so the fault stays listed in
``signoff/pending``.

Reset settling
--------------

The settling model is held against the pixel's ``reset`` bench. ``make check`` runs the bench at
each corner (``akin-sizer settling``) and prints each case's time beside the predicted
``settle_us``, and ``tests/test_settling.py`` holds the prediction within 30 % of the bench at the
corner that sets ``settle_us``. The figures of that run, in us:

.. list-table::
   :header-rows: 1

   * - corner
     - A
     - B
     - C
     - C release
     - ``settle_us``
     - predicted
   * - tt
     - 2.18
     - 4.49
     - 6.96
     - 4.93
     - 6.96
     - 7.96
   * - ss_hot
     - 2.62
     - 5.42
     - 5.25
     - 5.65
     - 5.65
     - 7.19
   * - ff_cold
     - 1.89
     - 3.91
     - 8.63
     - 4.28
     - 8.63
     - 9.15

The prediction reads 6 % long at ff_cold, which sets both the current and ``settle_us``, 14 % long
at tt and 27 % long at ss_hot, where the clamp (-0.17 V) and the joined start lie higher than the
model's. The first model closed a step from the supply down to the reset level as one pole at
C / gm1, with 20 fF of load and the low feedback capacitor. It read 8.2, 9.6 and 6.5 us at
7.69 nA and set that current at ss_hot, while the bench read 10.95, 8.86 and 13.26 us there, case
C being the slowest at every corner. With the present model the current is 10 nA (10 diode
units), against 7.69 nA (13 units) before.

Two older studies of the hand-sized core (M1 2/2, ideal 10 fF and 100 fF, minimum reset switch,
from 2.1 V at ss 85 C) start above the level. The study behind the work order read 22, 15, 9 and
5.6 us at 2, 3, 5 and 8 nA, and the project's own deck, ``studies/reset_settle.sp``, reads 10.05,
6.75, 4.05 and 2.52 us, because MR puts CF1's charge on the detector node and ``out`` starts about
27 mV from its level. Given the whole 1.5 V step from above, the model reads 13.9, 9.28, 5.58 and
3.49 us. Both comparisons at 5 nA stay in ``tests/test_sizer.py`` as listed misses (-38 % and
+38 %).

Benchmark
---------

``benchmarks/sizing.py``, run by hand, times the sizer against a brute-force ngspice grid over M1's
ten table lengths and cascode lengths of 2, 4 and 8 um, at the three corners (90 runs of operating
point and AC, one thread each). On this 8-core machine with 8 workers the sizer took 4.18 s and
the grid 6.67 s, a ratio of 1.6. Both picked M1 at 0.5 um with 8 um cascodes (81.87 dB simulated
at the worst corner). Cascodes at 2 um read about 38 dB at every M1 length.
