* ----------------------------------------------------------------------------
* channel_fixture.spice  Clock, pins, element and loads of the channel
* ----------------------------------------------------------------------------

* The including deck supplies vdd_bias, vdd_first, vdd_integ, vdd_quant,
* vdd_dac, en and the echo source (node echo), and sets tstop.

.param fclk    = 120meg
.param ncycles = 512
.param nsettle = 240
.param ftone   = {21 * fclk / ncycles}
.param step    = {vdd / 36}
.param aecho   = {3.5 * step * pwr(10, -3 / 20)}
.param tsettle = {nsettle / fclk}
.param cs_elem = 2p
.param cm_elem = 731f
.param lm_elem = 1.6m
.param rm_elem = 9.44k
.param rcproduct = 1.76n

.csparam vddc     = {vdd}
.csparam fclkc    = {fclk}
.csparam tsettlec = {tsettle}
.csparam csc      = {cs_elem}
.csparam rcproductc = {rcproduct}

.include benches/lib/element.spice
.include cells/first_stage.spice
.include cells/integrator.spice
.include cells/flash_quantizer.spice
.include cells/padprobe_channel.spice

* ----------------------------------------------------------------------------
* Clock and static pins
* ----------------------------------------------------------------------------

* 120 MHz, 100 ps edges through 50 Ohm
vclk  clk_src  0  pulse(0 {vdd} 0 100p 100p {0.5 / fclk - 100p} {1 / fclk})
rclk  clk_src  clk  50

* Cc and Rc pins are set by the trim in the control section
vcc0  ccode0  0  0
vcc1  ccode1  0  0
vcc2  ccode2  0  0
vcc3  ccode3  0  0
vcc4  ccode4  0  0
vcc5  ccode5  0  0
vrc0  rcode0  0  0
vrc1  rcode1  0  0
vrc2  rcode2  0  0
vrc3  rcode3  0  0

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

* ----------------------------------------------------------------------------
* Trim copy of the compensation array
* ----------------------------------------------------------------------------

vsup_cal  vdd_cal  0  {vdd}
vcal_in   cal_in   0  dc {vdd / 2} ac 1
vcal_vg   cal_vg   0  dc {vdd / 2}
vcal0  cal0  0  0
vcal1  cal1  0  0
vcal2  cal2  0  0
vcal3  cal3  0  0
vcal4  cal4  0  0
vcal5  cal5  0  0
xcal   cal_in cal_vg cal0 cal1 cal2 cal3 cal4 cal5 rcode0 rcode1 rcode2 rcode3
+      vdd_cal 0  compensation_array
