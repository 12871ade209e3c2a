Crossings
=========

The locked configuration runs four corners: tt, ss_hot, ss_cold and ff_cold. The specification's
ranges also allow combinations that none of them covers, such as fast transistors at 1.14 V and
105 C, or slow transistors with fast passives. We run each block's shortest bench at those
crossings from ``crossings/cromdac.toml``, which has the same library and benches as
``signoff/cromdac.toml``, its own corners and no rows. ``make crossings`` runs all of them, and
``crossings/README.md`` lists the corners.

The loop, stage, trip, tbuf and select figures below come from the leaves' schematics with their
estimated wire loads, with the OTA and bias as they stand after the gain mend described below,
and before the core was drawn. The startup figures come from the extracted core and the other
leaves' schematics. None is from the model. These runs were not repeated on the final extracted
core, whose p1 reset switches were widened afterwards (``doc/failures/ota_p1_reset.rst``); the
crossing ss_bcs_hot and the fast, hot, low-supply case of the stage are rows of
``signoff/cromdac.toml`` and run in CI on the extracted core. Each table names the command that made it, and the corner names are
those of ``crossings/cromdac.toml`` (for example ``ff_wcs_hot_low`` is ff transistors, wcs
passives, 1.14 V and 105 C).

OTA, CMFB and MDAC: loop
------------------------

``signoff sim crossings/cromdac.toml loop --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high -j 1 --out build/crossings/loop``

.. list-table::
   :header-rows: 1

   * - Corner
     - loop.pm_deg
     - loop.cm_pm_deg
     - loop.dc_gain_db
     - loop.ocm_mv
   * - ss_cold
     - 98.0
     - 125.3
     - 66.4
     - -2.3
   * - ff_hot_low
     - 71.3
     - 134.5
     - 63.6
     - -8.5
   * - ss_bcs_hot_low
     - 80.1
     - 132.7
     - 63.1
     - -2.3
   * - ss_bcs_cold_low
     - 90.6
     - 130.2
     - 65.1
     - -0.2
   * - ff_wcs_hot_low
     - 71.4
     - 127.8
     - 64.3
     - -10.5
   * - ff_wcs_cold_low
     - 86.3
     - 126.0
     - 65.3
     - -7.7
   * - ss_bcs_hot_high
     - 72.9
     - 130.9
     - 65.8
     - -1.7
   * - ss_bcs_cold_high
     - 82.2
     - 127.9
     - 67.5
     - 0.1
   * - ff_wcs_hot_high
     - 65.4
     - 126.6
     - 66.4
     - -8.9
   * - ff_wcs_cold_high
     - 78.5
     - 124.7
     - 67.9
     - -6.5

Before the OTA was changed, the same bench gave 57.5 dB at ff_hot_low and 58.3 dB at
ss_bcs_hot_low. The lowest phase margin is now 65.4 degrees, at ff_wcs_hot_high, where the
nulling resistor is at its highest.

Whole stage
-----------

.. list-table::
   :header-rows: 1

   * - Corner
     - stage.res_err_mv
     - stage.bad_codes
     - stage.reset_mv
     - stage.ocm_mv
     - Run
   * - ff_hot_low
     - 2.39
     - 0
     - 0.73
     - -20.0
     - A
   * - ss_bcs_hot_low
     - 1.96
     - 0
     - 1.02
     - -7.6
     - A
   * - ss_bcs_cold_low
     - 1.22
     - 0
     - 5.52
     - -6.4
     - B
   * - ff_wcs_hot_low
     - 2.37
     - 0
     - 0.59
     - -23.0
     - D
   * - ff_wcs_cold_low
     - 1.14
     - 0
     - 1.72
     - -17.2
     - C

The runs are:

- A: ``signoff sim crossings/cromdac.toml stage --corner ff_hot_low,ss_bcs_hot_low -j 1 --out build/crossings/stage-hot3``
- B: ``signoff sim crossings/cromdac.toml stage --corner ss_bcs_cold_low -j 1 --out build/crossings/stage-cold3``.
  It repeats an earlier run (``--out build/crossings/stage-rest``) made with the p1 reset
  switches one size smaller than now (equaliser 4 um, output switch 4 um and 8 um), which gave
  62 mV of stage.reset_mv there and made us enlarge them.
- C: ``signoff sim crossings/cromdac.toml stage --corner ff_wcs_cold_low -j 1 --out build/crossings/stage-ffwcscold``
- D: ``signoff sim crossings/cromdac.toml stage --corner ff_wcs_hot_low -j 1 --out build/crossings/stage-ffwcs``

Before the change the function figure was 4.24 mV at ff_hot_low and 3.92 mV at ss_bcs_hot_low,
against the limit of 3.9 mV. Every crossing now stays under the 2.5 mV design target. Note that
the output common mode of the stage run sits 17 to 23 mV under VCM at the fast corners with a
low supply, while the static decks put it within 11 mV. The stage at ss_cold, a corner of the locked configuration, is in
ota_gain.rst.

