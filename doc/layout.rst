Core layout
===========

The drawn core is one cell, ``core``, that holds the OTA, the CMFB and the MDAC with its 16-unit
capacitor array. It is written by ``layout/core.tcl`` in batch Magic with the kit's device
generators (MOS, ``cap_cmim`` and ``rsil``), and every wire between the blocks is drawn, so the
summing nodes, the outputs and the common-mode loop are all extracted. Its schematic,
``xschem/core.sch``, instantiates the ``ota``, ``cmfb`` and ``mdac`` schematics through embedded
symbols, so LVS always compares the layout with the leaves as they stand.

.. image:: layout.png
   :width: 100%

The picture comes from ``make layout-png`` (``layout/plot.py`` on ``build/layout/core.gds``).

Floorplan
---------

The core is 174.6 um wide and 225.4 um tall (39,362 um2). From the bottom up it contains:

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - switch rows
     - The pmos switches of the mdac and cmfb in the lower row and the nmos switches in the upper
       row, each row above its own channel. The feedback pmos of each side sits in its own well,
       tied to ``voutp`` or ``voutn`` as in the schematic.
   * - capacitor array
     - 6 x 6 units of 6.4 um ``cap_cmim`` at 12 um pitch, the 16 active units inside a ring of
       20 dummies
   * - cmfb capacitors
     - ``Cs1`` and ``Cs2`` (5.8 um) and ``Cr1`` and ``Cr2`` (8.2 um, top plate on b1 and b2),
       stacked to the right of the array
   * - summing-node joins
     - TopMetal1 and TopMetal2 just above the array
   * - OTA pmos row
     - Tail, input pair with dummies in a well on ``s``, cascodes, first-stage reset, top sources,
       second stage, output reset
   * - OTA nmos row
     - Top-plate switches, folding sinks, cascodes, first-stage reset, loads, output reset
   * - OTA passives
     - Above the nmos row, the two nulling resistors (four 28 um ``rsil`` bars in series each)
       over the nmos cascodes, then the two 18.6 um Miller capacitors side by side over the loads
   * - port pairs
     - On the right edge, level with the gap between the cmfb capacitors and the OTA

Each row has a tap strip along its far side (substrate taps for nmos, well taps for pmos),
and every well carries its own tap.

Capacitor array
---------------

The array is seen here as drawn, with the top row first. ``D`` is a dummy.

.. code-block:: text

   D D D D D D
   D F f f F D
   D B a b A D
   D A b a B D
   D F f f F D
   D D D D D D

.. list-table::
   :header-rows: 1

   * - Letter
     - Capacitors
     - Top plate
     - Bottom plate
   * - F
     - ``XCfp0`` to ``XCfp3``
     - ``sump``
     - ``bfp``
   * - A
     - ``XCap0``, ``XCap1``
     - ``sump``
     - ``bap``
   * - B
     - ``XCbp0``, ``XCbp1``
     - ``sump``
     - ``bbp``
   * - f, a, b
     - the same on the n side
     - ``sumn``
     - ``bfn``, ``ban``, ``bbn``

The columns take the sides as p n n p, so both sides have their centroid at the centre of the
array. Within a side Cf takes the four corners of its two columns and each Cs half a diagonal
pair, so every capacitor of both sides is common centroid as well. A dummy's top plate is
strapped to its own bottom plate through TopVia1 outside the MIM, and the dummies' bottom plates
form a Metal5 ring tied to ``vss``. LVS drops the dummies as shorted devices.

Wiring
------

Every transistor row sits above a channel of horizontal Metal3 lines, one line a net. Each
finger drops in Metal2 from its contact strip to the line of its net, and each gate leaves its
contact row through a via on the left of the device. Interdigitated and common-centroid devices
therefore need no wiring of their own. A line runs only between its outermost connections.

Fingers on the bulk net of their device go up instead, in Metal1, to the tap strip above the
row.
These are the supply sources of the tail, the top sources, the second stage, the sinks and the
loads, and the source of the input pair. A tap strip that carries such current has a Metal2
strap over it and is tied to its channel line at both ends. Without this the supply drops ran
between the output drops all the way to the channel. A copy of the script with those drops
restored extracts 89 fF on ``outp`` instead of 67 fF (``signoff extract``).

