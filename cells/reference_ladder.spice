* ----------------------------------------------------------------------------
* reference_ladder.spice  Quantizer thresholds and vmid from a res_high_po string
* ----------------------------------------------------------------------------

.subckt reference_ladder en ref1 ref2 ref3 ref4 ref5 ref6 ref7 vmid vdd vss

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------

* 18 equal units of 6.67 kOhm, 120 kOhm and 15 uA at 1.8 V. The end sections
* are six units each, so every tap is a ratio of identical segments.
xu1   foot   lo1    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu2   lo1    lo2    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu3   lo2    lo3    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu4   lo3    lo4    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu5   lo4    lo5    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu6   lo5    ref1   vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu7   ref1   ref2   vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu8   ref2   ref3   vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu9   ref3   ref4   vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu10  ref4   ref5   vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu11  ref5   ref6   vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu12  ref6   ref7   vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu13  ref7   hi1    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu14  hi1    hi2    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu15  hi2    hi3    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu16  hi3    hi4    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu17  hi4    hi5    vss  sky130_fd_pr__res_high_po_0p35 l=5.73
xu18  hi5    vdd    vss  sky130_fd_pr__res_high_po_0p35 l=5.73

* enable switch, about 50 Ohm, raises ref1 by 0.8 mV
xen    foot   en     vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

* 3 pF a tap against comparator kickback. With 500 fF the kick left the taps
* 9 to 14 mV off at the decision instant (quantizer_thresholds, typical).
* With 1 pF the kick's charge, which the string returns only over tens of
* ns, settled the taps 11.5, 10.1 and 6.0 mV low (taps 1 to 3, pfet cells)
* and 2.2 to 6.3 mV high (taps 4 to 7, nfet cells) after 12 cycles at
* typical; 3 pF leaves 3.6 mV at most, reached after about 30 cycles
* (design notes 5.8).
xd1    ref1   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd2    ref2   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd3    ref3   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd4    ref4   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd5    ref5   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd6    ref6   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd7    ref7   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38

* vmid is ref4 through a 50 kOhm, 500 fF filter, away from the kickback
xrmid  ref4   vmid   vss    sky130_fd_pr__res_high_po_0p35 l=49.3
xdmid  vmid   vss    sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends reference_ladder
