* channel_ripple  idle channel with 1 mV at 5 MHz on the supply

* ----------------------------------------------------------------------------
* Supplies with ripple, and enable
* ----------------------------------------------------------------------------

* Every block sees the same ripple, as it would on one supply rail. The
* ripple is at the tone's own bin, so the spur is read like a tone.
.param ripple = 1m
vsup_bias   vdd_bias   0  dc {vdd} sin({vdd} {ripple} {ftone})
vsup_first  vdd_first  0  dc {vdd} sin({vdd} {ripple} {ftone})
vsup_integ  vdd_integ  0  dc {vdd} sin({vdd} {ripple} {ftone})
vsup_quant  vdd_quant  0  dc {vdd} sin({vdd} {ripple} {ftone})
vsup_dac    vdd_dac    0  dc {vdd} sin({vdd} {ripple} {ftone})

ven   en_src  0  pwl(0 0 100n 0 101n {vdd})
ren   en_src  en 1k

* the clock and trim logic sits on a quiet supply, so the spur is the
* channel's own
vpins pinsupply 0 {vdd}

.include benches/lib/channel_fixture.spice

vecho  echo  0  dc 0

.param tstop = {(nsettle + ncycles + 1) / fclk}
.csparam tstopc = {tstop}

.control
set num_threads=1
save dout1 dout2 dout3 dout4 dout5 dout6 dout7
option klu
tran 20p $&tstopc 0 200p
let bits = (v(dout1) + v(dout2) + v(dout3) + v(dout4) + v(dout5) + v(dout6) + v(dout7)) / vddc
wrdata ripple_bits.txt bits
.endc
.end
