Output common mode
==================

The OTA's switched-capacitor CMFB (``xschem/cmfb.sch``) refreshes its two 100 fF capacitors to
VCM - vcmb in p2 and sets them beside the 50 fF sense capacitors in p1. In steady state the sense
capacitors then hold VCM - vcmb, and the output common mode settles at VCM + (cmc* - vcmb), where
cmc* is the control voltage that the second stage needs for a 0.6 V output. The loop gain makes
the output follow that level. It does not reduce the replica's error cmc* - vcmb, which reaches
the output at least one for one (1.24 times on the drawn core, see "Common mode over mismatch"),
so vcmb must be made by a replica that matches the OTA.

At ss_hot the second stage keeps about 85 mV (PMOS) and 82 mV (NMOS) above saturation at a
full-scale residue, which leaves room for 20 mV of common-mode error. We budget it in two lines:

.. list-table::
   :header-rows: 1

   * - Line
     - Figure
     - Row
   * - the running stage's own offset at a full-scale residue, nominal
     - ``stage.ocm_mv``
     - output_common_mode, output_common_mode_ff_hot_low: within 20 mV
   * - the replica's error over mismatch
     - ``cmstar.offset_mv``
     - cm_reference: mean +/- 3 sigma within 12 mV over 30 samples at tt, ss_cold and ss_hot
   * - both together over mismatch
     - ``stage.ocm_mv``
     - output_common_mode_mismatch: every one of 4 samples at ss_bcs_hot within 20 mV

Replica
-------

The replica in ``xschem/bias.sch`` is a copy of one OTA half, device for device, with the same
lengths and finger widths as the devices in ``xschem/ota.sch``:

.. list-table::
   :header-rows: 1

   * - Replica
     - Copies
     - Size (W / L, fingers)
     - Current at tt
   * - Mrt
     - half of Mtail
     - 24 / 0.3 um, 10
     - 145 uA
   * - Mri (gate at vcmi)
     - M1
     - 40 / 0.13 um, 10
     - 145 uA
   * - Mrn
     - Mn1
     - 30.8 / 0.5 um, 10
     - 265 uA
   * - Mrnc
     - Mnc1
     - 24 / 0.3 um, 10
     - 120 uA
   * - Mrpc
     - Mpc1
     - 72 / 0.3 um, 20
     - 120 uA
   * - Mrp (diode through Mrpc, sets rx)
     - Mp1a and Mp1b together
     - 28.8 / 0.2 um, 12
     - 120 uA
   * - Mr2 (gate at rx)
     - M2p
     - 67.2 / 0.2 um, 28
     - 280 uA
   * - Mrl (diode, gives vcmb)
     - Ml1, one finger more
     - 29 / 0.8 um, 29
     - 280 uA

rx sits at the OTA's first-stage common mode, Mr2 carries the second stage's current, and Mrl
turns it into the cmc level. The replica's output node is the diode Mrl at about 0.52 V, not the
OTA's 0.6 V output, so Mr2 sees 70 to 80 mV more drain voltage than M2p and Mrl less than Ml1.
With 28 load fingers that left vcmb 4.9 to 5.8 mV above cmc* at tt, ss_hot and ff_cold and 1.6 mV
at ss_cold. The 29th load finger takes out 8 mV of that, and the nominal error is now within
2.2 mV at every locked corner (cmstar bench, bias schematic and extracted core, this branch):

.. list-table::
   :header-rows: 1

   * - Corner
     - vcmb (mV)
     - cmc* - vcmb (mV)
   * - tt
     - 522.0
     - -0.92
   * - ss_hot
     - 534.8
     - 0.12
   * - ss_cold
     - 574.4
     - 2.20
   * - ff_cold
     - 512.8
     - -1.48

The replica draws 265 uA in its first stage and 280 uA in its second, against 36 uA in the
single-finger replica of c57880e. At 1.2 V and 27 C the stage's power went from 1.93 to 2.68 mW
at tt and from 2.36 to 3.28 mW at ff_cold, against the 4.0 mW of the power row (stage bench,
extracted core).

The cmstar bench
----------------

``benches/cmstar.sp`` holds the stage's core in the p2 state with code 0 and finds cmc* from
operating points only. Bench-only sources stand in for the capacitors at DC: the summing nodes
sit at vcmi with ten times the differential output fed back, so that a mismatch sample keeps its
outputs together, and cmc is held at vcmb plus a trim. Newton steps on the trim, with the slope
from a 1 mV step, put the output common mode within 10 uV of VCM (at most eight steps, and the
run fails beyond 0.1 mV), and the deck prints
``offset_mv`` (cmc* - vcmb) and ``vcmb_mv``. A run takes 3.8 s of CPU.

