* cancellation  Rc Cc of the array against twice vmain's time constant
* ----------------------------------------------------------------------------
* cancellation.sp  The cancellation's two time constants, small signal
* ----------------------------------------------------------------------------

* The cancellation needs Rc Cc = 2 tau_main (design notes 4.2). Rc Cc is the
* array's series branch from vcomp to vg, tau_main is the compensated divider
* and filter of string_dac with OTA1's input on vmain. They are built of
* unlike parts (array switches against res_high_po and MIM), and each
* mismatch sample moves them apart. The production trim moves Rc with Cc by a
* fixed rule and does not measure the branch, so what mismatch moves stays
* in the loop.
*
* The array that carries the loop is read in place, between vcomp and vg,
* with the channel's first stage, the element at Cs 2.0 pF (motional branch
* open) and the integrator around it, as in dac_settle's cancellation case.
* Cc and Rc are held at code 35 and code 4, the channel's trim at Cs 2.0 pF
* at typical (dac_settle's trim_cc_code and trim_rc_code), so that a sample
* moves the devices and not the codes.

.include cells/first_stage.spice
.include cells/integrator.spice
.include cells/padprobe_channel.spice
.include benches/lib/element.spice

.param cc_code = 35
.param rc_code = 4

* ----------------------------------------------------------------------------
* Supplies, bias and a static code 3
* ----------------------------------------------------------------------------

vrest    vdd      0       dc {vdd}
ven      en       0       dc {vdd}
vreset   reset    0       dc 0
vmid     vmid     0       dc {vdd/2}
ibias    vdd      ibias   dc 5u
ibias1   vdd      ibias1  dc 20u
ibias2   vdd      ibias2  dc 5u

vt1 t1 0 dc {vdd}
vt2 t2 0 dc {vdd}
vt3 t3 0 dc {vdd}
vt4 t4 0 dc 0
vt5 t5 0 dc 0
vt6 t6 0 dc 0
vt7 t7 0 dc 0
vb1 tb1 0 dc 0
vb2 tb2 0 dc 0
vb3 tb3 0 dc 0
vb4 tb4 0 dc {vdd}
vb5 tb5 0 dc {vdd}
vb6 tb6 0 dc {vdd}
vb7 tb7 0 dc {vdd}

* ----------------------------------------------------------------------------
* DAC, first stage, element, array and integrator
* ----------------------------------------------------------------------------

xdac    t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en 0 ibias vmain vcomp
+       vdd 0  string_dac
xfirst  vmain vg vg v1 ibias1 en reset vdd 0  first_stage
xelem   vg 0 echo  bvd_element cs=2p cm=1e-21
vecho   echo 0 dc 0
xinteg  v1 v2 vmid ibias2 reset en vdd 0  integrator

* varray carries the array's current into vg
xarray  vcomp vga c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 vdd 0  compensation_array
varray  vga   vg    dc 0
vc0 c0 0 dc {vdd*(cc_code % 2)}
vc1 c1 0 dc {vdd*(floor(cc_code/2) % 2)}
vc2 c2 0 dc {vdd*(floor(cc_code/4) % 2)}
vc3 c3 0 dc {vdd*(floor(cc_code/8) % 2)}
vc4 c4 0 dc {vdd*(floor(cc_code/16) % 2)}
vc5 c5 0 dc {vdd*(floor(cc_code/32) % 2)}
vr0 r0 0 dc {vdd*(rc_code % 2)}
vr1 r1 0 dc {vdd*(floor(rc_code/2) % 2)}
vr2 r2 0 dc {vdd*(floor(rc_code/4) % 2)}
vr3 r3 0 dc {vdd*(floor(rc_code/8) % 2)}

* estimated wire loads, as in the channel
xwires  vmain vcomp vg t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 0  core_wires

* a current into the buffer input moves vcomp, and vmain behind it
iprobe  0  xdac.selc  dc 0 ac 1u

.control
set num_threads=1

* One frequency, 20 MHz, as in dac_settle. The branch is read as a series
* R and C from its impedance, vmain's lag as the phase of vmain over vcomp.
ac lin 1 20meg 20meg
let w = 2*pi*20e6
let hmain = v(vmain)/v(vcomp)
let zarray = (v(vcomp) - v(vg))/varray#branch
let tau_main = -imag(hmain)/(w*real(hmain))
let rc_total = real(zarray)
let cc_total = -1/(w*imag(zarray))
let index = vector(1)
setscale index
wrdata cancellation.txt tau_main rc_total cc_total
.endc

.end
