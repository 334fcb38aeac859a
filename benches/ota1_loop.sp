* ota1_loop  First-stage loop gain, heavy and light vg loads
* ----------------------------------------------------------------------------
* ota1_loop.sp  First-stage loop gain broken at OTA1's inverting input
* ----------------------------------------------------------------------------

.include cells/first_stage.spice
.include cells/integrator.spice
.include benches/lib/element.spice

* Rc at the array's design code
.param rdesign = 7

* ----------------------------------------------------------------------------
* Supply, bias and controls
* ----------------------------------------------------------------------------

vdd     vdd    0      {vdd}
ven     en     0      {vdd}
vreset  reset  0      0
vmain   vmain  0      {vdd/2}
vcomp   vcomp  0      {0.6*vdd}
vref    vref   0      {vdd/2}

vhigh   high   0      {vdd}
vr0     r0     0      {vdd*(rdesign % 2)}
vr1     r1     0      {vdd*(floor(rdesign/2) % 2)}
vr2     r2     0      {vdd*(floor(rdesign/4) % 2)}
vr3     r3     0      {vdd*(floor(rdesign/8) % 2)}

* ----------------------------------------------------------------------------
* Heavy: Cs 3.0 pF, Cc at code 63
* ----------------------------------------------------------------------------

ib1h    vdd    ib1h   20u
ib2h    vdd    ib2h   5u
xfirsth vmain vgh fbh v1h ib1h en reset vdd 0 first_stage

* fb takes vg's DC through lbreak and the stimulus through cinject
lbreakh vgh    fbh    1k
cinjh   injh   fbh    1u
vinjh   injh   0      dc 0 ac 1

xelemh  vgh 0 echoh bvd_element cs=3p
vechoh  echoh  0      0

* vcomp buffer output resistance
rbufh   vcomp  driveh 300
xcomph  driveh vgh high high high high high high r0 r1 r2 r3 vdd 0 compensation_array

* OTA2 has no DC feedback with reset low, so a servo far below 1 Hz on its
* vmid pin holds v2 at mid-rail. The servo's time constant is made of 1 TOhm
* and 1 uF, because a 1 F capacitor leaves the AC matrix ill-conditioned.
xintegh v1h v2h vmidh ib2h reset en vdd 0 integrator
eerrh   errh   0      v2h vref 1
rservoh errh   servoh 1T
cservoh servoh 0      1u
eservoh vmidh  vref   servoh 0 -1

* ----------------------------------------------------------------------------
* Light: Cs 1.2 pF, Cc at code 0
* ----------------------------------------------------------------------------

ib1l    vdd    ib1l   20u
ib2l    vdd    ib2l   5u
xfirstl vmain vgl fbl v1l ib1l en reset vdd 0 first_stage

lbreakl vgl    fbl    1k
cinjl   injl   fbl    1u
vinjl   injl   0      dc 0 ac 1

xeleml  vgl 0 echol bvd_element cs=1.2p
vechol  echol  0      0

rbufl   vcomp  drivel 300
xcompl  drivel vgl 0 0 0 0 0 0 r0 r1 r2 r3 vdd 0 compensation_array

xintegl v1l v2l vmidl ib2l reset en vdd 0 integrator
eerrl   errl   0      v2l vref 1
rservol errl   servol 1T
cservol servol 0      1u
eservol vmidl  vref   servol 0 -1

* The default sparse solver returned false unity-gain crossings between 300
* MHz and 1 GHz on the heavy load for some OTA1 sizings. KLU gives a smooth
* loop gain and the same margin where both are clean.
.options klu

.control
set num_threads=1
save v(vgh) v(fbh) v(vgl) v(fbl)
ac dec 50 10k 2g
let heavy = -v(vgh)/v(fbh)
let light = -v(vgl)/v(fbl)
let heavy_re = real(heavy)
let heavy_im = imag(heavy)
let light_re = real(light)
let light_im = imag(light)
wrdata ota1_loop.txt heavy_re heavy_im light_re light_im
.endc

.end
