* cromdac pd bench: power-down current with the phases running, ending as pd falls
* The copy's sampling holds the floating outputs near vss in power-down (about 50 mV after 1 us at
* tt), so they start there and the window before pd falls sees no discharge of the outputs.
.param twake=0 tpd=155n ocm_pd=0
.include benches/wake_deck.spice
.end
