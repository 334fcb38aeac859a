* reset_release  vmain and the quantizer's references at reset release
* ----------------------------------------------------------------------------
* reset_release.sp  vmain and the quantizer's references at reset release
* ----------------------------------------------------------------------------

.include cells/first_stage.spice
.include cells/padprobe_channel.spice
.include benches/lib/element.spice

.param rise    = 100p
.param cs_elem = 2p
.param cm_elem = 731f
.param fclk    = 120meg

* ----------------------------------------------------------------------------
* Supplies, bias and enable
* ----------------------------------------------------------------------------

* Everything starts from en low, as in the channel. en rises at 100 ns, and
* the supply current before it is the power-down current of these blocks.
vsupply  vdd      0       dc {vdd}
ven      en_src   0       pwl(0 0 100n 0 {100n+rise} {vdd})
ren      en_src   en      1k
xbias    en ready reset precharge ibias1 ibias2 ibias3 vdd 0  constant_gm_bias

* the integrator's bias input, a diode as in its OTA
xload2   ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Idle code
* ----------------------------------------------------------------------------

* The idle loop alternates between codes 3 and 4, so t4 toggles at fclk/2
* from the start and the settled vmain is the mean of both levels.
vt1 t1  0 dc {vdd}
vt2 t2  0 dc {vdd}
vt3 t3  0 dc {vdd}
vt4 t4p 0 pulse(0 {vdd} 0 {rise} {rise} {1/fclk - rise} {2/fclk})
vt5 t5  0 dc 0
vt6 t6  0 dc 0
vt7 t7  0 dc 0
vb1 tb1 0 dc 0
vb2 tb2 0 dc 0
vb3 tb3 0 dc 0
vb4 tb4p 0 pulse({vdd} 0 0 {rise} {rise} {1/fclk - rise} {2/fclk})
vb5 tb5 0 dc {vdd}
vb6 tb6 0 dc {vdd}
vb7 tb7 0 dc {vdd}
rt4 t4p  t4  100
rb4 tb4p tb4 100

* ----------------------------------------------------------------------------
* DAC and the front end around it
* ----------------------------------------------------------------------------

xdac    t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en precharge ibias3 vmain vcomp
+       vdd 0  string_dac
xfirst  vmain vg vg v1 ibias1 en reset vdd 0  first_stage
xelem   vg 0 echo  bvd_element cs={cs_elem} cm={cm_elem}
vecho   echo 0 dc 0

* Cc code 32 and Rc code 7, the design codes
xarray  vcomp vg c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 vdd 0  compensation_array
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
vc5 c5 0 dc {vdd}
vr0 r0 0 dc {vdd}
vr1 r1 0 dc {vdd}
vr2 r2 0 dc {vdd}
vr3 r3 0 dc 0

* the quantizer's reference string, loaded by the comparators' reference gates
xladder en precharge ref1 ref2 ref3 ref4 ref5 ref6 ref7 vmid vdd 0  reference_ladder
cref1 ref1 0 5f
cref2 ref2 0 5f
cref3 ref3 0 5f
cref4 ref4 0 5f
cref5 ref5 0 5f
cref6 ref6 0 5f
cref7 ref7 0 5f

xwires  vmain vcomp vg t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 0  core_wires

.control
set num_threads=1
tran 1n 4u 0 1n
let supply_current = -i(vsupply)
wrdata reset_release.txt v(vmain) v(vcomp) v(ready) v(vdd) v(vmid) v(ref1) v(ref7) supply_current
.endc
.end