Over 30 fixed-seed samples the replica's error is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
   * - tt
     - -1.23
     - 4.14
     - -13.6
     - 11.2
   * - ss_cold
     - 2.12
     - 3.98
     - -9.8
     - 14.1
   * - ss_hot
     - -0.17
     - 4.21
     - -12.8
     - 12.4

The row misses by up to 2.1 mV. About 2.5 mV of the 4 mV sigma comes from the OTA's own first
stage, which moves cmc* itself, and the kit's length mismatch of the short replica devices adds
1.1 mV whatever their area, so a larger replica gains little (``doc/failures/cm_reference_mismatch.rst``).

Running stage against the static decks
--------------------------------------

The stage bench judges the output common mode at the end of p2 (p2e falling), the instant at
which the next stage samples, and ``stage.ocm_mv`` is the value furthest from VCM over the
conversions with a full-scale residue (ideal residue at least 0.45 V). The static decks (loop,
noise, cmstar) see the p2 operating point at zero residue. At tt on the extracted core the
running stage lies further from VCM than the static point:

.. list-table::
   :header-rows: 1

   * - Output common mode - VCM (mV)
     - c57880e
     - This branch
   * - static, cmc* - vcmb (cmstar)
     - -6.2
     - -0.9
   * - static, full-scale residue (first cmstar deck, 0.5 V differential)
     - -7.6
     - -2.4
   * - end of p1, outputs shorted
     - -9.7
     - 6.0
   * - end of p2, zero residue
     - -13.9
     - 2.1
   * - end of p2, residue -0.5 V
     - -13.4 to -14.1
     - 0.8 to 1.9
   * - end of p2, residue +0.5 V
     - -19.4 to -19.8
     - -4.3 to -4.9

The second stage's own current at a full-scale swing moves the static point by only 1.5 mV. The
rest is dynamic, and it comes from the common-mode transient of p2, seen in the plot below
(stage bench at tt, extracted core, this branch; conversion 23, residue +0.5 V). When p2 starts,
the switches kick the common mode by about -50 mV, and while the outputs slew apart it rises
40 mV above VCM and then falls to -6 mV. It recovers from there with a time constant near 20 ns,
longer than p2, and is still at -4.3 mV when p2e falls, 10 mV under its p1 level. The recovery
is slow because in p2 cmc floats: the sense capacitors (2 x 50 fF) drive it against the gates of
the load devices Ml1 and Ml2 (about 0.4 pF), and cmc moves by only 0.2 of the output common mode
(1.9 mV of cmc against 9.9 mV of output from the end of p1 to the end of p2 in conversion 23), so
the common-mode loop keeps about a fifth of its gain in p2. On the core's schematic (stage at tt
with the replica of c57880e) the transient is symmetric: a residue of either sign ends 2.5 mV
below the zero-residue level (-13.0 to -13.7 against -10.7 mV). On the extracted core a positive residue ends 6 mV lower still, while a negative one
does not, so the drawn core's parasitics add a one-sided part.

.. image:: figures/stage_common_mode.png

Two other suspects were measured and ruled out. The replica's vcmb is kicked by 43 mV when the
CMFB's refresh switches close at the start of p2, but it is back within 0.2 mV of its static
level (527.1 against 527.3 mV, stage at tt with the replica of c57880e and vcmb written to the
table) when the refresh capacitors are let go, so the replica's output impedance adds no error.
The second stage's current at a full-scale swing is the 1.5 mV of the static rows above.

The p1 level itself is not the static one either: -9.7 against -6.2 mV with the replica of
c57880e and 6.0 against -0.9 mV with this branch's. The CMFB balances the sense capacitors'
voltage averaged over the conversion mix at the instant p1 begins, so the level that it holds
depends on the p2 transients of every residue, and the larger replica also loads the OTA's bias
lines (vbp, vbn, vbnc, vbpc) with ten to twenty times more gate capacitance. Which of the two
moved the p1 level by the 10 mV that the static offset does not account for was not found.

Results
-------

``stage.ocm_mv`` on the extracted core, nominal (stage bench, this branch):

.. list-table::
   :header-rows: 1

   * - Corner
     - c57880e (mV)
     - This branch (mV)
   * - tt
     - -19.8 (-19.4 at the last conversion)
     - -4.95
   * - tt, 1.14 V, 105 C
     - -24.1 (last conversion)
     - -9.4
   * - ss_bcs_hot
     - not run
     - 8.1
   * - ff_cold, 1.14 V, 105 C
     - -30.1 (last conversion)
     - -11.5
   * - ff, wcs, 1.14 V, 105 C (crossings)
     - -35.1 (last conversion)
     - -16.8

