* dac_settle  String DAC settling into OTA1 and the compensation array
* ----------------------------------------------------------------------------
* dac_settle.sp  String DAC step response and tap switch resistance
* ----------------------------------------------------------------------------

* design Rc code of the array
.param rdesign = 6

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vsupply vdd 0 dc {vdd}
ibias   vdd ibias dc 5u
ibias1  vdd ota_bias dc 5u
ven     en 0 dc {vdd}

* ----------------------------------------------------------------------------
* Thermometer inputs
* ----------------------------------------------------------------------------

* Code 0 to 7 at 10 ns and back at 210 ns, 100 ps edges through 100 Ohm. The
* series dc sources set static codes for the switch resistance runs.
.param rise = 100p
vt1 tp1 tq1 pwl(0 0 10n 0 {10n+rise} {vdd} 210n {vdd} {210n+rise} 0)
vt2 tp2 tq2 pwl(0 0 10n 0 {10n+rise} {vdd} 210n {vdd} {210n+rise} 0)
vt3 tp3 tq3 pwl(0 0 10n 0 {10n+rise} {vdd} 210n {vdd} {210n+rise} 0)
vt4 tp4 tq4 pwl(0 0 10n 0 {10n+rise} {vdd} 210n {vdd} {210n+rise} 0)
vt5 tp5 tq5 pwl(0 0 10n 0 {10n+rise} {vdd} 210n {vdd} {210n+rise} 0)
vt6 tp6 tq6 pwl(0 0 10n 0 {10n+rise} {vdd} 210n {vdd} {210n+rise} 0)
vt7 tp7 tq7 pwl(0 0 10n 0 {10n+rise} {vdd} 210n {vdd} {210n+rise} 0)
vb1 bp1 bq1 pwl(0 {vdd} 10n {vdd} {10n+rise} 0 210n 0 {210n+rise} {vdd})
vb2 bp2 bq2 pwl(0 {vdd} 10n {vdd} {10n+rise} 0 210n 0 {210n+rise} {vdd})
vb3 bp3 bq3 pwl(0 {vdd} 10n {vdd} {10n+rise} 0 210n 0 {210n+rise} {vdd})
vb4 bp4 bq4 pwl(0 {vdd} 10n {vdd} {10n+rise} 0 210n 0 {210n+rise} {vdd})
vb5 bp5 bq5 pwl(0 {vdd} 10n {vdd} {10n+rise} 0 210n 0 {210n+rise} {vdd})
vb6 bp6 bq6 pwl(0 {vdd} 10n {vdd} {10n+rise} 0 210n 0 {210n+rise} {vdd})
vb7 bp7 bq7 pwl(0 {vdd} 10n {vdd} {10n+rise} 0 210n 0 {210n+rise} {vdd})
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
* DAC and its loads
* ----------------------------------------------------------------------------

xdac t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en ibias vmain vcomp vdd 0 string_dac

* OTA1 as a follower, the way the first stage's loop holds vg on vmain
xota vmain follow follow ota_bias en vdd 0 folded_cascode_ota
cfollow follow 0 2p

* Cc at full scale with vg held, as a 3.0 pF element capacitance needs
xarray vcomp vg vdd vdd vdd vdd vdd vdd r0 r1 r2 r3 vdd 0 compensation_array
vvg vg 0 dc {vdd/2}
vr0 r0 0 dc {vdd*(rdesign % 2)}
vr1 r1 0 dc {vdd*(floor(rdesign/2) % 2)}
vr2 r2 0 dc {vdd*(floor(rdesign/4) % 2)}
vr3 r3 0 dc {vdd*(floor(rdesign/8) % 2)}

* switch resistance probes, off during the transient
iprobe_main 0 vmain dc 0
iprobe_comp 0 xdac.vsel dc 0

.control
let supply = @vsupply[dc]

* ----------------------------------------------------------------------------
* Step response
* ----------------------------------------------------------------------------

tran 10p 410n 0 10p
wrdata dac_settle.txt v(vmain) v(vcomp)

* ----------------------------------------------------------------------------
* Tap switch resistance at every code
* ----------------------------------------------------------------------------

* 10 uA forced through the selected pair, against the tap's own node
setplot const
let ron_main = vector(8)
let ron_comp = vector(8)
let code = 0
while code < 8
  setplot const
  alter vst1 dc = supply*(code >= 1)
  alter vst2 dc = supply*(code >= 2)
  alter vst3 dc = supply*(code >= 3)
  alter vst4 dc = supply*(code >= 4)
  alter vst5 dc = supply*(code >= 5)
  alter vst6 dc = supply*(code >= 6)
  alter vst7 dc = supply*(code >= 7)
  alter vsb1 dc = -supply*(code >= 1)
  alter vsb2 dc = -supply*(code >= 2)
  alter vsb3 dc = -supply*(code >= 3)
  alter vsb4 dc = -supply*(code >= 4)
  alter vsb5 dc = -supply*(code >= 5)
  alter vsb6 dc = -supply*(code >= 6)
  alter vsb7 dc = -supply*(code >= 7)
  let tap_main = 29 + 2*code
  let tap_comp = 4 + 4*code
  set tap_main = $&tap_main
  set tap_comp = $&tap_comp

  alter iprobe_main dc = 0
  alter iprobe_comp dc = 0
  op
  set rest = $curplot
  let drop_main = v(vmain) - v(xdac.s$tap_main)
  let drop_comp = v(xdac.vsel) - v(xdac.s$tap_comp)
  alter iprobe_main dc = 10u
  alter iprobe_comp dc = 10u
  op
  set forced = $curplot
  let ron_main_now = (v(vmain) - v(xdac.s$tap_main) - {$rest}.drop_main)/10u
  let ron_comp_now = (v(xdac.vsel) - v(xdac.s$tap_comp) - {$rest}.drop_comp)/10u
  setplot const
  let ron_main[code] = {$forced}.ron_main_now
  let ron_comp[code] = {$forced}.ron_comp_now
  destroy $rest $forced
  let code = code + 1
end

* code as the scale of the record
setplot new
let code = vector(8)
let main = const.ron_main
let comp = const.ron_comp
setscale code
wrdata dac_ron.txt main comp
.endc
.end
