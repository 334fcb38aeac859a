* channel_startup  supply ramp with en tied to vdd, tone, 40 mV supply step

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* vdd ramps from 0 over 100 us with en tied to it, so reset opens while the
* supply is still rising. A 40 mV step follows at 107 us, between the two
* records (102 us and 108 us).
.param tramp = 100u
.param tstep = 107u
.param vstep = 40m
vsup_bias   vdd_bias   0  pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep + 1n} {vdd + vstep})
vsup_first  vdd_first  0  pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep + 1n} {vdd + vstep})
vsup_integ  vdd_integ  0  pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep + 1n} {vdd + vstep})
vsup_quant  vdd_quant  0  pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep + 1n} {vdd + vstep})
vsup_dac    vdd_dac    0  pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep + 1n} {vdd + vstep})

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
