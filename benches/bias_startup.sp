* bias_startup  Constant-gm bias start-up on a supply ramp and an enable toggle
* ----------------------------------------------------------------------------
* bias_startup.sp  Bias start-up from a supply ramp and en toggle
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

* vdd ramps from 0 over 10 us and dips by 40 mV from 14 to 16 us (the supply
* step of the channel's start-up run); en follows vdd, drops at 20 us and
* returns at 25 us, then falls for 5, 10, 20 and 40 ns at 30, 33, 36 and 39 us
.param glitch_edge = 100p
vramp  supply 0 pwl(0 0 10u {vdd} 14u {vdd} 14.001u {vdd - 40m} 16u {vdd - 40m} 16.001u {vdd})
rramp  supply vdd 10
venable enable 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0 25u 0 25.1u {vdd}
+ 30u {vdd} {30u + glitch_edge} 0 {30u + 5n} 0 {30u + 5n + glitch_edge} {vdd}
+ 33u {vdd} {33u + glitch_edge} 0 {33u + 10n} 0 {33u + 10n + glitch_edge} {vdd}
+ 36u {vdd} {36u + glitch_edge} 0 {36u + 20n} 0 {36u + 20n + glitch_edge} {vdd}
+ 39u {vdd} {39u + glitch_edge} 0 {39u + 40n} 0 {39u + 40n + glitch_edge} {vdd})
renable enable en 100

* ----------------------------------------------------------------------------
* Bias and consumer loads
* ----------------------------------------------------------------------------

xbias en ready reset precharge out1 out2 out3 vdd 0 constant_gm_bias

* consumers terminate each output in a diode nfet
vsense1 out1 load1 0
vsense2 out2 load2 0
vsense3 out3 load3 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* Gear integration, because trapezoidal steps ring on the diode loads at
* slow_cold and leave the sampled current alternating by 4 %.
option method=gear
tran 1n 42u 0 1n
let ibias1 = i(vsense1)
let ibias2 = i(vsense2)
let ibias3 = i(vsense3)
let supply_current = -i(vramp)
wrdata bias_startup.txt ibias1 ibias2 ibias3 v(ready) v(reset) v(vdd) supply_current
.endc
.end
