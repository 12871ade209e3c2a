Residue error over mismatch at ss_bcs_hot
=========================================

The stage bench over 4 fixed-seed mismatch samples at ss_bcs_hot (extracted core, the first
record of ``make stage-mismatch``, made before the bootstrapped input switches) gave residue
errors of 4.3, 17.4, 3.3 and 11.4 mV, against 2.6 mV for the nominal run and the row's 3.9 mV. No
code was bad and the p1 reset cleared every residue.

The cmstar bench gives each sample's input-referred OTA offset as ten times its differential
output, since it feeds ten times that output back to the summing nodes. At ss_bcs_hot the
samples have:

.. list-table::
   :header-rows: 1

   * - Sample
     - OTA input offset (mV)
     - stage.res_err_mv (mV)
   * - 1
     - not found (the three-step search then stopped 26 uV off)
     - 4.3
   * - 2
     - -6.6
     - 17.4
   * - 3
     - -0.6
     - 3.3
   * - 4
     - 3.8
     - 11.4

The residue error follows twice the offset plus the nominal error, as expected for an MDAC whose
Cs and Cf are equal and which has no offset cancellation. The OTA is the same as at c57880e and
the replica lies outside the differential path, so the error is not new with the replica. The
stage had not been run over mismatch before.

Where the offset comes from
---------------------------

A scratch operating-point deck (the cmstar bench's differential loop, schematic core, tt) moved
each OTA device's gate by 1 mV and its length by 2 nm, one at a time, and read the input-referred
offset. Scaled by the kit's mismatch parameters (Vt: 3.9 mV um for nmos, 2.2 mV um for pmos,
over the square root of the area; length: 2 nm an instance, whatever its area), one sigma of each
pair gives:

.. list-table::
   :header-rows: 1

   * - Devices
     - Offset per mV of Vt
     - Vt share (mV, pair)
     - Length share (mV, pair)
   * - input pair M1, M2 (40 / 0.13 um)
     - 1.00
     - 1.36
     - 1.80
   * - folding sinks Mn1, Mn2 (30.8 / 0.5 um)
     - 1.35
     - 1.90
     - 0.17
   * - top sources Mp1a to Mp2b (14.4 / 0.2 um)
     - 0.35
     - 0.92
     - 0.28
   * - cascodes, second stage, loads
     - 0.12 or less
     - 0.35
     - 0.06

Together that is about 3.1 mV on the schematic, where each instance draws one length. The
extraction splits every finger into its own device, so the length share of the input pair falls
by the square root of its ten fingers there. Holding four samples within 3.9 mV beside the 1 to
2.6 mV of nominal error needs an offset sigma of about 0.35 mV.

Attempts
--------

Each attempt ran on a scratch copy of this branch's schematic core; none is in the product.

1. Larger input pair and folding sinks. Both pairs at twice the length and twice the width (four
   times the area) took the offset over 30 fixed-seed samples at tt (the scratch deck above with
   the kit's mismatch models) from a sigma of 3.51 mV to 1.79 mV, half the way that sizing can
   go. The residue would still spread by about 2.3 x 3 x 1.8 = 12 mV, and the input pair at
   0.26 um has about four times the gate capacitance, which lowers the feedback factor from
   about 0.43 to about 0.3 and costs settling and noise. Not adopted.
2. A nulling pair gated from the first-stage outputs. A small pmos pair with its drains on f1 and
   f2 and its gates held on capacitors, which p1e connects to x1 and x2, would store the offset
   in p1 (x1 and x2 released, the outputs still shorted). The operating points of the scratch
   deck put x between 0.50 V (ss, 1.14 V, -40 C) and 0.72 V (ff, 1.26 V, -40 C), so the pair's
   common source would sit at 1.05 to 1.18 V and leave its tail 0.07 to 0.12 V. An nmos pair on
   the top nodes t1 and t2 would leave its tail about 0.05 V at ss_cold. Stopped at the
   operating point.
3. The same pair behind a switched-capacitor level shift. Per side, a capacitor is charged to
   VCM - vcmi in p2 and set between x and the pair's gate in p1e, beside a hold capacitor to
   vss, so the gates sit near vcmi. The sinks were widened by the pair's current and the
   equaliser Men/Mep was removed. With the pair at 0.4 of the input pair and both capacitors at
   6.4 um, the stage bench at tt gave 5.02 mV against 0.62 mV for the unchanged schematic core.
   The Miller capacitors kick x1 - x2 by a few hundred mV when p1 shorts the outputs, and the
   null loop, at about 3 ns a time constant, is still settling from that kick when p1e falls,
   so the stored value carries the previous residue.
4. The same with the pair at 0.8 of the input pair and a 4 um hold capacitor, for a null loop
   about five times faster. At tt the stage gave 1.15 mV (0.62 mV unchanged) and 3.17 mW. At
   ss_bcs_hot it gave 3.21 mV nominal (1.02 mV unchanged), and over 4 fixed-seed samples 3.06,
   4.15, 4.11 and 3.00 mV, two above 3.9 mV. A line fit of each run's 16 residue errors leaves
   offsets under 1 mV, so the offset is gone, but the gain error grows from -2.0 mV/V (unchanged,
   nominal) to -3.6 mV/V (nominal) and -3.3 to -5.9 mV/V (samples), and an irregular part of 0.6 to 1.0 mV rms stays (0.02 mV unchanged): the null
   still carries some of the kick. The output common mode moved by about 25 mV because the
   replica did not copy the new pair. Not adopted.

5. Attempt 4 with an equalising window. Men/Mep short x1 and x2 for the first 2.4 ns of p1 and
   the null window runs from 2.75 ns to the fall of p1e. The logic has no such phases, so two
   bench pulse sources with 0.1 ns edges drove them in the scratch deck. At tt the stage gave
   1.44 mV, with the irregular part down to 0.12 mV rms. Over the 4 samples at ss_bcs_hot it gave
   1.81, 4.08, 5.26 and 2.53 mV: the offsets stay under 1.4 mV and the irregular part near
   0.2 mV rms, but the gain error spreads from -3.0 to -7.8 mV/V, against -2.0 mV/V for the
   unchanged core at nominal, so two samples still miss. The wider folding sinks and the pair's
   drains on f1 and f2 lower the first stage's output resistance, and on a mismatched die the
   held null moves the first stage off its balanced operating point. Not adopted.

The offset can be cancelled, but the null costs loop gain that the stage at ss_bcs_hot does not
have to spare (the stretch row ota_dc_gain is already missed there). A null that leaves the gain
alone, for example one that trims the top sources' gates instead of adding current at f1 and f2,
together with the equalising window in the logic, its own stability bench, the noise that p1
stores on the hold capacitors, a replica that copies it and its devices in the drawn core, is not
built, so the row function_mismatch stays open.
