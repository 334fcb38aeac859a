* ----------------------------------------------------------------------------
* padprobe_channel.spice  Band-pass delta-sigma channel, top level
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Wire loads of the core
* ----------------------------------------------------------------------------

* Estimated wire loads, also used by the testbenches that rebuild part of the
* core around the DAC.
.subckt core_wires vmain vcomp vg t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vss
cwire_vmain  vmain  vss  20f
cwire_vcomp  vcomp  vss  30f
cwire_vg     vg     vss  40f
cwire_t1     t1     vss  15f
cwire_t2     t2     vss  15f
cwire_t3     t3     vss  15f
cwire_t4     t4     vss  15f
cwire_t5     t5     vss  15f
cwire_t6     t6     vss  15f
cwire_t7     t7     vss  15f
cwire_tb1    tb1    vss  15f
cwire_tb2    tb2    vss  15f
cwire_tb3    tb3    vss  15f
cwire_tb4    tb4    vss  15f
cwire_tb5    tb5    vss  15f
cwire_tb6    tb6    vss  15f
cwire_tb7    tb7    vss  15f
.ends core_wires

* ----------------------------------------------------------------------------
* Core with a supply pin a block
* ----------------------------------------------------------------------------

* The core keeps one supply pin a block so that testbenches can read each
* block's current. The macro ties them all to vdd.
.subckt padprobe_core vdd_bias vdd_first vdd_integ vdd_quant vdd_dac vss clk en
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 rcode0 rcode1 rcode2 rcode3 elem
+ dout1 dout2 dout3 dout4 dout5 dout6 dout7

* bias and enable sequence
xbias   en ready reset precharge ibias1 ibias2 ibias3 vdd_bias vss  constant_gm_bias

* first stage, element on its virtual ground
xfirst  vmain elem elem v1 ibias1 en reset vdd_first vss  first_stage

* integrator
xinteg  v1 v2 vmid ibias2 reset en vdd_integ vss  integrator

* quantizer, thermometer code straight to the DAC
xquant  v2 clk en precharge dout1 dout2 dout3 dout4 dout5 dout6 dout7
+       tb1 tb2 tb3 tb4 tb5 tb6 tb7 vmid vdd_quant vss  flash_quantizer

* feedback DAC, both taps
xdac    dout1 dout2 dout3 dout4 dout5 dout6 dout7 tb1 tb2 tb3 tb4 tb5 tb6 tb7
+       en precharge ibias3 vmain vcomp vdd_dac vss  string_dac

* capacitance compensation into the virtual ground
xcomp   vcomp elem ccode0 ccode1 ccode2 ccode3 ccode4 ccode5
+       rcode0 rcode1 rcode2 rcode3 vdd_dac vss  compensation_array

* estimated wire loads, quantizer to DAC and DAC to first stage
xwires  vmain vcomp elem dout1 dout2 dout3 dout4 dout5 dout6 dout7
+       tb1 tb2 tb3 tb4 tb5 tb6 tb7 vss  core_wires
.ends padprobe_core

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt padprobe_channel vdd vss clk en ccode0 ccode1 ccode2 ccode3 ccode4 ccode5
+ rcode0 rcode1 rcode2 rcode3 elem dout1 dout2 dout3 dout4 dout5 dout6 dout7
xcore  vdd vdd vdd vdd vdd vss clk en ccode0 ccode1 ccode2 ccode3 ccode4 ccode5
+      rcode0 rcode1 rcode2 rcode3 elem dout1 dout2 dout3 dout4 dout5 dout6 dout7
+      padprobe_core
.ends padprobe_channel
