* channel_tone  whole channel on transistors, 5 MHz tone at -3 dBFS

* ----------------------------------------------------------------------------
* Supplies, one a block, and enable
* ----------------------------------------------------------------------------

* en rises at 100 ns, so every run starts from the channel's own enable
* sequence: bias start-up, ready, then the reset switches open.

vsup_bias   vdd_bias   0  {vdd}
vsup_first  vdd_first  0  {vdd}
vsup_integ  vdd_integ  0  {vdd}
vsup_quant  vdd_quant  0  {vdd}
vsup_dac    vdd_dac    0  {vdd}

ven   en_src  0  pwl(0 0 100n 0 101n {vdd})
ren   en_src  en 1k

* the clock and the trim pins swing to the same steady supply
vpins pinsupply 0 {vdd}

.include benches/lib/channel_fixture.spice

vecho  echo  0  dc 0 sin(0 {aecho} {ftone})

.param tstop = {(nsettle + ncycles + 1) / fclk}
.csparam tstopc = {tstop}

* ----------------------------------------------------------------------------
* Enable and conversion
* ----------------------------------------------------------------------------

* KLU with a 200 ps maximum step takes a third less CPU time than SPARSE at
* 100 ps, with figures within their scatter (design notes, section 6.8).
.control
set num_threads=1
save dout1 dout2 dout3 dout4 dout5 dout6 dout7 xcore.v1 xcore.v2 xcore.ready vsup_bias#branch vsup_first#branch vsup_integ#branch vsup_quant#branch vsup_dac#branch
option klu
tran 20p $&tstopc 0 200p
let bits = (v(dout1) + v(dout2) + v(dout3) + v(dout4) + v(dout5) + v(dout6) + v(dout7)) / vddc
wrdata tone_bits.txt bits v(xcore.v1) v(xcore.v2) v(xcore.ready)
wrdata tone_supply.txt vsup_bias#branch vsup_first#branch vsup_integ#branch vsup_quant#branch vsup_dac#branch
.endc
.end
