Stage model
===========

The stage model (``model/cromdac_stage.sv``) is a real-number SystemVerilog module with the pins
of the stage. It samples the input and takes the comparator decisions when p1e falls, and when p2
rises it works out the residue that the OTA is heading for. The OTA output then moves there from
the level that p1 left, first slewing at the rate of its direction and then settling linearly as
a two-pole loop, with a slow tail on top. The outputs carry the residue as the next stage's
capacitors see it: they follow the OTA through their sampling switch and hold from the end of p2.
The model runs in Icarus (``iverilog -g2012``) and takes every value from a parameter file that
the benches write from block decks at their own corner. It has no defaults, so a testbench
without a complete file stops at time zero.

Residue
-------

Each side keeps the charge that p1 left on its summing node. We take every voltage from vcmi, the
summing-node level in p1. With the summing node at x in p2 and the code's reference levels ra and
rb on the two halves of Cs, the p side obeys::

   csa (x - ra) + csb (x - rb) + cf (x - out) + cp x = -(csa + csb + cf) vin

and the n side obeys the same equation with its own capacitors. The OTA closes the loop with a
finite DC gain A0 and an ideal common-mode loop, so the outputs sit at vcm +- d/2 with::

   d = A0 (xn - xp)

The model solves both sides together. For equal sides, with Cs = csa + csb and the feedback factor
beta = Cf / (Cs + Cf + Cp), the result is the familiar one::

   d = ((Cs + Cf) vin - Cs D Vref) / Cf  x  1 / (1 + 1 / (A0 beta))

where D is the code (-1, 0 or +1) and Vref = VREFP - VREFN. With the tt values of
``build/linearity/adc`` (extracted core, A0 = 2182 and the loop deck's beta of 0.418) the gain
error is -0.11 %. When the sides differ, a term (vcm - vcmi) (cf_n / total_n - cf_p / total_p),
with each total the whole capacitance on that summing node, adds an offset. A Cf unit missing on
one side therefore shows up as both a gain error and an offset.

The transistors' settled residue has errors that these equations leave out. The step deck ends
with six settled conversions, two for each code, and ``model/decks.py`` fits the error of each,
residue minus 2 Vin - D Vref, with one line a code and a common slope::

   error = static_gain (2 Vin - D Vref) + static_step D + static_offset

It then runs the same six points through the model with the three terms at zero, fits the model's
own line the same way, and writes the differences as the three parameters. The model adds them to
its target, so its settled residue follows the transistors' line while A0, the capacitors and
their mismatch keep their own parts. The fit leaves about 11 uV rms at tt, so the error is indeed
linear in the residue with one step a code. The agree bench's run at tt
(``signoff sim signoff/cromdac.toml agree --corner tt``, extracted core, with the bootstrapped
input switches and the comparator clock taken from ph1e) found:

.. list-table::
   :header-rows: 1

   * - Line
     - Gain
     - Step a code
     - Offset
   * - Transistors
     - -0.078 %
     - -0.27 mV
     - +0.59 mV
   * - Model's own equations
     - -0.110 %
     - 0.00 mV
     - 0.00 mV

The gain is mostly the finite loop gain that the model already has. The step comes from the
comparators' kickback. Their input pairs kick the input pins by about 8.8 mV differential in the
direction of their decisions, and whatever reaches the plates before the top-plate switches are
open is sampled. It has one sign for D = +1, the other for D = -1, and cancels for D = 0, where
the two comparators decide opposite ways. With the comparator clock one inverter from p1e, ahead
of ph1e, the step was -0.51 mV at tt, and with the bootstrapped switches up to -1.42 mV at ff,
1.14 V, 105 C. The clock now comes from ph1e, which halved the step at tt
(``doc/failures/comparator_kickback_sampled.rst``). The offset is consistent in sign and size
with the extraction's unequal coupling of ph1e to the summing nodes (0.28 fF to sump, 0.14 fF to
sumn), which moves about 0.7 mV of charge-equivalent output when ph1e falls by 1.2 V. Without the
static terms the model's settled level after the full-scale down step would be about 0.85 mV
off, where the step and the offset add, and 0.1 mV after the up step, where they nearly cancel.

