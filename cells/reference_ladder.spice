* ----------------------------------------------------------------------------
* reference_ladder.spice  Quantizer thresholds and vmid from a res_high_po string
* ----------------------------------------------------------------------------

.subckt reference_ladder en precharge ref1 ref2 ref3 ref4 ref5 ref6 ref7 vmid vdd vss

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------

* 18 equal units of 6.67 kOhm, 120 kOhm and 15 uA at 1.8 V. The end sections
* are six units each, so every tap is a ratio of identical segments. Units
* 1.41 um wide leave a tap 0.8 mV sigma of mismatch, against 3.4 mV at
* 0.35 um, where the contact heads dominated.
xu1   foot   lo1    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu2   lo1    lo2    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu3   lo2    lo3    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu4   lo3    lo4    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu5   lo4    lo5    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu6   lo5    ref1   vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu7   ref1   ref2   vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu8   ref2   ref3   vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu9   ref3   ref4   vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu10  ref4   ref5   vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu11  ref5   ref6   vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu12  ref6   ref7   vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu13  ref7   hi1    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu14  hi1    hi2    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu15  hi2    hi3    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu16  hi3    hi4    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu17  hi4    hi5    vss  sky130_fd_pr__res_high_po_1p41 l=27.73
xu18  hi5    vdd    vss  sky130_fd_pr__res_high_po_1p41 l=27.73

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
* (design notes 5.8). The cancellation caps in flash_quantizer take out most
* of what remains.
xd1    ref1   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd2    ref2   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd3    ref3   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd4    ref4   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd5    ref5   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd6    ref6   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38
xd7    ref7   vss    sky130_fd_pr__cap_mim_m3_1 w=38   l=38

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

* With en low the string floats at vdd, and its 21 pF of taps would take about
* 3 us to come down through 120 kOhm; vmid was still 0.35 V high at reset
* release at slow_cold. While precharge is high a string of the same ratios at
* a tenth of the resistance (150 uA, precharge only) drives every tap, so both strings
* agree at release and the switches carry no current then.
xf1   ffoot  f1     vss  sky130_fd_pr__res_high_po_1p41 l=2.3    $ 0.67 kOhm unit
xf2   f1     f2     vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf3   f2     f3     vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf4   f3     f4     vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf5   f4     f5     vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf6   f5     fr1    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf7   fr1    fr2    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf8   fr2    fr3    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf9   fr3    fr4    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf10  fr4    fr5    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf11  fr5    fr6    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf12  fr6    fr7    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf13  fr7    f13    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf14  f13    f14    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf15  f14    f15    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf16  f15    f16    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf17  f16    f17    vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xf18  f17    ftop   vss  sky130_fd_pr__res_high_po_1p41 l=2.3
xfn    ffoot  precharge  vss    vss  sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ about 0.2 % of the string
xfp    ftop   prechargeb vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xs1n   ref1   precharge  fr1    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p   ref1   prechargeb fr1    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n   ref2   precharge  fr2    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p   ref2   prechargeb fr2    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n   ref3   precharge  fr3    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p   ref3   prechargeb fr3    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4n   ref4   precharge  fr4    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p   ref4   prechargeb fr4    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5n   ref5   precharge  fr5    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5p   ref5   prechargeb fr5    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6n   ref6   precharge  fr6    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6p   ref6   prechargeb fr6    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7n   ref7   precharge  fr7    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7p   ref7   prechargeb fr7    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp   prechargeb precharge  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbn   prechargeb precharge  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* vmid
* ----------------------------------------------------------------------------

* vmid is ref4 through a 50 kOhm, 500 fF filter, away from the kickback
xrmid  ref4   vmid   vss    sky130_fd_pr__res_high_po_0p35 l=49.3
xdmid  vmid   vss    sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends reference_ladder
