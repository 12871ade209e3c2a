* cromdac wake bench: power-down current, then the wake-up from the clamped state after pd falls
.param twake=1300n
.include benches/wake_deck.spice
.end
