Bench run times
===============

Each figure below is the time of one run at the typical corner in the ``make test`` of
``.ci/run`` on a clean clone of 39a85a4, read from the times at which signoff wrote the run's deck
and its log (or, for a command bench, its command line and its log). Every core of the 8-core
build machine was busy with one single-threaded run, so the wall time of a run is close to its
CPU time, though it can be 20% off either way. Every bench that instantiates ota, cmfb or mdac
runs on the drawn core's C-only extraction. The whole ``.ci/run`` took 28.3 minutes of wall time
and 167 CPU minutes: 2.5 minutes for ``signoff/core.toml``, 20.2 minutes for the rows of
``signoff/cromdac.toml`` (150 CPU minutes of runs) and 5.7 minutes for its planted faults, of
which the Cf-short fault's five adc runs on the rebuilt core are the longest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a ``signoff run``
     - Time of one run at tt
     - Target
   * - stage
     - 9 (five corners, three power points, one crossing)
     - 6.2 min (600 ns, 24 conversions)
     - 3 min, missed
   * - settle
     - 5
     - 3.3 min (371 ns, 12 conversions)
     - 3 min, missed
   * - nyquist
     - 3 (tt, ss_cold, ff_cold), not yet in a CI run
     - 5.2 min (600 ns, 24 conversions), 310 s of CPU time in one ``signoff sim`` at tt with one
       other run beside it
     - 3 min, missed
   * - agree
     - 5
     - 5.1 min (the settle deck, the loop, step and unit decks, and the model in Icarus)
     -
   * - adc
     - 5, and 5 more for the Cf-short fault
     - 2.0 min (loop, step, unit and trip decks, and 4096 samples of the modelled converter in
       Icarus, about 5 s)
     -
   * - testgain
     - 11 (three corners, eight mismatch samples)
     - 2.1 min (6 us at the 1 MHz test clock)
     - 3 min
   * - loop
     - 5, and 4 more in ``signoff/core.toml``
     - 22 s
     - 30 s
   * - noise
     - 5
     - 25 s
     - 30 s
   * - tbuf
     - 6, and 2 in ``signoff/tbuf_wcs.toml``
     - 2 s
     - 30 s
   * - startup
     - 10
     - 36 s for the 100 us ramp
     -
   * - trip
     - 120 (30 mismatch samples at four corners)
     - 3 s of ngspice a sample
     - 10 s
   * - cmstar
     - 90 (30 mismatch samples at tt, ss_cold and ss_hot), and 90 more for the replica fault
     - 3.8 s of CPU a sample (``/usr/bin/time`` over 90 runs on this branch, not in the CI run)
     - 10 s
   * - select
     - 5
     - 15 s
     -
   * - logic
     - 1 (no corner)
     - 9 s (Verilator lint, the testbench and the reset test in Icarus, Yosys for the netlist)
     -
   * - flow
     - 1 (no corner)
     - 79 s (the stock ORFS flow with two threads, and OpenSTA at two corners)
     -

The model's step deck first ran with a 20 ps print step, which capped ngspice's time step at
20 ps and made it take two minutes for 124 ns under full load. With the 100 ps step of the settle
deck it takes 59 s on an idle machine and 82 s in the CI run, and at tt the slew rates moved by
0.1 %, the copy lag by 2.7 % and the tail by 1.6 %.

The whole-stage transients are slow because Magic extracts every finger of the core as a device
of its own, 412 PSP transistors in place of the 63 of its schematic, and the stage's logic leaf adds
248 more. On the core's schematic the same stage run took about 4 minutes. The next-stage copy
carries no decode logic, which halved its cost. A print step of 100 ps in place of 20 ps cut
the stage run by a third with residues equal within 10 uV. Loosening reltol to 1e-3 cut it by
another factor of two but moved residues by up to 300 mV in the warm-up conversions, so it is
not used.

The replica of ``doc/common_mode.rst`` changed some of these times. Measured with ``/usr/bin/time``
at tt on a shared machine, one run each: the stage took 308 s of CPU, and the loop and noise
benches took 54 s and 42 s against 24 s and 26 s for the same decks with the replica of c57880e,
run one after the other. Why the static decks slowed down was not found. The rows of the stage
over mismatch add four stage runs at ss_bcs_hot, which took 4.5 to 17 minutes each under load
(``make stage-mismatch`` with four samples, file times).
