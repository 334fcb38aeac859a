* ----------------------------------------------------------------------------
* quantizer_thresholds.sp  Threshold of each quantizer comparator with the ladder
* ----------------------------------------------------------------------------

.include cells/flash_quantizer.spice

.param period = 8.3333n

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

* Window k holds v2 at threshold k plus its trial level over edge k, from
* 0.5 ns after edge k - 1. Outside the windows v2 sits below threshold 1, so
* every comparator has decided low before its own edge.
vwin1   win1    0      pwl(0 0 2.5000n 0 2.6000n 1 10.8333n 1 10.9333n 0)
vwin2   win2    0      pwl(0 0 10.8333n 0 10.9333n 1 19.1666n 1 19.2666n 0)
vwin3   win3    0      pwl(0 0 19.1666n 0 19.2666n 1 27.4999n 1 27.5999n 0)
vwin4   win4    0      pwl(0 0 27.4999n 0 27.5999n 1 35.8332n 1 35.9332n 0)
vwin5   win5    0      pwl(0 0 35.8332n 0 35.9332n 1 44.1665n 1 44.2665n 0)
vwin6   win6    0      pwl(0 0 44.1665n 0 44.2665n 1 52.4998n 1 52.5998n 0)
vwin7   win7    0      pwl(0 0 52.4998n 0 52.5998n 1 60.8331n 1 60.9331n 0)

vtry1   try1    0      0
vtry2   try2    0      0
vtry3   try3    0      0
vtry4   try4    0      0
vtry5   try5    0      0
vtry6   try6    0      0
vtry7   try7    0      0

bv2     v2      0      v = {vdd*5/18}*(1 - v(win1) - v(win2) - v(win3) - v(win4) - v(win5) - v(win6) - v(win7))
+ + v(win1)*({vdd*6/18} + v(try1))
+ + v(win2)*({vdd*7/18} + v(try2))
+ + v(win3)*({vdd*8/18} + v(try3))
+ + v(win4)*({vdd*9/18} + v(try4))
+ + v(win5)*({vdd*10/18} + v(try5))
+ + v(win6)*({vdd*11/18} + v(try6))
+ + v(win7)*({vdd*12/18} + v(try7))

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
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

* Bisection of each trial level, 12 steps over +-64 mV (31 uV at the end).
* Comparator k decides at edge k and is read 0.2 ns before edge k + 1.
let low   = vector(7)*0 - 64m
let high  = vector(7)*0 + 64m
let step  = 0
while step < 12
  let trial = (low + high)/2
  alter vtry1 dc = trial[0]
  alter vtry2 dc = trial[1]
  alter vtry3 dc = trial[2]
  alter vtry4 dc = trial[3]
  alter vtry5 dc = trial[4]
  alter vtry6 dc = trial[5]
  alter vtry7 dc = trial[6]
  tran 20p 69n 0 20p
  meas tran code1 find v(t1) at=18.4666n
  meas tran code2 find v(t2) at=26.7999n
  meas tran code3 find v(t3) at=35.1332n
  meas tran code4 find v(t4) at=43.4665n
  meas tran code5 find v(t5) at=51.7998n
  meas tran code6 find v(t6) at=60.1331n
  meas tran code7 find v(t7) at=68.4664n
  setplot const
  let decision = vector(7)
  let decision[0] = tran1.code1
  let decision[1] = tran1.code2
  let decision[2] = tran1.code3
  let decision[3] = tran1.code4
  let decision[4] = tran1.code5
  let decision[5] = tran1.code6
  let decision[6] = tran1.code7
  destroy tran1
  let up   = decision gt @vdd[dc]/2
  let high = up*trial + (1 - up)*high
  let low  = up*low + (1 - up)*trial
  let step = step + 1
end

setplot new
let level = vector(7) + 1
let error = (const.low + const.high)/2
setscale level
wrdata thresholds.txt error
.endc

.end
