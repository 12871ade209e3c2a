* cromdac stage bench at 40 MS/s with the non-overlap gap tgap given by the run (--at tgap=...)
.param half=0
.include benches/stage_deck.spice
.end
