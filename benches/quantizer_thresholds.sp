* ----------------------------------------------------------------------------
* quantizer_thresholds.sp  Threshold of each quantizer comparator with the ladder
* ----------------------------------------------------------------------------

.include cells/flash_quantizer.spice

.param period = 8.3333n

* The taps settle under the comparators' kick, and at the start under the
* kick cancellation's own step, with a time constant of about 10 cycles, so
* the first staircase waits 40 idle cycles. Each bisection step is one
* staircase of 8 cycles, and the taps stay kicked between steps.
.param warmup = 40
.param steps  = 12
.param first  = {2n + warmup*period}
.param stair  = {8*period}
.param stop   = {first + (8*(steps - 1) + 7)*period + 6.5n}
.csparam stop  = {stop}
.csparam stair = {stair}

* first and last staircase, to check that the taps had settled
.csparam early = {first}
.csparam late  = {first + (steps - 1)*stair}

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vdd     vdd     0      {vdd}
ven     en      0      {vdd}

* 100 ps bench edges sharpened by two kit inverters, first rising edge at 2 ns
vclock  clk0    0      pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
xcn1    clk1    clk0   0      0      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp1    clk1    clk0   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcn2    clk     clk1   0      0      sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2    clk     clk1   vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* v2 staircase
* ----------------------------------------------------------------------------

* A staircase starts with an idle edge (edge 0, v2 below threshold 1), and
* window k holds v2 at threshold k plus its trial level over edge k, from
* 0.5 ns after edge k - 1. Every comparator has therefore decided low before
* its own edge.
vwin1   win1    0      pulse(0 1 {first + 0.5n + 0*period} 100p 100p {period - 100p} {stair})
vwin2   win2    0      pulse(0 1 {first + 0.5n + 1*period} 100p 100p {period - 100p} {stair})
vwin3   win3    0      pulse(0 1 {first + 0.5n + 2*period} 100p 100p {period - 100p} {stair})
vwin4   win4    0      pulse(0 1 {first + 0.5n + 3*period} 100p 100p {period - 100p} {stair})
vwin5   win5    0      pulse(0 1 {first + 0.5n + 4*period} 100p 100p {period - 100p} {stair})
vwin6   win6    0      pulse(0 1 {first + 0.5n + 5*period} 100p 100p {period - 100p} {stair})
vwin7   win7    0      pulse(0 1 {first + 0.5n + 6*period} 100p 100p {period - 100p} {stair})

bv2     v2      0      v = {vdd*5/18}*(1 - v(win1) - v(win2) - v(win3) - v(win4) - v(win5) - v(win6) - v(win7))
+ + v(win1)*({vdd*6/18} + v(try1))
+ + v(win2)*({vdd*7/18} + v(try2))
+ + v(win3)*({vdd*8/18} + v(try3))
+ + v(win4)*({vdd*9/18} + v(try4))
+ + v(win5)*({vdd*10/18} + v(try5))
+ + v(win6)*({vdd*11/18} + v(try6))
+ + v(win7)*({vdd*12/18} + v(try7))

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------

* Trial k starts at 0 V. From 2 to 6 ns after edge k, while comparator k
* holds its decision and v2 has left window k, a 4 ns current pulse into
* 1 nF moves trial k down after a high decision and up after a low one, by
* 32 mV in the first staircase and half as much in each one after it. The
* last trial is the middle of the final bracket (31 uV wide over +-64 mV).
bsize   size    0      v = 32m*pow(2, -floor((time - first)/stair))

vupd1   upd1    0      pulse(0 1 {first + 2n + 1*period} 100p 100p {4n - 100p} {stair})
vupd2   upd2    0      pulse(0 1 {first + 2n + 2*period} 100p 100p {4n - 100p} {stair})
vupd3   upd3    0      pulse(0 1 {first + 2n + 3*period} 100p 100p {4n - 100p} {stair})
vupd4   upd4    0      pulse(0 1 {first + 2n + 4*period} 100p 100p {4n - 100p} {stair})
vupd5   upd5    0      pulse(0 1 {first + 2n + 5*period} 100p 100p {4n - 100p} {stair})
vupd6   upd6    0      pulse(0 1 {first + 2n + 6*period} 100p 100p {4n - 100p} {stair})
vupd7   upd7    0      pulse(0 1 {first + 2n + 7*period} 100p 100p {4n - 100p} {stair})

