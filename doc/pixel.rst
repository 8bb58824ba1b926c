CTIA pixel
==========

The pixel integrates the detector current on a feedback capacitor around ``ctia_amp``, samples
``out`` onto a hold capacitor and drives the column through a source follower. The detector current
is drawn out of ``in``, so ``out`` starts at the reset level (M1's gate-source voltage, 0.36 V to
0.56 V over the corners) and ramps upward. CF1 is always in the loop. In 110 fF mode MG adds CF2.
In 10 fF mode MG is open and MGN and MGP tie ``gain_node`` to ``out``, so CF2 holds no charge and
its plate cannot float.

The schematic ``xschem/pixel.sch`` and its symbol ``xschem/pixel.sym`` are drawn by hand around the
generated amplifier (see "Amplifier core ctia_amp"). The amplifier is sized by the sizer, and the
switches, capacitors and follower below are sized in the schematic. ``make schematic`` netlists the
pixel beside the generated amplifier into ``build/netlist/pixel.spice``, which holds both
subcircuits. The layout (see "Layout") is extracted with resistance and capacitance, and the
sign-off judges every row of the pixel on the extracted netlist.

Devices
-------

A MIM capacitor's value is ca (W + dw) (L + dw), with the kit's ca of 2 fF/um2 and dw of 0.15 um at
the typical corner. At the cap-high corner these are 2.23 fF/um2 and 0.245 um, so CF1 and CF2 read
12.1 fF and 126.6 fF together, and at the cap-low corner 1.78 fF/um2 and 0.055 um (8.2 fF and
94.7 fF).

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Connection
     - Role
   * - x1
     - ``ctia_amp``
     - sized by the sizer
     - ``in`` to ``out``, biased by ``vbp``, ``vbpc``, ``vbnc``
     - amplifier core
   * - CF1
     - cap_mim_m3_1
     - 2.085 / 2.085 (9.99 fF)
     - top plate ``in``, bottom plate ``out``
     - feedback capacitor, always connected
   * - CF2
     - cap_mim_m3_1
     - 6.92 / 6.92 (99.97 fF)
     - top plate ``gain_node``, bottom plate ``out``
     - added in 110 fF mode
   * - MG
     - nfet_g5v0d10v5
     - 0.42 / 0.5
     - ``in`` to ``gain_node``, gate ``gsel``
     - gain switch
   * - MGN, MGP
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 0.42 / 0.5 each
     - ``gain_node`` to ``out``, gates ``gselb`` and ``gsel``
     - shorts CF2 in 10 fF mode
   * - MR
     - nfet_g5v0d10v5
     - 0.42 / 0.5
     - ``in`` to ``out``, gate ``rst``
     - reset switch
   * - MSN, MSP
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 0.42 / 0.5 each
     - ``out`` to ``hold``, gates ``sh`` and ``shb``
     - sample switch
   * - CH
     - cap_mim_m3_1
     - 3.01 / 3.01 (19.97 fF)
     - top plate ``hold``, bottom plate ``vhb``
     - hold capacitor
   * - MF
     - nfet_g5v0d10v5
     - 1 / 0.5
     - gate ``hold``, source ``col``, drain ``follower_drain``
     - source follower
   * - MRS
     - pfet_g5v0d10v5
     - 1 / 0.5
     - ``vdd`` to ``follower_drain``, gate ``rselb``
     - row select

Every nfet has its body on ``vss`` and every pfet on ``vdd``. MR and MG stay at minimum width,
because their junctions on ``in`` set the dark drift. The internal nets ``out``, ``hold`` and
``gain_node`` are labelled, so that the benches can probe them.

Ports
-----

The ports are in this order in the subcircuit and the symbol.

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
     - hold-capacitor bottom plate, 0 V while sampling and 0.8 V while reading
   * - ``rselb``
     - control in
     - row select, asserted low
   * - ``col``
     - analog out
     - column line, driven through the follower while ``rselb`` is low

Layout
------

``make layout`` writes the pixel into ``build/gds/pixel.gds``. ``layout/devices.tcl`` draws the
switches, the follower and the three MIM capacitors with Magic's generators at the sizes that
``build/netlist/pixel.spice`` gives them, so the schematic stays the one source of the pixel's
sizes. Each transistor is a single finger with one gate contact, on top, and no guard ring. The
capacitors are ``sky130_fd_pr__cap_mim_m3_1``, with the bottom plate on met3 and the top plate on
met4 through via3. The generator draws CF1 at 2.09 um for the schematic's 2.085 um, which LVS
accepts. ``akin_sizer.layout.pixel`` places every device, and the generated ``ctia_amp`` with its
guard ring as a subcell, and wires them from the floorplan ``layout/pixel.toml``. The tables below
hold that floorplan, and ``tests/test_floorplan_doc.py`` keeps them equal to the file.

The core lies at the cell's lower left corner. Its outline and its labelled pins are read from its
own GDS, so a core rebuilt at another size still gives a wired pixel. ``out`` leaves the core's
right side on met2 and climbs 0.425 um past it, and the cell ends 0.25 um further on or at 30.8 um,
whichever is wider. Above the core lie, from bottom to top, four met2 straps that join the switches,
the row of switches and the follower, the seven row lines, and the capacitors. The column lines run
on met4 from the bottom edge to the top edge, ``vss`` along the left edge and the other five to the
right of the capacitors. Every y in the tables is measured from the core's top edge, and every x
from the cell's left edge. A device's x and y give the lower left corner of its diffusion or bottom
plate after it is turned.

======  ======  ======  ====
Device  x (um)  y (um)  Turn
======  ======  ======  ====
MR      2.3     2.3     r0
MG      4.1     2.3     r0
MGN     5.9     2.3     r0
MSN     7.7     2.3     r0
MGP     9.9     2.3     r0
MSP     11.7    2.3     r0
MRS     21.5    2.3     r0
MF      25.965  2.3     r180
CF1     0.7     7.7     r0
CF2     4.65    7.7     r0
CH      14.57   7.7     r0
======  ======  ======  ====

=====  =====  ==========  ==========
Line   Layer  Track (um)  Width (um)
=====  =====  ==========  ==========
vss    met4   0.41        0.6
vdd    met4   20.5        0.6
vbp    met4   22.1        0.6
vbpc   met4   23.7        0.6
vbnc   met4   25.3        0.6
col    met4   26.9        0.6
rst    met2   4.5         0.3
gsel   met2   5.0         0.3
gselb  met2   5.5         0.3
sh     met2   6.0         0.3
shb    met2   6.5         0.3
rselb  met2   7.0         0.3
vhb    met2   7.9         0.3
=====  =====  ==========  ==========

A source or drain strip runs down on met1 to the strap of its net, and a gate runs up on met1 to
its row line. MF is turned, so its gate contact faces down to the ``hold`` strap, and its source
lies under the ``col`` line, up to which it is stacked. ``follower_drain`` and ``vdd`` join their
neighbouring strips with met1 bars. The n-tap of the pfets' nwell is a vertical strip 0.42 um wide
and 1 um high under the ``vdd`` line at y 2.3 um, stacked up to the line. One nwell encloses MGP,
MSP, MRS and the tap by 0.4 um, one hvntm box covers the four nfets from MR to MSN, and the hvi
marker covers the whole cell.

=====  ==============  =====  ======
Join   Net             Layer  y (um)
=====  ==============  =====  ======
strap  in              met2   0.45
strap  out             met2   0.95
strap  gain_node       met2   1.45
strap  hold            met2   1.95
bar    follower_drain  met1   2.8
bar    vdd             met1   2.8
=====  ==============  =====  ======

Each capacitor plate reaches its net through a leg. A top plate leaves its capacitor on met4 and
a via stack takes it down to its strap. A bottom plate extends on met3 to a via2 on its strap or,
for CH, on the ``vhb`` line under the plate. CF1 and CF2 abut and share one bottom plate. The ``in``
leg runs on down over the core, where the 6 um x 6 um met5 bump landing sits on it through a via4,
with its lower left corner at x 1 um and 2 um over the core's bottom edge.

==========  =========  =====  ======  ==========
Plate       Net        Layer  x (um)  Width (um)
==========  =========  =====  ======  ==========
CF1 top     in         met4   1.945   0.8
CF2 top     gain_node  met4   8.3     0.8
CH top      hold       met4   16.3    0.8
CF2 bottom  out        met3   12.5    0.4
CH bottom   vhb        met3   18.4    0.4
==========  =========  =====  ======  ==========

