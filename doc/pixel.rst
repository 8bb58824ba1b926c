CTIA pixel
==========

The pixel integrates the detector current on a feedback capacitor around ``ctia_amp``, samples
``out`` onto a hold capacitor and drives the column through a source follower. Only the amplifier
core is built so far (see ``ctia_amp.rst``). The rest of the pixel, its layout and its benches are
on the pending list, and this page holds the operating rules that they must meet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``in``
     - analog in
     - detector node, with a 6 um x 6 um met5 landing for the indium bump
   * - ``vdd``, ``vss``
     - supply
     - 3.3 V and ground; the guard ring and substrate taps use ``vss``
   * - ``vbp``, ``vbpc``, ``vbnc``
     - bias in
     - current-source, PMOS-cascode and NMOS-cascode bias lines
   * - ``rst``, ``gsel``, ``gselb``, ``sh``, ``shb``
     - control in
     - reset, 110 fF mode and its complement, sample and its complement
   * - ``vhb``
     - control in
     - hold-capacitor bottom plate, 0 V while sampling and about 1 V while reading
   * - ``rselb``
     - control in
     - row select, asserted low
   * - ``col``
     - analog out
     - column line, driven through the follower while ``rselb`` is low

Sampling
--------

Every ``rselb`` of the column must be high, and ``col`` must be held at ground, from before ``sh``
rises until after ``sh`` has opened. Sampling must never overlap a read on the same column. The
follower's source stays on ``col`` when its row is not selected, so its gate charge at the moment
``sh`` opens depends on ``col``. That charge stays on ``hold``. With a 25 fF hold capacitor and a
2/1 follower, sampling 2.15 V with ``col`` at 0 V instead of 1.8 V moves the later reading by about
0.28 V (``studies/sample_col.sp``, tt). The ``readout`` bench must therefore run a second pixel on
the same column.
