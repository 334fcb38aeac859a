* ----------------------------------------------------------------------------
* constant_gm_bias.spice  Constant-gm bias with start-up and ready flag
* ----------------------------------------------------------------------------

.subckt constant_gm_bias en ready reset precharge ibias1 ibias2 ibias3 vdd vss

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* gm of XMn1 is set by Rs; about 2.5 uA a branch at typical
XMn1         nbias   nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58 $ long L against supply and ro mismatch
XMn2         pbias   nbias   ns      vss  sky130_fd_pr__nfet_01v8     w=8     l=2     ad=2.32    as=2.32    pd=16.58   ps=16.58 $ K = 4
XRs          ns      vss     vss  sky130_fd_pr__res_high_po_0p35 l=28
XMp1         nbias   pbias   vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=2     ad=1.16    as=1.16    pd=8.58    ps=8.58 $ 1:1 mirror
XMp2         pbias   pbias   vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=2     ad=1.16    as=1.16    pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

XMout1       ibias1  pbias   vdd     vdd  sky130_fd_pr__pfet_01v8     w=32    l=2     ad=9.28    as=9.28    pd=64.58   ps=64.58 $ 8x the core branch, 20 uA to charge OTA1's tail gates fast
XMout2       ibias2  pbias   vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=2     ad=2.32    as=2.32    pd=16.58   ps=16.58
XMout3       ibias3  pbias   vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=2     ad=2.32    as=2.32    pd=16.58   ps=16.58

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XMenbn       en_b    en      vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58 $ drives the power-down switches within a nanosecond at slow_cold
XMenbp       en_b    en      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMoffp       pbias   en      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58 $ mirrors off while en is low
XMoffn       nbias   en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* A weak pull-up holds kick high until the core's own copy of its current
* pulls it low, so the zero-current state always leaves through XMkick. The
* pull-up only conducts while en is high.
XMpull       kick    en_b    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20    ad=0.1218  as=0.1218  pd=1.42    ps=1.42 $ well under 1 uA
XMsense      kick    nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58 $ copy of the core branch
XMkoff       kick    en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMkick       pbias   kick    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Ready detector
* ----------------------------------------------------------------------------

* A pfet copy of the core current, 25 % up, against a replica of the
* degenerated branch. Out of equilibrium, below the operating point, the
* replica sinks more than the copy, so sense only rises once the core is near
* its operating point. The 25 % margin is about five sigma of the pair's
* mismatch; at 5 % a mismatch sample sat on the threshold and ready fell back
* while the channel ran. Once sense has risen XMlatch holds it high until en
* falls, so ready never falls back while en is high. It is held low while the
* start-up kicks and while en is low.
XMdetp       sense   pbias   vdd     vdd  sky130_fd_pr__pfet_01v8     w=5     l=2     ad=1.45    as=1.45    pd=10.58   ps=10.58 $ 1.25x
XMdetn       sense   nbias   nd      vss  sky130_fd_pr__nfet_01v8     w=8     l=2     ad=2.32    as=2.32    pd=16.58   ps=16.58 $ replica of XMn2
XRd          nd      vss     vss  sky130_fd_pr__res_high_po_0p35 l=28
XMlatch      sense   early   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42 $ about 10 uA by estimate, above the replica's 2.5 uA, far under XMdete's pull-down
XMdetk       sense   kick    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMdete       sense   en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* first inverter is long to limit its crowbar current on the slow sense edge
XMinv1n      early   sense   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMinv1p      early   sense   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMbufn       rise    early   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMbufp       rise    early   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* reset falls 0.29 to 0.50 us after en (fast_hot to slow_cold). OTA1's tail
* gates (about 2 pF behind its 20 uA diode) need 100 ns, and the DAC's and the
* ladder's precharge strings, the vcomp buffer's class-AB bias and vg need
* the rest.
* The delay capacitor holds the not-ready level when it is empty, so a
* supply ramp starts with reset asserted, and en low empties it at once.
XRdelay      rise    late    vss  sky130_fd_pr__res_high_po_0p35 l=394                                                     $ 400 kOhm
XCdelay      late    vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                       $ 1.8 pF
XMempty      late    en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74    as=1.74    pd=12.58   ps=12.58 $ empties 1.8 pF within a 5 ns en-low pulse at slow_cold
XMinv2n      slow    late    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42 $ long, slow input edge
XMinv2p      slow    late    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* Two inverters square reset up, so every block opens its reset switches
* within a gate delay of the others.
XMinv4n      sharp   slow    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMinv4p      sharp   slow    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMinv5n      reset   sharp   vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMinv5p      reset   sharp   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMinv3n      ready   reset   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMinv3p      ready   reset   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

* precharge holds the DAC's and the ladder's precharge strings 72 to 120 ns
* past reset, so they set vd and the taps again after vg's tie to vmain has
* opened and stopped carrying current. It is low while en is low, so the
* strings draw nothing in power-down.
XRdelay2     sharp   late2   vss  sky130_fd_pr__res_high_po_0p35 l=197                                                     $ 200 kOhm
XCdelay2     late2   vss     sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                                       $ 0.9 pF
XMempty2     late2   en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMinv6n      slow2   late2   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42 $ long, slow input edge
XMinv6p      slow2   late2   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMinv7n      done    slow2   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMinv7p      done    slow2   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* precharge = not (done or en_b)
XMnor1p      norp    done    vdd     vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMnor2p      precharge en_b  norp    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMnor1n      precharge done  vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMnor2n      precharge en_b  vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58

.ends constant_gm_bias
