cromdac datasheet
=================

cromdac is the first stage of an 8-bit, 40 MS/s pipelined ADC on IHP SG13G2. It samples a
differential input, resolves it into a 1.5-bit code D of -1, 0 or +1 with two StrongARM
comparators at about +/-Vref/4, and drives the residue 2 Vin - D Vref onto the next stage's
capacitors through a flip-around MDAC and a fully differential two-stage OTA. Comparator offsets
up to 125 mV are taken up by the back end's overlapping-bit correction. A test mode routes the
residue or a reference through a transmission-gate mux and two unity-gain buffers to a pair of
test pins, and forces the code, so that a tester can read the interstage gain and the trip points.
The bottom-plate input switches have their nmos gates bootstrapped about 0.8 vdd above the input,
so their resistance (about 46 to 67 ohm for the Cf switch over the input range and corners) hardly
follows the signal, and a near-Nyquist input is sampled as cleanly as a still one.

.. code-block:: text

    vinp/vinn ──┬──────────────► mdac (Cs halves, Cf, switches) ─ sump/sumn ─► ota ─┬─► voutp/voutn
                │                  ▲ p1 p1e p2, select lines          cmc ▲         ├─► cmfb ─► cmc
                ├─► comp H ─┐      │                                       │         └─► tmux ─► tbuf x2 ─► tp/tn
                └─► comp L ─┴─► logic (phase buffers, valid gate, select latch, force retiming) ─► dh, dl
    vrefp/vrefn ─► ladder (th, tl) ─► comp refs        bias (constant gm, start-up, vcmi) ─► all

The OTA, the CMFB and the MDAC with its 16-unit capacitor array are drawn as one cell, ``core``
(``doc/layout.rst``). The bias, comparators, ladder, logic, test mux, test buffers and the two
bootstrap drivers are schematics. The test-mode controller (``doc/controller.rst``) is a separate
synthesised block clocked by p1.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground
   * - ``vinp``, ``vinn``
     - in
     - Stage input, sampled when p1e falls. Full scale is +/-0.5 V differential around VCM.
   * - ``vrefp``, ``vrefn``, ``vcm``
     - in
     - References (0.85 V and 0.35 V) and the output common mode (0.6 V)
   * - ``p1``, ``p1e``, ``p2``
     - in
     - Non-overlapping phases (table below)
   * - ``pd``
     - in
     - Power-down, active high. The bias, the OTA, the ladder and the stage's own switches and
       latches stop while the phases keep running. It overrides ``half`` and ``tm_en``.
   * - ``half``
     - in
     - Half rate, active high: 20 MS/s at a lower power (page Half rate)
   * - ``tm_en``
     - in
     - Test path on. The buffers are biased and the mux drives them.
   * - ``tsel1``, ``tsel0``
     - in
     - What the buffers see in test mode: 00 the residue, 01 VREFP on p and VREFN on n, 10 VCM on
       both, 11 VREFN on p and VREFP on n
   * - ``fen``, ``fup``, ``fdn``
     - in
     - Forced code. With ``fen`` high, ``fup`` forces +1, ``fdn`` forces -1, and neither or both
       force 0. The lines are retimed by a latch open during p1, so they may change at any time.
   * - ``voutp``, ``voutn``
     - out
     - Residue, valid at the end of p2
   * - ``dh``, ``dl``
     - out
     - ``dh`` is high above the upper trip point and ``dl`` above the lower one. Both are latched
       during p2 and hold through the next p1, so the controller captures them on the rising edge
       of p1.
   * - ``tp``, ``tn``
     - out
     - Test pins, up to 10 pF each, driven only while ``tm_en`` is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.14 to 1.26 V, 1.2 V nominal
   * - Temperature
     - -40 to 105 C
   * - Process
     - tt, ss and ff transistors, with typical, wcs and bcs passives
   * - VREFP, VREFN, VCM
     - 0.85 V, 0.35 V, 0.6 V, each from a 5 ohm source
   * - Conversion rate
     - 40 MS/s (25 ns period), 20 MS/s (50 ns) with ``half`` high, and 1 MS/s in test mode
   * - Load
     - The next stage's sampling capacitors (a copy of this stage's array and switches)

