Whole stage over mismatch
=========================

The stage bench over 4 fixed-seed mismatch samples at ss_bcs_hot (ss, bcs passives,
1.14 V, 105 C), on the drawn core's C-only extraction and the other leaves' schematics.
Sample N uses seed N. A sample passes when its residue error is at most
3.9 mV, it has no bad code and its output common mode at the end of p2 at a
full-scale residue (ocm_mv) lies within +/-20 mV of VCM. A run that gave no figures
is listed with no value and counts as failed.

This record was made before the bootstrapped input switches and the comparator clock change.
With them, the four samples of the clean-clone CI run of 23d0eea gave residue errors of 6.3, 8.8,
8.4 and 15.5 mV and output common modes of 15.7, 3.4, 11.2 and -22.4 mV. Those are not the same
dies as below, because the mismatch draws follow the netlist's devices and the drivers added
some. The 30-sample record has not been run.

1 of 4 samples pass.
``stage.res_err_mv``: mean 9.10 mV, standard deviation 6.60 mV, from 3.29 to 17.40 mV.
``stage.ocm_mv``: mean 5.76 mV, standard deviation 16.08 mV, from -16.46 to 19.87 mV.

The record was made by::

   make stage-mismatch (signoff sim signoff/cromdac.toml stage --corner ss_bcs_hot --at vdd=1.14 --at temp=105 --samples 4 -j 1 --out build/signoff/stage-mismatch)

.. list-table::
   :header-rows: 1

   * - Sample
     - res_err_mv (mV)
     - bad_codes
     - ocm_mv (mV)
     - ocm_drift_mv (mV)
     - reset_mv (mV)
     - power_mw (mW)
     - Pass
   * - 1
     - 4.316
     - 0
     - 19.87
     - -0.30
     - 0.305
     - 2.5441
     - no
   * - 2
     - 17.402
     - 0
     - 4.81
     - 0.18
     - 0.396
     - 2.8950
     - no
   * - 3
     - 3.290
     - 0
     - 14.80
     - -0.22
     - 0.583
     - 2.9110
     - yes
   * - 4
     - 11.382
     - 0
     - -16.46
     - 0.80
     - 0.827
     - 2.4048
     - no