Comparators and ladder: trip
----------------------------

``signoff sim crossings/cromdac.toml trip --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high --samples 0 -j 1 --out build/crossings/trip``

The trip points without mismatch are +/-122 mV at ss_cold, ff_hot_low, ss_bcs_hot_low,
ff_wcs_cold_low, ss_bcs_hot_high and ff_wcs_cold_high, +/-119 mV at both ss_bcs cold corners and
+/-125 mV at both ff_wcs hot corners, well inside the 65 to 185 mV window.

Test buffer: tbuf
-----------------

``signoff sim crossings/cromdac.toml tbuf --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high -j 1 --out build/crossings/tbuf``

.. list-table::
   :header-rows: 1

   * - Corner
     - tbuf.pm_deg
     - tbuf.dc_gain_db
     - tbuf.offset_mv
   * - ss_cold
     - 87.1
     - 81.1
     - 0.09
   * - ff_hot_low
     - 82.3
     - 61.1
     - 0.60
   * - ss_bcs_hot_low
     - 81.3
     - 70.8
     - 0.40
   * - ss_bcs_cold_low
     - 77.3
     - 79.6
     - 0.11
   * - ff_wcs_hot_low
     - 93.9
     - 66.4
     - 0.37
   * - ff_wcs_cold_low
     - 87.9
     - 82.1
     - 0.06
   * - ss_bcs_hot_high
     - 82.8
     - 78.1
     - 0.23
   * - ss_bcs_cold_high
     - 77.3
     - 85.4
     - 0.09
   * - ff_wcs_hot_high
     - 94.8
     - 69.7
     - 0.47
   * - ff_wcs_cold_high
     - 89.0
     - 87.9
     - 0.06

The phase margin holds everywhere. The buffer's loop gain falls under its 70 dB budget at the
fast, hot crossings (61.1 dB at ff_hot_low). The test-gain row is judged at 1.2 V and 27 C, so no
row sees this, but a test run at a hot, low supply would read the gain about 0.1% low.

Logic: select
-------------

``signoff sim crossings/cromdac.toml select --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high -j 1 --out build/crossings/select``

select.overlap, select.missing and select.wrong are 0 at every crossing.

Bias: startup
-------------

``signoff sim crossings/cromdac.toml startup --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high --at tramp=10n,100u -j 1 --out build/startup-fix/cross-trap``

These runs use the extracted core and the schematics of the other leaves.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref_ratio, 10 ns ramp
     - iref_ratio, 100 us ramp
   * - ss_cold
     - 0.99964
     - 0.99964
   * - ff_hot_low
     - 0.99986
     - 0.99986
   * - ss_bcs_hot_low
     - 1.00002
     - 1.00002
   * - ss_bcs_cold_low
     - 0.99965
     - 0.99965
   * - ff_wcs_hot_low
     - 0.99989
     - 0.99989
   * - ff_wcs_cold_low
     - 0.99967
     - 0.99968
   * - ss_bcs_hot_high
     - 1.00000
     - 1.00000
   * - ss_bcs_cold_high
     - 0.99962
     - 0.99962
   * - ff_wcs_hot_high
     - 0.99992
     - 0.99992
   * - ff_wcs_cold_high
     - 0.99973
     - 0.99974

The same deck at the five corners of ``signoff/cromdac.toml`` (tt, ss_hot, ss_cold, ff_cold and
ss_bcs_hot, ``--out build/startup-fix/locked-trap``) gives 0.99964 to 1.00002 for both ramps.

The earlier run had stopped before its transient at ss_bcs_cold_high with "operating point has the
core off". That operating point was ngspice's transient fallback, which took every ramp at 0 V,
so the stage was unpowered (``failures/startup_unpowered_op.rst``). The start-up circuit was not
changed. The deck now stops with its own message when the operating point is not at full supply.
With the extracted core that operating point converges, and the only failure left under gear
integration was the 100 us ramp at ss_bcs_cold_high, which stopped on a timestep too small at
46.5 us (0.59 V of supply). The deck now uses the trapezoidal rule, which runs through there.
In that run the core starts at about 31 us, when the supply passes 0.40 V.

The bench still needs the start-up device. With ``XMs3`` commented out of a scratch copy of the
ss_bcs_cold_high netlist, the 10 ns ramp gives 5.6e-5. The 100 us ramp of that copy stops on a
timestep too small at 98.7 us under both integration rules, so it gives no figure.

What was mended
---------------

The OTA was the block that failed at the hot, low-supply crossings. Its cascodes and loads were
at the edge of saturation, and its bias lines did not follow the cascodes over temperature.
ota_gain.rst describes the change and failures/ota_hot_low_supply_gain.rst the cause. The p1
reset, which left part of each residue on the Miller capacitors, was mended in the same change
(failures/ota_p1_reset.rst).
