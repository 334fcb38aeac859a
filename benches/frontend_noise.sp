* frontend_noise  Front-end noise referred to the echo, with the string DAC
* ----------------------------------------------------------------------------
* frontend_noise.sp  Front-end noise referred to the echo source
* ----------------------------------------------------------------------------

.include cells/first_stage.spice
.include cells/integrator.spice
.include cells/padprobe_channel.spice
.include benches/lib/element.spice

.param rdesign = 4

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------

vsupply  vdd_dac  0       dc {vdd}
vrest    vdd      0       dc {vdd}
ven      en       0       dc {vdd}
vreset   reset    0       dc 0
ibias    vdd      ibias   dc 5u
ibias1   vdd      ibias1  dc 20u
ibias2   vdd      ibias2  dc 5u

* code 4
vt1 t1  0 dc {vdd}
vt2 t2  0 dc {vdd}
vt3 t3  0 dc {vdd}
vt4 t4  0 dc {vdd}
vt5 t5  0 dc 0
vt6 t6  0 dc 0
vt7 t7  0 dc 0
vb1 tb1 0 dc 0
vb2 tb2 0 dc 0
vb3 tb3 0 dc 0
vb4 tb4 0 dc 0
vb5 tb5 0 dc {vdd}
vb6 tb6 0 dc {vdd}
vb7 tb7 0 dc {vdd}

* ----------------------------------------------------------------------------
* DAC, first stage, element and compensation
* ----------------------------------------------------------------------------

xdac    t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en 0 ibias vmain vcomp
+       vdd_dac 0  string_dac

xfirst  vmain vg vg v1 ibias1 en reset vdd 0  first_stage

* water fit at Cs 2 pF with a silent motional resistor, the echo as input
xelem   vg 0 echo  bvd_element cs=2p noisy=0
vecho   echo 0 dc 0 ac 1

* Cc is trimmed in the control section, Rc at its design code
xarray  vcomp vg c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 vdd 0  compensation_array
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
vc5 c5 0 dc 0
vr0 r0 0 dc {vdd*(rdesign % 2)}
vr1 r1 0 dc {vdd*(floor(rdesign/2) % 2)}
vr2 r2 0 dc {vdd*(floor(rdesign/4) % 2)}
vr3 r3 0 dc {vdd*(floor(rdesign/8) % 2)}

* Trim copy of the array: its capacitance is read from drive to an AC-ground
* vg, as in the channel's trim, so the parasitics at the vg pin stay out.
vsup_cal  vdd_cal  0       dc {vdd}
vcal_in   cal_in   0       dc {vdd/3} ac 0
vcal_vg   cal_vg   0       dc {vdd/2}
vcal0 cal0 0 dc 0
vcal1 cal1 0 dc 0
vcal2 cal2 0 dc 0
vcal3 cal3 0 dc 0
vcal4 cal4 0 dc 0
vcal5 cal5 0 dc 0
xcal  cal_in cal_vg cal0 cal1 cal2 cal3 cal4 cal5 r0 r1 r2 r3 vdd_cal 0  compensation_array

* estimated wire loads, as in the channel
xwires  vmain vcomp vg t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 0  core_wires

* ----------------------------------------------------------------------------
* Integrator as load
* ----------------------------------------------------------------------------

* With reset low OTA2 has no DC feedback, so a servo on its vmid pin holds
* v2 at mid-rail. The servo is filtered far below 1 Hz and leaves vmid quiet
* in band.
xinteg  v1 v2 vmidpin ibias2 reset en vdd 0  integrator
vref    vref   0      {vdd/2}
eerror  error  0      v2 vref 1
rservo  error  servo  1meg
cservo  servo  0      1
eservo  vmidpin vref  servo 0 -1

.control
set num_threads=1
let supply = @vrest[dc]
let csc = 2p

* ----------------------------------------------------------------------------
* Cc trim
* ----------------------------------------------------------------------------

* Every bit of the trim copy is measured at 5 MHz, and Cc gets the code
* nearest Cs less one LSB, the rule of the channel benches. Results live in
* the const plot, because every analysis opens a plot of its own.
setplot const
alter @vcal_in[acmag] = 1
let capacitance = vector(7)
ac lin 1 5meg 5meg
set acplot = $curplot
let cnow = abs(imag(vcal_vg#branch))/(2*pi*5e6)
setplot const
let capacitance[0] = {$acplot}.cnow
destroy $acplot
let bit = 1
foreach source vcal0 vcal1 vcal2 vcal3 vcal4 vcal5
  setplot const
  alter $source dc = supply
  ac lin 1 5meg 5meg
  set acplot = $curplot
  let cnow = abs(imag(vcal_vg#branch))/(2*pi*5e6)
  setplot const
  let capacitance[bit] = {$acplot}.cnow - capacitance[0]
  destroy $acplot
  alter $source dc = 0
  let bit = bit + 1
end
alter @vcal_in[acmag] = 0
setplot const
let best = 0
let error = 1
let code = 0
while code < 64
  let cap = capacitance[0]
  let rest = code
  let index = 0
  while index < 6
    let cap = cap + capacitance[index + 1]*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    let index = index + 1
  end
  if abs(cap - csc) < error
    let error = abs(cap - csc)
    let best = code
  end
  let code = code + 1
end
let trim = best - 1
echo "cc_code = $&trim"
let rest = trim
foreach source vc0 vc1 vc2 vc3 vc4 vc5
  alter $source dc = supply*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
end

* ----------------------------------------------------------------------------
* Noise at v1 referred to the echo, and at both taps
* ----------------------------------------------------------------------------

* One summary point a frequency keeps every device's contribution in the
* record; the post script groups them.
set filetype=ascii
noise v(v1) vecho lin 41 3meg 7meg 1
setplot noise1
write frontend_noise.raw
noise v(vmain) vecho lin 41 3meg 7meg 1
setplot noise3
write frontend_vmain.raw
noise v(vcomp) vecho lin 41 3meg 7meg 1
setplot noise5
write frontend_vcomp.raw
.endc
.end