The comparators decide on the input at the falling edge of p1e: dh is set above trip_hi and dl
above trip_lo, and the code is +1 for dh, -1 for neither and 0 otherwise. In test mode the force
lines pass through a latch that is open during p1. With fen asserted, fup alone forces +1, fdn
alone -1, and both or neither 0.

Settling
--------

When p2 rises, the error e0 is the OTA output minus its target. The OTA output starts at
reset_out, the level that p1's reset leaves (the benches write 0 V). We use the three regions of Mar,
"Data Converters", section 4.7, with tau = 1 / (2 pi unity_hz) and SR = slew_rise when the output
must rise and slew_fall when it must fall:

.. list-table::
   :header-rows: 1

   * - Region
     - Condition
     - What the output does
   * - Linear
     - abs(e0) <= tau SR
     - settles from e0 with zero slope
   * - Partial slewing
     - tau SR < abs(e0) <= (T2 + tau) SR
     - slews at SR for ts = abs(e0) / SR - tau, then settles from tau SR with slope SR
   * - Slew limited
     - abs(e0) > (T2 + tau) SR
     - still slewing when p2 ends, having moved by T2 SR

T2 is the length of p2. Mar uses one pole in the linear region. We use the closed loop of two
poles, with the loop gain T(s) = wu / (s (1 + s / wp2)), because one pole cannot follow the Miller
loop closely enough to agree with the transistors within the specification's 0.5 mV. The output
error e and the error c of the copy on the next stage's capacitors then follow::

   e'' = -wp2 e' - wu wp2 e
   c'  = (e - c) / copy_tau

The model solves this system with a matrix exponential in whole picoseconds, so the result does
not depend on the time step. STEP_NS only sets how often the outputs are updated (0.1 ns in the
agree bench and one update at 11.5 ns in the converter). While slewing, the copy trails the output
by SR copy_tau after a few copy_tau.

The slow tail is a single exponential that is added on top. For a step from out0 to the target,
the OTA output gets -tail_gain (target - out0) exp(-t / tail_tau), and the copy gets the same term
seen through its lag, multiplied by tail_tau / (tail_tau - copy_tau). The fit is made on the copy,
so ``model/params.py`` multiplies the fitted share by 1 - copy_tau / tail_tau. At ff_cold the loop
rings, and the copy overshoots its end value and then crosses it again late in the window by a
few microvolts, so the fit takes the longest stretch of the window that stays on one side. A
negative tail_gain means a tail that comes back from an overshoot.

At tt (``build/linearity/adc``) tau is 0.64 ns and SR is about 1.5 V/ns, so tau SR is about
0.95 V. Every p2 starts from the reset level and a residue lies within about 0.5 V of it, so at tt
every stage of the converter settles in the linear region.

Mismatch and noise
------------------

Each capacitor is built from cap_cmim units, and each unit is drawn as the kit draws it::

   C = unit_c (1 + mismatch x 0.01 / sqrt(unit_area) x N(0, 1))

with unit_area in um2. The 40.96 um2 units thus have a spread of 0.16 % each. The draws come from
the stage's SEED, in the order cf_p, csa_p, csb_p, cf_n, csa_n, csb_n, and the noise draws follow
them.

The sampled kT/C noise is drawn once per side at each falling edge of p1e and added to that side's
sample. The charge noise on a summing node is sqrt(k T (Cs + Cf + Cp)), and referred to the input
it is divided by Cs + Cf. At 27 C this gives about 100 uV per side and 141 uV differential, well
below the 1.13 mV of 8-bit quantisation. The sample is noisy, but the comparators decide on the
clean input.

Parameters
----------

A parameter file holds one ``name value`` line for each value, in SI units, and may hold comment
lines that start with ``#``. A missing file, a missing or repeated name, an unknown name or a line
that is not a name and a number stops the run with ``$fatal``. ``model/params.py`` writes the
files and leaves a ``.trace`` file beside each, with the source of every value.
``model/decks.py`` runs the block decks at the bench's corner.

The product's typical file is ``model/stage_tt.txt``, which the controller's testbench reads.
``make model-params`` writes it from the adc bench's run at tt on the extracted core, with the
source of every value in its header. It is generated and committed, so a change to a block deck
or to the core should be followed by that target.

