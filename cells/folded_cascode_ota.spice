* ----------------------------------------------------------------------------
* folded_cascode_ota.spice  First-stage OTA, lvt nfet input pair
* ----------------------------------------------------------------------------

.subckt folded_cascode_ota inp inn out ibias en reset vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XMenp   enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XMenn   enb    en     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* every bias line to its off rail
XMoffi  ibias  enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMoffb  vbn    enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMoffn  vcn    enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMoffp  vbp    en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XMoffc  vcp    en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* 20 uA from the bias block
XMb0    ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8      w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 4 units of the tail

* The tail mirrors this diode 48 times, so its gate noise reaches the tail
* current amplified and leaks into the output. The long nfet (triode, on
* while en is high) and the gate capacitor filter vbn below 1 MHz.
XMfilt  ibias  en     vbn    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=10   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ a few hundred kOhm
XMcapb  vss    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=10   l=10   ad=2.9   as=2.9   pd=20.58 ps=20.58  $ about 0.7 pF

* The filter alone takes about 2 us to charge at slow_cold, and the loop then
* starts with a starved OTA1 and rails. The filter is shorted while reset is
* high, so vbn is at its final level when the loop starts.
XMfast  ibias  reset  vbn    vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ lvt, source near 0.7 V

* pfet source gate, 5 uA
XMb1    vbp    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit of the tail
XMb3    vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=3    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ unit of the sources

* pfet cascode gate, 5 uA
XMb2    vcp    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit of the tail
XMb4    vcp    vcp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2.2  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ weak diode, sources get 0.45 V

* nfet cascode gate, 5 uA
XMb5    vcn    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=3    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ unit of the sources
XMb6    vcn    vcn    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=5    ad=0.12  as=0.12  pd=1.42  ps=1.42   $ weak diode, mirror gets 0.45 V

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

XMtail  tail   vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   m=48 mult=48  $ 230 uA, Vdsat 0.1 V for 0.67 V input

* L of 0.2 um rather than 0.3 um costs 3 % of gm and gives 4 to 5 degrees of
* light-load phase margin. The gate area stays near 32 um2, because OTA1's
* input capacitance is part of vmain's time constant.
XMinp   folda  inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt  w=160  l=0.2  ad=46.4  as=46.4  pd=320.6 ps=320.6  $ weak inversion for noise
XMinn   foldb  inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt  w=160  l=0.2  ad=46.4  as=46.4  pd=320.6 ps=320.6

* ----------------------------------------------------------------------------
* Folded cascode and mirror
* ----------------------------------------------------------------------------

XMsrca  folda  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=3    ad=0.58  as=0.58  pd=4.58  ps=4.58   m=27 mult=27  $ 130 uA, long for low gm
XMsrcb  foldb  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=3    ad=0.58  as=0.58  pd=4.58  ps=4.58   m=27 mult=27
XMcasa  mirror vcp    folda  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 9 to 14 uA, wide for Vdsat and the fold pole
XMcasb  out    vcp    foldb  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58
XMcasc  mirror vcn    sinka  vss  sky130_fd_pr__nfet_01v8      w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMcasd  out    vcn    sinkb  vss  sky130_fd_pr__nfet_01v8      w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58

* The mirror's gate sits one Vgs above vss and XMcasa must stay saturated
* below it. A regular-Vt mirror left XMcasa in triode at 1.62 V and 85 C, and
* the pfet source bias then reached the output. The lvt mirror keeps it about
* 0.15 V lower and has a fraction of the regular device's 1/f noise.
XMmira  sinka  mirror vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.8  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small, mirror pole far above crossover
XMmirb  sinkb  mirror vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.8  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends folded_cascode_ota
