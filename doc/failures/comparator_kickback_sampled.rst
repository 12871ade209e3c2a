Comparator kickback sampled by the MDAC
=======================================

The settled residue has a step with the code: the agree bench's settled points at tt (extracted
core, before the change below) gave -0.51 mV per code, and the crossings of the stage bench with
the bootstrapped switches gave up to -1.42 mV per code at ff, 1.14 V, 105 C, where the residue
error reached 3.52 mV against the 2.5 mV design target (``signoff sim crossings/cromdac.toml
stage``, a fit of the 16 residues with one line a code).

Cause
-----

The comparator clock was one inv_8 from p1e, while ph1e, which opens the top-plate switches,
came through inv_2 and inv_4. The comparators therefore fired before the top plates were open,
and their input pairs kicked the input pins by about 8.8 mV differential in the direction of the
decisions (settle deck at tt, pins read 11.65 ns into each cycle). A few percent of that kick
reached the sampled charge. It has one sign for D = +1, the other for D = -1, and cancels for
D = 0, where the two comparators decide opposite ways. The bootstrapped input switches pass the
kick to the bottom plates faster, so the step grew with them.

Fix
---

The comparator clock now comes from ph1e in the logic leaf (and in the next-stage copy's
drivers), so the comparators fire one inverter after the top plates have opened. The decisions
lose about one gate delay of the 0.9 ns that they have before p2 rises.
