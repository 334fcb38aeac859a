* ----------------------------------------------------------------------------
* strongarm_comparator_n.spice  nfet-input StrongARM for the upper thresholds
* ----------------------------------------------------------------------------

* The quantizer uses this cell for thresholds 4 to 7 (0.81 to 1.08 V at
* slow_cold), where a pfet pair has too little source-gate voltage. Its ports
* and output sense are those of strongarm_comparator.

.subckt strongarm_comparator_n inp inn clk outp outn vdd vss

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

* the tail takes clk directly, evaluating while clk is high
xtail  tail  clk   vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6

* input pair, WL of 1.8 um2 each
xinp   xp    gatep tail  vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.6 ps=24.6
xinn   xn    gaten tail  vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.6 ps=24.6

* Inputs through 11 kOhm as in strongarm_comparator. The tail rises at reset
* and kicks the gates up, against the pfet cells' kick down on the same v2.
xrinp  inp   gatep vss  sky130_fd_pr__res_high_po_0p35 l=10
xrinn  inn   gaten vss  sky130_fd_pr__res_high_po_0p35 l=10

* cross-coupled nfets
xlnp   sp    sn    xp    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xlnn   sn    sp    xn    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* cross-coupled pfets
xlpp   sp    sn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlpn   sn    sp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* latch nodes reset high, the pair's drains settle one nfet threshold below
xrsp   sp    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xrsn   sn    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* sp falls when inp is above inn. The weak nfet raises the trip point for the
* falling node.
xnip   spb   sp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xpip   spb   sp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xnin   snb   sn    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xpin   snb   sn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26

* Set-reset stage driven on both sides at once: the falling latch node pulls
* its side up directly and the other side down through its inverter. The
* direct pull-ups are minimum width, because a wider gate on the latch nodes
* loads them by the stored state and gave 0.7 mV of hysteresis.
xau    a     sp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xad    a     snb   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xbu    b     sn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xbd    b     spb   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* keeper
xkan   a     b     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xkap   a     b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xkbn   b     a     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xkbp   b     a     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* a is high when inp is above inn
xnop   outp  b     vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xpop   outp  b     vdd   vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
xnon   outn  a     vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xpon   outn  a     vdd   vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6

.ends strongarm_comparator_n
