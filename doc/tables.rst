Device tables and the slope factor
==================================

The sizer reads both thick-oxide devices, sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5, from tables that ngspice writes at every corner of
``signoff/pixel.limits.toml``. Each table holds one device at one corner over ten lengths and a grid
of gate, drain and body bias. The subthreshold slope factor eta is fitted from these tables for each
device, corner and length, and a check then holds the tables' gm/ID against the law
gm/ID = 1/(eta VT) in ``akin_sizer/physics.py``.

Sweep
-----

``python -m akin_sizer.cli sweep`` runs one batch ngspice job for each device, corner and length, 60
jobs in all, and writes ``tables/DEVICE_CORNER.csv``. Every job runs with the sign-off's models for
its corner (process, resistor and capacitor files from ``$PDK_ROOT``), the ``[spice]`` options of
``signoff/pixel.toml`` (``gmin=1e-15``), a fixed seed and a ``.spiceinit`` with the kit's
compatibility settings (``ngbehavior=hsa``, ``ng_nomodcheck``) and one thread. Jobs go through a
``concurrent.futures`` thread pool, and each worker keeps one run folder under ``build/runs/sweep``.
``--workers`` sets their number and defaults to the core count. A line on standard error marks each
finished job.

The device is a single finger of 2 um (``--width``) with its source grounded and zero junction
areas. Voltages are magnitudes referred to the source, so the pfet rows read like the nfet rows.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Values
   * - L (um)
     - 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8
   * - VGS (V)
     - 0 to 1.5 in 10 mV steps, then 1.6 to 3.3 in 100 mV steps
   * - VDS (V)
     - 0.1, 0.2, 0.4, 0.8, 1.65, 3.3
   * - VSB (V)
     - 0, 0.4, 0.8

The header lines give the generating command, the device, the corner with its process and
temperature, the width, the finger count and the kit. The columns are:

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - ``l_um``, ``vgs_v``, ``vds_v``, ``vsb_v``
     - um, V
     - length and bias
   * - ``id_a``, ``gm_s``, ``gds_s``, ``cgg_f``, ``vth_v``
     - A, S, S, F, V
     - operating point from BSIM4 (drain current, gm, gds, total gate capacitance, threshold)
   * - ``id_w_a_um``
     - A/um
     - drain current per um of width
   * - ``gm_id_v``
     - 1/V
     - gm/ID
   * - ``gm_gds``
     - 1
     - intrinsic gain
   * - ``ft_hz``
     - Hz
     - gm / (2 pi Cgg)

A table point agrees with a direct operating point of a two-finger device of twice the width within
1 % in ID/W and gm/ID (``tests/test_sweep.py``), for both devices at tt.

Slope factor
------------

``python -m akin_sizer.cli fit`` writes ``tables/eta.csv``. For each device, corner and length it takes
the least-squares slope S of log10 ID against VGS at VDS = 1.65 V and VSB = 0, and sets
eta = 1 / (VT ln 10 S) with VT = kT/q at the table's own temperature. The fit uses ``physics.py`` for
VT alone and never the gm law, so a fault in that law cannot cancel between the fit and the check.

The fit and the check use the weak-inversion band of each curve. Its upper bound is ID/W at a
margin below BSIM's threshold for that corner and length, and the band reaches a number of decades
under it.

.. list-table::
   :header-rows: 1

   * - Device
     - Margin below threshold
     - Band
   * - nfet_g5v0d10v5
     - 100 mV
     - one decade
   * - pfet_g5v0d10v5
     - 300 mV
     - two decades

The two devices need their own bands. Below about 100 pA/um the long nfet bins (L of 3 um and more)
steepen, and the 8 um rows give eta near 1.18 at VGS = 0 at every corner, so a wider nfet band would
average two slopes. The pfet's gm/ID falls slowly from about 250 mV under its threshold, so its band
ends lower. The pixel's pfets sit above that band. At 4 nA/um to 8 nA/um (8 nA on 1 um to 2 um of
width) and L of 1 um to 4 um, the committed pfet tables at VDS = 1.65 V give gm/ID 7 % to 25 % under
1/(eta VT), so pfet gm must be read from the tables at the operating point, not from the law.

eta at L = 1 um, from ``tables/eta.csv`` as written by ``make tables``:

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet_g5v0d10v5
     - pfet_g5v0d10v5
   * - tt, 27 C
     - 2.200
     - 1.759
   * - ss_hot, 85 C
     - 2.185
     - 1.760
   * - ff_cold, -40 C
     - 2.217
     - 1.756

Weak-inversion check
--------------------

After the fit, ``fit`` compares every table row in the band at the fit's bias with
``physics.gm_over_id(eta, VT)`` and prints one line for each device, corner and length with the
largest deviation and where it lies. A deviation of more than 5 % is a miss, and the command then
exits with status 1. In the ``make tables`` run every one of the 60 lines is within 5 %, the largest
being +3.05 % (nfet, ss_hot, L = 2 um).

eta is fitted and checked at VDS = 1.65 V and VSB = 0 only. Body bias lowers eta, and the tables
hold those rows for the sizer to read directly. Across VDS from 0.1 V to 3.3 V a single eta per
length misses once: the 0.5 um nfet at ss_hot reads 5.4 % under 1/(eta VT) at VDS = 3.3 V. That
case stands in ``tests/test_fit.py`` as an expected failure.

Errors
------

The fit stops with a message that names the file when a corner of the limits file has no table,
when a table has no ``temp_c`` line or a temperature other than its corner's, when a length is
missing, when a row is garbled, and when a band holds fewer than five points. The sweep stops when
ngspice exits non-zero, prints an error, reports a missing vector, or writes a short or garbled
sweep, and names the run folder and its log.

Regeneration
------------

``make tables`` sweeps into ``build/tables``, fits and checks there, and compares every file with
the committed one (headers exactly, values to a relative 1e-5). ``make test`` and CI run it on each
landing. ``make refresh`` copies the built tables over the committed ones, and no other target
writes them.
