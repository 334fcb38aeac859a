* ----------------------------------------------------------------------------
* first_stage.spice  OTA1 with Rf and Cf on the virtual ground
* ----------------------------------------------------------------------------

* fb is OTA1's inverting input. The top cell ties it to vg, and the loop-gain
* testbench breaks the loop there.
.subckt first_stage vmain vg fb v1 ibias en reset vdd vss

* ----------------------------------------------------------------------------
* OTA1
* ----------------------------------------------------------------------------

xota     vmain  fb     v1     ibias  en     reset  vdd    vss    folded_cascode_ota

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------

* Rf 65 kOhm. Its noise current reaches OTA1's input through vg's
* capacitance and is about a third of the first stage's noise at 85 C. A
* larger Rf moves the Rf Cf corner lower and erodes the loop's stability
* margin. In padprobe/loop.py the loss grows steeply above 70 kOhm.
XRf      v1     vg     vss    sky130_fd_pr__res_high_po_0p35  l=64.4

* Cf 100 fF, top plate on vg so the bottom-plate load sits on the driven node
XCf      vg     v1            sky130_fd_pr__cap_mim_m3_1      w=6.93 l=6.93

* reset shorts Cf, lvt so that it still conducts at the top of the vmain
* range at slow_cold
XMreset  v1     reset  vg     vss    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset also ties vg to vmain. OTA1's output branch alone slews vg's 4 pF at
* about 1 V/us, which left vg 0.3 V under vmain at reset release at slow_cold.
XMtien   vg     reset  vmain  vss    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtiep   vg     resetb vmain  vdd    sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinvp   resetb reset  vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn   resetb reset  vss    vss    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

cwire_vg  vg  vss  15f    $ estimated wire load
cwire_v1  v1  vss  20f    $ estimated wire load

.ends first_stage
