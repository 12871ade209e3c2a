Phase margin lost to coupling in the OTA channels
=================================================

The first core layout ran every net that the two OTA rows share up to risers at the left end of
the channels, so those Metal3 lines ran the full length of the rows, side by side at 0.7 um
pitch. The extraction showed 31 fF from ``outp`` to ``x2``, 30 fF between ``x1`` and ``x2``,
20 fF between the summing nodes, and 148 fF in all on ``outp``. The same loop deck gave 72.4
degrees at tt on the core's schematic.

The changes below were each checked with ``signoff sim signoff/core.toml loop`` on the extracted
core, after the probe reading of ``core_loop_probe.rst`` was fixed.

.. list-table::
   :header-rows: 1

   * - Change
     - tt (deg)
     - ff_cold (deg)
   * - risers placed near the middle of each net's connections, quiet lines between the
       differential pairs, OTA channels at 1.2 um pitch
     - 60.5
     -
   * - nets with many fingers (supplies, outputs, tail) on the lines nearest the rows
     - 63.9
     -
   * - switch-channel lines ordered so that p and n nets sit at equal distance from the rows
     - 64.0
     - 59.4
   * - first-stage nodes ``x1`` and ``x2`` on the lines nearest the rows, top sources in
       two-finger pieces, OTA channels at 1.0 um pitch
     - 64.8
     - 60.1

The margin at ff_cold stays within a few tenths of a degree of the 60 degree row. Most of the
remaining loss against the schematic comes from the first-stage nodes (about 50 fF of wiring on
``x1`` against a 4 fF estimate, which lowers the pole set by the nulling resistor) and from the
outputs (about 75 fF each), so the margin has to come back through the OTA's sizing.
