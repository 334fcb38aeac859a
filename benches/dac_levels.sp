* dac_levels  String DAC static levels at every code
* ----------------------------------------------------------------------------
* dac_levels.sp  String DAC static levels, for mismatch samples
* ----------------------------------------------------------------------------

* The DAC alone: at DC its taps drive only a gate and capacitors, so the
* levels are those of the channel.

vsupply  vdd      0       dc {vdd}
ven      en       0       dc {vdd}
ibias    vdd      ibias   dc 5u

* thermometer code, set by the control section
vt1 t1  0 dc 0
vt2 t2  0 dc 0
vt3 t3  0 dc 0
vt4 t4  0 dc 0
vt5 t5  0 dc 0
vt6 t6  0 dc 0
vt7 t7  0 dc 0
vb1 tb1 0 dc {vdd}
vb2 tb2 0 dc {vdd}
vb3 tb3 0 dc {vdd}
vb4 tb4 0 dc {vdd}
vb5 tb5 0 dc {vdd}
vb6 tb6 0 dc {vdd}
vb7 tb7 0 dc {vdd}

xdac  t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en 0 ibias vmain vcomp
+     vdd 0  string_dac

.control
set num_threads=1
let supply = @vsupply[dc]
let level_main = vector(8)
let level_comp = vector(8)
let code = 0
while code < 8
  setplot const
  alter vt1 dc = supply*(code >= 1)
  alter vt2 dc = supply*(code >= 2)
  alter vt3 dc = supply*(code >= 3)
  alter vt4 dc = supply*(code >= 4)
  alter vt5 dc = supply*(code >= 5)
  alter vt6 dc = supply*(code >= 6)
  alter vt7 dc = supply*(code >= 7)
  alter vb1 dc = supply*(1 - (code >= 1))
  alter vb2 dc = supply*(1 - (code >= 2))
  alter vb3 dc = supply*(1 - (code >= 3))
  alter vb4 dc = supply*(1 - (code >= 4))
  alter vb5 dc = supply*(1 - (code >= 5))
  alter vb6 dc = supply*(1 - (code >= 6))
  alter vb7 dc = supply*(1 - (code >= 7))
  op
  set oplot = $curplot
  let main_now = v(vmain)
  let comp_now = v(vcomp)
  setplot const
  let level_main[code] = {$oplot}.main_now
  let level_comp[code] = {$oplot}.comp_now
  destroy $oplot
  let code = code + 1
end

setplot new
let code = vector(8)
let main = const.level_main
let comp = const.level_comp
let vdd_now = const.level_main*0 + const.supply
setscale code
wrdata dac_levels.txt main comp vdd_now
.endc
.end
