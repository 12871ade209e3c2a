Residue error over mismatch at ss_bcs_hot
=========================================

The stage bench over 4 fixed-seed mismatch samples at ss_bcs_hot (extracted core, this branch,
``doc/stage_mismatch.rst``) gave residue errors of 4.3, 17.4, 3.3 and 11.4 mV, against 2.6 mV
for the nominal run and the row's 3.9 mV. No code was bad and the p1 reset cleared every residue.

The cmstar bench gives each sample's input-referred OTA offset as a tenth of its differential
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
stage had not been run over mismatch before. The fix is an offset-cancelling amplification
phase or a larger input pair and folding sinks inside the drawn core, which is not built here.
