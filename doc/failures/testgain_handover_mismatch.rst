Test-gain reading lost in the hand-over window under mismatch
=============================================================

In the first whole run on the extracted core, mismatch sample 7 of the row test_gain_mismatch
gave no value: the tester procedure stopped with "no code has readings far enough apart for a
slope". Mismatch between the vcmb replica and the OTA had moved the stage's output common mode
80 mV above VCM in that sample, so the +0.4 V forced reading put tn at 0.533 V, inside the n
buffer's hand-over window (0.526 to 0.626 V). The procedure drops such readings by design, and the
positive residue sign was left with one reading.

The testgain deck now forces its codes at 0.45 and 0.5 V, so every pin lies at least 200 mV from
the output common mode. Sample 7 then reads 0.032 % with nothing dropped, and all 30 samples of
``make testgain-mismatch TESTGAIN_JOBS=3`` lie within 0.2 % (worst 0.111 %, extracted core).
The spread of the output common mode under mismatch is itself not held by any row.
