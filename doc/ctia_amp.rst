Amplifier core ctia_amp
=======================

``ctia_amp`` is the single-ended cascode amplifier of the CTIA pixel. M1 is the input device in weak
inversion, M2 and M3 are the NMOS and PMOS cascodes, and M4 is the current source, mirrored from
the bias network. The output is inverting, so a detector current drawn out of ``in`` ramps ``out``
upward once the integration capacitor is placed around the core.

The schematic, the testbench and the layout are generated from the sizer's output
(``doc/sizer.rst``), so a change of the design intent reaches every view through ``make``. The
sizes below are those of ``build/sizes/pixel.json`` for the committed intent. W is the width of the
whole device, split into ``nf`` fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - nf
     - Drain, gate, source, body
   * - M1
     - nfet_g5v0d10v5
     - 14.1 / 0.5
     - 5
     - ``n1``, ``in``, ``vss``, ``vss``
   * - M2
     - nfet_g5v0d10v5
     - 1 / 8
     - 1
     - ``out``, ``vbnc``, ``n1``, ``vss``
   * - M3
     - pfet_g5v0d10v5
     - 2.43 / 8
     - 1
     - ``out``, ``vbpc``, ``n2``, ``vdd``
   * - M4
     - pfet_g5v0d10v5
     - 1.425 / 8
     - 1
     - ``n2``, ``vbp``, ``vdd``, ``vdd``

M4 is ``mirror_ratio`` units of the reference diode's unit. A device of several units is drawn in
the schematic as that many instances of the kit symbol, never with a multiplier.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Made by
     - Path
   * - schematic and symbol
     - ``python -m akin_sizer.cli schematic`` (``make schematic``)
     - ``build/xschem/ctia_amp.sch`` and ``.sym``, committed as ``xschem/ctia_amp.sch`` and
       ``.sym`` by ``make refresh``
   * - netlist
     - xschem, from the generated schematic
     - ``build/netlist/ctia_amp.spice``
   * - testbench
     - ``python -m akin_sizer.cli benches`` (``make benches``) from
       ``templates/amp_openloop.sp.j2``
     - ``build/benches/amp_openloop.sp``
   * - layout
     - ``layout/devices.tcl`` and ``akin_sizer.layout.amplifier`` (``make layout``), both reading
       the sizes
     - ``build/gds/ctia_amp.gds``

The schematic carries a note naming the command, the sizes file and the intent with the first 16
digits of its sha256. The sign-off holds the committed schematic and symbol equal to the ones just
built, so an intent changed without ``make refresh`` fails the sign-off's ``rebuilt`` check.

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

``layout/devices.tcl`` draws each device with Magic's sky130 generator, all units and fingers of a
device side by side in one diffusion, and ``akin_sizer.layout.amplifier`` places and wires them.
The pfets sit in one nwell, tied to ``vdd`` by an n-tap strip above them, and the nfets sit below.
Two met2 straps run along each row over the diffusion, 0.5 um apart, one joining the drains of the
left device with the sources of the right one (``n1`` and ``n2``) and the other joining the outer
terminals. A finger must therefore be at least 0.82 um wide, and a narrower one is refused. The
gate pads of a multi-finger device are joined on met1. One p+ tap ring (tap under psdm, with
licons, li1 and met1) surrounds all four devices and ties the substrate to ``vss``. One
thick-oxide marker shape covers the whole cell, because DRC fails where the marker's edge crosses
a device. Signals leave the ring on met2. The cell measures 30.12 um by 10.40 um (313.3 um2).

Magic writes the tip implant (hvntm, 125/20) of each nfet into the device cells. The sign-off's
KLayout deck checks only hvntm's width and spacing, and Magic ignores hvntm when it reads GDS and
grows it back from the device layers, so neither would see a missing implant. The project's own
check, ``python -m akin_sizer.layout.rules GDS [CELL]``, flattens the cell and holds rule hvntm.3:
hvntm must enclose every n+ diffusion (diff under nsdm and hvi, outside nwell) by 0.185 um. It
prints one line per diffusion and, for a miss, each short edge or uncovered area in um. ``make
check`` runs it on every layout in ``build/gds/``. On the clean build both nfet diffusions (M1 at
14.685 um to 18.925 um, M2 at 20.045 um to 28.625 um) are enclosed by exactly 0.185 um.

