Feedback switch lag at ss_cold
==============================

The Cf switch carries the output common mode of 0.6 V, where at ss, 1.14 V and -40 C both of its
devices are near threshold. With 80 um NMOS and PMOS whose bodies went to the rails, the feedback
path from voutp to sump lagged 11 degrees at 200 MHz and 16 degrees at 300 MHz (against under
2 degrees at tt), which the OTA's phase margin would have had to absorb. A wider switch brought
little, because its own junctions load the node it drives (6 degrees at 240 um).

The PMOS of the switch now sits in its own n-well tied to the output, which removes its body
effect. At 60 um the lag is 4.8 degrees at 200 MHz at ss_cold. In p1 the bottom plate can lie
0.25 V above the well, and the junction then passes 9 nA at ff and 105 C, which moves the
sampled input by about 20 uV.
