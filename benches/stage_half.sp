* cromdac stage bench: conversions judged on the next-stage copy's capacitors, at 20 MS/s with half high
.param half=1 tgap=0.6n
.include benches/stage_deck.spice
.end