The same run holds capm.10, which neither the sign-off's KLayout deck nor Magic checks: no edge of
nwell, diff, tap, poly, li1 or met1 may lie inside capm (89/44), so only met2 wiring, or a plane
that covers the whole capacitor, runs under a MIM. It prints one line per merged capm polygon,
naming the layer and the extent of any edge inside it. A cell without capm, such as the
amplifier, gets a line saying there is no MIM to check and passes. The command fails if either
rule is broken.

Testbench
---------

``templates/amp_openloop.sp.j2`` holds ``out`` at 1.65 V with a bench servo and reads the gain at 1
Hz as v(out)/v(in) at M1's gate. The amplifier's ``vdd`` has its own source, whose current is the
figure. The bias lines come from the sizer's bias network (subcircuit ``ctia_bias``, every unit a
kit instance) on a second 3.3 V source, fed by the ideal ``reference_na`` of 100 nA into the
``vbp`` diode. The reading is repeated with the servo corner moved from 1 mHz to 1 uHz, and the
change is printed as ``servo_shift_db``. The rendered deck carries the sign-off's ``[spice]``
options.

Results
-------

From ``signoff run signoff/pixel.toml`` (sign-off 1.6c) on the RC-extracted layout, as run by
``make test`` in ``.ci/run`` on a fresh clone, beside the sizer's predictions from its tables:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, predicted / extracted (dB)
     - Supply current, predicted / extracted (nA)
     - Servo shift (dB)
   * - tt, 27 C
     - 82.50 / 82.65
     - 9.575 / 9.552
     - 1.9e-5
   * - ss_hot, 85 C
     - 82.78 / 82.46
     - 9.688 / 9.674
     - 4.5e-5
   * - ff_cold, -40 C
     - 82.80 / 82.84
     - 9.390 / 9.347
     - 3.8e-5

The rows ``core_gain`` (at least 60 dB), ``core_current`` (at most 20 nA) and ``core_servo_shift``
(at most 0.1 dB) are met at every corner. DRC (KLayout deck and Magic's full rules) and LVS are
clean, and extraction adds 39.7 fF of wiring capacitance.

Planted faults
--------------

The sign-off plants each fault in a copy of the project, runs its build there and runs the named
check alone. The figures below are from the same run.

.. list-table::
   :header-rows: 1

   * - Fault
     - Build
     - Outcome
   * - ``doubled_mirror_ratio``: ``mirror_ratio`` 2 in the intent, ``reference_na`` unchanged
     - ``make sizes schematic benches layout``
     - Not caught. Judged on the pixel's ``amp_current`` row, on the extracted pixel built
       around the fault's wider core, which draws 19.12, 19.35 and 18.73 nA at tt, ss_hot and
       ff_cold with the fault, under 20 nA. Listed in ``signoff/pending``.
   * - ``short_cascode``: M2 and M3 at 0.5 um in the sizes output, nothing else changed
     - ``make schematic benches layout``
     - Caught by ``core_gain``: 54.36, 53.82 and 55.59 dB at tt, ss_hot and ff_cold.
   * - ``stale_schematic``: ``gain_db`` raised in the intent without ``make refresh``
     - ``make sizes schematic``
     - Caught by ``rebuilt``: the committed schematic differs from the one built.
   * - ``guard_ring_gap``: 1 um cut from the ring in the built GDS
     - ``tests/faults/cut_ring.py``
     - Caught by the ring check (``ring: open``).
   * - ``missing_tip_implant``: the hvntm shape over M1 removed from a flattened copy of the
       built GDS
     - ``tests/faults/drop_tip_implant.py``
     - Caught by the hvntm.3 check (``rules: hvntm.3 broken``).

The doubled mirror stays under the limit because the sizer sets the current from the reset
settling need, 10 nA by design and 9.35 nA to 9.67 nA as drawn, and twice that is still under
20 nA. The design is not made weaker to catch it.
