* ----------------------------------------------------------------------------
* flash_quantizer.spice  3-bit flash quantizer with its ladder and clock
* ----------------------------------------------------------------------------

.subckt flash_quantizer v2 clk en precharge t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7
+ vmid vdd vss

* ----------------------------------------------------------------------------
* Thresholds
* ----------------------------------------------------------------------------

xladder en precharge ref1 ref2 ref3 ref4 ref5 ref6 ref7 vmid vdd vss reference_ladder

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------

* Two stages keep the polarity. The second drives about 90 fF: the tails and
* reset switches of the four nfet-input cells, the clock inverters of the
* three pfet-input cells and the wire.
xck1n  clkb   clk    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck1p  clkb   clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2n  clkbuf clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck2p  clkbuf clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------

* pfet inputs below mid-rail, nfet inputs from mid-rail up
xcmp1  v2  ref1  clkbuf  t1  tb1  vdd  vss  strongarm_comparator
xcmp2  v2  ref2  clkbuf  t2  tb2  vdd  vss  strongarm_comparator
xcmp3  v2  ref3  clkbuf  t3  tb3  vdd  vss  strongarm_comparator
xcmp4  v2  ref4  clkbuf  t4  tb4  vdd  vss  strongarm_comparator_n
xcmp5  v2  ref5  clkbuf  t5  tb5  vdd  vss  strongarm_comparator_n
xcmp6  v2  ref6  clkbuf  t6  tb6  vdd  vss  strongarm_comparator_n
xcmp7  v2  ref7  clkbuf  t7  tb7  vdd  vss  strongarm_comparator_n

* ----------------------------------------------------------------------------
* Kick cancellation
* ----------------------------------------------------------------------------

* Each comparator moves a gate charge through its tap at both clock edges,
* and the string returns it only over tens of cycles, so the taps sat 4.4 mV
* low (pfet cells) and 1.2 to 2.1 mV high (nfet cells) at the decision. A
* small MIM from each tap to an inverted (pfet cells) or a buffered (nfet
* cells) copy of the clock moves the opposite charge at the same edges.
* These devices stay after the comparators, so that the fixed-seed mismatch
* draws of the cells above are kept.
xkc1n  clkc   clkbuf vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkc1p  clkc   clkbuf vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xkc2n  clkd   clkc   vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkc2p  clkd   clkc   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* 13 fF and 7.6 fF
xkd1   ref1   clkc   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xkd2   ref2   clkc   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xkd3   ref3   clkc   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xkd4   ref4   clkd   sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xkd5   ref5   clkd   sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xkd6   ref6   clkd   sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xkd7   ref7   clkd   sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

cwire_v2      v2      vss  20f    $ estimated wire load
cwire_clkbuf  clkbuf  vss  20f    $ estimated wire load

.ends flash_quantizer
