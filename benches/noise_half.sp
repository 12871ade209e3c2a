* cromdac noise bench: input-referred noise, an estimate from .noise plus sampled kT/C, at 20 MS/s with half high
.param half=1
.include benches/noise_deck.spice
.end
