* cromdac settle bench: full-scale steps with the normal p2 and a p2 four times longer
.param half=0 tgap=0.6n
.include benches/settle_deck.spice
.end
