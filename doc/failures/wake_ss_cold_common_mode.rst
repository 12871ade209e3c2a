Wake-up at ss_cold: the output common mode settles too slowly
=============================================================

The wake bench at ss_cold gives no wake.time_ns (``signoff sim signoff/cromdac.toml wake --corner
ss_cold --samples 0``, modes-pd 9366a31, extracted core). The post stops with "output common mode
still moving at the end of the run". The same deck gives 219 ns at tt and at ff_cold.

The bias is not the cause. The core resistor is within 1 % 27.5 ns after pd falls, and vcmi and
vcmb are flat from about 200 ns. The output common mode at the end of p2 is 101 mV from VCM at
149 ns, 23 mV at 499 ns and -13.0 mV at 1299 ns, and it still moves 0.7 mV every 50 ns. The tail
has a time constant of about 250 ns, four times the CMFB's 62 ns of the design review, so the 5 mV band
would be reached only after about 1.4 us. Over the same tail cmc moves by only 7 mV (0.568 V to
0.5747 V) while the common mode moves by 94 mV. The common-mode gain from cmc to the outputs is
probably low at this corner with a full-scale residue, so the charge that each refresh moves onto
cmc changes the outputs' common mode little. At ss_cold the OTA's top sources (Mp1a) already sit
7 mV below their saturation voltage at a zero residue (bias leaf figures on the modes-bias
branch). This has not been confirmed with a small-signal run.

The CMFB has not been changed yet. A faster common-mode loop at ss_cold (a larger refresh
capacitance against the cmc node, or more headroom in the second stage) would change the loop,
stage, settle and nyquist rows, and those must be rerun with it.
