* channel_startup  supply ramp with en tied to vdd, tone, 40 mV supply step

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* vdd ramps from 0 over 100 us with en tied to it, so reset opens while the
* supply is still rising. A 40 mV step follows at 107 us, between the two
* records (102 us and 108 us). The ramp is a raised cosine, so its slope is
* zero at both ends: a straight ramp's corner at 100 us, a step in the slope
* of every supply, stopped the simulator there. The clock and the trim pins
* swing to the same supply, as the logic that drives them would.
.param tramp = 100u
.param tstep = 107u
.param vstep = 40m
vstepsrc  vdd_step  0  pwl(0 0 {tstep} 0 {tstep + 1n} {vstep})
bramp     vdd_ramp  0  v = (time < {tramp} ? {vdd} * 0.5 * (1 - cos(pi * time / {tramp})) : {vdd}) + v(vdd_step)
vsup_bias   vdd_bias   vdd_ramp  0
vsup_first  vdd_first  vdd_ramp  0
vsup_integ  vdd_integ  vdd_ramp  0
vsup_quant  vdd_quant  vdd_ramp  0
vsup_dac    vdd_dac    vdd_ramp  0
vpins       pinsupply  vdd_ramp  0

ren   vdd_bias  en  1k

.include benches/lib/channel_fixture.spice

vecho  echo  0  dc 0 sin(0 {aecho} {ftone})

.param tstop = {108u + (ncycles + 1) / fclk}
.csparam tstopc = {tstop}

* ----------------------------------------------------------------------------
* Ramp and both records
* ----------------------------------------------------------------------------

.control
set num_threads=1
save dout1 dout2 dout3 dout4 dout5 dout6 dout7
option klu
tran 20p $&tstopc 101u 200p
let bits = (v(dout1) + v(dout2) + v(dout3) + v(dout4) + v(dout5) + v(dout6) + v(dout7)) / vddc
wrdata startup_bits.txt bits
.endc
.end
