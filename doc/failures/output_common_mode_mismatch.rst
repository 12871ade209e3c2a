Output common mode past 20 mV on one mismatch sample
====================================================

The row output_common_mode_mismatch holds ``stage.ocm_mv`` within 20 mV of VCM on each of 4
fixed-seed samples at ss_bcs_hot. On the extracted core of 8a5423b sample 4 gave -22.40 mV. Its
own cmc* - vcmb is -7.57 mV against 4.31 mV nominal, 11.9 mV lower, and the stage moved its
common mode 1.8 times as far (``doc/common_mode.rst``, "Common mode over mismatch"). The OTA's input offset
adds at most 1.5 mV.

Cause
-----

The CMFB's refresh plates b1 and b2 sit on vcmb in p2 and on cmc in p1. Each cycle, every
capacitance on them other than Cr carries a charge in proportion to cmc - vcmb from one node to
the other, and the loop settles where the refresh capacitors make up for it. The output common
mode then sits at (cmc - vcmb) times 1 + (C_b,cmc + C_b,fixed) / Cr. On the core of 8a5423b
each plate had 10 to 12 fF to cmc and 11 to 15 fF to vss, the clocks and vcmb, against 25 fF of
Cr, so the factor was near 2:

.. list-table::
   :header-rows: 1

   * - Plate
     - To cmc (fF)
     - To vss (fF)
     - To the four clocks (fF)
     - To vcmb (fF)
   * - b1
     - 12.4
     - 3.4
     - 6.3
     - 1.7
   * - b2
     - 10.1
     - 5.4
     - 7.4
     - 1.8

Most of the coupling to cmc came from two places. The switch channels run the lines b2, cmc, b1
side by side, and the bottom-plate risers of the refresh capacitors, stacked above the sense
pair, pass in Metal4 under the sense capacitors' cmc plates.

Attempts
--------

Each attempt was extracted (``signoff extract signoff/core.toml core``, LVS matched) and run
through scratch copies of the nominal and sample 4 decks of the 8a5423b run, with the new core
in place of the old one, at ss_bcs_hot. A change of capacitor size reorders Magic's devices, so
the mismatch draws move to other devices and "sample 4" becomes another die. The factor is
therefore read for each die against its own cmc* - vcmb, from a static copy of its deck, as the
shift of the mean output common mode at the end of p1 over the 16 judged conversions.

.. list-table::
   :header-rows: 1

   * - Core
     - Factor
     - ocm_mv nominal (mV)
     - ocm_mv sample 4 (mV)
     - cmc* - vcmb of that sample 4 (mV)
   * - 8a5423b (Cr 25 fF, b on the bottom plate)
     - 1.80
     - 7.54
     - -22.40
     - -7.57
   * - 1: lines reordered to a2, b2, b1, ..., bbn, cmc, bbp, and b on the top plate
     - 1.66
     - 6.72
     - -21.79
     - -7.57
   * - 2: as 1, Cr 50 fF
     - 1.35
     - 4.19
     - -19.72
     - -7.23
   * - 3: lines as 8a5423b, b on the top plate, Cr 50 fF
     - 1.48
     - 4.71
     - -20.69
     - -7.23
   * - 3: as above, Cr 100 fF (adopted)
     - 1.24
     - 3.51
     - -14.36
     - -4.56

Attempt 1 took the coupling to cmc down to 3.6 and 3.5 fF, but the factor only to 1.66, because
the fixed capacitance, about 15 fF a plate, stays comparable with Cr. The top-plate riser of b1
now runs beside the voutn riser (3.4 fF). That coupling is one-sided, so the p1 level also
follows the previous residue by about 2 mV either way. Putting cmc between bbn and bbp gave it
0.8 fF to bbp and none to bbn, which moves the p1 level with the input. Attempt 2 kept the
reorder and doubled Cr. Attempt 3 kept the channels of 8a5423b, to leave the mdac lines'
neighbours as they were, and scaled Cr to 50 and then 100 fF. At 100 fF the factor is 1.24
and the nominal figure falls from 7.54 to 3.51 mV. The p1 level still follows the previous
residue by about 2 mV, which the larger Cr does not remove.

The refresh switches (0.5 / 0.13 um) now charge four times the capacitance in each phase. The
loop's fixed point does not depend on how far a refresh completes, and the drift over the judged
conversions stayed within 0.3 mV in the nominal and sample 4 runs at 100 fF.

Other rows with the adopted core
--------------------------------

With the 100 fF refresh capacitors the core stays DRC clean (kit KLayout deck, main and extra
rules, no density) and LVS matched. One run each on this branch, extracted core:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figures
   * - stage, ss_bcs_hot, 4 samples
     - ocm_mv -14.36 to 4.49 mV, drift -0.28 to -0.13 mV, reset at most 1.78 mV, no bad code
   * - stage, ss_bcs_hot nominal and at 1.2 V, 27 C
     - ocm_mv 3.51 mV, res_err_mv 1.71 mV, power 3.04 mW
   * - stage, tt (and at 1.14 V, 105 C)
     - ocm_mv -7.92 (-10.94) mV, res_err_mv 1.21 (1.40) mV, power 2.70 mW
   * - stage, ff_cold at 1.14 V, 105 C
     - ocm_mv -12.98 mV (-11.5 before), res_err_mv 1.49 mV
   * - stage, ss_cold
     - ocm_mv 5.70 mV (8.96 before), res_err_mv 1.27 mV, drift 1.77 mV
   * - settle, tt
     - err_mv 0.045 mV, final_err_mv 1.20 mV
   * - loop, tt
     - pm_deg 74.1, cm_pm_deg 135.7
   * - noise, tt at 105 C
     - vin_uv 283.8 uV rms

The smaller factor also lowers the CMFB's own offset, so the nominal output common mode moves
down: by 4.0 mV at ss_bcs_hot (same deck before and after), and by 3.3 mV at ss_cold and
1.5 mV at ff_cold, 1.14 V, 105 C against the last clean-clone CI run. The fast crossing with wcs passives at 1.14 V and
105 C, closest to the limit on that side, gave -16.75 mV against -17.0 mV before
(``signoff sim crossings/cromdac.toml stage --corner ff_wcs_hot_low``).

Not tried
---------

The replica's error cmc* - vcmb itself (cm_reference, sigma near 4 mV) is unchanged. Larger top
sources with M2p and Mr2 to match, or lower gm/Id in the loads, would act on that term, and were
not tried here. With the adopted factor, a die 3 sigma from the mean in cmc* - vcmb moves the
output common mode by about 15 mV.
