Test-path gain over mismatch
============================

``testgain.err_pct`` for 30 fixed-seed mismatch samples at tt, 1.2 V and 27 C, on
the schematics of every leaf. The tester procedure computes the gain at the pins from the
three calibration positions and the forced-code readings, and the figure compares it with
the gain measured on the residue nodes. Sample N uses seed N.

30 of 30 samples lie within +/-0.2 %.
The mean is 0.026 %, the standard deviation 0.041 % and the largest magnitude 0.125 %.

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
     - -0.0211
     - 1.99811
     - 1.99769
     - 497.619
     - yes
   * - 2
     - 0.0449
     - 1.99526
     - 1.99615
     - 497.285
     - yes
   * - 3
     - 0.0149
     - 1.99425
     - 1.99455
     - 496.941
     - yes
   * - 4
     - 0.1252
     - 1.99638
     - 1.99888
     - 498.632
     - yes
   * - 5
     - 0.0769
     - 1.99701
     - 1.99854
     - 498.139
     - yes
   * - 6
     - 0.0359
     - 1.99654
     - 1.99726
     - 497.552
     - yes
   * - 7
     - -0.0224
     - 1.99394
     - 1.99350
     - 496.352
     - yes
   * - 8
     - 0.0425
     - 1.99704
     - 1.99789
     - 498.032
     - yes
   * - 9
     - 0.0032
     - 1.99634
     - 1.99640
     - 497.488
     - yes
   * - 10
     - -0.0295
     - 1.99725
     - 1.99666
     - 497.316
     - yes
   * - 11
     - 0.0136
     - 1.99577
     - 1.99604
     - 497.287
     - yes
   * - 12
     - -0.0056
     - 1.99712
     - 1.99700
     - 497.469
     - yes
   * - 13
     - 0.0621
     - 1.99649
     - 1.99773
     - 498.022
     - yes
   * - 14
     - -0.0106
     - 1.99743
     - 1.99722
     - 497.484
     - yes
   * - 15
     - 0.0379
     - 1.99885
     - 1.99961
     - 498.637
     - yes
   * - 16
     - -0.0205
     - 1.99544
     - 1.99503
     - 496.776
     - yes
   * - 17
     - -0.0023
     - 1.99680
     - 1.99676
     - 497.634
     - yes
   * - 18
     - -0.0119
     - 1.99460
     - 1.99436
     - 496.500
     - yes
   * - 19
     - 0.0988
     - 1.99403
     - 1.99600
     - 497.454
     - yes
   * - 20
     - -0.0382
     - 1.99634
     - 1.99558
     - 497.125
     - yes
   * - 21
     - 0.0298
     - 1.99575
     - 1.99634
     - 497.432
     - yes
   * - 22
     - -0.0070
     - 1.99596
     - 1.99582
     - 497.218
     - yes
   * - 23
     - 0.0139
     - 1.99558
     - 1.99586
     - 497.179
     - yes
   * - 24
     - 0.0646
     - 1.99630
     - 1.99759
     - 497.994
     - yes
   * - 25
     - 0.0468
     - 1.99442
     - 1.99535
     - 497.022
     - yes
   * - 26
     - 0.0968
     - 1.99676
     - 1.99870
     - 498.773
     - yes
   * - 27
     - 0.0325
     - 1.99672
     - 1.99737
     - 497.896
     - yes
   * - 28
     - 0.0054
     - 1.99689
     - 1.99700
     - 497.982
     - yes
   * - 29
     - 0.0638
     - 1.99873
     - 2.00001
     - 498.852
     - yes
   * - 30
     - 0.0313
     - 1.99681
     - 1.99743
     - 497.719
     - yes
