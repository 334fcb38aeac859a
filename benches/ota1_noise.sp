* ota1_noise  First-stage input-referred noise at v1
* ----------------------------------------------------------------------------
* ota1_noise.sp  First-stage noise referred to the vmain source
* ----------------------------------------------------------------------------

.include cells/first_stage.spice
.include cells/integrator.spice
.include benches/lib/element.spice

* Cc at code 32, Rc at the array's design code
.param ccode   = 32
.param rdesign = 7

* ----------------------------------------------------------------------------
* Supply, bias and controls
* ----------------------------------------------------------------------------

vdd     vdd    0      {vdd}
ibias1  vdd    ibias1 20u
ibias2  vdd    ibias2 5u
ven     en     0      {vdd}
vreset  reset  0      0

* ----------------------------------------------------------------------------
* First stage, element and compensation
* ----------------------------------------------------------------------------

* noiseless DAC tap
vmain   vmain  0      dc {vdd/2} ac 1

xfirst  vmain vg vg v1 ibias1 en reset vdd 0 first_stage

* water fit with a silent motional resistor
xelem   vg 0 echo bvd_element noisy=0
vecho   echo   0      0

* compensation drive held at the vcomp level by a noiseless source
vdrive  drive  0      {0.6*vdd}
xcomp   drive vg c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 vdd 0 compensation_array

vc0     c0     0      {vdd*(ccode % 2)}
vc1     c1     0      {vdd*(floor(ccode/2) % 2)}
vc2     c2     0      {vdd*(floor(ccode/4) % 2)}
vc3     c3     0      {vdd*(floor(ccode/8) % 2)}
vc4     c4     0      {vdd*(floor(ccode/16) % 2)}
vc5     c5     0      {vdd*(floor(ccode/32) % 2)}
vr0     r0     0      {vdd*(rdesign % 2)}
vr1     r1     0      {vdd*(floor(rdesign/2) % 2)}
vr2     r2     0      {vdd*(floor(rdesign/4) % 2)}
vr3     r3     0      {vdd*(floor(rdesign/8) % 2)}

* ----------------------------------------------------------------------------
* Integrator as load
* ----------------------------------------------------------------------------

* With reset low OTA2 has no DC feedback (C2 blocks it), so a servo on its
* vmid pin holds v2 at mid-rail. The servo is filtered far below 1 Hz and
* leaves vmid quiet in band.
xinteg  v1 v2 vmidpin ibias2 reset en vdd 0 integrator
vref    vref   0      {vdd/2}
eerror  error  0      v2 vref 1
rservo  error  servo  1meg
cservo  servo  0      1
eservo  vmidpin vref  servo 0 -1

.control
set num_threads=1
noise v(v1) vmain lin 81 3meg 7meg
setplot noise1
wrdata ota1_noise.txt inoise_spectrum
.endc

.end
