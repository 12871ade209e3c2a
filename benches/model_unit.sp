* cromdac model unit deck: one array unit on a 10 V/us ramp, whose current gives its capacitance
.include model_step_sources.spice

* Its own deck, because the lone unit in the step deck cost the whole stage its operating point
* at ss_cold.
vunit unit_top 0 pwl(0 0 100n 1)
xunit unit_top 0 cap_cmim w={unit_w} l={unit_l}

.save i(vunit)
.tran 10p 100n

.control
run
set wr_singlescale
set wr_vecnames
wrdata model_unit.dat i(vunit)
.endc
.end