btry1   0       try1   i = 1n*v(upd1)*v(size)/4n*(v(t1) > vdd/2 ? -1 : 1)
btry2   0       try2   i = 1n*v(upd2)*v(size)/4n*(v(t2) > vdd/2 ? -1 : 1)
btry3   0       try3   i = 1n*v(upd3)*v(size)/4n*(v(t3) > vdd/2 ? -1 : 1)
btry4   0       try4   i = 1n*v(upd4)*v(size)/4n*(v(t4) > vdd/2 ? -1 : 1)
btry5   0       try5   i = 1n*v(upd5)*v(size)/4n*(v(t5) > vdd/2 ? -1 : 1)
btry6   0       try6   i = 1n*v(upd6)*v(size)/4n*(v(t6) > vdd/2 ? -1 : 1)
btry7   0       try7   i = 1n*v(upd7)*v(size)/4n*(v(t7) > vdd/2 ? -1 : 1)

ctry1   try1    0      1n
ctry2   try2    0      1n
ctry3   try3    0      1n
ctry4   try4    0      1n
ctry5   try5    0      1n
ctry6   try6    0      1n
ctry7   try7    0      1n
rtry1   try1    0      1e15
rtry2   try2    0      1e15
rtry3   try3    0      1e15
rtry4   try4    0      1e15
rtry5   try5    0      1e15
rtry6   try6    0      1e15
rtry7   try7    0      1e15

* ----------------------------------------------------------------------------
* Quantizer and its load
* ----------------------------------------------------------------------------

xquant  v2 clk en 0 t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vmid vdd 0 flash_quantizer

ct1     t1      0      65f
ct2     t2      0      65f
ct3     t3      0      65f
ct4     t4      0      65f
ct5     t5      0      65f
ct6     t6      0      65f
ct7     t7      0      65f
ctb1    tb1     0      65f
ctb2    tb2     0      65f
ctb3    tb3     0      65f
ctb4    tb4     0      65f
ctb5    tb5     0      65f
ctb6    tb6     0      65f
ctb7    tb7     0      65f

.control
set num_threads=1
save v(try1) v(try2) v(try3) v(try4) v(try5) v(try6) v(try7)
save v(xquant.ref1) v(xquant.ref2) v(xquant.ref3) v(xquant.ref4) v(xquant.ref5) v(xquant.ref6) v(xquant.ref7)
tran 20p $&stop 0 20p

* last trial of each comparator
let error = vector(7)
let last = length(time) - 1
let error[0] = v(try1)[last]
let error[1] = v(try2)[last]
let error[2] = v(try3)[last]
let error[3] = v(try4)[last]
let error[4] = v(try5)[last]
let error[5] = v(try6)[last]
let error[6] = v(try7)[last]

* tap averages over two staircases
let early_end = early + stair
let late_end  = late + stair
meas tran early1 avg v(xquant.ref1) from=$&early to=$&early_end
meas tran early2 avg v(xquant.ref2) from=$&early to=$&early_end
meas tran early3 avg v(xquant.ref3) from=$&early to=$&early_end
meas tran early4 avg v(xquant.ref4) from=$&early to=$&early_end
meas tran early5 avg v(xquant.ref5) from=$&early to=$&early_end
meas tran early6 avg v(xquant.ref6) from=$&early to=$&early_end
meas tran early7 avg v(xquant.ref7) from=$&early to=$&early_end
meas tran late1  avg v(xquant.ref1) from=$&late  to=$&late_end
meas tran late2  avg v(xquant.ref2) from=$&late  to=$&late_end
meas tran late3  avg v(xquant.ref3) from=$&late  to=$&late_end
meas tran late4  avg v(xquant.ref4) from=$&late  to=$&late_end
meas tran late5  avg v(xquant.ref5) from=$&late  to=$&late_end
meas tran late6  avg v(xquant.ref6) from=$&late  to=$&late_end
meas tran late7  avg v(xquant.ref7) from=$&late  to=$&late_end
let early_tap = vector(7)
let late_tap  = vector(7)
let early_tap[0] = early1
let early_tap[1] = early2
let early_tap[2] = early3
let early_tap[3] = early4
let early_tap[4] = early5
let early_tap[5] = early6
let early_tap[6] = early7
let late_tap[0]  = late1
let late_tap[1]  = late2
let late_tap[2]  = late3
let late_tap[3]  = late4
let late_tap[4]  = late5
let late_tap[5]  = late6
let late_tap[6]  = late7

setplot new
let level = vector(7) + 1
let error = tran1.error
let early_tap = tran1.early_tap
let late_tap = tran1.late_tap
setscale level
wrdata thresholds.txt error
wrdata taps.txt early_tap late_tap
.endc

.end