The core's ``in``, ``vbnc``, ``vbp`` and ``vbpc`` pins take a via2 on their met2 wire inside the
core and a met3 jog at that height across to the ``in`` leg or to their line. ``vdd`` lands on the
core's n-tap and ``vss`` on the left side of its ring, each through a stack from met1 under its
line. The ``vbnc`` jog lies 0.8 um over the ``in`` jog, because the doubled mirror's wider core
puts the ``in`` pin to the right of the ``vbnc`` line and both jogs then run left over the same
stretch.

========  ========================
Core pin  Via2 (um)
========  ========================
in        0.9 over the bottom edge
vbnc      1.7 over the bottom edge
vbp       0.9 under the top edge
vbpc      2.4 under the top edge
vss       5.2 over the bottom edge
vdd       on the n-tap
========  ========================

The cell is 30.80 um x 25.90 um (797.72 um2). The core sets the width: its pfet row holds M4 and
M3, one and two fingers 8 um long, side by side, and with its ring it is 30.13 um wide, to which
the ``out`` channel adds 0.67 um. The capacitors and the column lines would fit in 27.2 um. Over the
core's 10.40 um, the straps reach 2.1 um, the switches and their gate contacts 4.35 um and the row
lines 8.05 um, where they pass under CH's plate. CF2's capm runs from 7.9 um to 14.82 um, and
0.68 um remain to the top edge.
The 18 um pitch of the reference design is not pursued here.

Every port is labelled on the metal of its line in the top cell with a pin shape, ``in`` on the
bump. The internal nets ``out``, ``hold`` and ``gain_node`` are named on their straps by a text
alone, so that the benches can probe them after extraction while the abstract holds no pin for
them.

Two rules of the MIMs shape the floorplan. Because capm.10 allows no edge of nwell, diff, tap,
poly, li1 or met1 inside capm, the capacitors sit above the row lines and only met2 (the ``vhb``
line) runs under one of them. Magic's capm.11 keeps unrelated met3 1.34 um from capm. The via
stacks' met3 pads lie at least 5 um under the capacitors, and the met3 jogs of the pixel above lie
1.38 um or more from this pixel's capm, whose top is 0.68 um under the cell's top edge. Met4 that
crossed a capacitor would merge with its top plate, so no line crosses one.

Abstract
--------

``make layout`` also writes the abstract ``build/lef/pixel.lef``, which Magic derives from the built
GDS with ``layout/lef.tcl`` (``lef write -hide``). Every port is a pin on the metal of its line. The
rest of each layer is covered by obstructions that fill the layer's extent around the pins, because
the pixel is placed by abutment and never routed over. The script refuses a layout that lacks a port
or has one more. ``make refresh`` alone copies the abstract to the committed ``lef/pixel.lef``, and
the sign-off holds the two equal (``rebuilt``) and checks the committed one against the layout
(``lef``).

.. list-table::
   :header-rows: 1

   * - Pins
     - Direction
     - Use
     - Layer
   * - ``vdd``
     - inout
     - power
     - met4
   * - ``vss``
     - inout
     - ground
     - met4
   * - ``vbp``, ``vbpc``, ``vbnc``
     - input
     - signal
     - met4
   * - ``rst``, ``gsel``, ``gselb``, ``sh``, ``shb``, ``vhb``, ``rselb``
     - input
     - signal
     - met2
   * - ``in``
     - input
     - signal
     - met5
   * - ``col``
     - output
     - signal
     - met4

Tile
----

``pixel_tile`` is the pixel arrayed 4 x 4 by abutment, 123.20 um x 103.60 um, written by
``python -m akin_sizer.layout.tile`` into ``build/gds/pixel_tile.gds`` during ``make layout``. The
cells touch at their edges, and no wire joins them except the pixel's own lines, which meet their
neighbours' on the same tracks. Before it places a cell the script makes sure that each row line
reaches the pixel's left and right edges and each column line its bottom and top edges, and it
names a line that falls short. Row 0 lies at the bottom and column 0 at the left. The top cell
carries a label and pin for every port of the tile: ``in_R_C`` on each bump, each row's lines at
the left edge of column 0, and each column's lines at the bottom edge of row 0. ``vdd``, ``vss``
and the bias lines run per column, so each is labelled once on every column, and the sign-off takes
those four pieces as joined by the level above (``joined`` in ``signoff/pixel.toml``).

The schematic ``xschem/pixel_tile.sch`` is drawn apart from the layout, with one vector instance of
the pixel symbol for each row. ``make schematic`` netlists it into
``build/netlist/pixel_tile.spice``, whose ports are the bumps row by row, the shared lines, each
row's lines in the pixel's port order, and the column lines. The sign-off passes the tile in
``drc`` and ``lvs`` (240 devices and 53 ports) and extracts it with resistance and capacitance
(1764 fF of wiring, 16 times the pixel's 110.3 fF).

In the tile extracted by ``signoff run signoff/pixel.toml``
(``build/signoff/pixel/netlists/pixel_tile.spice``, read with ``akin_sizer.parasitics``), each
pixel's ``out`` couples 0.462 fF into the ``in`` of the pixel above and 0.051 fF into the ``in`` of
the pixel to its right, and into no other pixel's ``in``. The coupling to the pixel above lies
across the row boundary, where the shared bottom plate of CF1 and CF2 (``out``, met3) runs under the
top edge and the ``in`` jog of the pixel above runs on met3 near its bottom edge. The pixel above
integrates that charge on its feedback capacitance, so it reads its neighbour's swing, inverted,
times the coupling over its feedback capacitance. In 10 fF mode that is 0.462 fF over 11.35 fF at
tt, or 4.1 %, so a dark pixel above one that ramps 1.5 V reads about 61 mV low. In 110 fF mode it is
0.39 %, about a tenth of that.

Testbenches
-----------

``make benches`` renders ``templates/openloop.sp.j2``, ``templates/ramp.sp.j2``,
``templates/reset.sp.j2``, ``templates/readout.sp.j2`` and ``templates/noise.sp.j2`` into
``build/benches/``. Each bench feeds the pixel's ``vdd`` from its own source and the sizer's bias
network, with its ideal reference current, from another. The detector is an ideal current source
from ``in`` to a detector common node at ground. The capacitance across it comes from the design
intent (``detector_ff``, 100 fF), which the sizes carry. No column load is placed, ``rselb`` is
high and ``sh`` is low. The sources, the detector, the servo and the bias network are bench
elements and not part of the pixel. For a study of the pixel as sized on another detector,
``benches`` takes ``--detector-ff``, which replaces the intent's value in every deck and its
timing and leaves the sizes unchanged.

``openloop`` runs in 110 fF mode with ``rst`` low and a dark detector. A servo, clamped to the
supply, sets ``in`` through 1 Gohm so that ``out`` is 1.65 V. The clamp is needed, because the
unclamped servo also finds a state with ``in`` below ground, in which the open reset and gain
switches pull ``out`` down. The bench prints ``amp_current_na`` (the current of the pixel's
``vdd`` source), ``vdet_mv`` (``in`` against the detector common node), ``out_v`` and
``gain_db``, which is v(out)/v(in) at 1 Hz, read at M1's gate because the servo still closes the
loop there. ``servo_shift_db`` is the change of that reading with the servo corner moved from
1 mHz to 1 uHz.

``ramp`` runs one pixel in each mode in the same transient. Both are held in reset for 5 us and then
released. The detector currents give 1.5 V in 100 us on the drawn capacitance at the typical corner
(1.649 nA in 110 fF mode and 0.150 nA in 10 fF mode). The stop time lets the slower mode travel 2 V
from its t0 at the cap-high corner with 25 % more capacitance than drawn, which gives 227 us, so at
the other corners the ramps run on into saturation. The allowance covers the extracted pixel, whose
10 fF mode charges 11 % to 17 % more than the kit's formula over the corners (see "Capacitance after
extraction"). The detector enters the stop time only through the amplifier's finite gain, as (CF +
Cdet) / A with the sizer's lowest predicted gain, which adds 0.11 us at 100 fF. The first passes of
``reset`` and ``readout`` are timed in the same way. ``benches.ramp_timing`` computes the currents
and the stop time from the capacitors of the pixel netlist, the kit's MIM parameters and the sizes.
The deck writes ``time``, ``out``, ``in``, ``rst`` and the detector current of each mode with
``wrdata`` into ``ramp_high.txt`` and ``ramp_low.txt``, and ``python3 -m akin_sizer.measure ramp``
prints the figures from them.

