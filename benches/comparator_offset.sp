* ----------------------------------------------------------------------------
* comparator_offset.sp  Offset, hysteresis and decision time at every threshold
* ----------------------------------------------------------------------------

.param period = 8.3333n
.param preset = 40m

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vdd     vdd     0      {vdd}

* 100 ps bench edges through the quantizer's two-stage clock buffer, which
* drives the seven comparators here as it does in flash_quantizer. First
* rising edge at 2 ns.
vclock  clk0    0      pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
xcn1    clk1    clk0   0      0      sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1    clk1    clk0   vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2    clk     clk1   0      0      sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2    clk     clk1   vdd    vdd    sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
cwire   clk     0      20f

* ----------------------------------------------------------------------------
* Input sequence
* ----------------------------------------------------------------------------

* Each segment starts 0.5 ns after a rising edge and holds over the next one.
* The search puts +preset at edge 1, trial a at edge 2, -preset at edge 3 and
* trial b at edge 4, so trial a follows a high decision and trial b a low
* one. The toggle run alternates 1 mV either side of each centre instead.
vpre    pre     0      pwl(0 0 2.5n 0 2.6n 1 10.8333n 1 10.9333n 0 19.1667n 0 19.2667n -1 27.5n -1 27.6n 0)
vgatea  gatea   0      pwl(0 0 10.8333n 0 10.9333n 1 19.1667n 1 19.2667n 0)
vgateb  gateb   0      pwl(0 0 27.5n 0 27.6n 1 35.8333n 1 35.9333n 0)
vflip   flip    0      pulse(-1 1 2.5n 100p 100p {period - 100p} {2*period})
vsearch search  0      1
vtoggle toggle  0      0

vtrya1  trya1  0      0
vtrya2  trya2  0      0
vtrya3  trya3  0      0
vtrya4  trya4  0      0
vtrya5  trya5  0      0
vtrya6  trya6  0      0
vtrya7  trya7  0      0
vtryb1  tryb1  0      0
vtryb2  tryb2  0      0
vtryb3  tryb3  0      0
vtryb4  tryb4  0      0
vtryb5  tryb5  0      0
vtryb6  tryb6  0      0
vtryb7  tryb7  0      0
vctr1   ctr1   0      0
vctr2   ctr2   0      0
vctr3   ctr3   0      0
vctr4   ctr4   0      0
vctr5   ctr5   0      0
vctr6   ctr6   0      0
vctr7   ctr7   0      0

* ----------------------------------------------------------------------------
* A comparator at each threshold vdd*(k+5)/18, the quantizer's cell there
* ----------------------------------------------------------------------------

vinn1   inn1    0      {vdd*6/18}
vinn2   inn2    0      {vdd*7/18}
vinn3   inn3    0      {vdd*8/18}
vinn4   inn4    0      {vdd*9/18}
vinn5   inn5    0      {vdd*10/18}
vinn6   inn6    0      {vdd*11/18}
vinn7   inn7    0      {vdd*12/18}

binp1   inp1    0      v = v(inn1) + v(ctr1) + v(toggle)*v(flip)
+ + v(search)*({preset}*v(pre) + v(gatea)*v(trya1) + v(gateb)*v(tryb1))
binp2   inp2    0      v = v(inn2) + v(ctr2) + v(toggle)*v(flip)
+ + v(search)*({preset}*v(pre) + v(gatea)*v(trya2) + v(gateb)*v(tryb2))
binp3   inp3    0      v = v(inn3) + v(ctr3) + v(toggle)*v(flip)
+ + v(search)*({preset}*v(pre) + v(gatea)*v(trya3) + v(gateb)*v(tryb3))
binp4   inp4    0      v = v(inn4) + v(ctr4) + v(toggle)*v(flip)
+ + v(search)*({preset}*v(pre) + v(gatea)*v(trya4) + v(gateb)*v(tryb4))
binp5   inp5    0      v = v(inn5) + v(ctr5) + v(toggle)*v(flip)
+ + v(search)*({preset}*v(pre) + v(gatea)*v(trya5) + v(gateb)*v(tryb5))
binp6   inp6    0      v = v(inn6) + v(ctr6) + v(toggle)*v(flip)
+ + v(search)*({preset}*v(pre) + v(gatea)*v(trya6) + v(gateb)*v(tryb6))
binp7   inp7    0      v = v(inn7) + v(ctr7) + v(toggle)*v(flip)
+ + v(search)*({preset}*v(pre) + v(gatea)*v(trya7) + v(gateb)*v(tryb7))

xdut1   inp1    inn1   clk    outp1  outn1  vdd    0      strongarm_comparator
xdut2   inp2    inn2   clk    outp2  outn2  vdd    0      strongarm_comparator
xdut3   inp3    inn3   clk    outp3  outn3  vdd    0      strongarm_comparator
xdut4   inp4    inn4   clk    outp4  outn4  vdd    0      strongarm_comparator_n
xdut5   inp5    inn5   clk    outp5  outn5  vdd    0      strongarm_comparator_n
xdut6   inp6    inn6   clk    outp6  outn6  vdd    0      strongarm_comparator_n
xdut7   inp7    inn7   clk    outp7  outn7  vdd    0      strongarm_comparator_n

