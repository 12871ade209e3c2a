Crossings
=========

The locked configuration runs four corners: tt, ss_hot, ss_cold and ff_cold. The specification's
ranges also allow combinations that none of them covers, such as fast transistors at 1.14 V and
105 C, or slow transistors with fast passives. We run each block's shortest bench at those
crossings from ``crossings/cromdac.toml``, which has the same library and benches as
``signoff/cromdac.toml``, its own corners and no rows. ``make crossings`` runs all of them, and
``crossings/README.md`` lists the corners. The corner names are those of that file (for example
``ff_wcs_hot_low`` is ff transistors, wcs passives, 1.14 V and 105 C).

All the tables below were run on the finished core, drawn by ``layout/core.tcl`` with four 28 um
nulling bars a side. The loop, stage and startup benches simulate its Magic extraction
(capacitance only) together with the schematics of the other leaves. The trip, tbuf and select
benches hold no part of the core, so their figures come from the schematics of the comparators and
ladder, the bias and test buffer, and the logic. None is from the model. The commands are those of
the ``crossings`` target in the ``Makefile``, each run on its own, two ngspice runs at a time. The
whole-stage bench runs at the 1.14 V crossings only, because its runs are long (17.5 minutes for
its six crossings here).

OTA, CMFB and MDAC: loop
------------------------

``signoff sim crossings/cromdac.toml loop --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high -j 2 --out build/crossings/loop``
(extracted core)

.. list-table::
   :header-rows: 1

   * - Corner
     - loop.pm_deg
     - loop.cm_pm_deg
     - loop.dc_gain_db
     - loop.ocm_mv
   * - ss_cold
     - 86.9
     - 132.6
     - 66.4
     - -3.3
   * - ff_hot_low
     - 67.1
     - 146.7
     - 63.6
     - -13.9
   * - ss_bcs_hot_low
     - 71.2
     - 144.9
     - 63.1
     - -2.4
   * - ss_bcs_cold_low
     - 78.4
     - 140.9
     - 65.1
     - 0.7
   * - ff_wcs_hot_low
     - 71.3
     - 135.7
     - 64.3
     - -17.0
   * - ff_wcs_cold_low
     - 80.7
     - 133.0
     - 65.3
     - -12.2
   * - ss_bcs_hot_high
     - 67.3
     - 142.3
     - 65.8
     - -1.4
   * - ss_bcs_cold_high
     - 72.3
     - 138.1
     - 67.5
     - 2.8
   * - ff_wcs_hot_high
     - 66.6
     - 134.2
     - 66.4
     - -15.5
   * - ff_wcs_cold_high
     - 76.1
     - 131.4
     - 67.9
     - -10.8

Every crossing meets the 60 degree phase margin and the 65 degree design target. The lowest
margin is 66.6 degrees at ff_wcs_hot_high, where the nulling resistor is at its highest. With the
33 um bars that the core had before, the same bench gave 58.8 degrees there
(``failures/nulling_length_ff_hot_high.rst``). The locked corners of ``signoff/core.toml`` give
72.8 degrees at tt, 76.8 at ss_hot, 86.9 at ss_cold and 68.8 at ff_cold on the same core.

The DC gain is under the 72 dB stretch row ``ota_dc_gain`` at every crossing (63.1 dB at
ss_bcs_hot_low is the lowest). That row is open (``stretch-ota-dc-gain`` in ``signoff/pending``),
and ``ota_gain.rst`` explains it.

Whole stage
-----------

``signoff sim crossings/cromdac.toml stage --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low -j 2 --out build/crossings/stage``
(extracted core)

.. list-table::
   :header-rows: 1

   * - Corner
     - stage.res_err_mv
     - stage.bad_codes
     - stage.reset_mv
     - stage.ocm_drift_mv
     - stage.ocm_mv
   * - ss_cold
     - 1.39
     - 0
     - 1.29
     - 0.13
     - -13.2
   * - ff_hot_low
     - 2.58
     - 0
     - 0.24
     - 0.58
     - -30.1
   * - ss_bcs_hot_low
     - 2.47
     - 0
     - 0.24
     - 0.44
     - -10.3
   * - ss_bcs_cold_low
     - 1.92
     - 0
     - 0.56
     - 0.78
     - -5.8
   * - ff_wcs_hot_low
     - 2.08
     - 0
     - 0.22
     - 0.59
     - -35.1
   * - ff_wcs_cold_low
     - 1.50
     - 0
     - 0.55
     - 0.45
     - -25.5

