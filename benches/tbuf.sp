* tbuf: test buffer at unity gain with the 10 pF pin, loop gain by Tian probe

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 1
venable enable 0 {vdd}
renable enable tm_en 50

* bias block, of which only tbn and tbp are used here
xbias vdd 0 tm_en 0 0 vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias

* buffer at the 0.6 V hand-over, where both pairs conduct
vin_mid src_mid 0 0.6
rin_mid src_mid in_mid 50
xmid vdd 0 in_mid out_mid tbn tbp tm_en fb_mid tbuf
cpin_mid out_mid 0 10p
vprobe_mid fb_mid out_mid dc 0 ac 0
iprobe_mid 0 out_mid dc 0 ac 0

* buffers near each end of the residue range, PMOS pair alone and NMOS pair alone
vin_low src_low 0 0.4
rin_low src_low in_low 50
xlow vdd 0 in_low out_low tbn tbp tm_en fb_low tbuf
cpin_low out_low 0 10p
vprobe_low fb_low out_low dc 0 ac 0
iprobe_low 0 out_low dc 0 ac 0

vin_high src_high 0 0.8
rin_high src_high in_high 50
xhigh vdd 0 in_high out_high tbn tbp tm_en fb_high tbuf
cpin_high out_high 0 10p
vprobe_high fb_high out_high dc 0 ac 0
iprobe_high 0 out_high dc 0 ac 0

.control
save in_mid out_mid fb_mid in_low out_low fb_low in_high out_high fb_high
+ vprobe_mid#branch vprobe_low#branch vprobe_high#branch

op
let offset_mv = 1000*(v(out_mid) - v(in_mid))
let offset_low_mv = 1000*(v(out_low) - v(in_low))
let offset_high_mv = 1000*(v(out_high) - v(in_high))
print offset_mv offset_low_mv offset_high_mv

* voltage injection, then current injection
alter vprobe_mid ac = 1
alter vprobe_low ac = 1
alter vprobe_high ac = 1
ac dec 20 1 1g
alter vprobe_mid ac = 0
alter vprobe_low ac = 0
alter vprobe_high ac = 0
alter iprobe_mid ac = 1
alter iprobe_low ac = 1
alter iprobe_high ac = 1
ac dec 20 1 1g

* Middlebrook's combination, written so that a gate load (no probe current) gives T = Tv
let tv = -ac1.v(out_mid)/ac1.v(fb_mid)
let load = -ac2.i(vprobe_mid)
let t_mid = (tv*(1 - load) - load)/(1 + load + tv*load)
let tv = -ac1.v(out_low)/ac1.v(fb_low)
let load = -ac2.i(vprobe_low)
let t_low = (tv*(1 - load) - load)/(1 + load + tv*load)
let tv = -ac1.v(out_high)/ac1.v(fb_high)
let load = -ac2.i(vprobe_high)
let t_high = (tv*(1 - load) - load)/(1 + load + tv*load)

set wr_singlescale
set wr_vecnames
wrdata tbuf_loop.dat t_mid
wrdata tbuf_loop_low.dat t_low
wrdata tbuf_loop_high.dat t_high
.endc

.end
