* ----------------------------------------------------------------------------
* strongarm_comparator.spice  StrongARM latch with SR latch and drivers
* ----------------------------------------------------------------------------

* The input pair is pfet_01v8_lvt because an nfet pair (even lvt) is below
* threshold at the 0.54 V common mode of slow_cold. The pfet pair is slowest
* at the top threshold instead (1.08 V, vsg 0.54 V).

.subckt strongarm_comparator inp inn clk outp outn vdd vss

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

* local inverter, the pfet tail needs clk low to evaluate
xckn   clkb  clk   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xckp   clkb  clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.37  as=0.37  pd=3.1  ps=3.1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

* tail, small drop against the 0.54 V overdrive of the pair
xtail  tail  clkb  vdd   vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6

* input pair, WL of 4.2 um2 each keeps the pair's offset near 7.5 mV sigma
xinp   xp    gatep tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=0.35 ad=3.48  as=3.48  pd=24.6 ps=24.6
xinn   xn    gaten tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=0.35 ad=3.48  as=3.48  pd=24.6 ps=24.6

* The tail's rise at each clock edge kicks both gates. Seven comparators kick
* v2 together but each tap only once, and without these resistors the
* thresholds moved by 60 to 240 mV. With 11 kOhm in each input the kick stays
* on the gates as common mode, and the thresholds move together by 23 to
* 37 mV at typical, which the integrator absorbs. The cost is about 0.4 ns of
* input lag.
xrinp  inp   gatep vss  sky130_fd_pr__res_high_po_0p35 l=10
xrinn  inn   gaten vss  sky130_fd_pr__res_high_po_0p35 l=10

* cross-coupled pfets
xlpp   sp    sn    xp    vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlpn   sn    sp    xn    vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled nfets
xlnp   sp    sn    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xlnn   sn    sp    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Only the latch nodes are reset. The pair's drains settle at about one pfet
* threshold through the cross pfets, which saves that part of the swing on
* every decision.
xrsp   sp    clkb  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xrsn   sn    clkb  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------

* Equal inverters isolate the latch nodes. A NAND gate loaded directly on sp
* and sn presents a state-dependent capacitance and gives hysteresis.
xnip   spb   sp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xpip   spb   sp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xnin   snb   sn    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xpin   snb   sn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26

* NAND pair, snb low (inp above inn) sets q
xnq1   q     snb   na    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xnq2   na    qb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xpq1   q     snb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xpq2   q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xnb1   qb    spb   nb    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xnb2   nb    q     vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xpb1   qb    spb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
xpb2   qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* one stage each, sized for about 50 fF of TG gates
xnop   outp  qb    vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpop   outp  qb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xnon   outn  q     vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpon   outn  q     vdd   vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

.ends strongarm_comparator
