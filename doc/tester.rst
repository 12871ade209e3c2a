Test path and gain procedure
============================

In test mode the stage runs at the 1 MHz test clock and its residue reaches two pins, tp and tn,
through the test mux (``tmux``) and two unity-gain buffers (``tbuf``, one a side, each driving
10 pF). The mux can also put the references on the buffer inputs, so that a tester can measure
the buffers with the same pins before it reads any residue. The gain figure of the testgain bench
comes from the same procedure that a production tester runs, in ``tester/gain.py``.

Mux positions
-------------

.. list-table::
   :header-rows: 1

   * - tm_en
     - tsel1 tsel0
     - p buffer sees
     - n buffer sees
   * - 0
     - any
     - vss (parked)
     - vss (parked)
   * - 1
     - 00
     - voutp (the residue)
     - voutn
   * - 1
     - 01
     - VREFP
     - VREFN
   * - 1
     - 10
     - VCM
     - VCM
   * - 1
     - 11
     - VREFN
     - VREFP

.. list-table:: tmux ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - 1.2 V and ground
   * - inp, inn
     - in
     - residue (voutp, voutn)
   * - vrefp, vrefn, vcm
     - in
     - the stage's reference pins
   * - tm_en
     - in
     - test path on
   * - tsel1, tsel0
     - in
     - position
   * - outp, outn
     - out
     - buffer inputs (bufp, bufn)

Every position is a CMOS transmission gate of a 1 um NMOS and a 2 um PMOS at 0.13 um length,
decoded by four kit NAND3 gates with inverters. tm_en enters every NAND3, so with tm_en low all
gates are open and two small NMOS switches park the buffer inputs at vss. The gates were sized
for the worst case, a residue near 0.6 V at ss, 1.14 V and -40 C, where a gate measures 38 kohm
(scratch deck of one gate). Into the 0.26 pF of a buffer input that is 10 ns, so a residue is
settled to 0.01 % in about 100 ns of the 476 ns p2. The calibration levels are static and need
much less. When tsel1 and tsel0 change, two gates of a side can be closed together for a gate
delay and briefly connect two of the levels, so the position should only be changed between
readings.

Test buffer input pairs
-----------------------

Both input pairs of a buffer conduct over the whole residue range, and the PMOS pair turns off
gradually above about 0.7 V. The table gives the share of the input offset that comes from the
NMOS pair at tt, 1.2 V and 27 C (scratch deck, a DC sweep with 1 mV in series with one NMOS
input). The rest comes from the PMOS pair.

.. list-table::
   :header-rows: 1

   * - Input
     - NMOS share
   * - 0.35 V
     - 0.70
   * - 0.45 V
     - 0.71
   * - 0.60 V
     - 0.73
   * - 0.75 V
     - 0.80
   * - 0.85 V
     - 0.91

An offset that changes with the input level acts as a gain error of the buffer, which no
correction from the pins can remove. We keep it small by letting the NMOS pair carry most of the
gm (a 10 uA PMOS tail against 20 uA for the NMOS pair) and by giving the NMOS pair 64 um2. The
hand-over is therefore not a step, and the offsets that the procedure below assigns to the two
pairs are each a blend of both pairs. ``doc/failures/tbuf_offset_slope.rst`` has the history.

Gain procedure
--------------

The tester first reads tp and tn in positions 01, 11 and 10, at the end of each position. The
levels are known only as set at the tester's sources (0.85, 0.6 and 0.35 V), because the ladders
draw current through the source impedance. A reading minus its source level is taken as an
offset:

.. list-table::
   :header-rows: 1

   * - Offset
     - p buffer
     - n buffer
   * - NMOS pair
     - tp(01) - 0.85 V
     - tn(11) - 0.85 V
   * - PMOS pair
     - tp(11) - 0.35 V
     - tn(01) - 0.35 V