.. list-table::
   :header-rows: 1

   * - Name
     - tt value (``model/stage_tt.txt``)
     - Source
   * - a0
     - 2175 (66.7 dB)
     - loop deck, abs((oap - oan) / (sumn - sump)) at its lowest frequency
   * - unity_hz, pole2_hz
     - 248.3 MHz, 841.1 MHz
     - loop deck, the two-pole loop with the same crossing and phase margin. A margin from
       89.4 deg up to 110 deg, which a zero ahead of the crossing gives (one Cf unit lost, for
       example), is taken as one pole at the crossing with the second 100 times above it.
   * - slew_rise, slew_fall
     - 1.23 and 1.25 V/ns
     - step deck, steepest rise and fall of voutp - voutn in the first 5 ns of its up and down step
   * - tail_gain, tail_tau
     - 0.0020, 6.68 ns
     - step deck, exponential fit to the copy 7 to 15 ns into the long p2, over the longest
       stretch in which it approaches its end value from one side, mean of both steps, referred
       to the OTA output. A step with no decaying tail there adds none, and the bench prints how
       many steps were fitted (``tail_steps``).
   * - copy_tau
     - 0.105 ns
     - step deck, the next stage's capacitors against voutp 0.3 to 3 ns into p2, while the output
       still moves fast
   * - unit_c
     - 62.46 fF
     - unit deck (``benches/model_unit.sp``), current of one array unit on a 10 V/us ramp
   * - unit_area
     - 40.96 um2
     - netlist, w and l of the array units
   * - cf, csa and csb units of each side
     - 4, 2, 2
     - netlist, the cap_cmim units of the core array (or of the mdac schematic)
   * - cp_p, cp_n
     - 100.1 and 96.2 fF
     - netlist wiring on sump or sumn, plus the share that the loop deck's feedback factor leaves
       for the OTA input and the switches (Cf / beta - Cf - Cs - mean wiring)
   * - vcmi
     - 0.329 V
     - loop deck, the summing-node level of its switched transient
   * - temp_c
     - 27
     - the corner
   * - trip_hi, trip_lo
     - +-0.122 V
     - trip deck in the adc bench. The agree bench runs no trip deck and writes the ladder's
       nominal taps, +-0.125 V, since none of its inputs lies within 0.3 V of a threshold.
   * - mismatch, noise
     - 1
     - the bench: both on in the adc bench, both off in the agree bench
   * - reset_out
     - 0 V
     - the benches, since the p1 reset clears the differential output (row p1_reset)
   * - static_gain, static_step, static_offset
     - +0.032 %, -0.27 mV, +0.59 mV
     - step deck, the transistors' settled line minus the model's own, as under Residue

The step deck (``benches/model_step.sp``) runs the whole stage through conversions of 0 V and
-0.5 V, then one of +0.5 V (the up step) and one of -0.5 V (the down step), then the six settled
points (+-0.05, +-0.2 and +-0.45 V), each of the last eight with p2 twice as long.

The modelled converter
----------------------

``model/cromdac_adc_tb.sv`` chains six model stages in alternating phases at 40 MS/s. Each stage
updates its residue once, 11.5 ns into p2, and the next stage samples it when its own p1e falls.
A 2-bit flash with thresholds at 0 and +-Vref / 2 takes the sixth residue, and
``model/cromdac_correction.sv`` adds the codes as 126 + 64 d1 + 32 d2 + 16 d3 + 8 d4 + 4 d5 + 2 d6
plus the flash code. The sum is clamped to 0 to 255, although no legal set of codes leaves that
range. The delays of the stage codes are aligned so that each output code belongs to one sample.

Stage 1 takes the corner's parameter file (``stage1.txt``). Stages 2 to 6 take the same values
(``later.txt``) with SEED 2 to 6, so each stage draws its own mismatch and noise. A real pipeline
would scale the later stages down, so their noise and settling here are those of a full-size stage.

The adc bench (``benches/adc.py``) writes both files, runs a coherent -1 dBFS sine of 4096 samples
with 2039 cycles (19.91 MHz) and computes SNDR and SFDR with ``tester/spectrum.py``. The run of
``signoff sim signoff/cromdac.toml adc --corner tt --out build/linearity/adc`` (model, with stage 1
from the extracted core) gave these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model at tt
     - Ideal 8-bit quantiser, same record
   * - SNDR
     - 48.59 dB
     - 48.74 dB
   * - SFDR
     - 67.75 dB
     -
   * - SNR
     - 48.74 dB
     -
   * - THD
     - -63.25 dB
     -