cloadp1 outp1   0      50f
cloadn1 outn1   0      50f
cloadp2 outp2   0      50f
cloadn2 outn2   0      50f
cloadp3 outp3   0      50f
cloadn3 outn3   0      50f
cloadp4 outp4   0      50f
cloadn4 outn4   0      50f
cloadp5 outp5   0      50f
cloadn5 outn5   0      50f
cloadp6 outp6   0      50f
cloadn6 outn6   0      50f
cloadp7 outp7   0      50f
cloadn7 outn7   0      50f

.control
set num_threads=1
save v(clk) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7)

* Bisection of both trial levels, 10 steps over +-64 mV (125 uV at the end).
* A decision taken at edge 2 is read 0.2 ns before edge 3, and so on. The
* search and the toggle run take the same 10 ps step: at 20 ps the pfet
* cells' flip level came out up to 1.6 mV off the one found at 10 and 5 ps
* (which agree within 0.1 mV), so the toggle run's +-1 mV about it stayed on
* one side (design notes 6.5).
let lowa  = vector(7)*0 - 64m
let higha = vector(7)*0 + 64m
let lowb  = lowa
let highb = higha
let step  = 0
while step < 10
  let trya = (lowa + higha)/2
  let tryb = (lowb + highb)/2
  alter vtrya1 dc = trya[0]
  alter vtrya2 dc = trya[1]
  alter vtrya3 dc = trya[2]
  alter vtrya4 dc = trya[3]
  alter vtrya5 dc = trya[4]
  alter vtrya6 dc = trya[5]
  alter vtrya7 dc = trya[6]
  alter vtryb1 dc = tryb[0]
  alter vtryb2 dc = tryb[1]
  alter vtryb3 dc = tryb[2]
  alter vtryb4 dc = tryb[3]
  alter vtryb5 dc = tryb[4]
  alter vtryb6 dc = tryb[5]
  alter vtryb7 dc = tryb[6]
  tran 10p 44n 0 10p
  meas tran higha1 find v(outp1) at=26.8333n
  meas tran higha2 find v(outp2) at=26.8333n
  meas tran higha3 find v(outp3) at=26.8333n
  meas tran higha4 find v(outp4) at=26.8333n
  meas tran higha5 find v(outp5) at=26.8333n
  meas tran higha6 find v(outp6) at=26.8333n
  meas tran higha7 find v(outp7) at=26.8333n
  meas tran highb1 find v(outp1) at=43.4667n
  meas tran highb2 find v(outp2) at=43.4667n
  meas tran highb3 find v(outp3) at=43.4667n
  meas tran highb4 find v(outp4) at=43.4667n
  meas tran highb5 find v(outp5) at=43.4667n
  meas tran highb6 find v(outp6) at=43.4667n
  meas tran highb7 find v(outp7) at=43.4667n
  setplot const
  let deca = vector(7)
  let decb = vector(7)
  let deca[0] = tran1.higha1
  let deca[1] = tran1.higha2
  let deca[2] = tran1.higha3
  let deca[3] = tran1.higha4
  let deca[4] = tran1.higha5
  let deca[5] = tran1.higha6
  let deca[6] = tran1.higha7
  let decb[0] = tran1.highb1
  let decb[1] = tran1.highb2
  let decb[2] = tran1.highb3
  let decb[3] = tran1.highb4
  let decb[4] = tran1.highb5
  let decb[5] = tran1.highb6
  let decb[6] = tran1.highb7
  destroy tran1
  let upa = deca gt @vdd[dc]/2
  let upb = decb gt @vdd[dc]/2
  let higha = upa*trya + (1 - upa)*higha
  let lowa  = upa*lowa + (1 - upa)*trya
  let highb = upb*tryb + (1 - upb)*highb
  let lowb  = upb*lowb + (1 - upb)*tryb
  let step = step + 1
end

* threshold after a high and after a low decision, then the toggle run
setplot new
let level = vector(7) + 1
let after_high = (const.lowa + const.higha)/2
let after_low  = (const.lowb + const.highb)/2
setscale level
wrdata thresholds.txt after_high after_low
setplot const
let centre = ((lowa + higha)/2 + (lowb + highb)/2)/2
alter vctr1 dc = centre[0]
alter vctr2 dc = centre[1]
alter vctr3 dc = centre[2]
alter vctr4 dc = centre[3]
alter vctr5 dc = centre[4]
alter vctr6 dc = centre[5]
alter vctr7 dc = centre[6]
alter vsearch dc = 0
alter vtoggle dc = 1m
tran 10p 70n 0 10p
wrdata toggle.txt v(clk) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7)
.endc

.end
