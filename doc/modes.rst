Power-down and half rate
========================

The stage has two mode pins, held by the integrator: ``pd`` turns the stage off, and ``half``
runs it at 20 MS/s at a lower power. Both are plain CMOS inputs, and ``pd`` overrides ``half``.
The controller drives neither.

What follows the rate
---------------------

Before the currents were split, the stage as built for 40 MS/s was run once at 20 MS/s (the same
phases in a 50 ns period, ``half`` still without effect) to see how much of its power follows
the rate. At tt, 1.2 V and 27 C on the extracted core:

.. list-table::
   :header-rows: 1

   * - Run
     - Power
   * - ``stage`` at 40 MS/s (``signoff sim signoff/cromdac.toml stage --corner tt``, da5fdbb)
     - 2.695 mW
   * - ``stage_half`` at 20 MS/s (``signoff sim signoff/cromdac.toml stage_half --corner tt``, da5fdbb)
     - 2.637 mW
   * - ``rate`` bench, both rates in one deck (four conversions each)
     - 2.696 mW and 2.639 mW

Halving the rate saves only 0.058 mW, so the part that follows the rate (switch gates, phase
buffers, comparators, capacitor charging from the references) is about 0.12 mW at 40 MS/s, 4 %
of the total. The other 2.58 mW is bias current. A 20 MS/s mode at 55 % of the power must
therefore cut static current: the OTA's currents, its replica and the bias branches that feed
only the OTA are halved, while the bias core, the comparators, the CMFB, the ladder and the test
path stay as they are.
