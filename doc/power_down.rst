Power-down
==========

With ``pd`` high the stage draws only leakage while the phases keep running at its pins. Every
leaf that carries current has its own clamp, and the logic stops the stage's own switches and
latches. After ``pd`` falls the bias restarts from its zero-current state and the CMFB brings the
output common mode back.

What pd does in each leaf
-------------------------

.. list-table::
   :header-rows: 1

   * - Leaf
     - With pd high
   * - bias
     - The core's PMOS gates go to vdd (Mk1) and its NMOS gates to vss (Mk2). The start-up
       pull-up Ms1 is off and su is held low (Mk3). vbn, vbnc and vcmb are clamped to vss, and
       vbp, vbpc, vcmi and the replica's rx to vdd. tbn and tbp are clamped too, so that pd also
       wins in test mode.
   * - ota (in the core)
     - cmc is pulled to vss (Mcl), and x1 and x2 are pulled to vdd (Mcx1, Mcx2, driven by a local
       inverter Mpi and Mni). Both halves of the second stage are off, so the outputs float.
   * - ladder
     - The string opens at its vrefn end (Msw, gate pdn).
   * - logic
     - ph1, ph1e and ph2 are held low and the comparator clock is gated, so no switch of the
       MDAC or the CMFB toggles and no latch fires while p1, p1e and p2 run.

The x1 and x2 clamps were added after the first pd run gave 26.6 uA at tt. With only cmc clamped,
x1 and x2 sat near vss and M2p and M2n held the outputs at vdd, and the next stage's sampling
capacitors were recharged from our supply at every clock
(``doc/failures/pd_output_stage.rst``).

Because the outputs float, their level in power-down is set by whatever they drive. In the pd
bench the next-stage copy keeps sampling and pulls them down to about 50 mV within about 1 us at
tt. When the next stage is powered down too, leakage takes them towards vdd, which is the state
the wake bench starts from.

Benches
-------

The pd and wake benches share ``benches/wake_deck.spice``, the stage bench's fixture with the
phases at 40 MHz and a fixed input of +0.49 V (a full-scale residue of +0.48 V). The operating
point is taken with pd high. x1 and x2 are left to their clamps and cmc starts at 0.5 V, so its
clamp must pull it down. The bias core keeps an .ic at zero current, because the operating point
needs it.

``benches/pd.sp`` starts the outputs at 0 V and ends where pd falls, at 155 ns. Its figure
pd.idd_ua is the sum of the magnitudes of the mean currents from the supply and the three
reference pins over the last two cycles, with the copy's ladder and VCM draw taken out.

``benches/wake.sp`` starts the outputs at the supply, lets pd fall 5 ns into the second p1 (30 ns)
and runs 1.3 us beyond. wake.time_ns is the later of two times from pd falling: the core
resistor's voltage, averaged over a period, within 1 % of its end value, and the output common
mode at the end of p2 within 5 mV of its end value.

Power-down current
------------------

All figures are from ``signoff sim signoff/cromdac.toml pd --corner CORNER --at vdd=1.2
--at temp=TEMP --samples 0`` on the extracted core and the other leaves' schematics, branch
modes-pd (tt at 27 C at b51afe7, the rest at 9366a31; the two differ only in the .ic of the bias
core). The limit is 5 uA at 27 C. The 105 C row is printed and gates nothing.

.. list-table:: pd.idd_ua at 1.2 V
   :header-rows: 1

   * - Process
     - 27 C
     - 105 C
   * - tt
     - 0.169 uA
     - 1.87 uA
   * - ss (ss_hot's passives)
     - 0.879 uA
     - 0.918 uA
   * - ff (ff_cold's passives)
     - 0.412 uA
     - 5.88 uA

The reference pins deliver under 0.03 uA everywhere, so the figure is the supply's. At ss and
27 C the operating point fails and ngspice's transient fallback, which drops the .ic lines, starts
the outputs at 0.2 V. Their slow discharge is inside that figure, so it is an upper bound. Started
from vdd, the same discharge gave 4.95 uA at tt, which is why the pd bench starts them at 0 V.

Wake-up
-------

.. list-table:: wake bench (``signoff sim signoff/cromdac.toml wake --corner CORNER --samples 0``, extracted core)
   :header-rows: 1

   * - Corner
     - wake.time_ns
     - bias_ns
     - ocm_ns
     - ocm_mv
   * - tt (b51afe7)
     - 219
     - 26.0
     - 219
     - -11.22
   * - ss_cold (9366a31)
     - no figure
     - 27.5
     - still moving
     - -13.0 at 1.3 us
   * - ff_cold (9366a31)
     - 219
     - 22.2
     - 219
     - -10.24

The limit of 1000 ns is met at tt and ff_cold and missed at ss_cold. There the bias is back
within 28 ns and the lines by about 200 ns, but the common mode approaches its end value with a
time constant of about 250 ns and is still moving 0.7 mV every 50 ns at the end of the run. The
cause is in ``doc/failures/wake_ss_cold_common_mode.rst``.

The end value that wake.py compares with is the wake run's own, at each corner. At tt it is
-11.22 mV from VCM, while the stage bench at tt (same branch) gives -7.09 mV at its 0.49 V
conversion. The two differ because the wake deck holds one full-scale input at every conversion,
while the stage bench changes the input between conversions. The reference is therefore the
settled common mode for this input and not yet the stage bench's value.

.. figure:: wake.png

   The wake bench at tt, extracted core, branch modes-pd at b51afe7 (``make wake-plot`` runs the
   same bench). From the top: pd and the stage's own phases around the fall of pd, the same over
   the whole run, the core resistor's voltage, cmc, vcmb and vcmi, and the output common mode
   with its samples at the end of p2.

In the plot the stage's phases, the comparator clock and the boot gate are still until pd falls
at 30 ns. The core resistor is back in the first cycle, with a short overshoot. cmc leaves vss
at once, overshoots and settles by about 150 ns, and vcmi is the slowest line, back by about
200 ns. The output common mode comes down from the supply and enters the 5 mV band at 219 ns.