Metal4 runs vertically. It joins the two channels of a block where a net is used in both rows,
joins the switch channels to the OTA channels (``vdd``, ``vss``, ``ph1``, ``ph1n`` at the left
edge), and brings the plates of every capacitor down to a channel. A riser that joins two
channels is placed where the two lines of its net overlap, or in the gap between them, so that
neither line grows. Each array unit has a small Metal5 tab below it, with a via to a Metal4 line
under its column, three lines a column. The top plates of a column are joined by a TopMetal1
strip, and TopVia2 lifts each column into TopMetal2.

The summing nodes leave the array upward. The two sumn columns meet in TopMetal1 just above the
dummy ring and the two sump columns 6 um further up. Both nodes continue in TopMetal2, 3 um either
side of the array's centre, and drop through a via stack onto their lines in the OTA's pmos
channel. The nulling resistors and the Miller capacitors reach the nmos channel through Metal4
risers that cross the nmos row, so ``x1``, ``x2`` and the outputs stay within the stretch of
the channel that their transistors already use.

The order of the lines in the two OTA channels follows these rules:

- The first-stage nodes and the outputs take the lines nearest the rows, to keep their drops
  short, and the summing nodes the farthest ones.
- Quiet lines (biases, supplies, the tail node) sit between the two halves of each pair.
- A line nearer the row is crossed by more drops, so the pmos channel puts ``x2`` nearest and the
  nmos channel ``x1``.
- No clock line runs beside a summing line. The summing nodes float in p2 and keep whatever a
  clock edge couples onto them, so a clock beside one of them only becomes a residue error
  (``doc/failures/core_clock_coupling.rst``). The clocks sit between the two outputs instead,
  which the OTA drives.

For the same reason each top-plate switch has its summing node on the middle of its three
strips, with ``vcmi`` on the outer ones.

The OTA's sizes are kept in variables at the top of its section of ``layout/core.tcl`` (finger
width, length and finger count of each device, the Miller capacitor's side and the nulling
resistor's total length), so a resized OTA needs only those lines changed. LVS will refuse a size
that the script cannot split as drawn, for instance an odd finger count in a matched pair.

Ports
-----

The stage joins ``outp`` with ``voutp``, ``outn`` with ``voutn`` and ``cmi`` with ``cmc``, so
each pair ends on the right edge as two Metal4 stubs in one column. The residue net rises from
the switch channel and ends 1 um below the OTA net, which comes down from its own channel. The
strap that the stage draws between them is therefore 1 um long, and all of the wire between the
OTA and the array is inside the core and extracted. The common-mode pair sits between the two
output pairs. Positions are in the core's own coordinates (um).

.. list-table::
   :header-rows: 1

   * - Pair
     - x
     - Residue side (y)
     - OTA side (y)
   * - ``voutn``, ``outn``
     - 150.41
     - 144.5
     - 145.5
   * - ``cmc``, ``cmi``
     - 152.41
     - 144.5
     - 145.5
   * - ``voutp``, ``outp``
     - 154.41
     - 144.5
     - 145.5

Every other port is labelled on Metal3 at the left end of its channel line:

.. list-table::
   :header-rows: 1

   * - Channel
     - Ports
   * - pmos switches
     - ``vdd``, ``vrefp``, ``ap_n``, ``an_n``, ``bp_n``, ``bn_n``, ``ph1n``, ``ph2n``
   * - nmos switches
     - ``vinp``, ``vinn``, ``vcm``, ``vcmb``, ``vrefn``, ``ap``, ``an``, ``bp``, ``bn``,
       ``ph1``, ``ph2``, ``vss``
   * - OTA pmos
     - ``sump``, ``sumn``, ``vbp``, ``vbpc``
   * - OTA nmos
     - ``vbn``, ``vbnc``, ``ph1e``, ``vcmi``

``ph1en`` is a lone Metal3 stub at the lower left, because no device in the mdac uses it.