A buffer that reads more than 20 mV off its level fails the part, since the position or the path
is then wrong. The VCM reading places the hand-over. Its offset, as a share of the way from the
PMOS offset to the NMOS offset and clipped to 0 to 1, gives the centre as 0.6 V minus (share - 0.5)
times 100 mV, so the centre lies within 50 mV of VCM. The hand-over window is the centre plus and
minus 50 mV. When the two pair offsets differ by less than 50 uV, the centre is put at VCM.

Each forced-code reading (code, Vin, tp, tn) is then treated as follows:

1. A reading whose tp or tn lies inside its buffer's window is dropped.
2. Each pin is corrected by the offset of the pair that carries it (NMOS above the window, PMOS
   below it), and the corrected residue is tp minus tn.
3. For each residue sign, one slope is fitted against Vin with one intercept per code. The gain
   is the mean of the two slopes, so a sign with more readings does not weigh more.
4. With the gain taken out, the mean that is left for each code is fitted against the code. The
   DAC step is minus that slope, which crosses the signs and so needs the corrected readings.

No slope is taken from the calibration readings. The span between VREFP and VREFN at the pins is
short of the sources' span by the ladders' drop (about 0.9 mV at tt), so a slope from them would
be off by about 0.2 %.

For example, at tt the p buffer reads 0.84975 V in position 01 and 0.35053 V in position 11, so
its NMOS offset is -0.25 mV and its PMOS offset 0.53 mV. These include the 0.43 mV that each
reference loses at its pin. The VCM reading, 0.60010 V, lies at a share of 0.55, which puts the
window at 0.545 to 0.645 V. The four forced readings have their pins at 0.34 to 0.44 V and 0.74 to
0.84 V, none is dropped, and both signs give 1.9969.

Results
-------

The testgain bench runs the three positions for 600 ns each during two comparator-decided
cycles, then four forced conversions (+1 and -1 at Vin of 0.45 and 0.5 V), and compares the
procedure's gain with the gain fitted the same way on the residue nodes. The figures come from
``signoff sim signoff/cromdac.toml testgain --corner tt,ss_hot,ff_cold --samples 0`` at 150f65a
(test buffer with 64 um top sources), with the OTA, CMFB and MDAC from the drawn core's
extraction and the test path (mux and buffers) from its schematics, at 1.2 V and 27 C. Before the
buffer change, the CI run of 39a85a4 gave 0.028, 0.026 and 0.029 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - testgain.err_pct
     - Internal gain
     - DAC step at the pins
   * - tt
     - -0.013 %
     - 1.9976
     - 497.9 mV
   * - ss_hot
     - -0.007 %
     - 1.9980
     - 498.2 mV
   * - ff_cold
     - -0.015 %
     - 1.9968
     - 497.6 mV

A run takes about 2.1 minutes at tt on the extracted core (``doc/runtimes.rst``). Both operating
points of the deck converge by gmin stepping at the three corners, without ngspice's transient
fallback. The mismatch record is in ``doc/testgain_mismatch.rst``. The procedure was not run at
ss_cold or at other supplies, and the mux's settling at ss_cold rests on the one-gate deck above.

Trip points
-----------

The tester reads the trip points with tm_en high and no force. It steps the differential input
through a ramp, lets the comparators decide once at each step, and reads dh and dl back (the
controller shifts them out serially). ``tester/trip.py`` sorts the decisions by input, so a ramp
may run in either direction, and takes each trip point midway between the highest input decided
low and the lowest decided high. The result is good to half a ramp step, so steps of 2 mV (about
60 decisions across each 120 mV trip window) give each trip point to 1 mV.

Noise can make one decision fall out of order next to the trip point. One such flip within two
ramp steps of the transition is accepted and counted. The procedure fails the part when:

- dh or dl does not go from low to high inside the ramp.
- Either changes more than three times along the ramp, or its flip lies further out.
- dh is high while dl is low at some input, which no input can cause.
- Two decisions share one input, or an input or a decision is not a number (decisions must be 0
  or 1).

