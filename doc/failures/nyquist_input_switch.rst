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

Not made here, since the switches lie inside the drawn core. A bootstrapped NMOS input switch
holds the gate at the source plus the supply, so its resistance no longer depends on the signal.
One bootstrap circuit a side can drive the gates of that side's three bottom-plate switches,
which share the input as their source. In the same scratch deck a 20 um NMOS with its gate
1.14 V above its source gives 35 to 41 ohm from 0.35 to 0.85 V at ss_cold. That moves the lag
by about 1.5 ps over the swing, which is about 0.15 mV of residue error at the zero crossings.

To check the cause on the whole stage we reran the nyquist decks of the record at tt and ss_cold
with one scratch change to the extracted core's netlist: every NMOS finger of the input switches
had its gate driven by a behavioural source at the input plus the supply while ph1 is high, and
every PMOS finger was held off. This is an ideal bootstrap, a diagnosis and no circuit. The
residue error fell from 47.3 to 1.58 mV at ss_cold (fitted delay -135 ps) and from 2.68 to
2.10 mV at tt (-87 ps). What remains is the static error. A fit of offset, gain and a step per
code leaves under 0.1 mV at both corners, so the whole dynamic part came from the input switches.

Wider transmission gates are no way out. Bringing the mid-rail lag within 20 ps of the lag at
the sides would take about 28 times the present width, and the junction capacitance and charge
injection of such switches would be comparable with the 250 fF plates. The specification lists a
bootstrapped input switch as later work. It changes mdac.sch and layout/core.tcl together, and
the settle, loop, noise, stage and nyquist benches must be rerun.
