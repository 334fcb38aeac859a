* ----------------------------------------------------------------------------
* string_dac.spice  Feedback DAC string, tap switches, vcomp buffer, vmain filter
* ----------------------------------------------------------------------------

.subckt string_dac t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en precharge
+ ibias vmain vcomp vdd vss

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------

* 36 equal units of vdd/36, 35 uA. Tap n of vcomp is node s(5 + 2n), so vcomp
* steps vdd/18 from 0.139 vdd to 0.528 vdd, inside the pfet input pair's range
* at slow_cold. The string's thermal noise reaches vcomp like a DAC signal and
* is not cancelled. At code 4 the tap sees 12 kOhm, about 14 nV/rtHz, and only
* more string current lowers it, so the string takes what the budget leaves.
XMstr      s0     en     vss    vss   sky130_fd_pr__nfet_01v8      w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ off with en low, 0.1 % of the string
XRs00      s0     s1     vss    sky130_fd_pr__res_high_po_2p85 l=11.44    $ 1.45 kOhm unit, one instance a unit, 2.85 um wide for matching
XRs01      s1     s2     vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs02      s2     s3     vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs03      s3     s4     vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs04      s4     s5     vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs05      s5     s6     vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs06      s6     s7     vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs07      s7     s8     vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs08      s8     s9     vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs09      s9     s10    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs10      s10    s11    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs11      s11    s12    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs12      s12    s13    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs13      s13    s14    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs14      s14    s15    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs15      s15    s16    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs16      s16    s17    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs17      s17    s18    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs18      s18    s19    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs19      s19    s20    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs20      s20    s21    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs21      s21    s22    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs22      s22    s23    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs23      s23    s24    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs24      s24    s25    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs25      s25    s26    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs26      s26    s27    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs27      s27    s28    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs28      s28    s29    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs29      s29    s30    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs30      s30    s31    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs31      s31    s32    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs32      s32    s33    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs33      s33    s34    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs34      s34    s35    vss    sky130_fd_pr__res_high_po_2p85 l=11.44
XRs35      s35    vdd    vss    sky130_fd_pr__res_high_po_2p85 l=11.44

* ----------------------------------------------------------------------------
* Tap switches
* ----------------------------------------------------------------------------

* Tap n is selected while t(n) is high and t(n+1) low. selc carries only the
* input gate, and its time constant is set by the tap resistance (up to
* 13 kOhm) and the switch junctions. The nfets are 2 um because their channel
* noise (two in series, 4 nV/rtHz at code 4) reaches vcomp unfiltered. The
* pfets conduct only at the upper taps and stay at 1 um.
XMt0n      s5     tb1    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ tap 0 needs only tb1
XMt0p      s5     t1     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt1an     s7     t1     c1     vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt1ap     s7     tb1    c1     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt1bn     c1     tb2    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt1bp     c1     t2     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt2an     s9     t2     c2     vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt2ap     s9     tb2    c2     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt2bn     c2     tb3    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt2bp     c2     t3     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt3an     s11    t3     c3     vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt3ap     s11    tb3    c3     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt3bn     c3     tb4    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt3bp     c3     t4     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt4an     s13    t4     c4     vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt4ap     s13    tb4    c4     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt4bn     c4     tb5    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt4bp     c4     t5     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt5an     s15    t5     c5     vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt5ap     s15    tb5    c5     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt5bn     c5     tb6    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt5bp     c5     t6     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt6an     s17    t6     c6     vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt6ap     s17    tb6    c6     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt6bn     c6     tb7    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMt6bp     c6     t7     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMt7n      s19    t7     selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ tap 7 needs only t7
XMt7p      s19    tb7    selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------

