Test-path gain over mismatch
============================

``testgain.err_pct`` for 30 fixed-seed mismatch samples at tt, 1.2 V and 27 C, on
the drawn core's C-only extraction and the other leaves' schematics. The tester procedure
computes the gain at the pins from the three calibration positions and the forced-code
readings, and the figure compares it with the gain measured on the residue nodes. Sample N
uses seed N.

30 of 30 samples lie within +/-0.2 %.
The mean is 0.033 %, the standard deviation 0.037 % and the largest magnitude 0.111 %.

The record was made by::

   make testgain-mismatch TESTGAIN_JOBS=3 (signoff sim signoff/cromdac.toml testgain --corner tt --samples 30 -j 3 --out build/signoff/testgain-mismatch)

.. list-table::
   :header-rows: 1

   * - Sample
     - err_pct (%)
     - Internal gain
     - Gain at the pins
     - DAC step (mV)
     - Within the limit
   * - 1
     - 0.0729
     - 1.99657
     - 1.99802
     - 498.374
     - yes
   * - 2
     - 0.0508
     - 1.99442
     - 1.99543
     - 497.193
     - yes
   * - 3
     - -0.0271
     - 1.99745
     - 1.99691
     - 497.921
     - yes
   * - 4
     - 0.0271
     - 1.99922
     - 1.99976
     - 498.814
     - yes
   * - 5
     - 0.0245
     - 1.99660
     - 1.99708
     - 497.602
     - yes
   * - 6
     - -0.0242
     - 1.99894
     - 1.99845
     - 498.127
     - yes
   * - 7
     - -0.0095
     - 1.99737
     - 1.99718
     - 498.025
     - yes
   * - 8
     - 0.0465
     - 1.99747
     - 1.99839
     - 498.548
     - yes
   * - 9
     - -0.0345
     - 1.99889
     - 1.99820
     - 498.448
     - yes
   * - 10
     - 0.0175
     - 1.99883
     - 1.99918
     - 498.901
     - yes
   * - 11
     - 0.0394
     - 1.99840
     - 1.99918
     - 498.904
     - yes
   * - 12
     - 0.0960
     - 2.00091
     - 2.00283
     - 500.151
     - yes
   * - 13
     - 0.0170
     - 1.99763
     - 1.99797
     - 498.372
     - yes
   * - 14
     - 0.0057
     - 1.99594
     - 1.99605
     - 497.526
     - yes
   * - 15
     - 0.0849
     - 1.99851
     - 2.00021
     - 499.334
     - yes
   * - 16
     - 0.0248
     - 1.99618
     - 1.99667
     - 497.754
     - yes
   * - 17
     - 0.0340
     - 1.99846
     - 1.99914
     - 498.597
     - yes
   * - 18
     - -0.0034
     - 1.99674
     - 1.99667
     - 497.883
     - yes
   * - 19
     - 0.0408
     - 1.99950
     - 2.00032
     - 499.551
     - yes
   * - 20
     - 0.0347
     - 1.99703
     - 1.99772
     - 498.187
     - yes
   * - 21
     - 0.0498
     - 1.99754
     - 1.99854
     - 498.487
     - yes
   * - 22
     - -0.0304
     - 1.99790
     - 1.99730
     - 498.032
     - yes
   * - 23
     - 0.0915
     - 1.99770
     - 1.99953
     - 499.230
     - yes
   * - 24
     - 0.0528
     - 1.99593
     - 1.99699
     - 497.630
     - yes
   * - 25
     - 0.0518
     - 1.99624
     - 1.99728
     - 498.027
     - yes
   * - 26
     - 0.1110
     - 1.99693
     - 1.99915
     - 498.910
     - yes
   * - 27
     - 0.0511
     - 1.99861
     - 1.99963
     - 498.751
     - yes
   * - 28
     - 0.0351
     - 1.99944
     - 2.00014
     - 499.068
     - yes
   * - 29
     - 0.0422
     - 1.99785
     - 1.99869
     - 498.535
     - yes
   * - 30
     - 0.0192
     - 1.99763
     - 1.99801
     - 498.262
     - yes
