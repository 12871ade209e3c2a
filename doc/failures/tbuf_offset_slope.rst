Test-buffer offset moving across the residue range
==================================================

The first mismatch samples of testgain with the calibration positions came out at up to 0.41 %
(``signoff sim signoff/cromdac.toml testgain --corner tt --samples 2``, sample 1). The buffers'
offsets are constant neither side of VCM. Both input pairs conduct over the whole residue range,
and the PMOS pair turns off gradually above about 0.7 V, so the total input gm falls by a third
between 0.6 and 0.85 V. The offsets of the pairs are weighted by their share of gm, and those of
the folding mirror and sinks by one over the total gm. An offset that changes linearly with the
pin level is a gain error of the buffer, and one-sign fits cannot remove it. In sample 1 the p
buffer read 3.6 mV at VREFN, 3.3 mV at VCM and 5.2 mV at VREFP, and its one-sign slope was 0.66 %
high.

A scratch deck of two buffers alone (DC sweep of the input, 40 to 60 seeds of the kit's mismatch
models at tt) gave the gain error that the bench's readings would see, and showed which pairs
dominate it: the NMOS input pair, the PMOS folding mirror (M5, M6) and the NMOS sinks (M9, M10),
in that order. We tried four changes.

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma of the gain error
     - Phase margin at ff_cold
   * - none
     - 0.109 %
     - 74 degrees
   * - both tails doubled
     - 0.107 %
     - not run
   * - PMOS tail 10 uA, NMOS tail 40 uA, NMOS pair 64 um2, longer mirror and sinks
     - 0.030 %
     - 35 degrees
   * - PMOS tail 10 uA, NMOS pair 64 um2, longer mirror and sinks
     - 0.039 %
     - 60 degrees
   * - PMOS tail 10 uA, NMOS pair 64 um2
     - 0.052 %
     - 75 degrees

Longer sinks halve their current (they mirror a 2 um unit) and load the folding node, which
costs phase margin. We kept the last line: the PMOS tail is one 10 uA unit, so the NMOS pair
carries 70 to 90 % of the gm across the range, and the NMOS pair is 64 um2. The phase margins
above are read off the scratch sweeps. The tbuf bench gives 76 to 92 degrees over the four
corners, and 30 mismatch samples of testgain lie between -0.04 and 0.13 %
(``doc/testgain_mismatch.rst``).