XMbd       ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 5 uA diode
XMbtn      btail  ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 2.5 uA, the tail's reference
XMbtp      btail  btail  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ unit of the tail; L = 1 um holds the tail near 50 uA at fast_hot
XMbqn      bq     ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58  
XMbqp      bq     bq     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2.7   l=0.2  ad=0.783  as=0.783  pd=5.98   ps=5.98    $ same L as the pull-up, which rests near 28 uA
XMenp      enb    en     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  
XMenn      enb    en     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
XMoffb     ibias  enb    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ mirrors off with en low
XMofft     btail  en     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  
XMoffq     bq     en     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  
XMoffx     x      enb    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ output stage off
XMoffy     y      en     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  

* ----------------------------------------------------------------------------
* vcomp buffer
* ----------------------------------------------------------------------------

* Unity-gain amplifier with a class-AB output. The pull-down follows x
* directly, and the pull-up gate y follows x through Cab, so both swing
* together for large steps. Rab holds the rest current of the pull-up at the
* bq mirror; the Rab Cab corner (0.8 MHz) lies below the band. The output
* resistance is 72 to 81 Ohm in band. Because vmain is divided from the vcomp
* node, this resistance is common to both paths and does not enter Rc Cc.
*
* The input stage sets most of vcomp's noise (mirror 17 to 20 nV/rtHz, pair
* 11 to 13). Both are held by headroom at code 0, fast_hot, where pair A's
* drain (the mirror's Vgs) must stay one Vdsat under its gate plus Vth. A wider
* pair or a narrower, longer mirror pushes pair A into triode there, and the
* code 0 step grows by several percent. A degenerated mirror halves its noise,
* but the 7-code step then settled in 17 to 20 ns, so the mirror stays plain.

* input stage, 41 uA
XMtail     tail   tailg  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58   m=16  $ 16 units; at 30 uA the 7-code step settled 5 ns later
XMina      ma     vcomp  tail   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58   $ bodies on vdd, so Vth rises at low inputs and keeps x above the pull-down's Vgs
XMinb      x      selc   tail   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58 
XMmira     ma     ma     vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=4.5   l=0.5  ad=1.305  as=1.305  pd=9.58   ps=9.58    $ low Vgs for pair A's drain at code 0, fast_hot
XMmirb     x      ma     vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=4.5   l=0.5  ad=1.305  as=1.305  pd=9.58   ps=9.58  

* The tail mirror multiplies its reference's noise by 16, and the pair passes
* part of it to vcomp. Rtf and Ctf (0.8 MHz) filter the tail gate. Rtf is
* shorted while precharge is high, so the tail is up at reset release. Ctf
* is slewed from vdd by the reference alone after en, so it is kept small.
* With 1 pF vcomp came up 0.2 us late.
XRtf       btail  tailg  vss    sky130_fd_pr__res_high_po_0p35 l=860    $ 800 kOhm
XCtf       vdd    tailg  sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2    $ 0.25 pF
XMtfb      btail  prechargeb tailg  vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58  

* class-AB output, 28 uA at rest
XMdn       vcomp  x      vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58   $ sinks 1 mA with x at 1 V, in triode at code 0; 14 um mended the code 0 step at the fs corners but cost the channel 2 dB at fast_hot (design notes 3.15)
XMup       vcomp  y      vdd    vdd   sky130_fd_pr__pfet_01v8      w=20    l=0.2  ad=5.8    as=5.8    pd=40.58  ps=40.58   $ drive per gate charge; at 0.15 um its rest current doubled at fast_hot
XCab       x      y      sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ 0.51 pF, ten times the pull-up gate
XRab       y      bq     vss    sky130_fd_pr__res_high_po_0p35 l=430    $ 400 kOhm

* Rab Cab would take about 1 us to set the pull-up's rest current after en,
* and vcomp stood 25 to 50 mV under its level at reset release. Rab is
* shorted while precharge is high.
XMabn      y      precharge  bq     vss   sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XMabp      y      prechargeb bq     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  

* ----------------------------------------------------------------------------
* vmain from vcomp
* ----------------------------------------------------------------------------

* A compensated divider with a filter makes vmain = vcomp/2 behind one pole,
* tau_main = Rf Cf/2, with OTA1's input and the wire counted in Cf. Cd equals
* Cf plus OTA1's input (about 0.1 pF) and the wire, so the fast charge split
* is 1/2 like the resistive one and the resistors only hold the levels.
* Rd1 and Rd2 || Rd3 are equal (step gain 1/2), and Rd2 : Rd3 = 1 : 2 puts
* code n at vdd (1/2 + (n - 3.5)/36). Rf and Cf are res_high_po and MIM, but
* the array's bit and bypass switches, which carry much of the branch's series
* resistance, do not track them, so Rc Cc / (2 tau_main) holds only at the
* supply and temperature at which the trim was taken. The divider draws 2 uA,
* and its 67 kOhm with the 4.2 pF on vd keep vmain's own noise near 4 nV/rtHz
* in band.
XRd1a      vcomp  d1     vss    sky130_fd_pr__res_high_po_0p35 l=71.6    $ 67 kOhm unit, one instance a unit
XRd1b      d1     vd     vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XRd2a      dtop   d2a    vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XRd2b      d2a    d2b    vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XRd2c      d2b    vd     vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XRd3a      vd     d3a    vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XRd3b      d3a    d3b    vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XRd3c      d3b    d3c    vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XRd3d      d3c    d3d    vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XRd3e      d3d    d3e    vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XRd3f      d3e    dbot   vss    sky130_fd_pr__res_high_po_0p35 l=71.6
XMdivp     dtop   enb    vdd    vdd   sky130_fd_pr__pfet_01v8      w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58   $ off with en low
XMdivn     dbot   en     vss    vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58  
XCd        vcomp  vd     sky130_fd_pr__cap_mim_m3_1 w=32.6 l=32.6    $ 2.13 pF

* The divider floats while en is low and would take about 2 us to settle
* through its 67 kOhm. While precharge is high a copy of it at a tenth of the
* resistance sets vd's level for whatever code vcomp holds. Its switches
* sit at the rails and at vcomp, where they conduct best. Every leg must open within a gate delay of the others,
* because a leg that stays on alone for 10 ns pulls vd by tens of millivolts.
XRq1a      q1     q1a    vss    sky130_fd_pr__res_high_po_0p35 l=7.16    $ 6.7 kOhm unit
XRq1b      q1a    vd     vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XRq2a      q2     q2a    vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XRq2b      q2a    q2b    vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XRq2c      q2b    vd     vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XRq3a      vd     q3a    vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XRq3b      q3a    q3b    vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XRq3c      q3b    q3c    vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XRq3d      q3c    q3d    vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XRq3e      q3d    q3e    vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XRq3f      q3e    q3     vss    sky130_fd_pr__res_high_po_0p35 l=7.16
XMq1n      vcomp  precharge  q1     vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58  
XMq1p      vcomp  prechargeb q1     vdd   sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58  
XMq2a      q2s    prechargeb vdd    vdd   sky130_fd_pr__pfet_01v8      w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58   $ stacked against leakage into vd at 85 C
XMq2b      q2     prechargeb q2s    vdd   sky130_fd_pr__pfet_01v8      w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58 
XMq3a      q3     precharge  q3s    vss   sky130_fd_pr__nfet_01v8      w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58 
XMq3b      q3s    precharge  vss    vss   sky130_fd_pr__nfet_01v8      w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58 
XMrstp     prechargeb precharge  vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  
XMrstn     prechargeb precharge  vss    vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  

XRf        vd     vmain  vss    sky130_fd_pr__res_high_po_5p73 l=11.14   $ 0.70 kOhm, tau_main 0.77 ns at typical; 64 um2 for the mismatch of tau_main against Rc Cc (design notes 8.13)
XCf        vmain  vss    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5    $ 2.0 pF, swamps OTA1's 0.1 to 0.3 pF

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

cwire_selc  selc  vss  5f    $ estimated wire load

.ends string_dac
