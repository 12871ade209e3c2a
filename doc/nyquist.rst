Sine input near Nyquist
=======================

The stage bench changes its input between conversions, so the input stands still while it is
sampled. The nyquist bench drives a -1 dBFS differential sine (0.4456 V peak, 0.6 V common mode)
at 17.5 MHz through the same 50 ohm sources, with the stage bench's phases, references, warm-up
and next-stage copy (``benches/stage_fixture.spice``). The sine makes 7 cycles in the 16 judged
conversions, so the samples fall at 16 distinct phases, a quarter step off the zero crossings,
and every code is visited. The input moves by up to 49 mV/ns at the sampling edge.

Each residue, the differential voltage on the copy's capacitors when p2e falls, is judged
against 2 Vin - D Vref. Vin is read at the sine's source, ahead of the 50 ohm, at p1e falling
plus one delay that a least-squares fit over the run chooses. A pure delay of the sampling
network is then no error, while a gain error stays visible because for a sine it lies in
quadrature with a delay. The fit searches +/-5 ns, and the run fails when the best delay lies
outside -1000 to 500 ps, so that a broken stage cannot hide behind a large delay. D comes from
dh and dl, Vref from the reference pins during p2, and ``nyquist.bad_codes`` counts decisions
outside the trip windows for Vin at the fitted instant.

CI holds ``nyquist.res_err_mv`` to at most 3.9 mV and ``nyquist.bad_codes`` to zero at tt,
ss_cold and ff_cold. ``make nyquist`` runs the four locked corners and the crossings of
``crossings/cromdac.toml``, which ``crossings/README.md`` lists (its ss_cold is the locked one
and runs once). Every figure below comes from transistors, with ota, cmfb and mdac from the
drawn core's C-only extraction and the other leaves from their schematics. The plot mode of
``benches/nyquist.py`` draws one run's input, outputs, copy residue and output common mode from
its ``nyquist.dat``.

13 of 13 runs meet both rows. A run that gave no figure is listed with the reason, and the
causes of the misses are in doc/failures/. The runs below were made by ``make nyquist`` on
commit cd53365-dirty, whose commands are in the Makefile.

.. list-table::
   :header-rows: 1

   * - Corner
     - res_err_mv
     - bad_codes
     - delay_ps
     - Rows met
   * - tt
     - 1.10
     - 0
     - -94.0
     - yes
   * - ss_hot
     - 1.40
     - 0
     - -113.5
     - yes
   * - ss_cold
     - 1.20
     - 0
     - -149.6
     - yes
   * - ff_cold
     - 1.12
     - 0
     - -81.0
     - yes
   * - ff_hot_low
     - 1.27
     - 0
     - -72.5
     - yes
   * - ss_bcs_hot_low
     - 1.41
     - 0
     - -57.6
     - yes
   * - ss_bcs_cold_low
     - 1.35
     - 0
     - -78.0
     - yes
   * - ss_bcs_hot_high
     - 1.26
     - 0
     - -61.6
     - yes
   * - ss_bcs_cold_high
     - 1.22
     - 0
     - -76.1
     - yes
   * - ff_wcs_hot_low
     - 1.34
     - 0
     - -122.0
     - yes
   * - ff_wcs_cold_low
     - 1.16
     - 0
     - -139.8
     - yes
   * - ff_wcs_hot_high
     - 1.22
     - 0
     - -123.8
     - yes
   * - ff_wcs_cold_high
     - 1.06
     - 0
     - -137.2
     - yes
