vcmb replica did not match the OTA
==================================

vcmb is made by a replica of one tenth of an OTA half: tail, input, sink, both cascodes and a top
source gated by its own first-stage output, followed by one finger of the second stage and a
diode-connected finger of the NMOS load. In the first cut the replica used single narrow devices
while the OTA used a few wide fingers. Narrow-width effects and the difference between the sink
and half the tail current, which the top sources carry, moved the replica's first-stage level
70 mV away from the OTA's, and the output common mode sat near 1.05 V with cmc on vcmb.

Every OTA device that the replica copies is now built from fingers of the replica's own width
(tail 20 x 2 um, input 10 x 4 um, sink 10 x 1.75 um, cascodes 10 x 0.8 and 10 x 2 um, top
sources 4 x 5 x 1.6 um), and the replica matches the first-stage level within 0.1 mV.

A second offset came from the NMOS load. With its gate near 0.42 V the replica diode sat at
0.42 V of drain voltage against the 0.6 V of the output, and with the short NMOS's output
conductance the output common mode was 160 mV low. The load is now 24 x 0.32/0.5 um, biased
near 0.58 V, so the diode sits close to the output's own drain voltage. With cmc tied to vcmb the
output common mode is within 10 mV at tt, 34 mV at ss_hot and 77 mV at ss_cold; the
switched-capacitor loop divides these by one plus the common-mode gain (about 10).
