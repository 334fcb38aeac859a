* ----------------------------------------------------------------------------
* strongarm_comparator.spice  pfet-input StrongARM for the lower thresholds
* ----------------------------------------------------------------------------

* The quantizer uses this cell for thresholds 1 to 3 (0.54 to 0.72 V at
* slow_cold), where an nfet pair is below threshold. strongarm_comparator_n
* takes the upper four.

.subckt strongarm_comparator inp inn clk outp outn vdd vss

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

* local inverter, the pfet tail needs clk low to evaluate; the strong nfet
* turns the tail on early
xckn   clkb  clk   vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckp   clkb  clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.37  as=0.37  pd=3.1  ps=3.1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

xtail  tail  clkb  vdd   vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6

* input pair, WL of 5.6 um2 each
xinp   xp    gatep tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64  as=4.64  pd=32.6 ps=32.6
xinn   xn    gaten tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64  as=4.64  pd=32.6 ps=32.6

* 11 kOhm in each input keeps the clock-edge kick on the gates as common mode
xrinp  inp   gatep vss  sky130_fd_pr__res_high_po_0p35 l=10
xrinn  inn   gaten vss  sky130_fd_pr__res_high_po_0p35 l=10

* Cross-coupled pfets four times the first width. Their threshold mismatch
* reaches the input at 0.28 mV/mV and was the largest share of the cell's
* offset.
xlpp   sp    sn    xp    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
xlpn   sn    sp    xn    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6

* Cross-coupled nfets, lvt so that regeneration starts at a lower common
* mode of the latch nodes (0.12 ns sooner at slow_cold). At 2 um they take
* back 30 ps of the delay that the wider pfets add, for the same offset.
xlnp   sp    sn    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xlnn   sn    sp    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* Only the latch nodes are reset. The pair's drains settle at about one pfet
* threshold through the cross pfets, which saves that part of the swing on
* every decision.
xrsp   sp    clkb  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xrsn   sn    clkb  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* Equal inverters isolate the latch nodes, so their load does not depend on
* the stored decision. The weak pfet lowers the trip point for the rising
* node.
xnip   spb   sp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xpip   spb   sp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xnin   snb   sn    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xpin   snb   sn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* second inverters give the rising set signals for the pull-downs
xnip2  spr   spb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xpip2  spr   spb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xnin2  snr   snb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xpin2  snr   snb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26

* Set-reset stage driven on both sides at once: sn high (inp above inn) pulls
* q up through snb and qb down through snr, so neither side waits for the
* other as in a NAND latch. The keeper holds the state through reset.
xqu    q     snb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xqd    q     spr   vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbu    qb    spb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xbd    qb    snr   vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* keeper
xkqn   q     qb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xkqp   q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xkbn   qb    q     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xkbp   qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* one stage each, sized for about 50 fF of TG gates
xnop   outp  qb    vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xpop   outp  qb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
xnon   outn  q     vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xpon   outn  q     vdd   vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6

.ends strongarm_comparator
