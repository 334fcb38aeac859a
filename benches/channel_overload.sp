* channel_overload  burst 6 dB above full scale, then an idle input

* ----------------------------------------------------------------------------
* Supplies, one a block, and enable
* ----------------------------------------------------------------------------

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

* ----------------------------------------------------------------------------
* Echo: idle, three periods at twice full scale, idle
* ----------------------------------------------------------------------------

* The burst starts and stops at zero crossings of the tone, so only the
* overload, and no step, is applied.
.param nidle   = 80
.param nafter  = 160
.param tburst  = {(nsettle + nidle) / fclk}
.param tlength = {3 / ftone}
.param aburst  = {2 * 3.5 * step}
becho  echo  0  v = {aburst} * sin(2 * pi * {ftone} * (time - {tburst})) * (time > {tburst} ? 1 : 0) * (time < {tburst + tlength} ? 1 : 0)

.param tstop = {tburst + tlength + (nafter + 1) / fclk}
.csparam tstopc  = {tstop}
.csparam tburstc = {tburst}
.csparam tendc   = {tburst + tlength}

.control
set num_threads=1
save dout1 dout2 dout3 dout4 dout5 dout6 dout7 xcore.v2
option klu
tran 20p $&tstopc 0 200p
let bits = (v(dout1) + v(dout2) + v(dout3) + v(dout4) + v(dout5) + v(dout6) + v(dout7)) / vddc
wrdata overload_bits.txt bits v(xcore.v2)
echo "burst_start_ns = $&tburstc"
.endc
.end
