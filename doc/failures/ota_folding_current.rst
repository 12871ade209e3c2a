OTA gain-bandwidth lost at the folding node
===========================================

The first OTA cut had 190 uA in the tail, 95 uA in each input device and only 115 uA in each
folding sink, so the cascode carried 20 uA and its gm was 0.29 mS. The folding node also sees
the drain conductance of the sink and of the short input device (0.14 mS together), so a third
of the input pair's signal current went into them instead of the cascode. The OTA's gain-bandwidth
was 380 MHz against 590 MHz from gm1 and Cc.

The sinks now carry 185 uA, the cascodes 80 uA with a gm near 1 mS, and 85% of the signal current
reaches the first-stage output.
