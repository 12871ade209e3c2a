Cf-short fault not counted at ss_cold
=====================================

The planted fault cf_unit_short leaves one Cf unit of the p side as a dummy, and the sndr row
must catch it through the capacitor units that the model reads from the extraction. The faulty
core has less feedback, so its loop at ss_cold shows a phase margin of 90.6 deg, and the model's
loop fit refused it as outside the two-pole form. The adc bench then gave no figure at ss_cold
and signoff did not count the fault as caught.

The fit now takes a margin from 89.4 to 110 deg as one pole at the crossing, with the second pole
100 times above it (``model/params.py``, tests in ``tests/test_model_params.py``). A scratch run
of the faulty core at ss_cold on commit ef057e9 then gave sndr 34.9 dB.

The clean-clone CI run of 233836a, with the CMFB's refresh capacitors at 100 fF, still did not
count the fault: the faulty core's step deck at ss_cold stopped at its first time point
(ngspice: timestep too small, after the operating point with the deck's .ic levels went to nan).
The same deck on the correct core converges at every corner. Why the faulty core's starting point
fails was not investigated, and the fault stays in ``signoff/pending``.