Readings file
-------------

``python3 -m tester READINGS.csv`` runs the gain procedure and the trip-point procedure on one
file of tester readings, prints whatever figures the file holds, and judges the trip points
against the specification. From the project's root the package is found as it is. From any other
folder, run the package folder itself, for example ``python3 ~/cromdac/tester readings.csv``,
which puts the project on Python's path before it starts. ``--help`` prints the usage.

Each row is one reading, and its ``kind`` column says which. Cells that a kind does not use must
be empty, so that a row that has slipped a column fails instead of being misread. The columns may
come in any order. Voltages are in volts, and ``vin`` is always the differential input. The file
is UTF-8 (a byte-order mark, as spreadsheets write it, is accepted) and comma separated.

.. list-table::
   :header-rows: 1

   * - kind
     - filled columns
     - meaning
   * - calibration
     - position, tp, tn
     - pins at the end of a calibration position (01, 11 or 10, with the leading zero)
   * - conversion
     - code, vin, tp, tn
     - pins at the end of p2 of a forced conversion (code -1, 0 or +1)
   * - decision
     - vin, dh, dl
     - decisions read back at one input of the trip ramp (0 or 1)

For example, a file that starts

.. code-block:: text

   kind,position,code,vin,tp,tn,dh,dl
   calibration,01,,,0.849750,0.349580,,
   calibration,11,,,0.350530,0.850310,,
   calibration,10,,,0.600100,0.599990,,
   conversion,,1,0.400,0.750350,0.448980,,
   conversion,,-1,-0.400,0.449930,0.750910,,
   decision,,,-0.200,,,0,0
   decision,,,-0.196,,,0,0

and goes on with more conversions and the rest of the ramp (``tests/cases/readings.csv``) prints

.. code-block:: text

   gain = 1.99700
   gain_positive = 1.99700
   gain_negative = 1.99700
   dac_step_mv = 497.60
   dropped = 0
   trip_high_mv = 130.0
   trip_low_mv = -118.0
   flips = 0
   trip_high_mv: pass (130.0 against 65 to 185)
   trip_low_mv: pass (-118.0 against -185 to -65)
   PASS

A file with only decisions gives the trip points and their verdict, and one with only calibration
and conversion readings the first five lines and ``PASS``.

Verdict
~~~~~~~

The part passes when each trip point lies in the specification's window, 65 to 185 mV for dh and
-185 to -65 mV for dl. The command then exits with 0, and with 1 when a trip point lies outside
(the verdict line reads ``FAIL``).

The gain has no pass or fail of its own. The specification's gain row says that the gain read at
the pins lies within 0.2 % of the gain inside the stage, with 10 pF on each pin, the 1 MHz test
clock, 1.2 V and 27 C. That is a limit on the test path, which the testgain bench holds
(``testgain.err_pct``). The specification sets no window on the gain itself, and a tester cannot
see the gain inside the stage. A window of 0.2 % about 2 would reject working parts: sample 2 of
the mismatch record reads 1.9945 at the pins, 0.28 % under 2 (``doc/testgain_mismatch.rst``). So the command
holds the gain and the DAC step only to the bounds below, and the readings should be taken under
the conditions above for the gain to stand for the stage's own within 0.2 %.

Setup mistakes
~~~~~~~~~~~~~~

