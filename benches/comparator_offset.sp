* ----------------------------------------------------------------------------
* comparator_offset.sp  StrongARM offset, hysteresis and decision time
* ----------------------------------------------------------------------------

.param period  = 8.3333n
.param span    = 40m
.param center  = 0
.param toggle  = 0

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vdd     vdd    0      {vdd}

* 100 ps bench edges sharpened by two kit inverters
vclock  clk0   0      pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
xcn1    clk1   clk0   0      0      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp1    clk1   clk0   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcn2    clk    clk1   0      0      sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2    clk    clk1   vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* inn at the ref4 level, inp = inn + ramp + toggle
vinn    inn    0      {vdd/2}
vtoggle mid    inn    pulse({center - toggle} {center + toggle} 2.5n 100p 100p {period - 100p} {2*period})
vramp   inp    mid    pwl(0 {-span} 10n {-span} 2.51u {span} 5.01u {-span})

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------

xdut    inp    inn    clk    outp   outn   vdd    0      strongarm_comparator
cloadp  outp   0      50f
cloadn  outn   0      50f

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn)

* Ramp of 600 cycles, sampled 0.2 ns before each rising clock edge. The
* outputs then still hold the previous cycle's decision.
tran 8.3333n 5.02u 1.95n 20p
linearize v(inp) v(inn) v(outp) v(outn)
let input    = v(inp) - v(inn)
let decision = v(outp) - v(outn)
wrdata ramp.txt input decision

* Threshold estimate for the 1 mV run, assuming one flip each way
let count  = length(decision)
let high   = decision gt 0
let up     = mean(high[0,count/2 - 1])
let down   = mean(high[count/2,count - 1])
let flip   = 0.04 - 0.5*(up + down)*0.08
echo "threshold estimate $&flip"

* 1 mV either side of that estimate, alternating every cycle
alterparam span = 0
alterparam center = $&flip
alterparam toggle = 1m
reset
tran 5p 60n 0 5p
wrdata toggle.txt v(clk) v(outp) v(outn) v(inp)
.endc

.end