The ramp window starts at t0 and ends where ``out`` has risen 1.5 V from its level at t0,
interpolated between samples. t0 lies 5 us after the release in 110 fF mode and 20 us after it in
10 fF mode. The 10 fF loop has a feedback factor about ten times smaller and settles after the
release in up to 12.3 us on the extracted pixel (``reset_settle``), so its window starts at the
reset row's limit, by which every pixel that meets that row has settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``inl_pct``
     - largest distance of ``out`` from the line through the window's end points, in percent of
       1.5 V
   * - ``vdet_move_mv``
     - span of ``in`` (largest minus smallest) over the window
   * - ``swing_v``
     - largest rise of ``out`` from t0, over the whole ramp, whose own end-point nonlinearity
       stays at or under 1 % of that rise; the end is interpolated where the nonlinearity
       crosses 1 %
   * - ``capacitance_high_ff``, ``capacitance_low_ff``
     - mean detector current over the least-squares slope of ``out`` in the window
   * - ``capacity_hi_ke``, ``capacity_lo_ke``
     - effective capacitance times the mode's swing, over q, in thousands of electrons

The figures without a suffix are those of 110 fF mode. The 10 fF mode prints the same set as
``swing_low_v``, ``inl_low_pct``, ``vdet_move_low_mv`` and ``capacitance_low_ff``.

``reset`` runs four pixels in 10 fF mode in one transient of 1255 us, one for each case, with
``sh`` low throughout, so CH is not on ``out`` while the pixel resets. Each pixel has its own bias
network, because through shared bias lines one case's reset moved another's settled ``out`` by
3.2 mV. The ramp current is the ``ramp`` bench's 10 fF value (0.150 nA), and the overexposure is
ten times that (1.50 nA), under the amplifier's current. Every pixel starts in reset, and ``rst``
edges take 10 ns.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Settled when ``out`` stays within 2 mV of
   * - A
     - released at 5 us, dark for 20 us, then the ramp current until ``out`` is 1.5 V above its
       level when the ramp started; ``rst`` is asserted there and held to the end with the
       current on
     - its level at the end of the reset (at least 200 us)
   * - B
     - released at 5 us in the dark
     - the line fitted to ``out`` over the last 20 us of a 60 us wait
   * - C
     - released at 5 us under the overexposure, which saturates ``out`` and pulls ``in`` to
       -0.17 V to -0.24 V, where MR and MG hold it; ``rst`` is asserted at 1005 us and held to the
       end with the current on
     - its level at the end of the reset, which must lie within 50 mV of case A's
   * - C release
     - as C, with ``rst`` released 20 us after it was asserted and the detector back to zero at
       the same edge
     - as case B

A first pass of the transient finds the time at which case A's ``out`` is 1.5 V above its level
and sets the assertion there, and a second pass writes each case's ``time``, ``out``, ``in``,
``rst`` and detector current into ``reset_a.txt`` to ``reset_d.txt``. If case A's ``out`` has
not reached that level by the end of the first pass, the deck prints an error naming the level and
the time and quits ngspice with status 1 before the second pass. Each time runs from the
``rst`` edge to the last entry into the band, interpolated between samples 0.05 us apart.
``python3 -m akin_sizer.measure reset`` prints ``settle_a_us``, ``settle_b_us``, ``settle_c_us``,
``settle_c_release_us`` and their largest, ``settle_us``. It also prints case A's level
(``reset_level_v``), case C's level from it (``bright_level_mv``) and the rise of each fitted line
over its 20 us (``drift_b_mv``, ``drift_c_release_mv``). A trace that leaves the band inside the
last 20 us of its window, a case C level more than 50 mV from case A's and a file that cannot be
read each fail, with the case named.

``readout`` places two pixels in 110 fF mode on one ``col``, so the pixel that is not read loads the
column as a dark pixel does on the chip. Pixel A stays dark. Pixel B ramps with the ``ramp`` bench's
110 fF current until its ``out`` is 1.5 V above its level when the ramp started, found by a first
pass, and then holds. If B's ``out`` has not got there by the end of the first pass, the deck stops
ngspice with an error in the same way. ``col`` carries 2.5 pF for the column line: 1024 rows at the
18 um pitch in met2 0.3 um wide, with the kit's cap-high extraction rules (23.5 aF/um2 and
46.0 aF/um per edge, 1.83 pF), and the sources of the 1022 followers not on the bench (about 0.7 fF
each). This is the load of a dark column. A bright pixel that is not selected holds its ``hold`` far
above ``col``, so its MF conducts and adds its drain node (the drains of MRS and MF and their
wiring) to the column. The column sink is a bench mirror of two nfet_g5v0d10v5 (5/2) fed by an ideal
1 uA reference. The bench drives the pixels' shared controls as follows.

.. list-table::
   :header-rows: 1

   * - Time (us)
     - Event
   * - 0 to 5
     - both pixels in reset; every ``rselb`` high and ``col`` held at ground by a bench switch
       until ``sh`` has opened
   * - 25
     - B's detector current on, off again where B's ``out`` is 1.5 V above its level (about
       127 us at tt)
   * - 157 to 167
     - ``sh`` high, both pixels sample ``out`` onto ``hold`` with ``vhb`` at 0 V
   * - 168
     - ``col`` released, ``vhb`` raised to 0.8 V over 1 us
   * - 170 to 180
     - B read (its ``rselb`` low)
   * - 180 to 190
     - A read

The sample lasts 10 us, because the amplifier's 10 nA slews ``out`` back after CH's charge is shared
with it. From a hold left at the dark level, B's ``out`` comes within 1 mV of its level 9 us after
``sh`` rises at ss_hot. The deck writes ``col``, both ``out`` and ``hold`` nodes, both ``rselb``,
``sh`` and ``vdd`` with ``wrdata`` into ``readout.txt``. ``python3 -m akin_sizer.measure readout``
takes each reading 0.1 us before its read ends and fails if ``col`` has moved more than 1 mV over
the microsecond before, so a reading is never taken before ``col`` has settled. It prints
``col_high_v`` (B), ``col_low_v`` (A), ``col_span_v`` (their difference), each pixel's ``hold`` at
its reading (``hold_high_v``, ``hold_low_v``) and the ``out`` levels sampled (``out_high_v``,
``out_low_v``). It also prints ``hold_over_supply_mv``, the highest ``hold`` of either pixel less
``vdd`` while either row is read, before the readings, so that it is printed even when a drooping
``col`` is refused. The readout rows are held at the corners' own temperatures and 3.3 V, and again
at -40 C and 3.0 V (``col_low_cold_v``, ``col_span_cold_v``), where a bright ``hold`` comes closest
to the supply.

``noise`` holds the pixel in 10 fF mode with ``rst`` and ``gsel`` low, so MR and MG are off and
MGN and MGP conduct, and with ``sh`` low, so CH is not on ``out``. A noiseless 1 Tohm bench
resistor (``noisy=0``) from ``out`` to ``in`` holds the operating point. Its corner with CF1 is
about 16 Hz. The ``.noise`` analysis runs from 100 Hz to 100 MHz at 50 points per decade, from six
times that corner to about 600 times the loop's bandwidth (172 kHz at tt). M1's 1/f noise passes
the white floor below about 2.5 kHz and carries 7 % of the band's power at tt, so a decade more or
less at the lower edge moves the figure by about 1 %. The kit gives a fully-on nfet_g5v0d10v5
negative thermal noise, but MGN only shorts CF2, and its share of the output power stays under
1e-5. The deck writes the output density in V^2/Hz and, from an AC run with a unit current into
``in``, the transimpedance at 1 kHz. ``python3 -m akin_sizer.measure noise`` integrates the density
over the band by the trapezoid rule, fails if either band edge, any sample or the AC reading is
missing, and prints ``noise_v`` (output rms), ``feedback_ff`` (1 / (2 pi f |Z|) at 1 kHz) and
``noise_e``, the output rms times that capacitance over q. No specification row limits
``noise_e``. The sign-off runs only benches that a row uses, so ``noise_e`` stands in a stretch
row without a bound, which gates nothing, and a ``[[goal]]`` records it.

Results after extraction
------------------------

