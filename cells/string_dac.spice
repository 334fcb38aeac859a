* ----------------------------------------------------------------------------
* string_dac.spice  Feedback DAC string, tap switches and vcomp buffer
* ----------------------------------------------------------------------------

.subckt string_dac t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en ibias
+ vmain vcomp vdd vss

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------

* 72 equal units of vdd/72 from s0 (bottom) to s72 (vdd). vmain taps sit on
* s29 .. s43, vcomp taps on s4 .. s32.
* estimated: 356 Ohm a unit, 25.6 kOhm and 70 uA at typical
XRu0   s0   s1   vss sky130_fd_pr__res_high_po_2p85 l=1.87                                           $ 356 Ohm unit
XRu1   s1   s2   vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu2   s2   s3   vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu3   s3   s4   vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu4   s4   s5   vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu5   s5   s6   vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu6   s6   s7   vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu7   s7   s8   vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu8   s8   s9   vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu9   s9   s10  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu10  s10  s11  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu11  s11  s12  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu12  s12  s13  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu13  s13  s14  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu14  s14  s15  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu15  s15  s16  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu16  s16  s17  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu17  s17  s18  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu18  s18  s19  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu19  s19  s20  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu20  s20  s21  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu21  s21  s22  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu22  s22  s23  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu23  s23  s24  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu24  s24  s25  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu25  s25  s26  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu26  s26  s27  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu27  s27  s28  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu28  s28  s29  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu29  s29  s30  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu30  s30  s31  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu31  s31  s32  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu32  s32  s33  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu33  s33  s34  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu34  s34  s35  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu35  s35  s36  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu36  s36  s37  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu37  s37  s38  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu38  s38  s39  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu39  s39  s40  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu40  s40  s41  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu41  s41  s42  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu42  s42  s43  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu43  s43  s44  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu44  s44  s45  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu45  s45  s46  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu46  s46  s47  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu47  s47  s48  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu48  s48  s49  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu49  s49  s50  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu50  s50  s51  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu51  s51  s52  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu52  s52  s53  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu53  s53  s54  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu54  s54  s55  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu55  s55  s56  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu56  s56  s57  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu57  s57  s58  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu58  s58  s59  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu59  s59  s60  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu60  s60  s61  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu61  s61  s62  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu62  s62  s63  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu63  s63  s64  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu64  s64  s65  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu65  s65  s66  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu66  s66  s67  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu67  s67  s68  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu68  s68  s69  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu69  s69  s70  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu70  s70  s71  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XRu71  s71  vdd  vss sky130_fd_pr__res_high_po_2p85 l=1.87
XMstr        s0      en      vss     vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15  ad=5.8     as=5.8     pd=40.58   ps=40.58 $ about 20 Ohm, under 0.1 % of the string

* ----------------------------------------------------------------------------
* vmain tap switches
* ----------------------------------------------------------------------------

* Tap n passes where t(n) is high and t(n+1) is low. Wider switches meet
* 1 kOhm a pair at slow_cold but their junction and channel charge on vmain
* and on the string slows the tap more than their resistance does.
XMma0n       s29     tb1     vmain   vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58 $ tap 0 needs only tb1
XMma0p       s29     t1      vmain   vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMma1n       s31     t1      vm1     vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58 $ first of the pair
XMma1p       s31     tb1     vm1     vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMmb1n       vm1     tb2     vmain   vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMmb1p       vm1     t2      vmain   vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMma2n       s33     t2      vm2     vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMma2p       s33     tb2     vm2     vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMmb2n       vm2     tb3     vmain   vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMmb2p       vm2     t3      vmain   vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMma3n       s35     t3      vm3     vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMma3p       s35     tb3     vm3     vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMmb3n       vm3     tb4     vmain   vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMmb3p       vm3     t4      vmain   vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMma4n       s37     t4      vm4     vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMma4p       s37     tb4     vm4     vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMmb4n       vm4     tb5     vmain   vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMmb4p       vm4     t5      vmain   vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMma5n       s39     t5      vm5     vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMma5p       s39     tb5     vm5     vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMmb5n       vm5     tb6     vmain   vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMmb5p       vm5     t6      vmain   vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMma6n       s41     t6      vm6     vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMma6p       s41     tb6     vm6     vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMmb6n       vm6     tb7     vmain   vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMmb6p       vm6     t7      vmain   vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58
XMma7n       s43     t7      vmain   vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58 $ tap 7 needs only t7
XMma7p       s43     tb7     vmain   vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  ad=4.64    as=4.64    pd=32.58   ps=32.58

