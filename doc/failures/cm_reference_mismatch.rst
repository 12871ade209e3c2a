Common-mode reference short of 12 mV at 3 sigma
===============================================

The row cm_reference holds cmc* - vcmb within 12 mV as mean plus or minus 3 sigma over 30
fixed-seed samples. The replica of c57880e, single fingers of 0.5 to 1.5 um2, gave a mean of
-6.2 mV and a sigma of 13.1 mV at tt. The replica was then scaled up in steps, every device a
copy of the OTA device that it stands for, and the cmstar bench was run over 30 samples at tt
(bias schematic, extracted core):

.. list-table::
   :header-rows: 1

   * - Replica
     - Mean (mV)
     - Sigma (mV)
   * - one tenth of an OTA half, one second-stage finger (c57880e)
     - -6.2
     - 13.1
   * - one OTA half, 14 second-stage fingers
     - -5.3
     - 3.8
   * - one OTA half, 28 second-stage fingers, 29 load fingers
     - -1.2
     - 4.3
   * - one and a half OTA halves, 28 and 29 fingers
     - -0.7
     - 3.8

Sigma stopped falling near 4 mV. A sensitivity run at tt (each replica device's gate moved by
1 mV, scaled by the kit's Vt mismatch for its area) puts the replica's own Vt share at 3.4 mV
for one half with 14 fingers, with the sink alone at 2.6 mV: the cascode current is the sink's
265 uA less the input's 145 uA, so a sink error reaches rx 2.2 times over. The kit's length
mismatch (2 nm per instance, whatever its area) adds 1.1 mV, and the OTA's own devices, whose
first-stage common mode moves cmc* itself, about 2.5 mV. A larger replica only takes out the
first of these, at 265 uA a half.

The branch keeps one OTA half with 28 and 29 second-stage fingers. Over 30 samples the row
gives -13.6 to 11.2 mV at tt, -9.8 to 14.1 mV at ss_cold and -12.8 to 12.4 mV at ss_hot, and so
misses by up to 2.1 mV. The remaining paths are a larger OTA first stage (sink and top sources)
inside the drawn core, or a replica that senses the OTA's own first-stage common mode.
