* dac_settle  String DAC steps, settling, vmain time constant and cancellation
* ----------------------------------------------------------------------------
* dac_settle.sp  String DAC settling, cancellation, static steps, switches
* ----------------------------------------------------------------------------

.include cells/first_stage.spice
.include cells/integrator.spice
.include cells/padprobe_channel.spice
.include benches/lib/element.spice

.param rdesign = 4
.param cc_code = 31
.param rc_code = 4
.csparam cc_codec = {cc_code}
.csparam rc_codec = {rc_code}
.param rise    = 100p
.param cs_elem = 3p
.param cm_elem = 731f

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* the DAC has its own supply source so that its current can be read
vsupply  vdd_dac  0       dc {vdd}
vrest    vdd      0       dc {vdd}
ven      en       0       dc {vdd}
vreset   reset    0       dc 0
vmid     vmid     0       dc {vdd/2}
ibias    vdd      ibias   dc 5u
ibias1   vdd      ibias1  dc 20u
ibias2   vdd      ibias2  dc 5u

* ----------------------------------------------------------------------------
* Thermometer code
* ----------------------------------------------------------------------------

* Code 3, then 4 at 60 ns, 3 at 120 ns, 6 at 180 ns, 3 at 240 ns, 0 at
* 300 ns, 7 at 360 ns and 0 at 420 ns, with 100 ps edges through 100 Ohm.
* The series dc sources set static codes for the operating-point runs and
* stay at zero in the transient.
.param high = {vdd}
vt1 tp1 tq1 pwl(0 {high} 300n {high} {300n+rise} 0 360n 0 {360n+rise} {high} 420n {high} {420n+rise} 0)
vt2 tp2 tq2 pwl(0 {high} 300n {high} {300n+rise} 0 360n 0 {360n+rise} {high} 420n {high} {420n+rise} 0)
vt3 tp3 tq3 pwl(0 {high} 300n {high} {300n+rise} 0 360n 0 {360n+rise} {high} 420n {high} {420n+rise} 0)
vt4 tp4 tq4 pwl(0 0 60n 0 {60n+rise} {high} 120n {high} {120n+rise} 0 180n 0 {180n+rise} {high} 240n {high} {240n+rise} 0 360n 0 {360n+rise} {high} 420n {high} {420n+rise} 0)
vt5 tp5 tq5 pwl(0 0 180n 0 {180n+rise} {high} 240n {high} {240n+rise} 0 360n 0 {360n+rise} {high} 420n {high} {420n+rise} 0)
vt6 tp6 tq6 pwl(0 0 180n 0 {180n+rise} {high} 240n {high} {240n+rise} 0 360n 0 {360n+rise} {high} 420n {high} {420n+rise} 0)
vt7 tp7 tq7 pwl(0 0 360n 0 {360n+rise} {high} 420n {high} {420n+rise} 0)
vb1 bp1 bq1 pwl(0 0 300n 0 {300n+rise} {high} 360n {high} {360n+rise} 0 420n 0 {420n+rise} {high})
vb2 bp2 bq2 pwl(0 0 300n 0 {300n+rise} {high} 360n {high} {360n+rise} 0 420n 0 {420n+rise} {high})
vb3 bp3 bq3 pwl(0 0 300n 0 {300n+rise} {high} 360n {high} {360n+rise} 0 420n 0 {420n+rise} {high})
vb4 bp4 bq4 pwl(0 {high} 60n {high} {60n+rise} 0 120n 0 {120n+rise} {high} 180n {high} {180n+rise} 0 240n 0 {240n+rise} {high} 360n {high} {360n+rise} 0 420n 0 {420n+rise} {high})
vb5 bp5 bq5 pwl(0 {high} 180n {high} {180n+rise} 0 240n 0 {240n+rise} {high} 360n {high} {360n+rise} 0 420n 0 {420n+rise} {high})
vb6 bp6 bq6 pwl(0 {high} 180n {high} {180n+rise} 0 240n 0 {240n+rise} {high} 360n {high} {360n+rise} 0 420n 0 {420n+rise} {high})
vb7 bp7 bq7 pwl(0 {high} 360n {high} {360n+rise} 0 420n 0 {420n+rise} {high})
vst1 tq1 0 dc 0
vst2 tq2 0 dc 0
vst3 tq3 0 dc 0
vst4 tq4 0 dc 0
vst5 tq5 0 dc 0
vst6 tq6 0 dc 0
vst7 tq7 0 dc 0
vsb1 bq1 0 dc 0
vsb2 bq2 0 dc 0
vsb3 bq3 0 dc 0
vsb4 bq4 0 dc 0
vsb5 bq5 0 dc 0
vsb6 bq6 0 dc 0
vsb7 bq7 0 dc 0
rt1 tp1 t1 100
rt2 tp2 t2 100
rt3 tp3 t3 100
rt4 tp4 t4 100
rt5 tp5 t5 100
rt6 tp6 t6 100
rt7 tp7 t7 100
rb1 bp1 tb1 100
rb2 bp2 tb2 100
rb3 bp3 tb3 100
rb4 bp4 tb4 100
rb5 bp5 tb5 100
rb6 bp6 tb6 100
rb7 bp7 tb7 100

