* cromdac wake bench: wake-up from the clamped state, 1.3 us after pd falls
* The outputs start at the supply, where leakage takes them when the next stage is powered down
* too, and the CMFB's sense capacitors then hold about 1.1 V against their 0.1 V in operation.
* pd falls 5 ns into the second p1, before the copy's sampling has pulled the outputs far down.
.param twake=1300n tpd=30n ocm_pd={vdd}
.include benches/wake_deck.spice
.end