Results
-------

All figures below come from ``signoff run signoff/core.toml`` on the extracted layout (C only),
with the OTA drawn from ``xschem/ota.sch`` as resized for the hot, low-supply crossings
(first-stage reset switches, 18.6 um Miller capacitors) and with the nulling bars shortened to
28 um for the crossing ff_wcs_hot_high (``failures/nulling_length_ff_hot_high.rst``). The fault
figures come from the same run, which applies the fault's patch to a copy.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit KLayout deck)
     - no violation
   * - LVS (Magic and netgen)
     - match, every device and all 35 ports
   * - area
     - 39,362 um2
   * - extracted wiring capacitance
     - 1,380 fF in all
   * - loop phase margin (``benches/loop.sp``)
     - 72.8 deg at tt, 76.8 at ss_hot, 86.9 at ss_cold, 68.8 at ff_cold (limit 60)
   * - loop common-mode phase margin
     - 135.9 deg at tt, 134.3 at ss_hot, 132.6 at ss_cold, 139.1 at ff_cold
   * - planted fault ``array_miswired``
     - caught by LVS
   * - planted fault ``nulling_resistor_shorted``
     - caught by the phase margin (43.5 deg at ff_cold, at most 53.9 deg at the four corners)

The extracted wiring on the main nets of the core, from the extracted netlist of the same run
(total capacitance of each net to all others):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - ``sump``, ``sumn``
     - 47.0, 43.1
   * - ``x1``, ``x2``
     - 90.9, 81.8
   * - ``outp``, ``outn``
     - 87.1, 81.5
   * - ``voutp``, ``voutn``
     - 83.9, 90.9
   * - ``cmi``, ``cmc``
     - 39.3, 46.0

The residue nets and ``cmc`` include their way to the port column (150 to 170 um each), which
the stage used to draw outside the core. About 44 fF of ``voutp`` (47 fF of ``voutn``) is
coupling to the Cf bottom plate, mostly between the interleaved strips of the 12-finger feedback
switches, which are closed in p2. The summing nodes differ by 3.9 fF because the p-side columns
sit next to the dummy ring and have the longer join.

In the same runs the loop deck settles with ``voutp`` and ``voutn`` within 0.6 mV of each other
at the end of p2 at every corner, and with the output common mode 3 to 8 mV below VCM.

``benches/loop.sp`` instantiates the core in place of ota, cmfb and mdac, and takes the other
leaves from their own netlists where a configuration does not list them, so the same deck serves
``signoff/core.toml`` and ``signoff/cromdac.toml``. It reads the differential loop as half the
difference of the two sides (``doc/failures/core_loop_probe.rst``).

What the extraction leaves out: wire resistance (so the IR drop along the tap strips is not
simulated), the well-to-substrate capacitance of the wells on ``voutp`` and ``voutn`` (the mdac
schematic estimated 25 fF each), antenna and density rules, and mismatch.

Planted faults
--------------

Both faults are patches for ``patch -p1`` in ``tests/faults/``, and ``signoff run`` applies each
to a copy of the project, rebuilds it and expects the named check to fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it changes
     - Caught by
   * - ``array_miswired``
     - One Cs unit of the p side drawn on the Cf bottom-plate net, in ``layout/core.tcl`` only
     - ``lvs``
   * - ``nulling_resistor_shorted``
     - Both nulling resistors replaced by a wire, in ``xschem/ota.sch`` and in
       ``layout/core.tcl`` together (Metal2 in place of the ``rsil`` bars), so LVS still matches
     - ``spec:phase_margin``

Building and checking
---------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make netlist``
     - ``build/xschem/core.spice``, without the leaves' wire-load estimates
   * - ``make layout``
     - ``build/layout/core.gds``, in about 2 s
   * - ``make layout-png``
     - ``doc/layout.png``
   * - ``signoff extract signoff/core.toml core``
     - LVS and ``build/extracted/core.spice`` in a few seconds
   * - ``signoff run signoff/core.toml``
     - DRC, LVS, extraction, the loop row at four corners and both faults, in about 3 minutes