Every crossing meets the rows function (3.9 mV), bad_codes, p1_reset (5 mV) and ocm_drift
(5 mV). The residue error at ff_hot_low, 2.58 mV, is above the 2.5 mV design target, where the
schematics had given 2.39 mV. The output common mode of the stage run sits 25 to 35 mV under VCM
at the fast crossings with a low supply (17 to 23 mV on the schematics), while the loop deck's
operating point puts it within 17 mV. These figures are from the single-finger replica of
c57880e. With the replica of ``doc/common_mode.rst`` the stage run gives -11.5 mV at ff_hot_low
and -16.8 mV at ff_wcs_hot_low (extracted core), and the rows output_common_mode and
output_common_mode_ff_hot_low hold ``stage.ocm_mv`` within 20 mV. The other crossings were not
rerun with that replica.

The same command was run again with the matched replica and the bootstrapped input switches, but
before the comparator clock was moved after ph1e (commit 7a90b2e, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - stage.res_err_mv
     - stage.bad_codes
     - stage.reset_mv
     - stage.ocm_drift_mv
     - stage.ocm_mv
   * - ss_cold
     - no figure (transient operating point failed)
     -
     -
     -
     -
   * - ff_hot_low
     - 3.52
     - 0
     - 0.19
     - 1.05
     - -11.3
   * - ss_bcs_hot_low
     - 3.29
     - 0
     - 0.44
     - 0.17
     - 7.6
   * - ss_bcs_cold_low
     - 2.43
     - 0
     - 0.80
     - 2.40
     - 17.6
   * - ff_wcs_hot_low
     - 2.60
     - 0
     - 0.18
     - 1.18
     - -16.8
   * - ff_wcs_cold_low
     - 1.82
     - 0
     - 0.50
     - 0.74
     - -12.6

The residue errors grew at the hot crossings because the faster input switches passed more of the
comparators' kickback to the plates (``doc/failures/comparator_kickback_sampled.rst``). The
operating point at ss_cold failed once the boot capacitors had no starting charge, and the decks
that start in p1 now give them one. After both changes the stage bench gave 1.52 mV at ff_hot_low
and 1.30 mV at ss_cold, and the clean-clone CI run of 23d0eea 1.25 to 1.74 mV at the locked
corners and ss_bcs_hot. The same six crossings, rerun after the comparator clock change (commit
1f3e3ad and later, extracted core, ``--out build/crossings/stage2``), gave residue errors of 1.24
to 1.74 mV (ss_bcs_hot_low worst), no bad code, reset at most 0.74 mV, drift at most 3.0 mV and
an output common mode from -17.0 mV (ff_wcs_hot_low) to 17.6 mV (ss_bcs_cold_low). The loop deck
at all ten crossings on the same core gave a phase margin of 67.0 deg or more (ff_wcs_hot_high)
and a DC gain of 63.0 dB or more.

With the CMFB's refresh capacitors at 100 fF (commit 4bd3720 and later, extracted core,
``--out build/crossings/stage3`` and ``build/crossings/loop3``) the six stage crossings gave
residue errors of 1.22 to 1.71 mV (ss_bcs_hot_low worst), no bad code, reset at most 1.55 mV,
drift at most 1.8 mV and an output common mode from -16.8 mV (ff_wcs_hot_low) to 13.1 mV
(ss_bcs_cold_low). The loop deck at the ten crossings gave a phase margin of 67.0 deg or more
(ff_wcs_hot_high), a common-mode margin of 131.5 deg or more and a DC gain of 63.0 dB or more
(ss_bcs_hot_low).

Comparators and ladder: trip
----------------------------

``signoff sim crossings/cromdac.toml trip --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high --samples 0 -j 2 --out build/crossings/trip``
(schematics)

The trip points without mismatch are +/-122 mV at ss_cold, ff_hot_low, ss_bcs_hot_low,
ff_wcs_cold_low, ss_bcs_hot_high and ff_wcs_cold_high, +/-119 mV at both ss_bcs cold corners and
+/-125 mV at both ff_wcs hot corners, well inside the 65 to 185 mV window.

Test buffer: tbuf
-----------------

``signoff sim crossings/cromdac.toml tbuf --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high -j 2 --out build/crossings/tbuf``
(schematics, at fffdcb6, with M5 and M6 at 64 um and MBP2 at 1.5 um)

.. list-table::
   :header-rows: 1

   * - Corner
     - tbuf.pm_deg
     - tbuf.dc_gain_db
     - tbuf.dc_gain_db before the change
     - tbuf.offset_mv
   * - ss_cold
     - 85.1
     - 82.3
     - 81.1
     - -0.15
   * - ff_hot_low
     - 74.8
     - 73.3
     - 61.1
     - -1.36
   * - ss_bcs_hot_low
     - 79.3
     - 73.8
     - 70.8
     - -0.41
   * - ss_bcs_cold_low
     - 74.6
     - 81.0
     - 79.6
     - -0.18
   * - ff_wcs_hot_low
     - 88.5
     - 76.6
     - 66.4
     - -0.98
   * - ff_wcs_cold_low
     - 85.1
     - 83.5
     - 82.1
     - -0.16
   * - ss_bcs_hot_high
     - 79.3
     - 82.8
     - 78.1
     - -0.38
   * - ss_bcs_cold_high
     - 74.2
     - 86.7
     - 85.4
     - -0.16
   * - ff_wcs_hot_high
     - 88.6
     - 81.6
     - 69.7
     - -1.10
   * - ff_wcs_cold_high
     - 85.8
     - 89.3
     - 87.9
     - -0.15

