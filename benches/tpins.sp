* tpins: test pins with tm_en low, pin current with the pin forced across the supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
rdisable 0 tm_en 50

xbias vdd 0 tm_en 0 0 vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias

* the mux output held at mid-range, the pin forced through vforce
vin src 0 0.6
rin src in 50
xbuf vdd 0 in out tbn tbp tm_en out tbuf
vforce force 0 0
rforce force out 1

.csparam supply_level = {vdd}

.control
save vforce#branch
dc vforce 0 $&supply_level 0.02
let pin_na = 1e9*abs(vforce#branch)
let leak_na = vecmax(pin_na)
echo "leak_na = $&leak_na"
.endc
.end
