Logic too heavy for the whole-stage transient
=============================================

The first logic leaf had 316 transistors, and the select deck, which is little more than the
logic and an mdac, took 42 CPU seconds for 13 cycles at tt. The stage bench carries two logic
leaves (the stage and the next-stage copy) within its two-minute budget. Multiplexers, separate
drivers and a buffer behind every latch were the bulk.

The select latch now holds each code in an o21ai with an inverter, forcing is merged by a22oi
gates, the latch outputs drive the one-code reference lines directly, and the dh and dl latches
drive their pins. The leaf has 248 transistors, the select deck takes 32 CPU seconds, and it
shows the same selections as before.
