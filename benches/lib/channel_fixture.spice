* ----------------------------------------------------------------------------
* channel_fixture.spice  Clock, pins, element and loads of the channel
* ----------------------------------------------------------------------------

* The including deck supplies vdd_bias, vdd_first, vdd_integ, vdd_quant,
* vdd_dac, en, the supply of the clock and trim pins (node pinsupply) and the
* echo source (node echo), and sets tstop. The trim
* codes and the element are parameters, which benches/channel.py sets from
* its trim at each corner, as it sets the record length, the tone's bin and
* its level from the run's --at values.

.param fclk      = 120meg
.param ncycles   = 512
.param nsettle   = 240
.param tone_bin  = 21
.param tone_dbfs = -3
.param ftone     = {tone_bin * fclk / ncycles}
.param step      = {vdd / 36}
.param aecho     = {3.5 * step * pwr(10, tone_dbfs / 20)}
.param tsettle   = {nsettle / fclk}

* water fit, Cc and Rc at their design codes
.param cs_elem = 2p
.param cm_elem = 731f
.param lm_elem = 1.6m
.param rm_elem = 9.44k
.param cc_code = 32
.param rc_code = 7

.csparam vddc     = {vdd}
.csparam fclkc    = {fclk}
.csparam tsettlec = {tsettle}

.include benches/lib/element.spice
.include cells/first_stage.spice
.include cells/integrator.spice
.include cells/flash_quantizer.spice
.include cells/padprobe_channel.spice

* ----------------------------------------------------------------------------
* Clock and static pins
* ----------------------------------------------------------------------------

* 120 MHz, 100 ps edges through 50 Ohm. The clock and the trim pins swing to
* pinsupply, the supply of the logic that drives them, so they follow the
* channel's supply through a ramp.
vclk  clk_unit  0  pulse(0 1 0 100p 100p {0.5 / fclk - 100p} {1 / fclk})
bclk  clk_src   0  v = v(pinsupply) * v(clk_unit)
rclk  clk_src   clk  50

ecc0  ccode0  0  pinsupply  0  {(cc_code - 2 * floor(cc_code / 2))}
ecc1  ccode1  0  pinsupply  0  {(floor(cc_code / 2) - 2 * floor(cc_code / 4))}
ecc2  ccode2  0  pinsupply  0  {(floor(cc_code / 4) - 2 * floor(cc_code / 8))}
ecc3  ccode3  0  pinsupply  0  {(floor(cc_code / 8) - 2 * floor(cc_code / 16))}
ecc4  ccode4  0  pinsupply  0  {(floor(cc_code / 16) - 2 * floor(cc_code / 32))}
ecc5  ccode5  0  pinsupply  0  {floor(cc_code / 32)}
erc0  rcode0  0  pinsupply  0  {(rc_code - 2 * floor(rc_code / 2))}
erc1  rcode1  0  pinsupply  0  {(floor(rc_code / 2) - 2 * floor(rc_code / 4))}
erc2  rcode2  0  pinsupply  0  {(floor(rc_code / 4) - 2 * floor(rc_code / 8))}
erc3  rcode3  0  pinsupply  0  {floor(rc_code / 8)}

* ----------------------------------------------------------------------------
* Channel, element and loads
* ----------------------------------------------------------------------------

xcore  vdd_bias vdd_first vdd_integ vdd_quant vdd_dac 0 clk en
+      ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 rcode0 rcode1 rcode2 rcode3 elem
+      dout1 dout2 dout3 dout4 dout5 dout6 dout7  padprobe_core

xelem  elem  0  echo  bvd_element cs={cs_elem} cm={cm_elem} lm={lm_elem} rm={rm_elem}


* decimator inputs
cload1  dout1  0  20f
cload2  dout2  0  20f
cload3  dout3  0  20f
cload4  dout4  0  20f
cload5  dout5  0  20f
cload6  dout6  0  20f
cload7  dout7  0  20f