The loop gain is the lowest of the three buffers in the deck (inputs at 0.4, 0.6 and 0.8 V), and
at every crossing that is the one at 0.8 V, where the NMOS pair works alone and the output PMOS
MO has the least room. Every crossing now meets the 70 dB budget and the 60 degree margin. At
the corners of ``signoff/cromdac.toml`` (``signoff sim signoff/cromdac.toml tbuf --samples 0``,
schematic, same commit) the loop gain is 83.9 dB at tt, 77.7 at ss_hot, 82.3 at ss_cold, 87.8 at
ff_cold and 73.8 at ss_bcs_hot, with phase margins from 71.7 degrees (ff_cold) to 90.4 degrees
(ss_hot). One run takes 2 s at tt (2.3 s of CPU).

Three rows keep the fast, hot crossings in CI. ``buffer_loop_gain_ff_hot_low`` in
``signoff/cromdac.toml`` runs at ff_cold moved to 1.14 V and 105 C, which is ff_hot_low.
The two crossings with wcs passives cannot be reached that way, because a row's ``at`` moves
supply and temperature but not the passive corner, and a corner added to ``signoff/cromdac.toml``
would run every row of the stage there too. They are the two corners of ``signoff/tbuf_wcs.toml``,
a small configuration with the bias and buffer leaves and the tbuf bench alone, whose rows
``buffer_loop_gain_wcs_hot`` and ``buffer_phase_margin_wcs_hot`` cost two 2 s runs. The row
``buffer_loop_gain`` holds the same 70 dB at every corner of ``signoff/cromdac.toml``, from the
runs that the phase margin row already makes.

The offset of the buffer changed sign with the new sizes, and it is largest at ff_hot_low
(-1.30 mV at 0.4 V, -1.36 mV at 0.6 V and -1.57 mV at 0.8 V, against +0.58, +0.60 and
+0.77 mV before). The tester takes each pair's offset out through the calibration positions, so
only the change across the range matters, and that stayed near 0.2 to 0.3 mV.

Why the gain was low
~~~~~~~~~~~~~~~~~~~~

The folded cascode's output side is the top source M6 (gate x1) under the cascode M8 (gate vcp),
and it ends at out1, which sits one Vsg of MO below the supply. M6 and M8 therefore share
Vsg(MO), about 0.53 V at ff_hot_low whatever the supply, and the diode MBP2 that makes vcp
decides the split: M6 gets Vsg(MBP2) - Vsg(M8) and M8 the rest. With M6 at 16 um and MBP2 at
1 um, M6 needed 0.307 V and took 0.337 V, which left M8 0.196 V against 0.252 V of saturation at
ff_hot_low (operating point of a scratch deck of the buffer alone, schematic). Lengthening
single devices could not help (the last table below), since none of them was the limit.

