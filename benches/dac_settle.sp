* dac_settle  String DAC steps and settling into the first stage and Cc
* ----------------------------------------------------------------------------
* dac_settle.sp  String DAC settling, static steps and tap switch resistance
* ----------------------------------------------------------------------------

.include cells/first_stage.spice
.include cells/integrator.spice
.include benches/lib/element.spice

.param rdesign = 7
.param rise    = 100p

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

* Code 3, then 4 at 60 ns, 3 at 120 ns, 0 at 180 ns, 7 at 240 ns and 0 at
* 300 ns, with 100 ps edges through 100 Ohm. The series dc sources set static
* codes for the operating-point runs and stay at zero in the transient.
.param high = {vdd}
vt1 tp1 tq1 pwl(0 {high} 180n {high} {180n+rise} 0 240n 0 {240n+rise} {high} 300n {high} {300n+rise} 0)
vt2 tp2 tq2 pwl(0 {high} 180n {high} {180n+rise} 0 240n 0 {240n+rise} {high} 300n {high} {300n+rise} 0)
vt3 tp3 tq3 pwl(0 {high} 180n {high} {180n+rise} 0 240n 0 {240n+rise} {high} 300n {high} {300n+rise} 0)
vt4 tp4 tq4 pwl(0 0 60n 0 {60n+rise} {high} 120n {high} {120n+rise} 0 240n 0 {240n+rise} {high} 300n {high} {300n+rise} 0)
vt5 tp5 tq5 pwl(0 0 240n 0 {240n+rise} {high} 300n {high} {300n+rise} 0)
vt6 tp6 tq6 pwl(0 0 240n 0 {240n+rise} {high} 300n {high} {300n+rise} 0)
vt7 tp7 tq7 pwl(0 0 240n 0 {240n+rise} {high} 300n {high} {300n+rise} 0)
vb1 bp1 bq1 pwl(0 0 180n 0 {180n+rise} {high} 240n {high} {240n+rise} 0 300n 0 {300n+rise} {high})
vb2 bp2 bq2 pwl(0 0 180n 0 {180n+rise} {high} 240n {high} {240n+rise} 0 300n 0 {300n+rise} {high})
vb3 bp3 bq3 pwl(0 0 180n 0 {180n+rise} {high} 240n {high} {240n+rise} 0 300n 0 {300n+rise} {high})
vb4 bp4 bq4 pwl(0 {high} 60n {high} {60n+rise} 0 120n 0 {120n+rise} {high} 240n {high} {240n+rise} 0 300n 0 {300n+rise} {high})
vb5 bp5 bq5 pwl(0 {high} 240n {high} {240n+rise} 0 300n 0 {300n+rise} {high})
vb6 bp6 bq6 pwl(0 {high} 240n {high} {240n+rise} 0 300n 0 {300n+rise} {high})
vb7 bp7 bq7 pwl(0 {high} 240n {high} {240n+rise} 0 300n 0 {300n+rise} {high})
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

xdac    t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en ibias vmain vcomp
+       vdd_dac 0  string_dac

* first stage with the water-fit element at Cs 3.0 pF, echo idle
xfirst  vmain vg vg v1 ibias1 en reset vdd 0  first_stage
xelem   vg 0 echo  bvd_element cs=3p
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

* estimated wire loads, as in the channel
cwire_vmain  vmain  0  20f
cwire_vcomp  vcomp  0  30f
cwire_elem   vg     0  40f
cwire_t1     t1     0  15f
cwire_t2     t2     0  15f
cwire_t3     t3     0  15f
cwire_t4     t4     0  15f
cwire_t5     t5     0  15f
cwire_t6     t6     0  15f
cwire_t7     t7     0  15f
cwire_tb1    tb1    0  15f
cwire_tb2    tb2    0  15f
cwire_tb3    tb3    0  15f
cwire_tb4    tb4    0  15f
cwire_tb5    tb5    0  15f
cwire_tb6    tb6    0  15f
cwire_tb7    tb7    0  15f

* switch resistance probe into the buffer input, off in the transient
iprobe_comp 0 xdac.selc dc 0

.control
let supply = @vrest[dc]

* ----------------------------------------------------------------------------
* Step response, Cc at full scale
* ----------------------------------------------------------------------------

save v(vmain) v(vcomp) vsupply#branch
tran 10p 360n 0 10p
let idac = -vsupply#branch
wrdata dac_settle.txt v(vmain) v(vcomp) idac

* ----------------------------------------------------------------------------
* Step response, Cc at code 32 (trimmed for Cs near 2 pF)
* ----------------------------------------------------------------------------

alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
tran 10p 360n 0 10p
wrdata dac_trim.txt v(vmain) v(vcomp)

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
  let tap_comp = 29 + 4*code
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