The figures below come from the sign-off run of ``make test`` (``signoff run
signoff/pixel.toml``) on the RC-extracted pixel, as printed in its ``spec/values.csv``. The
schematic column comes from ``signoff sim signoff/pixel.toml BENCH --schematic --corner
tt,ss_hot,ff_cold`` of the same benches at the same commit. The sign-off simulates the same
extracted wiring at every corner, and the corner's cap setting moves only the MIMs.

The datasheet ("CTIA pixel datasheet") is generated from such a run by ``python -m
akin_sizer.cli datasheet``. It gives every row with its limit, the sizer's prediction where the
sizer makes one, the figure at every corner and its margin, and also the open items of the pending
list, the devices, the area, the charge capacities, the noise and plots of the ramp, reset and
readout benches drawn from the run's own data files. ``make refresh`` writes the committed copy
into ``doc/``, and ``make test`` builds a fresh one after the sign-off and compares the two with
``python -m akin_sizer.cli compare doc/datasheet.rst build/doc/datasheet.rst``. A figure may move
by the larger of 1 % of itself and 1 % of its row's limit, because some figures sit at the
solver's resolution. Every other cell and line must be equal, except the line that names the run.

.. list-table::
   :header-rows: 1

   * - Binding or own row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Least margin
     - Schematic (tt, ss_hot, ff_cold)
   * - ``amp_current`` (nA)
     - at most 20
     - 9.55
     - 9.67
     - 9.35
     - 10.33 at ss_hot
     - 9.55, 9.67, 9.36
   * - ``gain`` (dB)
     - at least 60
     - 82.62
     - 82.41
     - 82.82
     - 22.41 at ss_hot
     - 82.63, 82.42, 82.83
   * - ``swing`` (V)
     - at least 1.5
     - 2.704
     - 2.659
     - 2.586
     - 1.086 at ff_cold
     - 2.702, 2.797, 2.580
   * - ``inl`` (%)
     - at most 1
     - 0.050
     - 0.126
     - 0.019
     - 0.874 at ss_hot
     - 0.011, 0.060, 0.002
   * - ``detector_move`` (mV)
     - at most 10
     - 0.38
     - 1.08
     - 0.13
     - 8.92 at ss_hot
     - 0.12, 0.52, 0.12
   * - ``reset_settle`` (us)
     - at most 20
     - 11.68
     - 12.31
     - 10.72
     - 7.69 at ss_hot
     - 6.96, 5.65, 8.63
   * - ``core_gain`` (dB)
     - at least 60
     - 82.65
     - 82.46
     - 82.84
     - 22.46 at ss_hot
     - 82.65, 82.46, 82.84
   * - ``core_current`` (nA)
     - at most 20
     - 9.55
     - 9.67
     - 9.35
     - 10.33 at ss_hot
     - 9.55, 9.67, 9.36
   * - ``core_servo_shift`` (dB)
     - at most 0.1
     - 1.9e-05
     - 4.5e-05
     - 3.8e-05
     - 0.09996 at ss_hot
     - 2.6e-05, 4.2e-05, 2.5e-05
   * - ``col_low_v`` (V)
     - at least 0.2
     - 0.290
     - 0.224
     - 0.363
     - 0.024 at ss_hot
     - 0.376, 0.300, 0.465
   * - ``col_span_v`` (V)
     - at least 1.05
     - 1.331
     - 1.299
     - 1.360
     - 0.249 at ss_hot
     - 1.355, 1.321, 1.393
   * - ``col_low_cold_v`` (V), -40 C and 3.0 V
     - at least 0.2
     - 0.349
     - 0.349
     - 0.351
     - 0.149 at ss_hot
     - 0.442, 0.427, 0.457
   * - ``col_span_cold_v`` (V), -40 C and 3.0 V
     - at least 1.05
     - 1.341
     - 1.325
     - 1.358
     - 0.275 at ss_hot
     - 1.363, 1.342, 1.388
   * - ``area`` (um2)
     - at most 900
     - 797.72
     -
     -
     - 102.28
     - none

.. list-table::
   :header-rows: 1

   * - Recorded or stretch row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Schematic (tt, ss_hot, ff_cold)
   * - ``hold_over_supply`` (mV)
     - none
     - -562
     - -660
     - -453
     - -437, -548, -299
   * - ``hold_over_supply_cold`` (mV), -40 C and 3.0 V
     - none
     - -103
     - -44
     - -160
     - +28, +66, -5
   * - ``noise_e`` (e-)
     - none
     - 111.4
     - 132.1
     - 92.3
     - 152.5, 154.0, 130.4
   * - ``amp_current_stretch`` (nA)
     - at most 8.5
     - 9.55
     - 9.67
     - 9.35
     - 9.55, 9.67, 9.36
   * - ``capacity_low`` (ke-)
     - 99 to 121
     - 148.4
     - 186.1
     - 115.8
     - 128.6, 165.8, 96.7
   * - ``capacity_high`` (ke-)
     - 1107 to 1353
     - 1979
     - 2221
     - 1647
     - 1855, 2210, 1526
   * - ``detector_bias_sigma`` (mV)
     - at most 5
     - 5.69
     -
     -
     - 6.87 at tt
   * - ``pitch_width`` and ``pitch_height`` (um)
     - at most 18
     - 30.80 and 25.90
     -
     -
     - none

Every binding row and every own row is met after extraction at every corner, and the pixel's rows
have left the pending list. The stretch rows gate nothing and stay printed as missed.

Extraction puts 18.7 fF of wiring on ``out`` (6.1 fF of it to ``gain_node`` and 1.1 fF to
``in``) where the schematic had none, and gives the junctions of every device their drawn areas.
The loop slows down. The output noise falls from 2.43 mV to 1.56 mV rms at tt, which puts the
loop's noise bandwidth at 0.41 of the schematic's, and the reset settles later (``reset_settle``
up by 2.1 us to 6.7 us). The 10 fF ramp is still bending 5 us after the release, where ``in``
moves by about 2 mV over the next 10 us, and a window starting there held the 1 % chord for a few
millivolts of ``out`` alone, so that ``capacity_low`` read under 1 ke-. Its window therefore starts
20 us after the release (see "Testbenches"), where the ramp is straight, and the 10 fF swing is
1.95 V to 2.21 V.

``hold`` carries 5.3 fF of wiring, 1.2 fF of it to ``vhb``, and the rest shares the 0.8 V lift
with CH, so each ``hold`` rises by less. The dark column falls by 76 mV to 106 mV, and
``col_low_v`` keeps 24 mV at ss_hot, the least margin of any row. A bright ``hold`` now stays at
least 44 mV under the 3.0 V supply at -40 C. The reset case B's fitted line moves by 0.0016,
0.236 and 0.0019 mV over its last 20 us at tt, ss_hot and ff_cold (0.042, 0.026 and 0.052 mV on
the schematic), inside the budget of 2 mV, now that MR's and MG's junctions on ``in`` carry their
drawn areas.

The pixel's linear swing is at least 2.59 V in 110 fF mode and 1.95 V in 10 fF mode, larger than
the reference design's, so ``capacity_high`` and ``capacity_low``, which hold the reference
design's 1.23 Me- and 0.11 Me- within 10 %, are missed from above (``capacity_low`` is met at
ff_cold alone). At the cap corners the MIM capacitance itself moves by 15 % to 21 %, beyond the
rows' 10 %. With the stop time of 212 us that the ramp had before the 10 fF window moved, the
110 fF ramp at ss_hot ended before its linear end and ``swing`` read 2.48 V there.

The open-loop gain lies within 0.4 dB of the sizer's prediction at every corner, and the current
3 % to 7 % below the design value of 10 nA (10 diode units), as M4 loses current to its low drain
voltage. The current is set by the reset after an overexposure (see the sizer's reference,
section "Reset settling"), so the 8.5 nA stretch row is missed.

Capacitance after extraction
----------------------------

The ramp bench's capacitances on the extracted pixel are held at tt against the kit's formula
ca (W + dw) (L + dw) at each MIM's drawn size, plus the wiring capacitance that Magic reports
between the feedback nets (``tests/test_capacitance.py``, within 3 %). In 10 fF mode
``gain_node`` sits on ``out``, so the feedback is CF1 with the coupling of ``in`` to ``out`` and
to ``gain_node``. In 110 fF mode ``gain_node`` sits on ``in``, so it is CF1 and CF2 with the
coupling of ``in`` and ``gain_node`` to ``out``.

