OTA DC gain
===========

The stretch row ``ota_dc_gain`` asks for 72 dB of open-loop gain at ss_hot, where the OTA has
1.14 V and 105 C. The committed first cut gave 64.1 dB there, and at the crossing of fast
transistors, 1.14 V and 105 C it gave only 57.5 dB. The second figure mattered more, because it
made the whole-stage residue error 4.24 mV against a limit of 3.9 mV.

How the gain was recovered
--------------------------

At ff, 1.14 V and 105 C the first stage had three devices at the edge of saturation. The PMOS
cascode (Mpc1) had 0.13 V across it against a Vdsat of 0.23 V, and the input device and the NMOS
cascode were within 10 to 30 mV of theirs. The cascode gates came from long diodes in the bias
cell (l = 3 um and l = 1 um), whose threshold does not follow the short cascodes over process and
temperature, so the folding node moved from 0.29 V at tt to 0.44 V at the hot crossing.

We now make vbnc and vbpc with diodes of the cascodes' own length at a high current density, so
each bias line follows its cascode's Vgs and only the overdrive difference sets the headroom below
it. The cascodes are wider (Mnc 24 um at l = 0.3 um, Mpc 72 um at l = 0.3 um) for a lower Vdsat,
the sinks are wider, and the NMOS loads are 28 um at l = 0.8 um, which keeps them in saturation at
an output of 0.35 V and raises their output resistance. The second stage is wider with the same 0.2
um length. Because the folding node now delivers more of the input pair's current, the loop became
faster. The Miller capacitors grew to 0.52 pF and the nulling resistor fell to 1.85 kohm (four 33
um rsil bars) to hold the phase margin. The bars were shortened to 28 um once the core was drawn
(``doc/failures/nulling_length_ff_hot_high.rst``). The larger Miller capacitors lower the amplifier's noise,
but the wider sinks and top sources add more, so the noise bench gives 309 uV at ss_hot (303 uV
before), of which 273 uV is the amplifier's.

The static gain with the output swung to full scale was read from a scratch DC deck (the OTA and
bias with a resistive unity-gain loop and an ideal common-mode loop), which reproduces the loop
bench's figure at zero swing within 1 dB. The results at zero and at 0.5 V differential output:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, zero swing
     - Before, full scale
     - Now, zero swing
     - Now, full scale
   * - tt
     - 67.3 dB
     - 65.7 dB
     - 66.8 dB
     - 65.4 dB
   * - ss_hot
     - 64.2 dB
     - 61.5 dB
     - 65.0 dB
     - 62.8 dB
   * - ff, 1.14 V, 105 C, bcs
     - 58.5 dB
     - 55.1 dB
     - 63.7 dB
     - 60.8 dB
   * - ss, 1.14 V, 105 C, bcs
     - 58.4 dB
     - 54.6 dB
     - 63.2 dB
     - 60.3 dB

Figures of the current schematic
--------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - loop.dc_gain_db
     - 66.8
     - 65.0
     - 66.4
     - 67.9
   * - loop.pm_deg
     - 78.7
     - 82.2
     - 98.0
     - 75.4
   * - loop crossover (MHz)
     - 317
     - 243
     - 273
     - 425
   * - loop.cm_pm_deg
     - 127.1
     - 126.3
     - 125.3
     - 129.1
   * - loop.ocm_mv
     - -5.7
     - -5.3
     - -2.3
     - -5.4
   * - noise.vin_uv at 105 C
     - 305.2
     - 309.1
     - 309.1
     - 310.8
   * - settle.err_mv
     -
     - 0.90
     - 0.13
     -

The loop figures come from ``signoff sim signoff/cromdac.toml loop --corner
tt,ss_hot,ss_cold,ff_cold -j 1``, the crossover from the same run's loop_dm.dat tables, the noise
from ``signoff sim signoff/cromdac.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j 1`` and the
settling from ``signoff sim signoff/cromdac.toml settle --corner ss_cold,ss_hot -j 1``. The noise
row runs every corner at 105 C, so ss_cold and ss_hot give the same deck.