* ----------------------------------------------------------------------------
* DAC and the channel around it
* ----------------------------------------------------------------------------

xdac    t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en 0 ibias vmain vcomp
+       vdd_dac 0  string_dac

* The element, the array and the wire meet at vg. vfeed carries the charge
* that reaches the first stage's feedback network (Cf, Rf and OTA1's input).
xfirst  vmain vgf vgf v1 ibias1 en reset vdd 0  first_stage
vfeed   vg    vgf   dc 0
xelem   vg 0 echo  bvd_element cs={cs_elem} cm={cm_elem}
vecho   echo 0 dc 0

* integrator on v1
xinteg  v1 v2 vmid ibias2 reset en vdd 0  integrator

* Cc at full scale for the settling case, Rc at its design code. The array
* runs from the bench supply, so vsupply carries the DAC alone.
xarray  vcomp vg c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 vdd 0  compensation_array
vc0 c0 0 dc {vdd}
vc1 c1 0 dc {vdd}
vc2 c2 0 dc {vdd}
vc3 c3 0 dc {vdd}
vc4 c4 0 dc {vdd}
vc5 c5 0 dc {vdd}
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

* small-signal drives, off in the transient: a current into the buffer
* input moves both taps, one into vcomp reads the buffer's output impedance
iprobe_comp  0  xdac.selc  dc 0 ac 0
iprobe_out   0  vcomp      dc 0 ac 0

.control
set num_threads=1
let supply = @vrest[dc]

* ----------------------------------------------------------------------------
* Step response, Cs 3.0 pF, Cc at full scale
* ----------------------------------------------------------------------------

save v(vmain) v(vcomp) vsupply#branch
tran 10p 480n 0 10p
let idac = -vsupply#branch
wrdata dac_settle.txt v(vmain) v(vcomp) idac

* ----------------------------------------------------------------------------
* Cs 2.0 pF with its motional branch open, Cc trimmed
* ----------------------------------------------------------------------------

* The motional branch would add its own current to the charge that reaches
* the first stage, so its capacitor is made negligible here.
alterparam cs_elem = 2p
alterparam cm_elem = 1e-21
reset

* Cc and Rc at the channel's own trim for this Cs, which benches/dac_settle.py
* reads on copies of the front end and passes as cc_code and rc_code.
setplot const
let trim = cc_codec
let rctrim = rc_codec
let rest = trim
foreach source vc0 vc1 vc2 vc3 vc4 vc5
  alter $source dc = supply*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
end
let rest = rctrim
foreach source vr0 vr1 vr2 vr3
  alter $source dc = supply*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
end

