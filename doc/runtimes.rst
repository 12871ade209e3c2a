Bench run times
===============

Each figure below is the time of one ngspice run at the typical corner in the ``make test`` run
on a clean clone, read from the times at which signoff wrote the run's deck and its log. Every
core of the 8-core build machine was busy with one single-threaded run, so the wall time of a
run is close to its CPU time, though it can be 20% off either way. Every bench that instantiates
ota, cmfb or mdac runs on the drawn core's C-only extraction. The whole ``.ci/run`` took
20 minutes of wall time and 131 CPU minutes, with both configurations, the layout and the
planted faults.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a ``signoff run``
     - Time of one run at tt
     - Target
   * - stage
     - 9 (five corners, three power points, one crossing)
     - 6.8 min (600 ns, 24 conversions)
     - 3 min, missed
   * - settle
     - 5
     - 3.8 min (371 ns, 12 conversions)
     - 3 min, missed
   * - testgain
     - 11 (three corners, eight mismatch samples)
     - 2.3 min (6 us at the 1 MHz test clock)
     - 3 min
   * - loop
     - 5, and 4 more in ``signoff/core.toml``
     - 50 s
     - 30 s, missed
   * - noise
     - 5
     - 28 s
     - 30 s
   * - tbuf
     - 5
     - 1 s
     - 30 s
   * - startup
     - 10
     - 38 s for the 100 us ramp
     -
   * - trip
     - 120 (30 mismatch samples at four corners)
     - 3 s of ngspice a sample
     - 10 s
   * - select
     - 5
     - 17 s
     -

The whole-stage transients are slow because Magic extracts every finger of the core as a device
of its own, 412 PSP transistors in place of the 63 of its schematic, and the stage's logic leaf adds
248 more. On the core's schematic the same stage run took about 4 minutes. The next-stage copy
carries no decode logic, which halved its cost. A print step of 100 ps in place of 20 ps cut
the stage run by a third with residues equal within 10 uV. Loosening reltol to 1e-3 cut it by
another factor of two but moved residues by up to 300 mV in the warm-up conversions, so it is
not used.
