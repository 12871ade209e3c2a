Bench run times
===============

Each figure below is the time of one run at the typical corner in the ``make test`` of
``.ci/run`` on a clean clone of 23d0eea with an empty HOME, read from the times at which signoff
wrote the run's deck and its last file. Every core of the 8-core build machine was busy with one
single-threaded run (and for the first minutes of the spec runs, two more runs outside CI), so
the wall time of a run is close to its CPU time, though it can be 20% off either way. Every bench
that instantiates ota, cmfb or mdac runs on the drawn core's C-only extraction. The whole
``.ci/run`` took 39.6 minutes of wall time and 249 CPU minutes: about 2 minutes for
``signoff/core.toml``, 28.9 minutes for the rows of ``signoff/cromdac.toml`` and 8.2 minutes for
its planted faults. The 45-minute limit holds, with less room than before: the stage over four
mismatch samples at ss_bcs_hot, the nyquist bench at three corners and the longer step deck of
the model benches are the new cost. A later clean-clone run of c1c9057 (the larger CMFB refresh
capacitors, no new bench) took 37.2 minutes of wall time: 26.4 minutes for the rows and 8.2
minutes for the faults of ``signoff/cromdac.toml``. The table below is from the run of 23d0eea.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a ``signoff run``
     - Time of one run at tt
     - Target
   * - stage
     - 13 (five corners, three power points, one crossing, four mismatch samples at ss_bcs_hot)
     - 5.5 min (600 ns, 24 conversions)
     - 3 min, missed
   * - settle
     - 5
     - 3.5 min (371 ns, 12 conversions)
     - 3 min, missed
   * - nyquist
     - 3 (tt, ss_cold, ff_cold)
     - 5.9 min (600 ns, 24 conversions)
     - 3 min, missed
   * - agree
     - 5
     - 6.6 min (the settle deck, the loop, step and unit decks, the model's own settled points and
       the settle sequence in Icarus)
     -
   * - adc
     - 5, and 5 more for the Cf-short fault
     - 4.1 min (loop, step, unit and trip decks, the model's settled points, and 4096 samples of the
       modelled converter in Icarus)
     -
   * - testgain
     - 11 (three corners, eight mismatch samples)
     - 2.4 min (6 us at the 1 MHz test clock)
     - 3 min
   * - loop
     - 5, and 4 more in ``signoff/core.toml``
     - 38 s
     - 30 s, missed
   * - noise
     - 5
     - 39 s
     - 30 s, missed
   * - tbuf
     - 5, and 2 in ``signoff/tbuf_wcs.toml``
     - 2 s
     - 30 s
   * - startup
     - 10
     - 35 s for the 100 us ramp
     -
   * - trip
     - 120 (30 mismatch samples at four corners)
     - 3 s a sample
     - 10 s
   * - cmstar
     - 95 (30 mismatch samples at tt, ss_cold and ss_hot, and the nominal row at five corners),
       and the nominal row again for the replica fault
     - 5 s a sample
     - 10 s
   * - pd
     - 12 (tt, ss_hot and ff_cold at 27 C and at 105 C, and the two clamp faults at the three
       27 C points)
     - 78 s (155 ns in power-down; ``signoff sim`` on modes-pd with one other run, file times)
     - 3 min
   * - wake
     - 2 (ss_cold and ff_cold)
     - 13.5 min (30 ns in power-down and 1.3 us awake; same run conditions)
     - 3 min, missed
   * - stage_half
     - 2 (tt, ss_hot)
     - 8.4 min (1200 ns, 24 conversions at 20 MS/s; ``signoff sim`` at c7febec with three other
       runs, file times)
     - 3 min, missed
   * - settle_half
     - 2 (tt, ss_hot)
     - 4.6 min (same conditions)
     - 3 min, missed
   * - rate
     - 2 (tt and ss_hot at 1.2 V and 27 C)
     - 4.3 min (four conversions at each rate; same conditions)
     - 3 min, missed
   * - loop_half, noise_half
     - 5 each
     - about 30 to 60 s each (same conditions)
     - 30 s, missed
   * - select
     - 5
     - 15 s
     -
   * - logic
     - 1 (no corner)
     - 10 s (Verilator lint, the testbench and the reset test in Icarus, Yosys for the netlist)
     -
   * - flow
     - 1 (no corner)
     - 73 s (the stock ORFS flow with two threads, and OpenSTA at two corners)
     -

The step deck of the model benches now ends with six settled points after its two steps, so it
runs about twice as long as before, which the agree and adc times above carry.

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
