* ----------------------------------------------------------------------------
* miller_ota.spice  Two-stage Miller OTA of the integrator
* ----------------------------------------------------------------------------

.subckt miller_ota inp inn out ibias en vdd vss

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------

* 5 uA from the bias block
xbias  ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58

xenn   enb    en     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xenp   enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xoffn  ibias  enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xoffp  first  en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* tail 20 uA, wide for headroom at 0.81 V common mode
xtail  tail   ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=0.25 ad=2.32  as=2.32  pd=16.6  ps=16.6

* input pair, short lvt for a small gate load on the summing node
xinp   first  inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58
xinn   mirror inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58

* mirror load, sets the second stage's vsg
xldm   mirror mirror vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xldf   first  mirror vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* 55 uA. The driver's W/L is 5.5 times the load's for a small systematic
* offset. The sink mirrors 8 times the diode but carries 11 times at mid swing,
* because the short length gives it a strong drain dependence.
xdrv   out    first  vdd    vdd  sky130_fd_pr__pfet_01v8     w=11   l=0.25 ad=3.19  as=3.19  pd=22.6  ps=22.6
xsink  out    ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=16   l=0.25 ad=4.64  as=4.64  pd=32.6  ps=32.6

* Cc 100 fF sets gm1/Cc near 300 MHz. Rz of 6.9 kOhm, about 3.5 times
* 1/gm2, moves the zero into the left half plane near 320 MHz, where it
* returns phase lost to the comparator load.
xrz    first  zero   vss    sky130_fd_pr__res_high_po_0p35 l=6
xcc    zero   out    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends miller_ota