.. list-table:: Phases at 40 MS/s
   :header-rows: 1

   * - Phase
     - High
     - Use
   * - p1e
     - 0 to 11.6 ns
     - Top plates to vcmi, comparators reset. The input is sampled and the comparators decide
       when it falls.
   * - p1
     - 0 to 11.9 ns
     - Bottom plates track the input, OTA outputs shorted, force lines retimed
   * - p2
     - 12.5 to 24.4 ns
     - Cf to the output, the Cs halves to the references chosen by D

The benches drive the phases through 50 ohm with 100 ps edges. The test clock keeps the same
shape with a 1 us period.

Connecting the stage
--------------------

The figures below are what an integrator needs to place the stage next to its drivers, its
references and the next stage. Each names the run that made it. "Extracted" means the drawn
core's C-only extraction with the other leaves' schematics.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Item
     - Value
     - Source
   * - Input sampling capacitance
     - 0.50 pF per side: Cf and both Cs halves, 8 units of 62.5 fF, on the bottom plates during
       p1, plus the gates of the two comparators' input pairs. The input must settle into it
       through the bootstrapped switch (46 to 67 ohm) by the fall of p1e.
     - unit deck at tt (``model/stage_tt.txt``, extracted), ``xschem/mdac.sch``
   * - Load on voutp and voutn
     - A next stage of the same size: 0.50 pF per side on the bottom plates, sampled during p2,
       with its switches. Every row is judged with this load (``benches/nextstage.spice``), and a
       larger load slows the settling.
     - stage and settle benches
   * - Reference current
     - 47 uA mean out of vrefp and 45 uA into vrefn at 40 MS/s, of which 43 uA is the ladder
       (opened in power-down). Per conversion, 1.12 to 1.24 pC from vrefp, of which 0.05 to
       0.16 pC is the charge of the Cs halves; up to 0.30 pC flows in the first 3 ns of p2, with
       a peak of 1.07 mA.
     - stage bench at tt (da5fdbb, extracted), judged conversions
   * - Reference decoupling
     - The benches drive each reference pin from 5 ohm and no capacitance. The difference
       vrefp - vrefn then droops by up to 10 mV at the start of p2 and is back within 0.9 mV
       (the DC drop of the two ladders in the 5 ohm) by the end of p2. A source with more
       impedance up to about 1 GHz needs local decoupling: 1 nF on each pin keeps a 0.17 pC kick
       below 0.2 mV.
     - stage bench at tt (da5fdbb, extracted)
   * - VCM current
     - Under 0.1 uA mean, and under 0.05 mA peak. The pin feeds the CMFB's refresh capacitors
       and the test mux.
     - stage bench at tt (da5fdbb, extracted)
   * - Output swing
     - Each output moves between 0.34 and 0.85 V at the end of p2 for the full-scale residues
       (+/-0.5 V differential around VCM).
     - stage bench at tt (da5fdbb, extracted)
   * - Output common mode
     - Within 20 mV of VCM at the end of p2 at full-scale residues at every corner and crossing:
       -7.9 mV at tt, -13.0 mV at ff, 1.14 V, 105 C, -16.8 to 13.1 mV at the 1.14 V crossings,
       and -14.4 to 16.2 mV over 30 mismatch samples at ss_bcs_hot.
     - rows output_common_mode*, ``doc/crossings.rst``, ``doc/stage_mismatch.rst``
   * - Phase tolerances
     - The gap between the fall of one phase and the rise of the other is 0.6 ns in every
       bench. At tt the stage gives the same residue error (1.23 mV, no bad code, output
       common mode -7.0 mV) with the gap cut to 0.4, 0.2, 0.1 and 0 ns, the 100 ps edges then
       crossing at mid-rail. p1e must still fall before p1, by 0.3 ns in every bench. The gap
       was not swept at the other corners.
     - ``make phase-gap`` (``doc/phase_gap.rst``, stage_gap at tt, extracted)
   * - Conversions lost after power-up
     - After ``pd`` falls the bias is back within 1 % in 22 to 28 ns, and the output common mode
       is within 5 mV of its settled value after 219 ns at tt and ff_cold, so the first nine
       conversions at 40 MS/s must be discarded. At ss_cold the common mode is still moving
       1.3 us after ``pd`` falls (page Power-down), so no figure is given there.
     - wake bench at tt, ss_cold and ff_cold (``doc/power_down.rst``, extracted)
   * - Power with the test path on
     - 3.91 mW from vdd at tt in test mode at the 1 MS/s test clock (both buffers driving 10 pF),
       against 2.70 mW at 40 MS/s with the test path off. The buffers take about 1.3 mW.
     - testgain bench at tt (b7f852d, extracted), ``testmode_mw``
   * - tp and tn with tm_en low
     - High impedance: the output PMOS and the sink cascode are off. With the pin forced anywhere
       between the rails the pin current is 0.13 nA at ss, 1.14 V, -40 C and up to 2.3 uA at ff,
       105 C (the output PMOS's leakage).
     - tpins bench (``crossings/cromdac.toml``) at ss_cold, ff_hot_low and ff_wcs_hot_high,
       schematic

Test mode
---------

In test mode the residue and the three calibration positions reach ``tp`` and ``tn`` through
the buffers. The tester's gain procedure reads the residue at chosen inputs with the code forced
to each of its three values, reads the calibration positions to take out the buffers' own
offsets, and computes the interstage gain and the DAC step (``doc/tester.rst``). The trip points
come from the decisions read back over an input ramp. Both are available from the command line
as ``python3 -m tester READINGS.csv``.

The tester reaches the test lines through the controller's serial port. Its ports, frame and
register map are in ``doc/controller.rst``. Register 0 holds ``tm_en``, ``tsel0``, ``tsel1``,
``fen``, ``fup`` and ``fdn`` in bits 0 to 5. Writing 1 to bit 0 of register 1 captures the
decisions of the next eight conversions, which registers 2 and 3 read back.

Power-down
----------

With ``pd`` high the stage draws only leakage while p1, p1e and p2 keep running at its pins. The
bias core's mirrors are off with the start-up held off, every bias line and vcmi is clamped to
the rail where its own device is off, cmc and the first-stage outputs x1 and x2 are clamped inside
the core so that the second stage is off, the ladder opens at its vrefn end, and the logic holds
the stage's own phases low and gates the comparator clock. The outputs float and follow what
they drive. ``doc/power_down.rst`` gives each leaf's clamps and the benches.

.. list-table:: Power-down current, supply and the three reference pins (pd bench, extracted core, modes-pd 9366a31)
   :header-rows: 1

   * - Process, at 1.2 V
     - 27 C (row pd_current, at most 5 uA)
     - 105 C (printed)
   * - tt
     - 0.169 uA
     - 1.87 uA
   * - ss
     - 0.879 uA
     - 0.918 uA
   * - ff
     - 0.412 uA
     - 5.88 uA

After ``pd`` falls the bias restarts from its zero-current state (startup_pd bench, 14 to 25 ns
to 1 % at every crossing, ``doc/modes_bias.rst``), and the CMFB brings the output common mode
back from the clamped state. The wake bench gives 219 ns at tt and at ff_cold against the 1000 ns
of the row wake_time. At ss_cold the common mode is still moving 1.3 us after ``pd`` falls, so
that row is not met (``doc/failures/wake_ss_cold_common_mode.rst``). The ladder opens in
power-down, so the reference pins carry no current.

Half rate
---------

With ``half`` high the stage runs at 20 MS/s. The phases keep their shapes in a 50 ns period:
each phase ends 0.6 ns before the other one rises, p1e 0.3 ns before p1, so p2 lasts 24.4 ns.
The bias halves the OTA's tail, folding and second-stage currents, together with the replica
that sets the output common mode and the mirror branches that feed only the OTA
(``doc/modes_bias.rst``). The comparators, the CMFB, the ladder and the test path run as at
40 MS/s. The OTA keeps its compensation. With the halved currents the loop_half bench gives 70.2 degrees
of phase margin at tt and 64.6 at ff_cold (extracted core, c7febec), so the switched segment of
the nulling resistor that the plan allows for is not built. Every bench holds ``half`` steady
through its run, so the conversions that follow a change of ``half`` are not specified. ``pd``
overrides ``half``.

.. list-table:: At 20 MS/s (``signoff sim`` of stage_half, settle_half and rate at c7febec, extracted core, before the longer power-down clamps; the table of rows below has the CI run's figures)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
   * - Residue error (half_function)
     - at most 3.9 mV
     - 1.13 mV
     - 1.23 mV
   * - Settling error (half_settling)
     - at most 2.0 mV
     - 0.010 mV
     - 0.026 mV
   * - Output common mode (half_output_common_mode)
     - within 20 mV
     - -3.6 mV
     - -3.1 mV
   * - Power against 40 MS/s at 1.2 V and 27 C (half_power)
     - at most 60 %, design target 55 %
     - 53.7 %
     - 56.0 % (ss at 27 C)

.. figure:: half_rate.png

   stage_half at tt on the extracted core (c7febec, ``python3 doc/stage_plot.py``). From the
   top: input, outputs and the residue on the next stage's copy; each output with cmc and vcmb;
   the output common mode with its value at the end of each p2; the supply current; and the
   first nanoseconds of the first judged p2.

In the eight warm-up conversions the common mode settles, and at the end of every judged p2 it
lies within 5 mV of VCM. p1 returns both outputs to VCM. At the start of p2 both outputs dip by
about 80 mV as the Cs halves meet the references, and the output then slews and settles within
about 5 ns of the 24.4 ns phase. The supply carries 1.2 mA between the switching spikes.

The phase margin and the noise at 20 MS/s are held at every corner (rows half_phase_margin and
half_noise in the table of rows). The power at half rate is 1.456 mW at tt against 2.711 mW at
40 MS/s. What does not follow the rate is the bias core, the comparators, the CMFB, the ladder
and the switching of the phase buffers, about 0.2 mW at tt.

Performance
-----------

Every row of the specification and the project's own rows are judged by ``signoff run
signoff/cromdac.toml`` at the four locked corners (tt, ss_hot, ss_cold, ff_cold) and at the
crossing ss_bcs_hot (ss transistors, bcs passives, 1.14 V, 105 C), unless a row names its own
corners. Every bench that contains the OTA, the CMFB or the MDAC runs on the drawn core's C-only
extraction, and the other leaves run on their schematics with estimated wire loads. The model
rows take the first stage's parameters from loop, step, unit and trip decks at the same corner on
the extracted core. The source column below says which applies to each row. Stretch rows are
printed and gate nothing.

.. include:: rows.rst

The table comes from the clean-clone CI run of c1c9057, before the power-down clamps entered the
core. The present circuit misses the specification's model_agreement row, with 0.576 mV at tt
against 0.5 mV (model against extracted core, clean-clone CI run of 8398d54). The OTA's DC gain
misses its stretch target of 72 dB at ss_hot (``doc/ota_gain.rst``), and ``signoff/pending``
lists both with the other open items and their best figures. Figures beyond the locked corners,
at every crossing of the supply, temperature and process ranges, are in ``doc/crossings.rst``.

The noise row integrates the p2 output spectrum from 10 kHz to 100 GHz over the stage gain of 2,
and adds the p1 sampling network's spectrum from 10 kHz to 1 THz. Below about 10 kHz the static
analysis lets switch leakage wander on the floating summing nodes, which p1 resets in every
conversion.

Two of the project's rows over mismatch are missed. The OTA's input-referred offset (about
3.5 mV sigma, mostly the input pair and the folding sinks) reaches the residue about 2.3 times
over, since the stage has no offset-cancelling phase. Over 30 fixed-seed samples at ss_bcs_hot
(``doc/stage_mismatch.rst``, make stage-mismatch on 4bd3720, extracted core) the residue error lies between 1.7 and 19.1 mV, 7
samples within 3.9 mV, with no bad code. The error is mostly a constant offset of the residue. It
stays far inside the next stage's +/-125 mV correction range, so it shows up as an offset of the
converter and not as missing codes. The output common mode of every sample lies within 16.3 mV of
VCM. The replica's own error cmc* - vcmb reaches 15.4 mV at 3 sigma (ss_cold) against the 12 mV
of its row (cmstar bench, bias schematic and extracted core, clean-clone CI run of c1c9057).

Layout cost
-----------

The same benches on the core's schematics, with their estimated wire loads, and on the drawn
core's extraction show what the layout cost. The table below sets the figures of ``make
prelayout`` (``prelayout/cromdac.toml``, the core from its schematics) beside those of the signoff
run above, at the same corners and conditions. The settle and loop plots below show the same
comparison as curves.

.. include:: layout_cost.rst

The drawn core costs the loop 7 to 8 degrees of phase margin at every corner and adds 0.2 to
0.6 mV to the residue error of the whole stage, which still leaves it under 2.6 mV against the
3.9 mV limit. Noise, power and the test-gain reading hardly move. The common-mode loop gains
margin, because the extracted output nodes carry more capacitance.

Curves
------

Each plot below is made by ``doc/figures.py`` from the runs that ``make figures`` leaves in
``build/figures/``. ``doc/figures/runs.csv`` gives every figure that a plot quotes, with its run
and whether it comes from the schematic, the extracted core or the model.

.. image:: figures/settle.png
   :width: 100%

Settling of the residue on the next stage's capacitors at ss_hot, extracted core and schematic,
for the full-scale steps of the settle bench.

.. image:: figures/loop.png
   :width: 100%

Loop gain and phase of the amplifier in its amplification configuration at ff_cold, extracted
core and schematic.

.. image:: figures/trip.png
   :width: 100%

Trip points over 30 mismatch samples at tt (schematic).

.. image:: figures/testgain.png
   :width: 100%

Test-mode readings at tt on the extracted core, and the gain that the tester computes from them.

.. image:: figures/spectrum.png
   :width: 100%

Output spectrum of the modelled converter for a -1 dBFS sine, 4096 samples, with stage 1 from the
tt decks on the extracted core.

.. image:: figures/linearity.png
   :width: 100%

DNL and INL of the modelled converter from a sine histogram (``doc/linearity.rst``).

.. image:: layout.png
   :width: 100%

The drawn core (``make layout-png``).

The modelled converter
----------------------

The SNDR and SFDR rows come from six model stages (``doc/model.rst``), a 2-bit flash on the last
residue and the overlapping-bit correction adder. Stage 1 takes this corner's parameters: gain,
loop unity-gain frequency and second pole from the loop deck, both slew rates and the settling
tail from a step deck, the capacitor units and summing-node wiring from the extracted netlist,
the unit capacitance from a unit deck, and the trip points from the trip deck. Stages 2 to 6
take the same values, as copies of the same stage, with their own mismatch and noise seeds (2 to
6). A real pipeline would scale the later
stages down, so their noise and settling here are those of a full-size stage. The flash and the
adder are ideal. An ideal 8-bit quantiser gives 48.7 dB SNDR on the same -1 dBFS record, so the
47 dB row leaves 1.7 dB for the whole pipeline. The modelled converter gives 48.58 to 48.62 dB at
the five corners, within 0.2 dB of the ideal quantiser, so the stage's gain error, settling,
capacitor mismatch and sampled noise use little of that share. With one Cf unit left out of the
extracted core (the planted fault) the model gives 34 to 44 dB in the same CI run.