* ----------------------------------------------------------------------------
* vcomp tap switches
* ----------------------------------------------------------------------------

* Taps step 4 units (100 mV at 1.8 V) from 0.1 to 0.8 V at 1.8 V, low enough
* for the buffer's pfet input and for the lvt nfet of each switch.
XMca0n       s4      tb1     vsel    vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58 $ tap 0 needs only tb1
XMca0p       s4      t1      vsel    vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMca1n       s8      t1      vc1     vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMca1p       s8      tb1     vc1     vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMcb1n       vc1     tb2     vsel    vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMcb1p       vc1     t2      vsel    vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMca2n       s12     t2      vc2     vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMca2p       s12     tb2     vc2     vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMcb2n       vc2     tb3     vsel    vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMcb2p       vc2     t3      vsel    vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMca3n       s16     t3      vc3     vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMca3p       s16     tb3     vc3     vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMcb3n       vc3     tb4     vsel    vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMcb3p       vc3     t4      vsel    vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMca4n       s20     t4      vc4     vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMca4p       s20     tb4     vc4     vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMcb4n       vc4     tb5     vsel    vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMcb4p       vc4     t5      vsel    vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMca5n       s24     t5      vc5     vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMca5p       s24     tb5     vc5     vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMcb5n       vc5     tb6     vsel    vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMcb5p       vc5     t6      vsel    vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMca6n       s28     t6      vc6     vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMca6p       s28     tb6     vc6     vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMcb6n       vc6     tb7     vsel    vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58
XMcb6p       vc6     t7      vsel    vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58
XMca7n       s32     t7      vsel    vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58 $ tap 7 needs only t7
XMca7p       s32     tb7     vsel    vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48    as=3.48    pd=24.58   ps=24.58

* ----------------------------------------------------------------------------
* vcomp buffer
* ----------------------------------------------------------------------------

* bias from the 5 uA ibias input
XMbd         ibias   ibias   vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58 $ ibias diode, 5 uA
XMbmir       pb      ibias   vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58 $ 5 uA into the pfet diode
XMpd         pb      pb      vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMsink       x       ibias   vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16    as=1.16    pd=8.58    ps=8.58 $ 10 uA through the input follower

* Flipped follower: XMin follows vsel, XMsh shunts vcomp to vss from x, and
* XMup pulls up with its gate coupled from x, so both directions are class AB.
XMin         x       vsel    vcomp   vcomp sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16    as=1.16    pd=8.58    ps=8.58 $ input follower, own well on its source
XMsh         vcomp   x       vss     vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15  ad=5.8     as=5.8     pd=40.58   ps=40.58 $ shunt, sinks the Cc charge; lvt keeps x low
XMup         vcomp   y       vdd     vdd  sky130_fd_pr__pfet_01v8     w=40    l=0.15  ad=11.6    as=11.6    pd=80.58   ps=80.58 $ pull-up, 5x XMpd, 25 uA at rest
XCx          x       y       sky130_fd_pr__cap_mim_m3_1 w=8 l=8                            $ 128 fF coupling, well above the gate of XMup
XRy          y       pb      vss  sky130_fd_pr__res_high_po_0p35 l=100                          $ 100 kOhm, 13 ns with XCx

* estimated wire load
cwire_vsel   vsel    vss     10f

.ends string_dac
