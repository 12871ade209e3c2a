p1 reset left the residue on the Miller capacitors
==================================================

In the stage run at tt a +0.48 V residue still read +0.29 V differential at the end of the next
p1, and 0.09 V after a 0.11 V residue. The p1 switch shorted outp to outn, but x1 and x2 kept
the differential that had held the last residue. The Miller capacitors stored it, and the second
stage kept driving it into the switch, so every p2 started from part of the previous residue.

We first added a 1 um NMOS and a 2 um PMOS between x1 and x2, driven by ph1 and ph1n. The stage
run at tt (``signoff sim signoff/cromdac.toml stage --corner tt``) then left 77 mV at the end of
p1 after a 0.49 V residue. The differential decayed with about 6 ns, because the charge of the
Miller capacitors flows through the equaliser, and the voltage that this puts between x1 and x2
is amplified by the second stage into the output switch. The equaliser's resistance therefore
counts 1 + gm2 R(outputs) times, about 5 times here.

With the equaliser at 4 um and 8 um and the output switch at 4 um and 8 um, the tt run left at
most 2.3 mV, but the crossing of ss transistors, bcs passives, 1.14 V and -40 C
(``signoff sim crossings/cromdac.toml stage --corner ss_bcs_cold_low``) still left 62 mV. There
x1 sits near 0.48 V, so the PMOS half of the equaliser is off and the NMOS half has little
overdrive.

Men is now 12 um, and the output switch is 8 um (Msn) and 16 um (Msp). The largest differential
output at the end of any of the 24 p1 phases is then 1.45 mV at tt and 5.5 mV at that crossing.
At ss_cold, with wcs passives, the locked configuration's stage run still leaves 22 mV, which is
open.

On the extracted core the reset still left 26.7 mV of a 0.5 V residue at the end of p1 at
ss_cold (``stage.reset_mv`` in the CI stage run). At ss, 1.14 V and -40 C the switches sit near
mid-rail with little overdrive, and the reset decayed with a time constant of about 4 ns against
a p1 of 11.9 ns. The output switches are now twice as wide (Msn 16 um, Msp 32 um) and the
first-stage equaliser three times (Men 36 um, Mep 24 um). The same stage run at ss_cold then
leaves 1.6 mV, and the core's loop phase margin at ff_cold falls from 71.0 to 67.1 deg
(``signoff sim signoff/cromdac.toml stage --corner ss_cold`` and ``signoff sim
signoff/core.toml loop --corner ff_cold``, extracted core). The row p1_reset now holds
``stage.reset_mv`` to 5 mV at every corner.
