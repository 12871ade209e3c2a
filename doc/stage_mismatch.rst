Whole stage over mismatch
=========================

The stage bench over 30 fixed-seed mismatch samples at ss_bcs_hot (ss, bcs passives,
1.14 V, 105 C), on the drawn core's C-only extraction and the other leaves' schematics.
Sample N uses seed N. A sample passes when its residue error is at most
3.9 mV, it has no bad code and its output common mode at the end of p2 at a
full-scale residue (ocm_mv) lies within +/-20 mV of VCM. A run that gave no figures
is listed with no value and counts as failed.

11 of 30 samples pass.
``stage.res_err_mv``: mean 6.41 mV, standard deviation 4.74 mV, from 1.78 to 20.82 mV.
``stage.ocm_mv``: mean 4.10 mV, standard deviation 11.27 mV, from -22.40 to 25.75 mV.

The record was made by::

   make stage-mismatch on commit c216a5b (signoff sim signoff/cromdac.toml stage --corner ss_bcs_hot --at vdd=1.14 --at temp=105 --samples 30 -j 6 --out build/signoff/stage-mismatch)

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
     - 6.274
     - 0
     - 15.71
     - -0.09
     - 0.635
     - 2.5464
     - no
   * - 2
     - 8.804
     - 0
     - 3.36
     - 0.28
     - 0.678
     - 2.9027
     - no
   * - 3
     - 8.422
     - 0
     - 11.24
     - -0.03
     - 3.127
     - 2.9217
     - no
   * - 4
     - 15.530
     - 0
     - -22.40
     - 1.08
     - 2.120
     - 2.4027
     - no
   * - 5
     - 6.905
     - 0
     - 4.28
     - 0.35
     - 0.670
     - 2.4545
     - no
   * - 6
     - 5.687
     - 0
     - -8.39
     - 0.60
     - 0.735
     - 2.5283
     - no
   * - 7
     - 1.903
     - 0
     - 3.44
     - 0.28
     - 1.260
     - 2.7632
     - yes
   * - 8
     - 8.025
     - 0
     - -4.40
     - 0.34
     - 1.041
     - 2.7334
     - no
   * - 9
     - 2.285
     - 0
     - 11.47
     - -0.04
     - 0.481
     - 2.9081
     - yes
   * - 10
     - 4.860
     - 0
     - -7.85
     - 0.59
     - 0.881
     - 2.5015
     - no
   * - 11
     - 3.018
     - 0
     - 7.89
     - 0.18
     - 1.686
     - 2.5250
     - yes
   * - 12
     - 6.544
     - 0
     - 12.38
     - 0.00
     - 2.139
     - 2.4172
     - no
   * - 13
     - 13.861
     - 0
     - 15.51
     - -0.11
     - 1.981
     - 2.6679
     - no
   * - 14
     - 2.076
     - 0
     - 18.08
     - -0.16
     - 1.269
     - 2.6650
     - yes
   * - 15
     - 1.777
     - 0
     - 7.97
     - 0.15
     - 1.353
     - 2.6791
     - yes
   * - 16
     - 4.375
     - 0
     - 16.23
     - -0.09
     - 1.098
     - 2.7497
     - no
   * - 17
     - 3.329
     - 0
     - 9.37
     - 0.09
     - 2.391
     - 2.8730
     - yes
   * - 18
     - 2.576
     - 0
     - 6.24
     - 0.22
     - 2.387
     - 2.6801
     - yes
   * - 19
     - 2.558
     - 0
     - -6.51
     - 0.52
     - 0.749
     - 2.4731
     - yes
   * - 20
     - 7.866
     - 0
     - -3.23
     - 0.28
     - 1.777
     - 2.7331
     - no
   * - 21
     - 10.696
     - 0
     - -8.62
     - 0.54
     - 1.397
     - 2.6679
     - no
   * - 22
     - 14.525
     - 0
     - 16.38
     - -0.19
     - 2.749
     - 2.9225
     - no
   * - 23
     - 2.032
     - 0
     - 4.18
     - 0.37
     - 1.841
     - 2.5716
     - yes
   * - 24
     - 5.815
     - 0
     - -8.85
     - 0.54
     - 0.662
     - 2.4802
     - no
   * - 25
     - 3.587
     - 0
     - 11.09
     - 0.07
     - 0.956
     - 2.6930
     - yes
   * - 26
     - 20.823
     - 0
     - 11.33
     - 0.01
     - 2.893
     - 2.5820
     - no
   * - 27
     - 1.912
     - 0
     - -13.16
     - 0.69
     - 0.840
     - 2.4531
     - yes
   * - 28
     - 6.339
     - 0
     - 6.06
     - 0.13
     - 2.233
     - 2.7683
     - no
   * - 29
     - 1.822
     - 0
     - 25.75
     - -0.54
     - 1.590
     - 2.7793
     - no
   * - 30
     - 8.001
     - 0
     - -11.60
     - 0.70
     - 2.329
     - 2.5699
     - no
