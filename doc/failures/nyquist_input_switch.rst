Input switches too slow at mid-rail when slow and cold
======================================================

The nyquist bench drives a -1 dBFS sine at 17.5 MHz and judges each residue against the input at
one fitted sampling instant (doc/nyquist.rst). At ss_cold the stage misses the nyquist_function
row with 47.3 mV of residue error against 3.9 mV, and the fitted delay is -532 ps, against
-172 ps at tt and -120 ps at ff_cold. The two largest errors, -46.3 and +47.3 mV, fall on the two
samples nearest zero (+/-44 mV of input), where the sine moves fastest (49 mV/ns) and both input
sides sit near 0.6 V. The errors follow the slope of the sine and change sign with it. No
decision falls outside the trip windows. With a static input the same stage gives 1.39 mV at
ss_cold (``signoff sim signoff/cromdac.toml stage --corner ss_cold``, this branch, extracted core).

The record of ``make nyquist`` (commit 9063ad1, extracted core) shows the same pattern wherever
the transistors are slow and the supply is low: 44.2 mV at ss_bcs_cold_low, 6.8 mV at ss_hot,
6.1 mV at ss_bcs_hot_low and 4.3 mV at ss_bcs_cold_high (1.26 V, -40 C). Every fast corner and
ss_bcs_hot_high meet the row.

Cause
-----

The bottom-plate input switches are CMOS transmission gates (20 um for Cf and 10 um for each Cs
half, L = 0.13 um) with their gates at the rails. At ss, 1.14 V and -40 C both devices have
almost no overdrive at 0.6 V. A DC sweep of the 20 um gate in a scratch deck (kit models, no
wiring) gives these on-resistances:

.. list-table::
   :header-rows: 1

   * - Input side
     - tt, 1.2 V, 27 C
     - ss, 1.14 V, -40 C
     - ss, 1.14 V, 105 C
     - ff, 1.26 V, -40 C
   * - 0.35 V
     - 68 ohm
     - 113 ohm
     - 105 ohm
     - 49 ohm
   * - 0.50 V
     - 142 ohm
     - 465 ohm
     - 263 ohm
     - 86 ohm
   * - 0.60 V
     - 259 ohm
     - 2275 ohm
     - 528 ohm
     - 134 ohm
   * - 0.70 V
     - 337 ohm
     - 750 ohm
     - 485 ohm
     - 189 ohm
   * - 0.85 V
     - 206 ohm
     - 258 ohm
     - 255 ohm
     - 158 ohm

Into 250 fF, the mid-rail value at ss_cold is a time constant of 0.57 ns, while near the peaks
each side sees a few hundred ohms. The bottom plates therefore lag the input by much more near the
zero crossings than near the peaks, and a lag that moves with the signal is an error that no
single delay can take out. The switch resistance alone, with the best single delay removed,
predicts the sign and the order of the errors over all 16 samples and about half their size
(22 mV at the zero crossings). The rest is not accounted for in detail. The extracted wiring and
the switches' own junctions add capacitance to the bottom plates that the estimate leaves out.

The other dynamic effects are smaller. The top-plate switch opens at a fixed voltage (vcmi), so
its charge injection does not follow the signal. The comparators sample at the pins without the
switch lag, so near the thresholds their instant leads the MDAC's by roughly 0.6 ns at ss_cold.
At 47 mV/ns that is about 28 mV of input, which adds to the comparators' offset inside the
+/-60 mV trip window. nyquist.bad_codes is zero in this run, which has no mismatch.

At tt the same mechanism is about 1 mV. The residue error there is 2.68 mV, of which a fit of
offset, gain and a step per code (0.50 mV, -2.3 mV per volt of residue and -0.36 mV times D, the
static errors that the stage bench shows too) leaves 1.2 mV that follows the slope of the sine.

Fix
---

Each side now has a bootstrap driver, the boot leaf (``xschem/boot.sch``), which drives the gates
of that side's three nmos input switches through the core ports bsp and bsn. While ph1 is low its
486 fF capacitor charges to vdd; while ph1 is high the capacitor sits between the input and the
switch gates, so the gates ride about 0.82 vdd above the input. Mon's gate follows the bottom of
the capacitor, and the gate pull-down has a cascode, so no device sees more than vdd across its
oxide. The pmos halves of the transmission gates stay on ph1n.

A scratch deck of the driver with the three switches and their capacitors gave these on-resistances
of the 20 um switch with its pmos, from 0.35 to 0.85 V of input:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate above the input
     - On-resistance
   * - tt, 1.2 V, 27 C
     - 0.96 to 1.00 V
     - 46 to 49 ohm
   * - ss, 1.14 V, -40 C
     - 0.92 to 0.96 V
     - 56 to 65 ohm
   * - ss, 1.14 V, 105 C
     - 0.92 to 0.96 V
     - 62 to 67 ohm
   * - ff, 1.26 V, -40 C
     - 1.01 to 1.05 V
     - 36 to 39 ohm

The first driver kept Mon's gate on the top plate through a pmos gated by the switch gate. When ph1
fell, that node floated below ground, Mon stayed on, and the gate pull-down drained the capacitor,
so the gates reached only 0.6 V above the input at tt and the switches were worse than before. A
pmos from vdd on ph1 now holds Mon's gate at vdd while ph1 is low.

The nyquist bench with the driver (``signoff sim signoff/cromdac.toml nyquist``, extracted core)
gave 1.93 mV at tt, 1.50 mV at ss_cold and 2.20 mV at ff_cold, with fitted delays of -97, -152 and
-83 ps, and no bad code. The stage bench at ss_cold gave 1.55 mV, the core stays DRC clean and LVS
matched, and its phase margin row holds (``signoff run signoff/core.toml``).
