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

The core is 187 um wide and 247 um tall (46,188 um2). From the bottom up it contains:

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
     - ``Cs1`` and ``Cs2`` (5.8 um) and ``Cr1`` and ``Cr2`` (4.1 um), stacked to the right of the
       array
   * - summing-node joins
     - TopMetal1 and TopMetal2 just above the array
   * - OTA rows
     - The pmos row (tail, input pair with dummies in a well on ``s``, cascodes, top sources,
       second stage, reset) and above it the nmos row (top-plate switches, folding sinks,
       cascodes, loads, reset), each above its own channel
   * - OTA passives
     - To the right of the OTA rows, the two nulling resistors (four 50 um ``rsil`` segments in
       series each) and the two 15.5 um Miller capacitors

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

Metal4 runs vertically. It joins the two channels of a block where a net is used in both rows,
joins the switch channels to the OTA channels (``vdd``, ``vss``, ``ph1``, ``ph1n``), and brings
the plates of every capacitor down to a channel. Each array unit has a small Metal5 tab below
it, with a via to a Metal4 line under its column, three lines a column. The top plates of a
column are joined by a TopMetal1 strip, and TopVia2 lifts each column into TopMetal2.

The summing nodes leave the array upward. The two sumn columns meet in TopMetal1 just above the
dummy ring and the two sump columns 6 um further up. Both nodes continue in TopMetal2, 3 um either
side of the array's centre, and drop through a via stack onto their lines in the OTA's pmos
channel. In both OTA channels the summing-node lines are the farthest from the rows, with quiet
lines (``vbp``, ``vcmi``) between them, while the outputs and the first-stage nodes ``x1`` and
``x2`` take the lines nearest the rows. The outputs never run next to a summing node.

The OTA's sizes are kept in variables at the top of its section of ``layout/core.tcl`` (finger
width, length and finger count of each device, the Miller capacitor's side and the nulling
resistor's length), so a resized OTA needs only those lines changed. LVS will refuse a size that
the script cannot split as drawn, for instance an odd finger count in a matched pair.

Ports
-----

Every port is labelled on Metal3 at the left end of its line.

.. list-table::
   :header-rows: 1

   * - Channel
     - Ports
   * - pmos switches
     - ``vdd``, ``vrefp``, ``ap_n``, ``an_n``, ``bp_n``, ``bn_n``, ``ph1n``, ``ph2n``
   * - nmos switches
     - ``vinp``, ``vinn``, ``voutp``, ``voutn``, ``vcm``, ``vcmb``, ``cmc``, ``vrefn``, ``ap``,
       ``an``, ``bp``, ``bn``, ``ph1``, ``ph2``, ``vss``
   * - OTA pmos
     - ``sump``, ``sumn``, ``vbp``, ``vbpc``, ``outp``, ``outn``
   * - OTA nmos
     - ``vbn``, ``vbnc``, ``cmi``, ``ph1e``, ``vcmi``

``ph1en`` is a lone Metal3 stub at the lower left, because no device in the mdac uses it.
The OTA outputs (``outp``, ``outn``) and the residue nets (``voutp``, ``voutn``) are separate
ports, as are ``cmc`` and ``cmi``. The stage joins each pair, and the loop deck puts its probes
between them. Note that ``outp`` is labelled in the OTA channels and ``voutp`` in the switch
channels, more than 100 um apart, so a layout of the stage must join them with a wire of that
length.

Results
-------

All figures below come from ``signoff run signoff/core.toml`` on the extracted layout
(C only), with the OTA drawn from the current ``xschem/ota.sch``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit KLayout deck)
     - no violation
   * - LVS (Magic and netgen)
     - 85 devices and 35 ports match
   * - area
     - 46,188 um2
   * - extracted wiring capacitance
     - 1,347 fF in all
   * - planted fault ``array_miswired``
     - caught by LVS
   * - loop phase margin (``benches/core_loop.sp``)
     - 64.8 deg at tt, 69.4 at ss_hot, 84.3 at ss_cold, 60.1 at ff_cold (limit 60)

The extracted wiring on the main nets of the core, from ``signoff extract signoff/core.toml
core`` (total capacitance of each net to all others):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - ``sump``, ``sumn``
     - 51.8, 46.9
   * - ``outp``, ``outn``
     - 80.1, 71.1
   * - ``voutp``, ``voutn``
     - 75.6, 84.4
   * - ``x1``, ``x2``
     - 52.9, 41.8

The summing nodes differ by 4.9 fF. The p-side columns sit next to the dummy ring and have the
longer join. About 47 fF of ``voutp`` (51 fF of ``voutn``) is coupling to the Cf bottom plate,
mostly between the interleaved strips of the 12-finger feedback switches, which are closed in
p2.

``benches/core_loop.sp`` is the stage's loop bench with the core in place of ota, cmfb and mdac,
and with the other leaves taken from their own netlists. It reads the differential loop as half
the difference of the two sides (``doc/failures/core_loop_probe.rst``).

What the extraction leaves out: the well-to-substrate capacitance of the wells on ``voutp`` and
``voutn`` (the mdac schematic estimated 25 fF each), wire resistance, antenna and density rules,
and mismatch.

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
     - DRC, LVS, extraction, the loop row at four corners and the fault, in about 80 s