Note that the OTA's gain-bandwidth product, read as the gain times the frequency at 10 to
100 MHz in the same loop run's loop_ota.dat, is 500 MHz at tt and 340 MHz at ss_hot (about
600 MHz at tt before). That is under the 640 MHz target of design review R14, because the
larger Miller capacitors grew more than gm1. The loop bandwidth itself is what
settling needs, and the nulling zero near the crossover lifts it to 243 MHz at ss_hot on the
schematic, so the settle bench stays at 0.90 mV there. The extracted input capacitance will
lower the feedback factor and take some of that margin, which has not been run yet. More tail
and sink current is the next step, since the power is 1.91 mW against a 3 mW target, but it has
not been tried.

The whole-stage run at tt (``signoff sim signoff/cromdac.toml stage --corner tt -j 1``) gives
stage.res_err_mv 1.11 mV (1.59 mV before), stage.power_mw 1.91 mW (1.60 mW before) and
stage.reset_mv 1.41 mV. Over all 24 p1 phases of that run, the largest differential output left
at the end of p1 is 1.45 mV. At ss_hot (``signoff sim signoff/cromdac.toml stage --corner ss_hot
-j 1``) the function figure is 2.17 mV, within the 2.5 mV target but 0.12 mV above the first cut
at that corner. The same run gives 1.62 mW at ss, 1.2 V and 27 C. At ss_cold (``signoff sim
signoff/cromdac.toml stage --corner ss_cold -j 1``) the function figure is 0.92 mV, but the p1
reset leaves up to 22 mV at the end of p1, since the equaliser has little gate drive with x1 near
0.5 V at -40 C. That costs the function figure nothing there, because the next p2 still settles,
but the reset was not near zero at that corner. The reset switches were widened afterwards
(``doc/failures/ota_p1_reset.rst``), and the row p1_reset now holds the figure at every corner.

All figures in this section come from the schematic before the core was drawn. The README gives
the same figures on the extracted core.

Noise misses its 280 uV design target, as it did before (303 uV), though it meets the 350 uV
limit. The amplifier's part is 273 uV at ss_hot. Lowering it means lowering the gm of the sinks
and top sources against the input pair's, which costs Vdsat that the hot, low-supply corners do
not have, or a larger Miller capacitor with more input-pair current.

Attempts at 72 dB
-----------------

Each attempt below was a candidate netlist swapped into a copy of the loop bench's deck at the
corner named, with the scratch DC deck for the full-scale figures. None of them is in the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Change
     - Figure
     - Why it stopped
   * - Longer cascodes (Mnc and the vbnc diode at l = 0.5 um), input pair at l = 0.18 um, second
       stage at l = 0.35 um and loads at l = 1 um
     - 72.6 dB at tt and 69.5 dB at ss_hot, but 60.2 dB at ss, 1.14 V, 105 C with bcs passives;
       phase margin 47.8 deg at tt and 42.9 deg at the hot crossing
     - The l = 0.5 um diode and cascode no longer tracked, so the folding node rose to 0.46 V
       and the NMOS cascode went into triode at the hot crossings. The larger second-stage gate
       loaded x1 and x2, and with the 2.8 kohm nulling resistor it put a pole near the crossover.
   * - Second stage only: M2p and the top sources at l = 0.3 um, loads at l = 0.8 um, Cc 0.45 pF
     - 68.9 dB at tt, 66.9 dB at ss_hot (scratch DC deck); phase margin 52.5 deg at tt and
       46.3 deg at the hot crossing
     - The same gate-capacitance pole. A 1.4 kohm nulling resistor gave back 63.5 deg at tt but
       only 57.4 deg at the hot crossing, with the loop crossover down to 261 MHz. The output
       common mode of the static deck was 33 mV off at ss_hot, outside the 20 mV the loop bench
       accepts.
   * - Input pair at l = 0.18 um on the current design
     - 67.5 dB at tt and 65.7 dB at ss_hot, 0.3 to 0.5 dB more
     - The input device's drain conductance is not what limits the folding node, and the loop
       crossover fell from 355 to 300 MHz with the lower gm and the larger Cgs.

What limits the gain is the stack of five devices in 1.14 V. Each of them needs 0.15 to 0.25 V of
Vdsat at 105 C, so the cascodes run with gm over gds of 10 to 25 instead of the 40 or more that a
longer channel would give, and the second stage gives about 25 dB. Reaching 72 dB at ss_hot
would take gain boosting of the cascodes or a third gain stage, which the core's device count
and the phase margin target argue against. The finite-gain error 1/(A beta) at 65 dB is 0.13%,
or 0.6 mV at a 0.5 V residue.
