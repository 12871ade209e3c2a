Test-path gain over mismatch
============================

``testgain.err_pct`` for 30 fixed-seed mismatch samples at tt, 1.2 V and 27 C, on
the drawn core's C-only extraction and the other leaves' schematics. The tester procedure
computes the gain at the pins from the three calibration positions and the forced-code
readings, and the figure compares it with the gain measured on the residue nodes. Sample N
uses seed N.

30 of 30 samples lie within +/-0.2 %.
The mean is -0.006 %, the standard deviation 0.036 % and the largest magnitude 0.089 %.

The record was made by::

   make testgain-mismatch (signoff sim signoff/cromdac.toml testgain --corner tt --samples 30 -j 2 --out build/signoff/testgain-mismatch)

.. list-table::
   :header-rows: 1

   * - Sample
     - err_pct (%)
     - Internal gain
     - Gain at the pins
     - DAC step (mV)
     - Within the limit
   * - 1
     - 0.0369
     - 1.99657
     - 1.99730
     - 498.026
     - yes
   * - 2
     - 0.0034
     - 1.99442
     - 1.99449
     - 496.680
     - yes
   * - 3
     - -0.0697
     - 1.99745
     - 1.99606
     - 497.459
     - yes
   * - 4
     - -0.0094
     - 1.99922
     - 1.99903
     - 498.431
     - yes
   * - 5
     - -0.0185
     - 1.99660
     - 1.99623
     - 497.144
     - yes
   * - 6
     - -0.0695
     - 1.99898
     - 1.99759
     - 497.717
     - yes
   * - 7
     - -0.0298
     - 1.99737
     - 1.99677
     - 497.863
     - yes
   * - 8
     - 0.0138
     - 1.99747
     - 1.99774
     - 498.170
     - yes
   * - 9
     - -0.0887
     - 1.99889
     - 1.99712
     - 497.868
     - yes
   * - 10
     - -0.0201
     - 1.99883
     - 1.99843
     - 498.503
     - yes
   * - 11
     - -0.0035
     - 1.99840
     - 1.99833
     - 498.448
     - yes
   * - 12
     - 0.0498
     - 2.00091
     - 2.00191
     - 499.698
     - yes
   * - 13
     - -0.0036
     - 1.99764
     - 1.99757
     - 498.132
     - yes
   * - 14
     - -0.0302
     - 1.99594
     - 1.99534
     - 497.169
     - yes
   * - 15
     - 0.0338
     - 1.99851
     - 1.99918
     - 498.822
     - yes
   * - 16
     - -0.0179
     - 1.99618
     - 1.99582
     - 497.290
     - yes
   * - 17
     - -0.0004
     - 1.99851
     - 1.99851
     - 498.264
     - yes
   * - 18
     - -0.0392
     - 1.99674
     - 1.99596
     - 497.491
     - yes
   * - 19
     - 0.0129
     - 1.99950
     - 1.99976
     - 499.221
     - yes
   * - 20
     - 0.0054
     - 1.99703
     - 1.99714
     - 497.860
     - yes
   * - 21
     - 0.0110
     - 1.99754
     - 1.99776
     - 498.032
     - yes
   * - 22
     - -0.0669
     - 1.99788
     - 1.99654
     - 497.683
     - yes
   * - 23
     - 0.0418
     - 1.99775
     - 1.99859
     - 498.727
     - yes
   * - 24
     - 0.0098
     - 1.99597
     - 1.99617
     - 497.190
     - yes
   * - 25
     - 0.0057
     - 1.99624
     - 1.99636
     - 497.523
     - yes
   * - 26
     - 0.0614
     - 1.99693
     - 1.99816
     - 498.413
     - yes
   * - 27
     - 0.0103
     - 1.99859
     - 1.99880
     - 498.320
     - yes
   * - 28
     - 0.0077
     - 1.99944
     - 1.99959
     - 498.734
     - yes
   * - 29
     - 0.0128
     - 1.99785
     - 1.99810
     - 498.252
     - yes
   * - 30
     - -0.0305
     - 1.99759
     - 1.99699
     - 497.726
     - yes
