* ----------------------------------------------------------------------------
* integrator.spice  Active-RC integrator with a zero, on OTA2
* ----------------------------------------------------------------------------

* integrator_core brings out the far end of R3 as fb. integrator ties fb to
* v2, and the loop-gain testbench breaks the loop there.

.subckt integrator v1 v2 vmid ibias reset en vdd vss
xcore  v1 v2 v2 vmid ibias reset en vdd vss integrator_core
.ends integrator

.subckt integrator_core v1 v2 fb vmid ibias reset en vdd vss

* ----------------------------------------------------------------------------
* OTA2
* ----------------------------------------------------------------------------

xota   vmid   sum    v2     ibias  en     vdd    vss    miller_ota

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------

* R2 100 kOhm, tau2 = R2 C2 = 4 ns
xr2    v1     sum    vss    sky130_fd_pr__res_high_po_0p35 l=99.5

* C2 40 fF in series with R3 50 kOhm, tau_z = R3 C2 = 2 ns
xc2    sum    zero   sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xr3    zero   fb     vss    sky130_fd_pr__res_high_po_0p35 l=49.3

* reset shorts C2, lvt for on-resistance at 0.81 V source level
xrst   sum    reset  zero   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

cwire_sum  sum  vss  2f      $ estimated wire load
cwire_v2   v2   vss  5f      $ estimated wire load

.ends integrator_core
