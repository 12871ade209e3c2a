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
``signoff sim signoff/cromdac.toml testgain --corner tt,ss_hot,ff_cold --samples 0`` on the
schematics of every leaf (nothing of the test path is drawn), at 1.2 V and 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - testgain.err_pct
     - Internal gain
     - DAC step at the pins
   * - tt
     - 0.024 %
     - 1.9965
     - 497.6 mV
   * - ss_hot
     - 0.026 %
     - 1.9970
     - 497.9 mV
   * - ff_cold
     - 0.025 %
     - 1.9954
     - 497.3 mV

A run takes 1.4 to 1.9 CPU minutes at tt, depending on the load of the machine. Both operating
points of the deck converge by gmin stepping at the three corners, without ngspice's transient
fallback. The mismatch record is in ``doc/testgain_mismatch.rst``. The procedure was not run at
ss_cold or at other supplies, and the mux's settling at ss_cold rests on the one-gate deck above.
