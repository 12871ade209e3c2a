vcmb replica did not match the OTA
==================================

vcmb is made by a replica of the OTA inside the bias leaf: tail, input, sink, both cascodes and
the top sources, whose diode sets rx at the OTA's first-stage common mode, followed by a copy of
the second stage and a diode-connected copy of the NMOS load. In the first cut the replica used
single narrow devices while the OTA used a few wide fingers. Narrow-width effects and the
difference between the sink and half the tail current, which the top sources carry, moved the
replica's first-stage level 70 mV away from the OTA's, and the output common mode sat near
1.05 V with cmc on vcmb.

The OTA's devices were then split into fingers of the replica devices' own width, and the
replica's first-stage level matched the OTA's within 0.1 mV. The OTA has been resized since, and
the finger widths of that time no longer apply: ``vcmb_replica_fingers.rst`` records the next
mismatch, and ``doc/common_mode.rst`` gives the present replica, which copies one OTA half device
for device.

A second offset came from the NMOS load. With its gate near 0.42 V the replica diode sat at
0.42 V of drain voltage against the 0.6 V of the output, and with the short NMOS's output
conductance the output common mode was 160 mV low. The load was made longer and biased near
0.58 V, so that the diode sits closer to the output's own drain voltage. With cmc tied to vcmb
the static output common mode was then within 10 mV at tt, 34 mV at ss_hot and 77 mV at ss_cold.

These static figures are the common-mode gain (about 10) times the replica's error cmc* - vcmb,
where cmc* is the control voltage that the second stage needs for a 0.6 V output. The
switched-capacitor CMFB does not reduce that error further: it refreshes its capacitors to
VCM - vcmb, so the running stage's output common mode settles at VCM + (cmc* - vcmb), whatever
the loop gain. The loop gain only makes the output follow that level.
