* cromdac settle bench: full-scale steps with the normal p2 and a p2 four times longer, at 20 MS/s with half high
.param half=1 tgap=0.6n
.include benches/settle_deck.spice
.end
