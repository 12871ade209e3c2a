Whole stage over mismatch
=========================

The stage bench over 30 fixed-seed mismatch samples at ss_bcs_hot (ss, bcs passives,
1.14 V, 105 C), on the drawn core's C-only extraction and the other leaves' schematics.
Sample N uses seed N. A sample passes when its residue error is at most
3.9 mV, it has no bad code and its output common mode at the end of p2 at a
full-scale residue (ocm_mv) lies within +/-20 mV of VCM. A run that gave no figures
is listed with no value and counts as failed.

7 of 30 samples pass.
``stage.res_err_mv``: mean 7.02 mV, standard deviation 4.24 mV, from 1.74 to 19.13 mV.
``stage.ocm_mv``: mean 1.20 mV, standard deviation 8.54 mV, from -14.36 to 16.24 mV.

The record was made by::

   make stage-mismatch on commit 4bd3720 (signoff sim signoff/cromdac.toml stage --corner ss_bcs_hot --at vdd=1.14 --at temp=105 --samples 30 -j 8 --out build/signoff/stage-mismatch)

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
     - 3.213
     - 0
     - -4.32
     - -0.28
     - 0.734
     - 2.5144
     - yes
   * - 2
     - 6.688
     - 0
     - -7.79
     - -0.23
     - 1.780
     - 2.8865
     - no
   * - 3
     - 6.578
     - 0
     - 4.49
     - -0.17
     - 0.951
     - 2.9232
     - no
   * - 4
     - 3.921
     - 0
     - -14.36
     - -0.13
     - 0.855
     - 2.4035
     - no
   * - 5
     - 7.532
     - 0
     - -6.45
     - -0.11
     - 1.392
     - 2.4452
     - no
   * - 6
     - 3.430
     - 0
     - -6.42
     - -0.23
     - 0.616
     - 2.5409
     - yes
   * - 7
     - 4.969
     - 0
     - -9.50
     - -0.20
     - 1.570
     - 2.7442
     - no
   * - 8
     - 8.080
     - 0
     - 10.03
     - -0.27
     - 0.639
     - 2.7697
     - no
   * - 9
     - 2.257
     - 0
     - 5.29
     - -0.23
     - 0.812
     - 2.9090
     - yes
   * - 10
     - 6.193
     - 0
     - -5.05
     - -0.15
     - 1.372
     - 2.5079
     - no
   * - 11
     - 4.482
     - 0
     - 2.58
     - -0.23
     - 0.830
     - 2.5237
     - no
   * - 12
     - 6.492
     - 0
     - 6.39
     - -0.15
     - 0.933
     - 2.4158
     - no
   * - 13
     - 10.778
     - 0
     - 10.13
     - -0.30
     - 1.438
     - 2.6704
     - no
   * - 14
     - 8.476
     - 0
     - 16.24
     - -0.30
     - 1.615
     - 2.6809
     - no
   * - 15
     - 3.908
     - 0
     - 5.83
     - -0.28
     - 1.059
     - 2.6814
     - no
   * - 16
     - 8.184
     - 0
     - 12.52
     - -0.34
     - 2.576
     - 2.7638
     - no
   * - 17
     - 15.547
     - 0
     - 7.04
     - -0.23
     - 1.407
     - 2.8898
     - no
   * - 18
     - 3.438
     - 0
     - -3.04
     - -0.27
     - 2.658
     - 2.6857
     - yes
   * - 19
     - 9.248
     - 0
     - 7.30
     - -0.18
     - 0.705
     - 2.5104
     - no
   * - 20
     - 9.771
     - 0
     - 3.66
     - -0.22
     - 2.137
     - 2.7436
     - no
   * - 21
     - 8.675
     - 0
     - -5.50
     - -0.17
     - 0.823
     - 2.6782
     - no
   * - 22
     - 15.682
     - 0
     - 11.47
     - -0.28
     - 1.494
     - 2.9259
     - no
   * - 23
     - 4.288
     - 0
     - 5.13
     - -0.23
     - 0.702
     - 2.5823
     - no
   * - 24
     - 3.115
     - 0
     - 2.73
     - -0.23
     - 2.135
     - 2.5137
     - yes
   * - 25
     - 3.639
     - 0
     - 7.09
     - -0.25
     - 1.481
     - 2.7019
     - yes
   * - 26
     - 4.642
     - 0
     - 4.61
     - -0.25
     - 2.177
     - 2.5814
     - no
   * - 27
     - 1.742
     - 0
     - -12.58
     - -0.14
     - 0.730
     - 2.4470
     - yes
   * - 28
     - 19.134
     - 0
     - -9.22
     - -0.14
     - 2.436
     - 2.7479
     - no
   * - 29
     - 11.979
     - 0
     - 10.71
     - -0.29
     - 0.871
     - 2.7545
     - no
   * - 30
     - 4.590
     - 0
     - -13.11
     - -0.12
     - 1.503
     - 2.5591
     - no