.. list-table::
   :header-rows: 1

   * - Mode
     - Kit's formula (fF)
     - Coupling (fF)
     - Hand figure (fF)
     - Ramp bench, tt (fF)
     - Error
   * - 10 fF
     - 10.035 (CF1, 2.09 um)
     - 1.106 + 0.212
     - 11.353
     - 11.346
     - -0.06 %
   * - 110 fF
     - 10.035 + 99.970 (CF2, 6.92 um)
     - 1.106 + 6.111
     - 117.222
     - 117.27
     - +0.04 %

The plates' own coupling thus adds 13 % to 10 fF mode and 7 % to 110 fF mode. The wiring on each
net of the extracted pixel, to every other net, is as follows (``akin_sizer.parasitics``).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - ``in``
     - 10.55
     - ``vss`` 7.30, ``out`` 1.11, M1's source 0.66
   * - ``out``
     - 18.70
     - ``gain_node`` 6.11, ``vss`` 5.55, ``hold`` 1.31, ``vhb`` 1.11, ``in`` 1.11
   * - ``hold``
     - 5.26
     - ``out`` 1.31, ``vhb`` 1.15, ``vss`` 0.90, ``vdd`` 0.52, ``gain_node`` 0.47, ``rst`` 0.40
   * - ``gain_node``
     - 8.35
     - ``out`` 6.11, ``vss`` 1.02, ``hold`` 0.47

Reset settling
--------------

On the schematic (``signoff sim signoff/pixel.toml reset --schematic``), the ``reset`` bench
read, in us:

.. list-table::
   :header-rows: 1

   * - Corner
     - A
     - B
     - C
     - C release
     - ``settle_us``
     - Sizer's prediction
   * - tt
     - 2.18
     - 4.49
     - 6.96
     - 4.93
     - 6.96 (C)
     - 7.96
   * - ss_hot
     - 2.62
     - 5.42
     - 5.25
     - 5.65
     - 5.65 (C release)
     - 7.19
   * - ff_cold
     - 1.89
     - 3.91
     - 8.63
     - 4.28
     - 8.63 (C)
     - 9.15

Case A settles fast, because MR shares CF1's charge between ``in`` and ``out`` and the joined node
lands a few tens of millivolts above its level, from where M1 pulls it down. Case C is slow, because
the joined node lands near ground (0.06 V at ff_cold) and M4's current less the 1.5 nA of the
detector must lift it by half a volt. Case C's level lies 7.7 mV to 11.2 mV under case A's, so the
pixel resets under the overexposure. The fitted lines of cases B and C release move by 0.03 mV or
less over their 20 us at every corner.