We made the top sources M5 and M6 four times wider (64 um, 16 fingers, still 1 um long), which
lowers their saturation voltage, and widened MBP2 to 1.5 um, which moves vcp up and hands the
room that M6 no longer needs to M8. At ff_hot_low M6 now has 0.257 V against 0.198 V of
saturation and M8 0.276 V against 0.246 V (same deck). What limits the gain there now is MO
itself (gm/gds about 24 with 0.34 V across it) and the NMOS sink M10, which keeps only 15 mV
above saturation. The wider mirror also
has four times the area, which helps its matching (``failures/tbuf_offset_slope.rst`` names it
as the second source of the buffer's gain error over mismatch).

The changes below were each run on a scratch copy of the buffer's netlist with the tbuf bench at
the four locked corners (tt, ss_hot, ss_cold and ff_cold) and the nine other crossings above
(schematic). Widths are those of M5 and M6 (1 um long) and MBP2.

.. list-table::
   :header-rows: 1

   * - Change
     - ff_hot_low (dB)
     - ss_bcs_hot_low (dB)
     - Lowest gain of the 13 corners (dB)
     - Lowest phase margin (deg, ff_cold)
   * - none: M5, M6 16 um, MBP2 1 um
     - 61.1
     - 70.8
     - 61.1
     - 76.1
   * - M5, M6 48 um, MBP2 2 um
     - 73.1
     - 71.3
     - 71.3
     - 73.0
   * - M5, M6 48 um, MBP2 1.7 um
     - 73.4
     - 72.8
     - 72.8
     - 73.2
   * - M5, M6 48 um, MBP2 1.5 um
     - 72.7
     - 73.4
     - 72.7
     - 73.2
   * - M5, M6 48 um, MBP2 1.2 um
     - 69.1
     - 73.6
     - 69.1
     - 72.6
   * - M5, M6 48 um, MBP2 1.5 um, MBN2 0.7 um (vcn up)
     - 72.5
     - 66.4
     - 66.4
     - 73.3
   * - M5, M6 48 um, MBP2 1.5 um, cascodes M7, M8 96 um
     - 73.3
     - 74.7
     - 73.3
     - 68.7
   * - M5, M6 96 um at 2 um long, MBP2 1.5 um
     - 73.7
     - 73.8
     - 73.7
     - 59.5
   * - M5, M6 48 um, MBP2 1.5 um, MO 140 um at 0.7 um long
     - 73.7
     - 75.3
     - 73.7
     - 69.5
   * - M5, M6 64 um, MBP2 1.8 um
     - 74.3
     - 73.1
     - 73.1
     - 72.0
   * - M5, M6 64 um, MBP2 1.5 um (kept)
     - 73.3
     - 73.8
     - 73.3
     - 71.7

Before the cause was known, single devices were lengthened on a scratch copy of
``xschem/tbuf.sch``, each run with ``signoff sim crossings/cromdac.toml tbuf`` (schematic) at
ff_hot_low and ss_cold, with M5 and M6 at 16 um and MBP2 at 1 um. None was kept.

.. list-table::
   :header-rows: 1

   * - Change
     - dc_gain_db at ff_hot_low
     - pm_deg at ff_hot_low
     - dc_gain_db at ss_cold
   * - none
     - 61.1
     - 82.3
     - 81.1
   * - output PMOS MO 1 um long, 200 um wide
     - 62.4
     - 74.1
     - 85.0
   * - output PMOS MO 200 um wide at 0.5 um
     - 55.6
     - 87.9
     - 83.2
   * - PMOS cascodes M7, M8 4 um long
     - 60.9
     - 62.5
     - 82.5
   * - top PMOS sources M5, M6 2 um long
     - 62.2
     - 74.4
     - 81.7
   * - output sink cascode MSC 1 um long
     - 61.3
     - 82.2
     - 81.2
   * - NMOS cascodes M11, M12 8 um long
     - 61.3
     - 74.8
     - 82.5

Logic: select
-------------

``signoff sim crossings/cromdac.toml select --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high -j 2 --out build/crossings/select``
(schematic)

select.overlap, select.missing and select.wrong are 0 at every crossing.

Bias: startup
-------------

``signoff sim crossings/cromdac.toml startup --corner ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high --at tramp=10n,100u -j 2 --out build/crossings/startup``
(extracted core)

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
     - 1.00000
     - 1.00000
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

In the run above, the deck stopped at ss_bcs_cold_high on both ramps with "no operating point at
full supply (v(vdd) = -3.0e-7 V)". Gmin and source stepping failed, and ngspice's transient
fallback took every ramp at 0 V, which is the stop that ``failures/startup_cold_high_op.rst``
describes. The ``.nodeset`` of the core resistor node alone no longer helped there, although the
same deck converged at this crossing with 33 um and with 38 um bars, which points to Newton's
starting guess and not to the start-up circuit. ``benches/startup.sp`` now gives every node of the
bias leaf a ``.nodeset`` at its level at this crossing. The figures in the table for
ss_bcs_cold_high come from ``signoff sim crossings/cromdac.toml startup --corner ss_bcs_cold_high
--at tramp=10n,100u -j 2 --out build/try/startup_cold_high`` with that deck, and the same deck gave
0.99975 at tt (``signoff sim signoff/cromdac.toml startup --corner tt``). The other crossings were
not repeated with it.

``failures/startup_unpowered_op.rst`` and ``failures/startup_zero_state.rst`` explain why the
deck starts from the zero-current state and checks the supply in its operating point.

What was mended
---------------

The OTA was the block that failed at the hot, low-supply crossings on the schematics. Its
cascodes and loads were at the edge of saturation, and its bias lines did not follow the cascodes
over temperature. ``ota_gain.rst`` describes the change and ``failures/ota_hot_low_supply_gain.rst``
the cause. The p1 reset, which left part of each residue on the Miller capacitors, was mended in
the same change (``failures/ota_p1_reset.rst``).

On the extracted core the loop then missed the phase margin at ff_wcs_hot_high (58.8 degrees), and
the nulling bars were shortened from 33 um to 28 um (``failures/nulling_length_ff_hot_high.rst``).
Every table above was run after that change.
