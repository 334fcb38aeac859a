* ----------------------------------------------------------------------------
* compensation_array.spice  Trimmed Cc and Rc between vcomp and vg
* ----------------------------------------------------------------------------

.subckt compensation_array drive vg ccode0 ccode1 ccode2 ccode3 ccode4 ccode5
+ rcode0 rcode1 rcode2 rcode3 vdd vss

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------

* static trim pins, so the inverters are minimum size
XMinvn_ccode0 ccode0_b ccode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_ccode0 ccode0_b ccode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn_ccode1 ccode1_b ccode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_ccode1 ccode1_b ccode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn_ccode2 ccode2_b ccode2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_ccode2 ccode2_b ccode2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn_ccode3 ccode3_b ccode3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_ccode3 ccode3_b ccode3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn_ccode4 ccode4_b ccode4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_ccode4 ccode4_b ccode4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn_ccode5 ccode5_b ccode5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_ccode5 ccode5_b ccode5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn_rcode0 rcode0_b rcode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_rcode0 rcode0_b rcode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn_rcode1 rcode1_b rcode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_rcode1 rcode1_b rcode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn_rcode2 rcode2_b rcode2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_rcode2 rcode2_b rcode2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn_rcode3 rcode3_b rcode3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp_rcode3 rcode3_b rcode3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Rc: binary segments, each bypassed while its bit is low
* ----------------------------------------------------------------------------

* Every segment is built from one 100 Ohm unit (res_high_po 5.73 um wide, so
* the head resistance scales with the body). The body is 0.51 um long, the
* shortest that Magic's P+ poly.1a allows, which gives 98.5 Ohm at typical.
* A bypass switch is sized to about a quarter of its segment at typical, so
* every bit's step keeps the same share and Rc stays monotonic. The bypass
* switches in series add the fixed part.
* bit 0, 100 Ohm
XRc0_0   drive rc1 vss sky130_fd_pr__res_high_po_5p73 l=0.51                                                           $ 100 Ohm unit
XMbyn0     drive rcode0_b rc1 vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.15 ad=41.76 as=41.76 pd=288.6 ps=288.6         $ about 26 Ohm at 1.1 V, typical
XMbyp0     drive rcode0 rc1 vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 ad=83.52 as=83.52 pd=576.6 ps=576.6
* bit 1, 200 Ohm
XRc1_0   rc1 rs1_1 vss sky130_fd_pr__res_high_po_5p73 l=0.51                                                           $ 100 Ohm unit
XRc1_1   rs1_1 rc2 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XMbyn1     rc1 rcode1_b rc2 vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6
XMbyp1     rc1 rcode1 rc2 vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 ad=41.76 as=41.76 pd=288.6 ps=288.6
* bit 2, 400 Ohm
XRc2_0   rc2 rs2_1 vss sky130_fd_pr__res_high_po_5p73 l=0.51                                                           $ 100 Ohm unit
XRc2_1   rs2_1 rs2_2 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRc2_2   rs2_2 rs2_3 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRc2_3   rs2_3 rc3 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XMbyn2     rc2 rcode2_b rc3 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMbyp2     rc2 rcode2 rc3 vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.6 ps=144.6
* bit 3, 800 Ohm
XRc3_0   rc3 rs3_1 vss sky130_fd_pr__res_high_po_5p73 l=0.51                                                           $ 100 Ohm unit
XRc3_1   rs3_1 rs3_2 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_2   rs3_2 rs3_3 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_3   rs3_3 rs3_4 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_4   rs3_4 rs3_5 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_5   rs3_5 rs3_6 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_6   rs3_6 rs3_7 vss sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_7   rs3_7 cnode vss sky130_fd_pr__res_high_po_5p73 l=0.51
XMbyn3     rc3 rcode3_b cnode vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMbyp3     rc3 rcode3 cnode vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ----------------------------------------------------------------------------
* Cc: binary bits of 60 fF MIM units, top plates on vg
* ----------------------------------------------------------------------------

* An off bit's bottom plate floats behind its open switch. It then loads vg
* only through the switch junctions in series, where a plate tied to a
* supply would hang the whole off capacitance on vg and raise the first
* stage's noise gain. The floating plate carries no signal charge.
* Switch width scales with the bit, so every bit sees the same switch time
* constant (about 0.05 ns) and the junction share of each step is the same.
* bit 0, 1 unit
XCc0_0   vg cb0 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48                                                               $ 60 fF unit, one instance a unit
XMccn0     cnode ccode0 cb0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ scaled with the bit
XMccp0     cnode ccode0_b cb0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1, 2 units
XCc1_0   vg cb1 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc1_1   vg cb1 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn1     cnode ccode1 cb1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMccp1     cnode ccode1_b cb1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 2, 4 units
XCc2_0   vg cb2 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc2_1   vg cb2 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc2_2   vg cb2 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc2_3   vg cb2 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn2     cnode ccode2 cb2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMccp2     cnode ccode2_b cb2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 3, 8 units
XCc3_0   vg cb3 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_1   vg cb3 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_2   vg cb3 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_3   vg cb3 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_4   vg cb3 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_5   vg cb3 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_6   vg cb3 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_7   vg cb3 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn3     cnode ccode3 cb3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMccp3     cnode ccode3_b cb3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bit 4, 16 units
XCc4_0   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_1   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_2   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_3   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_4   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_5   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_6   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_7   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_8   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_9   vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_10  vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_11  vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_12  vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_13  vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_14  vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_15  vg cb4 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn4     cnode ccode4 cb4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMccp4     cnode ccode4_b cb4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* bit 5, 32 units
XCc5_0   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_1   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_2   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_3   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_4   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_5   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_6   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_7   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_8   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_9   vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_10  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_11  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_12  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_13  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_14  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_15  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_16  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_17  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_18  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_19  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_20  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_21  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_22  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_23  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_24  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_25  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_26  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_27  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_28  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_29  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_30  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_31  vg cb5 sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn5     cnode ccode5 cb5 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMccp5     cnode ccode5_b cb5 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6

* ----------------------------------------------------------------------------
* Dummy units of the drawn array, shorted
* ----------------------------------------------------------------------------

* the spare position of the 8 x 8 array, both plates on vg
XCspare  vg vg sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
* the ring around the array, both plates on vss
XCring   vss vss sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 m=36

.ends compensation_array