Case B by hand, at tt: the loop closes through CF1 with the feedback factor
beta = CF1 / (CF1 + Cdet + M1's gate) = 0.0844, and out's load of 12.9 fF (read at 100 MHz with the
loop's DC path through 1 Tohm) over beta gm1 (165 nS) gives a time constant of 0.928 us. The
release kicks ``out`` 0.1887 V below its settled line, and 0.928 us times ln(0.1887 V / 2 mV)
gives 4.22 us, where the bench reads 4.49 us. ``tests/test_settling.py`` holds this within 20 %.

After extraction the sign-off run of ``make test`` reads cases A, B, C and C release as 2.83,
10.63, 3.21 and 11.68 us at tt, 3.57, 11.30, 4.21 and 12.31 us at ss_hot, and 2.59, 9.86, 5.17
and 10.72 us at ff_cold. The slower loop (see "Results after extraction") now lets the releases,
B and C release, set ``settle_us`` at every corner.

On the schematic, the pixel as sized for 100 fF keeps the ``reset_settle`` row up to a detector
capacitance of 190 fF. These runs were not repeated on the extracted pixel.
Between 190 fF and 195 fF case C at ff_cold passes 20 us, and the row is lost there. A larger
detector lowers the level at which MR joins ``in`` and ``out`` after the overexposure and adds to
the capacitance that M4's current must lift (see the sizer's reference, section "Rules"). Near the
limit case C grows by about 0.12 us per fF. The sizes and the pixel netlist were those of the 100 fF
build, and only the detector in the deck was changed. The reset bench read ``settle_us`` in us, with
the case that set it, as follows.

.. list-table::
   :header-rows: 1

   * - Detector (fF)
     - tt
     - ss_hot
     - ff_cold
   * - 100
     - 6.96 (C)
     - 5.65 (C release)
     - 8.63 (C)
   * - 180
     - 15.64 (C)
     - 13.09 (C)
     - 18.36 (C)
   * - 185
     - 16.18 (C)
     - 13.57 (C)
     - 18.97 (C)
   * - 190
     - 16.73 (C)
     - 14.04 (C)
     - 19.57 (C)
   * - 195
     - 17.26 (C)
     - 14.52 (C)
     - 20.17 (C)
   * - 200
     - 17.81 (C)
     - 15.00 (C)
     - 20.77 (C)

Each row is one run of the ``settling`` command on decks rendered for that capacitance, here for
190 fF::

    build/venv/bin/python -m akin_sizer.cli benches build/sizes/pixel.json --detector-ff 190 \
        --output build/detector/190/benches
    build/venv/bin/python -m akin_sizer.cli settling build/sizes/pixel.json \
        --deck build/detector/190/benches/reset.sp --runs build/detector/190/runs --workers 3

The command's prediction column stays the sizer's for 100 fF and does not apply to these runs.

Detector-bias mismatch
----------------------

The sizer predicts the detector-bias sigma from M1's threshold mismatch (3.11 mV), M4's current
mismatch referred to ``in`` (3.91 mV) and the reference diode's (1.24 mV), together 5.15 mV. The
30 samples of the sign-off read 6.87 mV. A sigma from 30 samples carries about 13 % of sampling
error, so the same bench was run with 300 samples outside CI (``signoff sim signoff/pixel.toml
openloop --schematic --samples 300``), which read 5.71 mV, 11 % above the prediction. In these
samples each pixel's bias network draws its own mismatch, as the benches run it, while the error of
a network that pixels share is common to every one of them. The row is judged as measured.

Ramp slope by hand
------------------

The effective capacitance is CF plus the finite-gain term (CF + Cdet)/A. At tt, with the drawn
109.96 fF and 9.99 fF, the 100 fF detector and the sizer's 82.5 dB, this gives 109.98 fF and
10.00 fF, where the ramp bench reads 109.98 fF and 10.01 fF. ``tests/test_pixel_benches.py`` runs
both benches at tt through the project's own ngspice runner and holds the measured capacitance,
and the slope of ``out`` between two points 50 us apart, within 0.5 % of the hand figure in each
mode. A swapped mode or a factor of 2 in the capacitance fails it. The same test holds the
``openloop`` current within 20 % of the design value, ``out`` at 1.65 V and the servo shift under
0.1 dB at tt.

Readout through the follower
----------------------------

Raising ``vhb`` by 0.8 V lifts each ``hold`` by 0.71 V to 0.75 V over the corners, because CH
(20 fF) shares the step with the follower's gate and the sample switch. While a row is read its
follower's gate follows ``col`` through CGS, so B's ``hold`` rises by another 0.07 to 0.10 of the
rise of ``col`` (0.12 V to 0.19 V), and A's rises and falls back with ``col`` although A is not
selected. The ``readout`` bench reads B first, so ``col`` must fall about 1.4 V through the 1 uA
sink to read A. It stays within 1 mV of its reading from 0.5 us to 0.8 us into B's read and from
3.8 us to 4.0 us into A's, at every corner and at -40 C and 3.0 V, so on a dark column each 10 us
read leaves more than half its time in hand. With the rest of the column saturated and not
selected, the sink must also slew those followers' drain nodes (see "Testbenches"), and a dark
pixel read for 10 us after a bright one fails at tt, at ss_hot and at 85 C and 3.6 V. ``col`` is
still falling when the read ends, and ``col_span_v`` falls under its 1.05 V.

A bright ``hold`` must stay near the supply while it is read. Above it, MSP's diffusion on
``hold`` is forward-biased to MSP's nwell, which sits on ``vdd``, and the reading droops. The
height of a bright ``hold`` is the sampled level (the dark level plus 1.5 V), plus the lift, plus
the part of the rise of ``col`` that the gate follows. The dark level is M1's gate-source voltage,
highest when cold (0.67 V at ss and -40 C) and lowest when hot (0.36 V at ss_hot), while
``col_low_v`` is least when hot, so the lift alone cannot be lowered. With the earlier follower
(2/1) and a 1 V lift, B's ``hold`` rose 0.35 V to 0.37 V over a 3.0 V supply at -40 C, where MSP's
diffusion on ``hold`` leaked 0.1 nA at 0.25 V over the supply (ss), ``col`` moved 2.44 mV in the
last microsecond of B's read at each corner, and the measure script refused the reading. The
follower is now 1/0.5. Its gate area is a quarter of the earlier one, so its gate follows ``col`` by
0.07 to 0.10 where it followed by 0.25, and its short channel lowers its gate-source voltage at the
dark reading by 0.10 V to 0.15 V, so that a 0.8 V lift keeps ``col_low_v``. The sample also lasts 10
us in place of 5 us, because with 5 us B's ``out`` was still 67 mV under its level at ss_hot when
``sh`` opened.

The table sets the earlier design (2/1 follower, 1 V lift, 5 us sample) beside the current one
(``signoff sim signoff/pixel.toml readout --schematic`` at the same commit, on the schematic, as the
earlier figures are; "Results after extraction" gives the extracted ones). The earlier figures come
from the readout deck of commit b147dda, run at each point with the kit's models and settings, and
its hold heights were read from those runs' waveforms, because its measure script did not print
them. Earlier, at -40 C and 3.0 V, ``col_low_v`` and ``col_span_v`` had no value because the
drooping reading was refused.

.. list-table::
   :header-rows: 1

   * - Point
     - ``col_low_v`` (V)
     - ``col_span_v`` (V)
     - ``hold_over_supply_mv``
   * - tt, 27 C, 3.3 V
     - 0.382, now 0.376
     - 1.448, now 1.355
     - -102, now -437
   * - ss_hot, 85 C, 3.3 V
     - 0.335, now 0.300
     - 1.333, now 1.321
     - -317, now -548
   * - ff_cold, -40 C, 3.3 V
     - 0.442, now 0.465
     - 1.513, now 1.393
     - +75, now -299
   * - tt, -40 C, 3.0 V
     - none, now 0.442
     - none, now 1.363
     - +354, now +28
   * - ss, -40 C, 3.0 V
     - none, now 0.427
     - none, now 1.342
     - +367, now +66
   * - ff, -40 C, 3.0 V
     - none, now 0.457
     - none, now 1.388
     - +345, now -5

On the schematic, at ss and -40 C, a bright ``hold`` still reaches 66 mV over the 3.0 V supply
(44 mV under it after extraction), where the diffusion
conducts too little to be seen: ``col`` moves 0.004 mV in the last microsecond of B's read. The
least ``col_low_v`` of the crossing runs is found at 85 C and 3.0 V, where ``signoff sim
signoff/pixel.toml readout --schematic --corner tt,ss_hot,ff_cold --at temp=85 --at vdd=3.0``
reads 0.307, 0.293 and 0.322 V (the earlier design read 0.289 V at ff), with ``hold`` at least
0.25 V under the supply. The same command without ``--schematic`` reads 0.218, 0.216 and 0.220 V
on the extracted pixel, 16 mV over the limit at ss, with ``hold`` at least 0.36 V under the
supply. This point is not a row of the sign-off.

The column span by hand, at tt: ``col`` moves by the ``hold`` movement times the follower's gain
gm / (gm + gmb + gds). Read from the operating point at the two readings, the gain is 0.807 at the
dark level and 0.856 at the bright one, and the holds are 1.244 V and 2.863 V. With the mean gain
this gives a span of 1.346 V, where the bench reads 1.355 V. ``tests/test_readout.py`` holds this
within 5 %.

Noise
-----

On the schematic the ``noise`` bench reads 2.43, 2.00 and 2.55 mV rms on ``out`` at tt, ss_hot
and ff_cold, on a feedback capacitance of 10.05, 12.35 and 8.18 fF, which gives 152.5, 154.0 and
130.4 e-. After extraction it reads 1.56, 1.56 and 1.55 mV rms on 11.43, 13.54 and 9.54 fF, which
gives 111.4, 132.1 and 92.3 e-. The hand figure below is held against the schematic.

The hand figure at tt counts the shot noise 2 q ID of M1 and of M4 (ID = 9.557 nA), referred to
``in`` through gm1 (165.4 nS). The loop closes through CF1 with beta = 0.0844 and drives out's load
of 12.94 fF, so its -3 dB frequency is beta gm1 / (2 pi 12.94 fF) = 171.6 kHz and its noise
bandwidth pi/2 times that, 269.5 kHz. The input noise is then 245.7 uV rms, and ``out`` carries it
times the whole capacitance on ``in`` (CF1, the 100 fF detector and M1's 8.45 fF gate) over CF1,
so the hand figure is 245.7 uV times 118.4 fF over q, 181.6 e-. CH is off ``out`` in the hand
figure as in the bench. The bench reads 16 % less, because the kit's BSIM4 thermal noise model
gives M1 about 0.6 and M4 about 0.47 of 2 q ID, while the cascodes M2 and M3 add 14 % and M1's
1/f noise 7 % of the power. ``tests/test_noise.py`` holds the bench within 30 % of the hand figure.

The reset noise is not simulated, because the kit's on-state nfet_g5v0d10v5 reads about a ninth
of its kT/C power. By hand, the reset leaves kT/C on the capacitance at ``in`` when MR opens, which
``out`` carries as a charge on CF1: sqrt(kT C) / q with C = CF1 + detector + M1's gate = 118.4 fF,
or 138 e- at 27 C and 151 e- at 85 C.

Sampling
--------

Every ``rselb`` of the column must be high, and ``col`` must be held at ground, from before ``sh``
rises until after ``sh`` has opened. Sampling must never overlap a read on the same column. The
follower's source stays on ``col`` when its row is not selected, so its gate charge at the moment
``sh`` opens depends on ``col``. That charge stays on ``hold``. With a 25 fF hold capacitor and a
2/1 follower, sampling 2.15 V with ``col`` at 0 V instead of 1.8 V moves the later reading by about
0.28 V (``studies/sample_col.sp``, tt). The ``readout`` bench therefore runs a second pixel on the
same column, and keeps ``col`` at ground and every ``rselb`` high until ``sh`` has opened.

The extracted ``hold`` carries 0.40 fF to ``rst``. By hand, with about 27 fF on ``hold`` (CH's
20 fF, 5.3 fF of wiring and the follower's gate), a 3.3 V edge of ``rst`` moves ``hold`` by
about 50 mV until the opposite edge brings it back, so a row must not be read while its ``rst``
is asserted. The ``readout`` bench keeps ``rst`` low from the release until the end of both
reads, and does not exercise this case.

``hold`` also carries 1.31 fF of wiring to ``out`` (see "Capacitance after extraction"), so after
``sh`` has opened it follows a share of any change of ``out``, by hand 1.31 fF over the 27 fF on
``hold``, or about 5 %. A row must therefore be read before the next integration moves ``out``, or
its reading carries that share of the new frame. The ``readout`` bench turns B's detector off
before the sample, so ``out`` stands still while both rows are read.

Bias lines in an array
----------------------

The sizer's bias network sets ``vbp``, ``vbpc`` and ``vbnc`` as the benches run it, one network for
each pixel. Every pixel's ``out`` couples into the three bias lines through the amplifier's devices
and wiring. When the pixels of an array integrate and reset together, as in the reference design's
snapshot mode, every ``out`` moves the lines in the same direction, and the network's branches
restore them only slowly. During the integration ``vbp`` rises, so M4's current falls and ``in``
follows. At a snapshot reset every ``out`` falls at once and pulls ``vbnc`` down, and the reset
level stays off until the lines recover.

The sized network alone, shared by a 1024 x 1024 array under uniform light, fails two binding rows
on the extracted pixel at tt, ss_hot and ff_cold, with the light on through the reset and the
controls driven through 2 kOhm. ``detector_move`` fails in 110 fF mode over the ramp bench's 1.5 V
in 100 us. ``reset_settle`` fails in 10 fF mode after an exposure that saturates ``out``, and at
ff_cold also after the ramp bench's 1.5 V in 100 us. With one network for each column of 1024
pixels, ``reset_settle`` still fails after a saturating exposure at ff_cold. An array whose pixels
integrate and reset together therefore needs its bias lines held by decoupling or a low-impedance
drive, which is not built.

Power
-----

``akin_sizer/power.py`` computes the power of an array of M columns and N rows with n output
buffers in the shared-load form of "Design of ultra-low-power readout circuit for 1024x1024 UV
AlGaN focal plane arrays" (section 2, Eq. (8)), in which each column's follower load is one current
source::

    P = M N P_pixel + M (P_common + P_cb) + n P_output + P_bias + P_logic

Every term is the supply times a current that the sizer writes into ``build/sizes/pixel.json`` at
the corner, or a bench constant. The corner's supply comes from the limits file. The column buffer,
the output buffer and the logic are not built, so their terms are zero and the model prints them
as not built.

.. list-table::
   :header-rows: 1

   * - Term
     - Current
     - Source of the current
   * - P_pixel
     - amplifier current of one pixel
     - ``corners.CORNER.current_na``
   * - P_common
     - column load, 1 uA
     - ``SINK_UA`` in ``akin_sizer/benches.py``, the ``readout`` bench's sink
   * - P_bias
     - reference through PA, PM's branch into the diode NB (``vbnc``), NM's branch into the
       diode PB (``vbpc``), and the column loads' 1 uA reference
     - ``bias.reference_na``, ``corners.CORNER.branch_na``, ``corners.CORNER.sink_na`` and
       ``SINK_UA``
   * - P_cb, P_output, P_logic
     - none
     - not built

P_bias counts one bias network and one column-load reference whatever the size of the array. It
leaves out the decoupling or low-impedance drive that the bias lines of an array need (see "Bias
lines in an array"), which is not built.
``python -m akin_sizer.cli power`` prints each term and the total, for 1024 columns, 1024 rows and
8 outputs unless ``--columns``, ``--rows`` and ``--outputs`` say otherwise, at every corner of the
limits file or at the one that ``--corner`` names.

Tile testbench
~~~~~~~~~~~~~~

``templates/tile_power.sp.j2`` holds the model against ``pixel_tile`` (see "Tile") term by term.
The pixel array, the bias and the column loads hang on separate sources, so each branch can be
read on its own. Because the selected followers draw the column current from the pixel array's
supply, the column term is read where that current flows, at the sinks.

.. list-table::
   :header-rows: 1

   * - Term
     - Simulated branch
   * - M N P_pixel
     - the pixel array's source ``Vdd`` less the four column loads' current
   * - M P_common
     - the four 0 V sources ``Vload_0`` to ``Vload_3``, one under each column sink, at the pixel
       array's supply
   * - P_bias
     - the bias source ``Vbias``, which feeds the sizer's bias network with its ideal reference and
       the column loads' reference
   * - total
     - the sum of the three branches

Each column line has its own load, a ``readout`` bench sink (nfet_g5v0d10v5, 5/2) mirrored 1:1
from one diode-connected device of the same size, which the bench's 1 uA reference feeds. Every
pixel stays in reset in 110 fF mode with a dark 100 fF detector, so no ``rst`` edge moves
``hold``.

.. list-table::
   :header-rows: 1

   * - Time (us)
     - Event
   * - 0 to 5
     - every pixel in reset, every ``rselb`` high, each column held at ground by a bench switch
   * - 5 to 15
     - ``sh`` high, every pixel samples ``out`` onto ``hold`` with ``vhb`` at 0 V
   * - 16
     - columns released, ``vhb`` raised to 0.8 V over 1 us
   * - 18 to 28
     - row 0 read (``rselb_0`` low), rows 1 to 3 not selected

The deck steps at 0.1 us by gear, because the trapezoidal rule made the pixel array's supply current
alternate by about 40 nA from one step to the next while the row was read (schematic, tt, 0.02 us
steps), a quarter of the pixel term. It writes both supplies' voltages and currents, the four load
currents and ``rselb_0`` with ``wrdata`` into ``tile_power.txt``. ``python3 -m akin_sizer.power``,
run by the sign-off after each run, averages each branch over the microsecond that ends 0.1 us
before the read ends and fails if a branch differs by more than 1 % from its average over the
microsecond before. It takes the corner from ``SIGNOFF_CORNER``, computes the model for M = N = 4
and n = 0 from the sizes, and prints each branch (``pixel_branch_uw``), each term
(``pixel_model_uw``) and the error of the branch as a magnitude in percent of the term
(``pixel_error_pct``) for the pixel, column, bias and total. A missing branch, a corner that the
sizes lack and a line that cannot be read each fail the run. The project's own rows
``power_pixel_error``, ``power_column_error``, ``power_bias_error`` and ``power_total_error`` hold
each error at or under 10 % on the extracted tile.

A total alone could not judge the model. The pixels draw about 0.15 uA of the tile's 5.9 uA, so a
doubled pixel term moves the total by about 3 %, and with four rows and four columns a swap of M
and N changes nothing. ``tests/test_power.py`` therefore holds a tile of 3 columns and 5 rows
against a hand sum and checks that both faults fail on their own term.

Results
~~~~~~~

The figures below come from ``signoff sim signoff/pixel.toml tile_power --corner
tt,ss_hot,ff_cold`` on the RC-extracted tile at commit 437a137, in uW, with the errors of the same
command with ``--schematic`` beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Term
     - Model
     - Branch
     - Error (%)
     - Schematic error (%)
   * - tt
     - pixel
     - 0.5056
     - 0.5106
     - 0.99
     - 0.59
   * - tt
     - column
     - 13.200
     - 12.872
     - 2.48
     - 1.51
   * - tt
     - bias
     - 5.925
     - 5.940
     - 0.24
     - 0.24
   * - tt
     - total
     - 19.631
     - 19.323
     - 1.57
     - 0.93
   * - ss_hot
     - pixel
     - 0.5115
     - 0.5184
     - 1.34
     - 0.89
   * - ss_hot
     - column
     - 13.200
     - 12.679
     - 3.95
     - 2.21
   * - ss_hot
     - bias
     - 5.913
     - 5.926
     - 0.21
     - 0.21
   * - ss_hot
     - total
     - 19.625
     - 19.123
     - 2.56
     - 1.40
   * - ff_cold
     - pixel
     - 0.4958
     - 0.4984
     - 0.52
     - 0.21
   * - ff_cold
     - column
     - 13.200
     - 12.963
     - 1.79
     - 1.13
   * - ff_cold
     - bias
     - 5.945
     - 5.962
     - 0.29
     - 0.29
   * - ff_cold
     - total
     - 19.640
     - 19.424
     - 1.10
     - 0.67

The column branch reads under its term at every corner, because each sink's drain sits at the
column's dark level while the reference diode sits at its gate voltage. The same deck run on the
schematic tile through the project's runner, with the column and the diode probed over the same
microsecond, reads 0.37, 0.29 and 0.46 V on the columns against 0.85, 0.81 and 0.90 V on the diode
at tt, ss_hot and ff_cold, and 0.985, 0.978 and 0.989 uA in each sink. After extraction the dark
level is lower (see ``col_low_v``), and the shortfall grows to 1.8 % to 3.9 %.

For the reference design's array of 1024 x 1024 pixels with 8 outputs, ``python -m akin_sizer.cli
power`` at the same commit gives 36.52 mW at tt (33.13 mW in the pixels, 3.38 mW in the column
loads and 5.9 uW of bias), of which the pixel array is 90.7 %. Over the corners the total lies
between 35.88 mW (ff_cold) and 36.91 mW (ss_hot). The reference design reports 67.3 mW for its
whole chip at a 2 MHz readout rate, which includes the column buffers, output buffers and logic
that this model leaves out, so the figure is context only.

Behavioural model
-----------------

``models/ctia_integrator.va`` describes the pixel as an integrator, for simulations of the column
or the array in which the transistor-level pixel would be too slow. It is a view and not the
pixel, and no sign-off row judges it. OpenVAF compiles it into
``build/models/ctia_integrator.osdi``, which ngspice loads with ``osdi`` in ``.spiceinit``, and
an instance's name must begin with N. ``make views`` builds the compiled model and its
parameters.

While ``rst`` is asserted, ``in`` and ``out`` are joined through 1 kOhm and ``out`` settles at the
reset level. Otherwise ``out`` is the reset level plus the gain times the difference of the reset
level and ``in``, and the selected feedback capacitance lies between ``in`` and ``out``. The
current drawn out of ``in`` therefore ramps ``out`` upward at I / (CF + (CF + Cdet) / A) for a
detector Cdet on ``in``. ``gsel`` high selects 110 fF mode (CF1 and CF2) and low selects 10 fF
mode (CF1 alone), as in the pixel. When ``rst`` is released, MR's charge is drawn out of ``in``,
and the loop steps ``out`` up by that charge over the feedback capacitance. ``out`` is limited,
with a knee of about 10 mV, between ``vss`` and the output limit.

The controls switch at half the supply. The reset switch is the exception: it opens as ``rst``
falls through 0.6 of the supply, and the charge is drawn out around 0.4 of it, so that none of the
charge returns through the switch.

A simulation must start with ``rst`` asserted and drive ``rst`` from a low-impedance source. While
the reset switch is open, ``in`` has no DC path, because the feedback capacitance and the released
charge are both ``ddt`` terms, so the operating point rests on the switch's conductance alone. With
``rst`` behind 2 kOhm at ff_cold ngspice finds no operating point, and with ``rst`` low at the
start it finds none at ss_hot and ff_cold and an unphysical one at tt. ``make check-model`` drives
``rst`` from an ideal source and starts in reset.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ``in``
     - detector node
   * - ``out``
     - integrator output, the pixel's internal ``out``
   * - ``rst``
     - reset, asserted high
   * - ``gsel``
     - 110 fF mode when high
   * - ``vdd``, ``vss``
     - supply; the controls are judged against it and ``out`` is limited above ``vss``

``make model`` writes the parameters into ``build/models/ctia_integrator.lib.spice``, one ``.lib``
section for each corner of the sign-off, each with a card ``ctia`` of the module
``ctia_integrator``. ``make refresh`` copies it to ``models/ctia_integrator.lib.spice``, and the
sign-off holds the two equal. The file ends in ``.lib.spice``, as the kit's libraries do, because
the sign-off's ``rebuilt`` check reads a committed file ending in ``.lib`` as Liberty. None of the
parameters is read from the ramps that the model is compared with.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - ``cf_low``
     - CF1 by the kit's ca (W + dw) (L + dw) at the corner's cap setting and the drawn size that
       Magic extracts (2.09 um), plus the coupling of ``in`` to ``out`` and to ``gain_node``
       (see "Capacitance after extraction")
   * - ``cf_high``
     - CF1 and CF2 (6.92 um) in the same way, plus the coupling of ``in`` and ``gain_node`` to
       ``out``
   * - ``gain``
     - the sizer's predicted open-loop gain
   * - ``reset_level``
     - the sizer's predicted reset level
   * - ``out_limit``
     - the sizer's predicted highest ``out`` (``out_max_v``)
   * - ``pedestal_charge``
     - MR's charge that stays on ``in``, by hand (see below)

The extraction is that of ``signoff extract signoff/pixel.toml pixel``, which ``make model`` runs
on the layout that the sign-off configuration names.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``cf_low`` (fF)
     - ``cf_high`` (fF)
     - ``gain`` (dB)
     - ``reset_level`` (V)
     - ``out_limit`` (V)
     - ``pedestal_charge`` (fC)
   * - tt
     - 11.353
     - 117.222
     - 82.50
     - 0.446
     - 2.852
     - 1.807
   * - ss_hot
     - 13.476
     - 133.858
     - 82.78
     - 0.358
     - 2.791
     - 1.806
   * - ff_cold
     - 9.508
     - 102.005
     - 82.80
     - 0.556
     - 2.925
     - 1.789

Release step by hand
~~~~~~~~~~~~~~~~~~~~

When ``rst`` falls, MR's channel charge and the charge on its gate overlaps leave through its
source and drain. While MR still conducts, ``in`` and ``out`` are one node, which the amplifier
cannot hold during the 10 ns edge, so the charge divides between them as their capacitance to
ground. Once the gate is below the threshold, only the overlap on the side of ``in`` and the wiring
from ``rst`` to ``in`` still reach ``in``. The loop then brings ``in`` back to its level, and the
charge that stayed on ``in`` moves ``out`` by that charge over the feedback capacitance::

    Q = k (Cox W Lc + 2 Cov) (VDD - Vr - VT) + Cov (Vr + VT) + Crst VDD

    k = (Cdet + Cin) / (Cdet + Cin + Cout)

MR is 0.42 um wide and 0.5 um long, and its capacitive length Lc is 0.5 um less twice the kit's dlc
(66 nm), 0.368 um. Cox follows the kit's thick oxide (11.6 nm at tt, 12.1 nm at ss and 11.1 nm at
ff). Cov is W times the sum of the kit's cgso and cgsl, 0.135 fF at tt, scaled with the oxide. VT
is read from the project's nfet_g5v0d10v5 table at L 0.5 um and VDS 0.1 V, interpolated at a VSB of
the reset level Vr. Cdet is the intent's 100 fF, Cin and Cout are the wiring of ``in`` and ``out``
to ``vss`` (7.30 fF and 5.55 fF), which gives k = 0.951, and Crst is the wiring of ``rst`` to
``in`` (0.089 fF). The devices' own capacitances on ``in`` and ``out`` are left out. In 110 fF mode
``gain_node`` sits on ``in``, and its 0.11 fF to ``rst``, which would add 3 mV, is left out too.

The step in the table is Q over the mode's feedback capacitance. The measured step is the line
fitted to ``out`` over the ramp window, taken back to the release, less the reset level, as
``check-model`` prints it for the extracted pixel.

.. list-table::
   :header-rows: 1

   * - Corner
     - VT (V)
     - Channel (fC)
     - Overlap (fC)
     - Wiring (fC)
     - Q (fC)
     - Step, 10 fF (mV)
     - Measured (mV)
     - Step, 110 fF (mV)
     - Measured (mV)
   * - tt
     - 0.943
     - 0.879
     - 0.701
     - 0.295
     - 1.807
     - 159.1
     - 161.9
     - 15.4
     - 15.0
   * - ss_hot
     - 0.915
     - 0.894
     - 0.687
     - 0.295
     - 1.806
     - 134.0
     - 130.8
     - 13.5
     - 11.8
   * - ff_cold
     - 0.980
     - 0.848
     - 0.712
     - 0.295
     - 1.789
     - 188.2
     - 197.8
     - 17.5
     - 18.4

Comparison with the pixel
~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-model`` runs the ``ramp`` bench, as rendered, on a ``pixel`` subcircuit with the
pixel's 14 ports that holds only the model, at tt, ss_hot and ff_cold, each in a run folder of
its own under ``build/runs/model``. It compares each corner's ramps with those of the sign-off
in ``build/signoff/pixel/spec/ramp``, prints every figure and fails on any miss, which it names.
``make test`` runs it after the sign-off.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit
   * - reset level
     - ``out`` 1 us before the release, while ``rst`` is asserted
     - within 20 mV
   * - slope
     - least-squares slope of ``out`` over the transistor ramp's window, from t0 to where it has
       risen 1.5 V from its level at t0
     - within 2 %
   * - output limit
     - the model's ``out`` at the end of its 110 fF ramp, which must have moved less than 1 mV
       over the last 10 us, against the transistor ramp's linear end, its 110 fF level at t0
       plus ``swing_v``
     - at or under the linear end
   * - level at t0, release step
     - ``out`` at t0, and the step defined above
     - none

The figures below come from ``make check-model`` against the ramps of the sign-off run in
"Results after extraction", with the 10 fF window from 20 us after the release.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Reset level (mV)
     - Slope
     - Level at t0 (mV)
     - Model's limit, linear end (V)
   * - tt
     - 110 fF
     - +6.7
     - +0.02 %
     - +7.9
     - 2.852, 3.228
   * - tt
     - 10 fF
     - -4.1
     - +0.09 %
     - -6.8
     -
   * - ss_hot
     - 110 fF
     - +8.6
     - -0.01 %
     - +12.2
     - 2.791, 3.080
   * - ss_hot
     - 10 fF
     - -4.0
     - -0.01 %
     - -0.8
     -
   * - ff_cold
     - 110 fF
     - +4.4
     - +0.03 %
     - +3.7
     - 2.925, 3.237
   * - ff_cold
     - 10 fF
     - -4.3
     - +0.09 %
     - -14.1
     -

Every figure is met. The pixel resets 9 mV to 13 mV higher in 10 fF mode than in 110 fF mode,
and the model's single reset level lies between the two. The level at t0 differs by the error of
the hand release step (-9.8 mV to +3.2 mV in 10 fF mode) and of the reset level. The sizer's
``out_max_v`` lies 0.29 V to 0.38 V under the pixel's linear end, so the model limits early and
never late.
