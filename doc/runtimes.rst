Bench run times
===============

Each bench was timed once at the typical corner on the schematic netlists, with ``time`` around
``signoff sim signoff/cromdac.toml BENCH --corner tt`` on the 8-core build machine while other
runs shared it, so the figures can be 30% off either way. The whole ``make test`` of CI on a
clean clone took 20 to 22 minutes of wall time and 134 to 138 CPU minutes on 8 cores (two runs).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a ``signoff run``
     - CPU time of one run at tt
     - Target
   * - stage
     - 7 (four corners, three power points)
     - 11.7 min (600 ns, 24 conversions)
     - 2 min, missed
   * - settle
     - 4
     - 7.7 min (371 ns, 12 conversions)
     - 2 min, missed
   * - testgain
     - 3
     - 4.5 min (6 us at the 1 MHz test clock)
     - 3 min, missed
   * - loop
     - 4
     - 21 s
     - 30 s
   * - noise
     - 4
     - 20 s
     - 30 s
   * - tbuf
     - 4
     - 5.4 s
     - 30 s
   * - startup
     - 8
     - 22 s a ramp
     -
   * - trip
     - 120 (30 mismatch samples at four corners)
     - 7.5 to 8 s of ngspice a sample, 9.9 s with signoff's own work
     - 10 s
   * - select
     - 4
     - 32 s of ngspice, 50 s with signoff's own work
     -

The whole-stage transients are slow because every time point evaluates about 800 PSP
transistors: the stage and its next-stage copy each carry a logic leaf of 248 transistors, which
is most of the count. ngspice spends 85% of the time loading device models. A print step of
100 ps in place of 20 ps cut the stage run by a third with residues equal within 10 uV.
Loosening reltol to 1e-3 cut it by another factor of two but moved residues by up to 300 mV
in the warm-up conversions, so it is not used.
