* cromdac pd bench: power-down current with the phases running, ending as pd falls
.param twake=0
.include benches/wake_deck.spice
.end
