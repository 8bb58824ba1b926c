Amplifier core ctia_amp
=======================

``ctia_amp`` is the single-ended cascode amplifier of the CTIA pixel. M1 is the input device in weak
inversion, M2 and M3 are the NMOS and PMOS cascodes, and M4 is the current source, mirrored from
the bias network. The output is inverting, so a detector current drawn out of ``in`` ramps ``out``
upward once the integration capacitor is placed around the core.

The sizes are set by hand for a current of 8 nA with long cascodes. The sizer replaces them once it
is built.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W/L (um)
     - Drain, gate, source, body
   * - M1
     - nfet_g5v0d10v5
     - 2 / 2
     - ``n1``, ``in``, ``vss``, ``vss``
   * - M2
     - nfet_g5v0d10v5
     - 1 / 2
     - ``out``, ``vbnc``, ``n1``, ``vss``
   * - M3
     - pfet_g5v0d10v5
     - 1 / 2
     - ``out``, ``vbpc``, ``n2``, ``vdd``
   * - M4
     - pfet_g5v0d10v5
     - 1 / 4
     - ``n2``, ``vbp``, ``vdd``, ``vdd``

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layout
     - Meaning
   * - ``vdd``
     - supply
     - met1 on the n-tap of the pfet well
     - 3.3 V, and the well of M3 and M4
   * - ``vss``
     - supply
     - met1 of the guard ring
     - ground, and the substrate through the ring
   * - ``in``
     - analog in
     - met2 across the bottom of the ring
     - gate of M1, the detector node in the pixel
   * - ``out``
     - analog out
     - met2 across the right side of the ring
     - output
   * - ``vbp``
     - bias in
     - met2 across the top of the ring
     - current-source gate
   * - ``vbpc``
     - bias in
     - met2 across the top of the ring
     - PMOS cascode gate
   * - ``vbnc``
     - bias in
     - met2 across the bottom of the ring
     - NMOS cascode gate

Layout
------

``layout/devices.tcl`` draws each device with Magic's sky130 generator at the netlist's sizes, and
``akin_sizer.layout.amplifier`` places and wires them. The pfets sit in one nwell, tied to ``vdd``
by an n-tap strip above them, and the nfets sit below. One p+ tap ring (tap under psdm, with
licons, li1 and met1) surrounds all four devices and ties the substrate to ``vss``. One
thick-oxide marker shape covers the whole cell, because DRC fails where the marker's edge crosses
a device. Signals leave the ring on met2. The cell measures 11.22 um by 9.04 um (101.4 um2).

Testbench
---------

``benches/amp_openloop.sp`` holds ``out`` at 1.65 V with a bench servo and reads the gain at 1 Hz as
v(out)/v(in) at M1's gate. The amplifier's ``vdd`` has its own source, whose current is the
figure. The bias lines come from kit transistors on a second 3.3 V source, fed by one ideal 8 nA
reference: a diode-connected pfet of M4's size gives ``vbp``, a second pfet diode under it gives
``vbpc``, and a mirrored branch into two stacked nfet diodes gives ``vbnc``. The reading is
repeated with the servo corner moved from 1 mHz to 1 uHz, and the change is printed as
``servo_shift_db``.

Results
-------

From ``signoff run signoff/pixel.toml`` (sign-off 1.6c) on the RC-extracted layout, as run by
``make test``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Supply current (nA)
     - Servo shift (dB)
   * - tt, 27 C
     - 94.5
     - 8.00
     - 1.5e-5
   * - ss_hot, 85 C
     - 92.7
     - 8.00
     - 1.3e-5
   * - ff_cold, -40 C
     - 95.5
     - 8.00
     - 2.3e-5

The rows ``core_gain`` (at least 60 dB), ``core_current`` (at most 20 nA) and ``core_servo_shift``
(at most 0.1 dB) are met at every corner. DRC (KLayout deck and Magic's full rules) and LVS are
clean.
