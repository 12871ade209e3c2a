Power-down clamp of cmc: leakage through the benches' 10 Mohm path at 105 C
===========================================================================

With the power-down clamps in the core, the noise bench gave no figure at tt and at ff_cold, both
at 105 C (``signoff sim signoff/cromdac.toml noise --corner tt``, d880959, extracted core). Its
operating point put the output common mode 255 mV (tt) and 358 mV (ff) from VCM, where b7f852d,
before the clamps, gave -4.7 and -6.0 mV. The noise_half bench failed the same way.

The noise and loop benches hold cmc through a bench-only 10 Mohm path. The first clamp, Mcl
(1 um / 0.5 um), leaked 4.3 nA at tt and 105 C, so cmc sat 43 mV below its source. Commenting
the clamp out of the run's netlist restored the old operating point. A 4 um long clamp passed at
tt but not at ff, and the x1 and x2 clamps at minimum length added their own leakage into the
first-stage outputs. The deck's trim of cmc then overshot, because its Newton steps use the gain
of the first operating point, which at ff and 105 C is about a third of the local slope
(392 mV, -148 mV, 42 mV after each step).

Fix: every clamp in the OTA is now 4 um long and 1 um wide (Metal2 minimum area), and the cmc
clamp is two such devices in series. In operation cmc is held only by the CMFB's capacitors, so
its leakage must stay small for the stage as well as for the benches. The noise and loop decks
now take six trim steps in place of two. noise then gives 283.4 uV at tt, 280.0 uV at ss_hot and
292.2 uV at ff_cold, and noise_half 266.0 uV at tt and 273.0 uV at ff_cold, all at 105 C (d880959
with these changes, extracted core).
