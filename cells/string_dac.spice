* ----------------------------------------------------------------------------
* string_dac.spice  Feedback DAC string, tap switches and tap buffers
* ----------------------------------------------------------------------------

.subckt string_dac t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en ibias
+ vmain vcomp vdd vss

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------

* 72 equal units of vdd/72. vcomp taps sit on s29 .. s57 (100 mV apart at
* 1.8 V), and the buffer follows its tap with unity gain.
XMstr      s0     en     vss    vss   sky130_fd_pr__nfet_01v8      w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ about 20 Ohm, 0.1 % of the string
XRu0       s0     s1     vss    sky130_fd_pr__res_high_po_2p85 l=3.0  $ 485 Ohm unit, 35 kOhm and 52 uA at typical
XRu1       s1     s2     vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu2       s2     s3     vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu3       s3     s4     vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu4       s4     s5     vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu5       s5     s6     vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu6       s6     s7     vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu7       s7     s8     vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu8       s8     s9     vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu9       s9     s10    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu10      s10    s11    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu11      s11    s12    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu12      s12    s13    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu13      s13    s14    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu14      s14    s15    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu15      s15    s16    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu16      s16    s17    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu17      s17    s18    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu18      s18    s19    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu19      s19    s20    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu20      s20    s21    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu21      s21    s22    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu22      s22    s23    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu23      s23    s24    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu24      s24    s25    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu25      s25    s26    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu26      s26    s27    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu27      s27    s28    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu28      s28    s29    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu29      s29    s30    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu30      s30    s31    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu31      s31    s32    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu32      s32    s33    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu33      s33    s34    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu34      s34    s35    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu35      s35    s36    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu36      s36    s37    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu37      s37    s38    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu38      s38    s39    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu39      s39    s40    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu40      s40    s41    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu41      s41    s42    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu42      s42    s43    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu43      s43    s44    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu44      s44    s45    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu45      s45    s46    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu46      s46    s47    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu47      s47    s48    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu48      s48    s49    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu49      s49    s50    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu50      s50    s51    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu51      s51    s52    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu52      s52    s53    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu53      s53    s54    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu54      s54    s55    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu55      s55    s56    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu56      s56    s57    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu57      s57    s58    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu58      s58    s59    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu59      s59    s60    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu60      s60    s61    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu61      s61    s62    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu62      s62    s63    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu63      s63    s64    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu64      s64    s65    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu65      s65    s66    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu66      s66    s67    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu67      s67    s68    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu68      s68    s69    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu69      s69    s70    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu70      s70    s71    vss    sky130_fd_pr__res_high_po_2p85 l=3.0
XRu71      s71    vdd    vss    sky130_fd_pr__res_high_po_2p85 l=3.0

* ----------------------------------------------------------------------------
* vcomp tap switches
* ----------------------------------------------------------------------------

XMc0n      s29    tb1    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  $ tap 0 needs only tb1
XMc0p      s29    t1     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc1an     s33    t1     c1     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc1ap     s33    tb1    c1     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc1bn     c1     tb2    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc1bp     c1     t2     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc2an     s37    t2     c2     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc2ap     s37    tb2    c2     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc2bn     c2     tb3    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc2bp     c2     t3     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc3an     s41    t3     c3     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc3ap     s41    tb3    c3     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc3bn     c3     tb4    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc3bp     c3     t4     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc4an     s45    t4     c4     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc4ap     s45    tb4    c4     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc4bn     c4     tb5    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc4bp     c4     t5     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc5an     s49    t5     c5     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc5ap     s49    tb5    c5     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc5bn     c5     tb6    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc5bp     c5     t6     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc6an     s53    t6     c6     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc6ap     s53    tb6    c6     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc6bn     c6     tb7    selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc6bp     c6     t7     selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMc7n      s57    t7     selc   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58  $ tap 7 needs only t7
XMc7p      s57    tb7    selc   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------

XMbd       ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58  $ 5 uA diode, unit of every mirror
XMenp      enb    en     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMenn      enb    en     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMoffb     ibias  enb    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ mirrors off with en low
XMoffc     ac1    en     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ output pull-up off

* ----------------------------------------------------------------------------
* vmain from vcomp
* ----------------------------------------------------------------------------

* vmain is taken from vcomp by a divider, so it repeats vcomp's waveform at
* half its step, whatever the buffer's slewing, and the compensation charge
* on Cc tracks vg exactly. Cancellation needs the divider's own time constant
* to be half of Rc Cc. 1/R1 = 1/R2 + 1/R3 makes the step gain 1/2, and the
* three together put code n at vdd (1/2 + (n - 3.5)/36).
XRd1       vcomp  vmain  vss    sky130_fd_pr__res_high_po_0p35 l=9.14              $ 10.0 kOhm, step gain 1/2
XRd2       vmain  d0     vss    sky130_fd_pr__res_high_po_0p35 l=15.91             $ 16.7 kOhm
XRd3       d1     vmain  vss    sky130_fd_pr__res_high_po_0p35 l=24.03             $ 24.8 kOhm, Thevenin 5 kOhm with the other two
XMdn       d0     en     vss    vss   sky130_fd_pr__nfet_01v8      w=20   l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ off with en low, 0.1 % of R2
XMdp       d1     enb    vdd    vdd   sky130_fd_pr__pfet_01v8      w=40   l=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ off with en low, 0.1 % of R3
XCd        vmain  vss    sky130_fd_pr__cap_mim_m3_1 w=9 l=9                          $ 165 fF, with OTA1's input half of Rc Cc at Rc code 7

* ----------------------------------------------------------------------------
* vcomp buffer
* ----------------------------------------------------------------------------

* Unity-gain amplifier with a class-AB output, driving Rc and Cc of the
* compensation array and the vmain divider. A 0 to 7 step moves 2.6 pC
* through Rc, so the coupling that lifts the pull-down gate is large and
* held by 300 kOhm for tens of nanoseconds.

* input stage, 20 uA
XMactail   act    ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 4 units
XMacfb     acd    vcomp  act    vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ lvt for the 0.65 V input at slow_cold
XMacin     ac1    selc   act    vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMacmd     acd    acd    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ lvt keeps the pair out of triode at the top tap
XMacmo     ac1    acd    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58

* class-AB output, 15 uA at rest
XMacup     vcomp  ac1    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.5  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 1.5 x the mirror, so the input stage balances
XMacdn     vcomp  acn    vss    vss   sky130_fd_pr__nfet_01v8      w=6    l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 3 units
XCacn      acn    ac1    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                  $ coupling into the pull-down gate
XRacn      acn    ibias  vss    sky130_fd_pr__res_high_po_0p35 l=300                 $ 300 kOhm class-AB hold

* compensation
XCacc      acz    ac1    sky130_fd_pr__cap_mim_m3_1 w=2 l=2                  $ 10 fF
XRacz      vcomp  acz    vss    sky130_fd_pr__res_high_po_0p35 l=8                   $ 9 kOhm, zero past the crossover

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

cwire_selc  selc  vss  5f    $ estimated wire load

.ends string_dac
