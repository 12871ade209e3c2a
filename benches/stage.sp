* cromdac stage bench: 40 MS/s conversions judged on the next-stage copy's capacitors
.param half=0 tgap=0.6n
.include benches/stage_deck.spice
.end
