Test buffer loop gain short of 70 dB
====================================

The first cut of tbuf had about 70 dB of loop gain at tt and 55 dB at ss_hot with a 0.8 V
input, against the 70 dB that the test-path budget asks for. The second stage gave only 26 dB
because the NMOS sink (2 um long) has a low output resistance, and the first stage lost gain
because its current sources sat at the edge of triode: the folding sinks at 0.18 V and the top
PMOS mirror at 0.23 V of drain voltage.

We cascoded the output sink, with its own gate bias (vcs) low enough to let the output reach
0.3 V, moved the cascode gate biases so that every source keeps about 0.1 V above saturation,
and lengthened the folded cascodes. On the schematic the loop gain is now 90 dB at tt with a
0.6 V input and 74 dB in the worst case (ss_hot, 0.8 V input), from the tables of
``signoff sim signoff/cromdac.toml tbuf`` at each corner.
