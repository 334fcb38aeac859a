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
* Rc: binary segments on both sides of Cc
* ----------------------------------------------------------------------------

* Every segment is built from one 100 Ohm unit (res_high_po 5.73 um wide,
* body 0.51 um, the shortest that Magic's P+ poly.1a allows, 98.5 Ohm at
* typical) and is bypassed by a transmission gate while its bit is low.
*
* A gate's resistance follows the level it passes, and a node's capacitance
* counts in the branch times the resistance between it and the drive. Bits
* 0 and 1 need the widest gates, so they sit next to the drive, where their
* capacitance is driven by the DAC. Bits 2 and 3 sit between the top plates
* and vg, where the level moves only by vmain's steps and their small gates
* add little to vg's own capacitance.
*
* A bypass pfet's well is tied to one of its terminals while it conducts
* and to vdd while it is open. Tied, the pfet has no body effect and the
* gate's resistance stays flat over the range. Open, a tied well would hang
* the whole gate capacitance in accumulation on the node.

* drive side
* bit 0, 100 Ohm
XRc0_0   drive   rc1     vss   sky130_fd_pr__res_high_po_5p73 l=0.51   $ 100 Ohm unit
XMbyn0    drive   rcode0_b rc1     vss    sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ about 16 Ohm at typical
XMbyp0    drive   rcode0   rc1     well0  sky130_fd_pr__pfet_01v8_lvt w=480  l=0.35 ad=139.2 as=139.2 pd=960.58 ps=960.58   $ 8 x the nfet, so the gate's resistance is flat
XMwtie0   well0   rcode0   drive   well0  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ well to the driven terminal while bypassing
XMwoff0   well0   rcode0_b vdd     vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ well to vdd while open
* bit 1, 200 Ohm
XRc1_0   rc1     rs1_1   vss   sky130_fd_pr__res_high_po_5p73 l=0.51   $ 100 Ohm unit
XRc1_1   rs1_1   cnode   vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XMbyn1    rc1     rcode1_b cnode   vss    sky130_fd_pr__nfet_01v8_lvt w=30   l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMbyp1    rc1     rcode1   cnode   well1  sky130_fd_pr__pfet_01v8_lvt w=240  l=0.35 ad=69.6 as=69.6 pd=480.58 ps=480.58
XMwtie1   well1   rcode1   rc1     well1  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwoff1   well1   rcode1_b vdd     vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vg side
* bit 3, 800 Ohm
XRc3_0   ctop    rs3_1   vss   sky130_fd_pr__res_high_po_5p73 l=0.51   $ 100 Ohm unit
XRc3_1   rs3_1   rs3_2   vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_2   rs3_2   rs3_3   vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_3   rs3_3   rs3_4   vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_4   rs3_4   rs3_5   vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_5   rs3_5   rs3_6   vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_6   rs3_6   rs3_7   vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XRc3_7   rs3_7   rc3     vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XMbyn3    ctop    rcode3_b rc3     vss    sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ about 200 Ohm at typical, a quarter of its segment
XMbyp3    ctop    rcode3   rc3     well3  sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMwtie3   well3   rcode3   rc3     well3  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwoff3   well3   rcode3_b vdd     vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 2, 400 Ohm
XRc2_0   rc3     rs2_1   vss   sky130_fd_pr__res_high_po_5p73 l=0.51   $ 100 Ohm unit
XRc2_1   rs2_1   rs2_2   vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XRc2_2   rs2_2   rs2_3   vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XRc2_3   rs2_3   vg      vss   sky130_fd_pr__res_high_po_5p73 l=0.51
XMbyn2    rc3     rcode2_b vg      vss    sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbyp2    rc3     rcode2   vg      well2  sky130_fd_pr__pfet_01v8_lvt w=80   l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMwtie2   well2   rcode2   vg      well2  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwoff2   well2   rcode2_b vdd     vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Cc: binary bits of 60 fF MIM units, top plates on ctop
* ----------------------------------------------------------------------------

* An off bit's bottom plate floats behind its open switch and loads ctop
* only through the switch junctions in series, where a plate tied to a
* supply would hang the whole off capacitance on vg and raise the first
* stage's noise gain. Switch width scales with the bit, so every bit sees
* the same switch time constant (about 0.03 ns at typical). Wider switches
* add more junction capacitance on cnode than they take off the
* resistance.
* bit 0, 1 unit
XCc0_0   ctop  cb0  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48   $ 60 fF unit, one instance a unit
XMccn0    cnode  ccode0   cb0  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ scaled with the bit
XMccp0    cnode  ccode0_b cb0  vdd   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 1, 2 units
XCc1_0   ctop  cb1  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc1_1   ctop  cb1  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn1    cnode  ccode1   cb1  vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMccp1    cnode  ccode1_b cb1  vdd   sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 2, 4 units
XCc2_0   ctop  cb2  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc2_1   ctop  cb2  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc2_2   ctop  cb2  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc2_3   ctop  cb2  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn2    cnode  ccode2   cb2  vss   sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMccp2    cnode  ccode2_b cb2  vdd   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bit 3, 8 units
XCc3_0   ctop  cb3  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_1   ctop  cb3  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_2   ctop  cb3  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_3   ctop  cb3  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_4   ctop  cb3  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_5   ctop  cb3  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_6   ctop  cb3  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc3_7   ctop  cb3  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn3    cnode  ccode3   cb3  vss   sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMccp3    cnode  ccode3_b cb3  vdd   sky130_fd_pr__pfet_01v8_lvt w=32   l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* bit 4, 16 units
XCc4_0   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_1   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_2   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_3   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_4   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_5   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_6   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_7   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_8   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_9   ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_10  ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_11  ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_12  ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_13  ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_14  ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc4_15  ctop  cb4  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn4    cnode  ccode4   cb4  vss   sky130_fd_pr__nfet_01v8_lvt w=32   l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMccp4    cnode  ccode4_b cb4  vdd   sky130_fd_pr__pfet_01v8_lvt w=64   l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58
* bit 5, 32 units
XCc5_0   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_1   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_2   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_3   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_4   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_5   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_6   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_7   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_8   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_9   ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_10  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_11  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_12  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_13  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_14  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_15  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_16  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_17  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_18  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_19  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_20  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_21  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_22  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_23  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_24  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_25  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_26  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_27  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_28  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_29  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_30  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XCc5_31  ctop  cb5  sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
XMccn5    cnode  ccode5   cb5  vss   sky130_fd_pr__nfet_01v8_lvt w=64   l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMccp5    cnode  ccode5_b cb5  vdd   sky130_fd_pr__pfet_01v8_lvt w=128  l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58

* ----------------------------------------------------------------------------
* Dummy units of the drawn array, shorted
* ----------------------------------------------------------------------------

* the spare position of the 8 x 8 array, both plates on ctop
XCspare  ctop ctop sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
* the ring around the array, both plates on vss
XCring   vss vss sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 m=36

.ends compensation_array