Readings that no working stage gives are refused before any verdict, with one line that starts
with ``tester:`` and names the likely mistake, and the command exits with 1. These bounds are
wide, so that process and mismatch never reach them. The 30 mismatch samples of testgain read
gains from 1.9945 to 2.0019 and DAC steps from 496.7 to 499.7 mV.

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
     - Likely mistake named
   * - every pin reading
     - -0.1 to 1.36 V (the supply with 0.1 V to spare)
     - pins in millivolts
   * - every vin
     - within +/-1.36 V
     - vin in millivolts (conversions or decisions)
   * - calibration levels
     - each pin within 20 mV of the level that its position puts on it
     - tp and tn swapped, or positions 01 and 11 exchanged; a position read at another
       position's level
   * - gain
     - 1.9 to 2.1
     - negative with a negative DAC step: tp and tn swapped in the conversions; negative with a
       positive DAC step: the sign of vin flipped; near 0.002 or 2000: millivolts
   * - DAC step
     - 450 to 550 mV (Vref is 500 mV)
     - negative: the code's sign flipped (fup and fdn exchanged)
   * - decisions
     - rising with vin, never dh high with dl low
     - the sign of vin flipped or a decision read inverted; dh and dl swapped
   * - trip points
     - 0 to +250 mV for dh, -250 to 0 mV for dl (the redundancy that the back end corrects)
     - vin not the differential input in volts, or a comparator that does not work

Without these, the readings of a stage of gain 1.997 with vin in millivolts gave a gain of 0.002,
decisions in millivolts a trip point of 130,000 mV, and swapped pins or a flipped vin a gain of
-1.997, each with exit 0. ``tests/cases/tester_*.csv`` holds one file for each mistake, and
``tests/test_tester_readings.py`` checks that the message names it.

A missing file, a UTF-16 file, a header that lacks, repeats or adds a column (the message names
which), a value that is not a number, or readings that cannot give a figure (calibration without
conversions, one residue sign only, a ramp without a transition) fail the same way. A wrong
option or a missing file name prints the usage and exits with 2.

Spectrum
--------

SNDR and SFDR of the modelled converter come from ``tester/spectrum.py``, which takes a record
sampled coherently (a whole, prime number of tone cycles that shares no factor with the record
length) and applies no window. ``pick_cycles(length, frequency, rate)`` returns the prime nearest
to the wanted frequency that fits. With a coherent record every component lands in exactly one
bin of the one-sided FFT, and the figures are sums of bin powers:

.. list-table::
   :header-rows: 1

   * - Part
     - Bins
   * - DC
     - bin 0, left out of every figure
   * - signal
     - the bin equal to the number of cycles
   * - distortion
     - harmonics 2 to 9, each folded into the first Nyquist zone, each bin counted once
   * - noise
     - every other bin, up to and including Nyquist
   * - largest spur
     - the largest bin other than DC and the signal, whether a harmonic or not

SNDR is signal over noise plus distortion, SNR signal over noise, THD distortion over signal (in
dBc, so negative), SFDR signal over the largest spur, and ENOB is (SNDR - 1.76) / 6.02.

The record is rejected (``SpectrumError``, a ``ValueError``) when it is shorter than 4096
samples, not one-dimensional, not numeric, holds a NaN or an infinity, or is constant. It is also
rejected as not coherent when the number of cycles shares a factor with the length, when any bin
holds more power than the signal's bin, or when the two bins on each side of the signal hold,
together, more than 100 times the mean noise power of four bins (leakage of a tone that is off its
bin by 0.0015 cycles or more at 8 bits). A real spur that close to the tone is rejected in
the same way.

An ideal 8-bit quantiser with a -1 dBFS sine gives an SNDR within 0.2 dB of 6.02 N + 1.76 - 1 =
48.9 dB, depending on where the sine sits on the code grid (the tests sweep it over one step).

Linearity
---------

``tester/linearity.py`` turns a code histogram into DNL and INL, in LSB, for every code but the
two end codes. With a sine that overdrives both ends of the range, the cumulative histogram
places each transition at minus the cosine of pi times the share of samples below it, and the
code widths follow from the transitions. With a ramp, each inner code's count is its width. DNL
is each width over the mean width, less one, and INL is the running sum of the DNL, which puts
it against the line through the two end transitions. A sine that does not reach both end codes,
a count that is negative or not whole, or codes that are not consecutive are rejected
(``LinearityError``).