The specification asks for at least 47 dB SNDR, and 60 dB SFDR as a stretch. The ideal column
quantises the same record with exact 3.9 mV steps (the quantiser of ``tests/test_model_adc.py``).
The table's run is a single one at tt, and the CI figures of every corner are given under the
agreement below. ``make linearity`` uses the same converter and parameters for DNL
and INL (``doc/linearity.rst``).

Agreement with the transistors
------------------------------

The agree bench (``benches/agree.py``) runs the settle deck on the transistors: each full-scale
step once with the normal p2 and once with a p2 four times longer. The settling error of a step
is its residue with the normal p2 minus its residue with the long one. The model then runs the
same sequence with the same inputs and references. Each p2 starts from the OTA output and the copy
residue that the transistors had at that instant, so the figure judges only the settling within
p2 and carries no error over from the previous conversion. Mismatch and noise are off, because the
transistor run draws none. The figure ``agree.diff_mv`` is the larger of the two steps'
differences between the model's and the transistors' settling error, and the specification allows
0.5 mV.

Settling errors are differences, so a model with the wrong settled level can still agree on them.
The second figure, ``agree.level_mv``, is the larger of the two steps' differences between the
model's and the transistors' residue after the long p2, and the project row
model_settled_level holds it within 0.5 mV. The static terms come from the step deck's settled
points, none of them at full scale, so the row judges them on levels that they were not fitted
to. At tt the agree run above gave 0.022 mV, where the static terms at zero would leave about
0.85 mV on the down step.

The ``signoff run signoff/cromdac.toml`` of ``.ci/run`` on a clean clone of 39a85a4 (extracted
core) gave these figures, and at the same corners the converter's SNDR and SFDR below:

.. list-table::
   :header-rows: 1

   * - Corner
     - agree.diff_mv
     - adc.sndr_db
     - adc.sfdr_db
   * - tt
     - 0.019
     - 48.59
     - 67.7
   * - ss_hot
     - 0.021
     - 48.61
     - 65.1
   * - ss_cold
     - 0.004
     - 48.62
     - 67.2
   * - ff_cold
     - 0.007
     - 48.61
     - 68.7
   * - ss_bcs_hot
     - 0.015
     - 48.58
     - 65.4

The settling errors themselves are small on the extracted core (0.02 to 0.05 mV at tt), so the
row shows that the model follows the transistors' settling to within a few tens of microvolts,
and not that it would follow a slower loop equally well. The early agree runs found two weak
spots in the parameter fits. At ff_cold the loop rings and the slow tail crosses its end value
late in the window, which the tail fit now handles as described above. The copy's lag, first
fitted in the tail window where the gap between the OTA and the copy is microvolts, gave 5 ns
there, and it is now fitted 0.3 to 3 ns into p2 where the gap is about 0.1 V.

What the model leaves out
-------------------------

- Comparator metastability, noise and kickback. The trip points are fixed values from the trip
  deck, so no comparator decision varies from one conversion to the next.
- Output clipping. The OTA output has no swing limit, so an overdriven input produces residues
  beyond +-Vref that the later stages and the end codes absorb.
- Gain that changes with the output swing. A0 is the small-signal value at zero output.
- Charge injection, clock feedthrough, the on-resistance of the sampling switches, clock jitter
  and the references' own settling.
- OTA noise in p2, flicker noise and noise from the references. Only the sampled kT/C is drawn.
- A physical slow tail. The tail is one exponential fitted over a window of the step deck, so it
  describes that deck's steps and is only an estimate for other step sizes.
- Differences between stages. Stages 2 to 6 copy stage 1, and the flash and the adder are ideal.
- The non-overlap gap and the first few hundred picoseconds of p2. On the transistors the wrong-way
  start begins when p1 falls, 0.6 ns before p2 rises: the output short opens while Cf is not yet
  across the OTA, so the OTA runs open loop and its differential output drifts away from the
  coming residue, by about 60 mV at tt when p2 rises (settle deck of the agree run at tt, -62 mV
  before the up step and +61 mV before the down step). p2 then closes the loop and the copy starts
  to follow. The model holds the reset level through the gap and moves from the rising edge of p2.
  By 4 ns both are within a few millivolts of each other, and the figure judged at the end of p2
  does not see the difference.
