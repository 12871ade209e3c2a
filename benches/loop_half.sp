* cromdac loop bench: differential and common-mode loop gain of the OTA in the p2 state, at 20 MS/s with half high
.param half=1
.include benches/loop_deck.spice
.end
