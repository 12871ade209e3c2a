* cromdac loop bench: differential and common-mode loop gain of the OTA in the p2 state
.param half=0
.include benches/loop_deck.spice
.end
