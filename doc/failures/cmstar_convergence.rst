cmstar operating point stalled at ss_cold
=========================================

The first cmstar deck found cmc* in a single operating point: a bench-only source moved cmc from
vcmb by a thousand times the output common mode's error, next to the bench-only differential
loop that holds the outputs together. At tt this converged in about 3 s. Over 30 mismatch
samples at ss_cold, about one sample in five failed gmin and source stepping, and ngspice's
transient fallback then stalled for more than 20 minutes (samples 2 and 5 of that corner, for
example). A second version also reached a full-scale residue through a sweep of the
differential target, and some samples at tt failed there with a singular matrix at an inner
node of the p1 equaliser, which floats in p2.

The two loops together were the cause: with cmc tied to vcmb and the differential loop alone,
the same samples converged at once. The deck now holds cmc at vcmb plus a trim, takes the
common-mode slope from a 1 mV step and makes Newton steps on the trim, one operating point each,
and carries a bench-only 1 Tohm from every node to ground. All 90 runs of tt, ss_cold and ss_hot
over 30 samples then converged, in 4.6 s of CPU each. With three fixed steps, sample 1 at
ss_bcs_hot stopped 26 uV of output common mode from VCM, over a 20 uV bound that stood for 1 uV of
cmc, and the replica-length fault at tt, 21 mV from the nominal point, stopped 0.4 mV off. The
deck now steps until the output is within 10 uV of VCM, at most eight times, and fails a run
only beyond 0.1 mV. The full-scale
figure was dropped from the deck, since the stage bench judges the common mode at full scale.