Over mismatch the first record (4 samples at ss_bcs_hot, before the bootstrapped switches)
put the output common mode from -16.5 to 19.9 mV against 8.1 mV nominal, wider than the 4 mV
sigma of cmc* - vcmb predicts, and the residue errors at 3.3 to 17.4 mV, which fails the function
row by far although no code is bad. The residue error is the OTA's input-referred offset, which
the MDAC passes to the residue twice over (``doc/failures/stage_mismatch_offset.rst``). Why the
common mode spread so far is taken up in the next section. With the fix described there,
``make stage-mismatch`` over 30 samples (``doc/stage_mismatch.rst``, commit 4bd3720) puts every
sample's output common mode between -14.4 and 16.2 mV.

Common mode over mismatch
-------------------------

The stage bench over its 4 fixed-seed samples at ss_bcs_hot (extracted core at 8a5423b,
``signoff sim signoff/cromdac.toml stage --corner ss_bcs_hot --samples 4 -j 2``) gives
``stage.ocm_mv`` of 15.71, 3.36, 11.24 and -22.40 mV against 7.54 mV nominal, as in the last
clean-clone CI run. We split each sample in two. The static part is that die's cmc* - vcmb,
found by a scratch copy of the sample's own deck (same netlist and seed) that holds the stage in
the p2 state with the cmstar bench's DC feedback and searches cmc. The dynamic part is what the
nominal run adds at the end of p2: +1.3 mV after a residue of +0.5 V and +7.5 mV after -0.5 V.
The levels at the end of p1 and p2 come from the run's own waveform tables.

.. list-table::
   :header-rows: 1

   * - Sample
     - ocm_mv (mV)
     - Output CM, end of p1 (mV)
     - cmc* - vcmb, static (mV)
     - OTA input offset (mV)
   * - nominal
     - 7.54
     - 12.2
     - 4.31
     - 0
   * - 1
     - 15.71
     - 20.5
     - 8.91
     - 1.8
   * - 2
     - 3.36
     - 8.1
     - 2.15
     - -3.2
   * - 3
     - 11.24
     - 16.3
     - 6.69
     - 2.7
   * - 4
     - -22.40
     - -9.9
     - -7.57
     - 5.6

The p1 level moves 1.7 to 1.9 times as far as the static part does (sample 4: -22.1 mV for
-11.9 mV), not once as the first section assumes, and the p2 transient then adds the nominal
dynamic part, plus 1.5 mV more for sample 4. A fit over the four samples leaves at most 0.15 mV of
common mode per mV of input offset, so sample 4's 5.6 mV offset explains at most its last 1.5 mV.
Sample 4 fails because its static error, 11.9 mV below nominal, is amplified almost twice.

The factor comes from the CMFB's refresh plates b1 and b2, which sit on vcmb in p2 and join cmc
in p1. Every capacitance on them other than the refresh capacitor itself carries a charge in
proportion to cmc - vcmb from one phase into the other, so the loop settles at::

   output CM - VCM = (cmc - vcmb) * (1 + (C_b_cmc + C_b_fixed) / Cr)

in place of cmc - vcmb. On the drawn core each plate has 10 to 12 fF to cmc, where the
channel lines b2, cmc, b1 run side by side and the plates' Metal4 risers pass under the sense
capacitors' cmc plates, and about 12 fF to vss, the clocks and vcmb, against 25 fF of Cr. Two
checks agree with this. Over the nominal run and the four samples the CMFB's error at the end of
p1, (output CM - VCM) - (cmc - vcmb), equals cmc* - vcmb + 4.9 mV within 0.2 mV. A scratch run of
the nominal deck with the loads' gates 5 mV above cmc, which lowers cmc* by 5 mV and touches
nothing else, moved the p1 level by -9.2 mV. The attempts to bring the factor down are in
``doc/failures/output_common_mode_mismatch.rst``.

The refresh capacitors are now 100 fF (8.2 um), four times the parasitics that each plate
carries, with the MIM top plate on b1 and b2 so that their risers stay clear of the sense
capacitors' cmc plates (attempt 3 of that note). The factor falls to 1.24, and the stage bench
over the same 4 seeds (extracted core, ``signoff sim signoff/cromdac.toml stage --corner ss_bcs_hot --samples 4 -j 2``,
this branch) gives:

.. list-table::
   :header-rows: 1

   * - Sample
     - ocm_mv (mV)
     - res_err_mv (mV)
   * - nominal
     - 3.51
     - 1.71
   * - 1
     - -4.32
     - 3.21
   * - 2
     - -7.79
     - 6.69
   * - 3
     - 4.49
     - 6.58
   * - 4
     - -14.36
     - 3.92

The larger capacitors change the order of Magic's devices, so these are other dies than the
samples of 8a5423b: sample 4 now has cmc* - vcmb = -4.56 mV. For the die that failed (-7.57 mV)
the factor of 1.24 predicts about -18 mV. The residue errors still miss the function row, which
is the OTA's input offset (``doc/failures/stage_mismatch_offset.rst``), not the common mode. The
top plate of b1 couples 3.4 fF to voutn, so the level at the end of p1 follows the previous
residue by about 2 mV either way.