* vmain behind vcomp, moved through the buffer input, and the trim copy at
* the trimmed codes, both at 20 MHz. vmain is taken from the vcomp
* node, so the buffer's own output resistance is common to both paths and
* drops out of the cancellation: Rc_total is the series resistance from
* vcomp to vg, read on the trim copy like the channel's Rc Cc product.
let rest = trim
foreach source vcal0 vcal1 vcal2 vcal3 vcal4 vcal5
  alter $source dc = supply*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
end
alter @iprobe_comp[acmag] = 1u
alter @vcal_in[acmag] = 1
ac lin 1 20meg 20meg
set acplot = $curplot
let hmain = v(vmain)/v(vcomp)
let yarray = vcal_vg#branch
setplot const
let fsmall = 20e6
let tau_main = -imag({$acplot}.hmain)/(2*pi*fsmall*real({$acplot}.hmain))
let rc_total = real(1/{$acplot}.yarray)
let cc_total = abs(imag({$acplot}.yarray))/(2*pi*fsmall)
destroy $acplot
alter @iprobe_comp[acmag] = 0
alter @vcal_in[acmag] = 0

* buffer output impedance in band
alter @iprobe_out[acmag] = 1
ac lin 1 5meg 5meg
set acplot = $curplot
let zout_now = abs(v(vcomp))
setplot const
let zout = {$acplot}.zout_now
destroy $acplot
alter @iprobe_out[acmag] = 0

setplot new
let index = vector(1)
let tau_main = const.tau_main
let rc_total = const.rc_total
let cc_total = const.cc_total
let zout = const.zout
setscale index
wrdata dac_small.txt tau_main rc_total cc_total zout

* 1- and 3-code steps for the uncancelled charge
delete all
save v(vmain) v(vcomp) vfeed#branch
tran 10p 300n 0 10p
wrdata dac_trim.txt v(vmain) v(vcomp) vfeed#branch

* ----------------------------------------------------------------------------
* Static levels and tap switch resistance at every code
* ----------------------------------------------------------------------------

* 10 uA forced through the selected pair, against the tap's own node
save all
setplot const
let level_main = vector(8)
let level_comp = vector(8)
let ron_comp = vector(8)
let code = 0
while code < 8
  setplot const
  alter vst1 dc = supply*((code >= 1) - 1)
  alter vst2 dc = supply*((code >= 2) - 1)
  alter vst3 dc = supply*((code >= 3) - 1)
  alter vst4 dc = supply*(code >= 4)
  alter vst5 dc = supply*(code >= 5)
  alter vst6 dc = supply*(code >= 6)
  alter vst7 dc = supply*(code >= 7)
  alter vsb1 dc = -supply*((code >= 1) - 1)
  alter vsb2 dc = -supply*((code >= 2) - 1)
  alter vsb3 dc = -supply*((code >= 3) - 1)
  alter vsb4 dc = -supply*(code >= 4)
  alter vsb5 dc = -supply*(code >= 5)
  alter vsb6 dc = -supply*(code >= 6)
  alter vsb7 dc = -supply*(code >= 7)
  let tap_comp = 5 + 2*code
  set tap_comp = $&tap_comp

  alter iprobe_comp dc = 0
  op
  set rest = $curplot
  let drop_comp = v(xdac.selc) - v(xdac.s$tap_comp)
  let vmain_now = v(vmain)
  let vcomp_now = v(vcomp)
  alter iprobe_comp dc = 10u
  op
  set forced = $curplot
  let ron_comp_now = (v(xdac.selc) - v(xdac.s$tap_comp) - {$rest}.drop_comp)/10u
  setplot const
  let level_main[code] = {$rest}.vmain_now
  let level_comp[code] = {$rest}.vcomp_now
  let ron_comp[code] = {$forced}.ron_comp_now
  destroy $rest $forced
  let code = code + 1
end

* code as the scale of the record, the supply beside the levels
setplot new
let code = vector(8)
let main = const.level_main
let comp = const.level_comp
let rcomp = const.ron_comp
let vdd_now = const.ron_comp*0 + const.supply
setscale code
wrdata dac_static.txt main comp rcomp vdd_now
.endc
.end
