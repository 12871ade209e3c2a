* cromdac noise bench: input-referred noise, an estimate from .noise plus sampled kT/C
.param half=0
.include benches/noise_deck.spice
.end
