* cc_codes  Cc against code at 5 MHz
* ----------------------------------------------------------------------------
* cc_codes.sp  Compensation array capacitance at every code
* ----------------------------------------------------------------------------

.param rdesign = 7

* ----------------------------------------------------------------------------
* Array under test
* ----------------------------------------------------------------------------

xarray drive vg c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 vdd 0 compensation_array

* the drive sits at vcomp's level between codes 3 and 4
vdrive drive 0 dc {vdd/3} ac 1
vvg    vg    0 dc {vdd/2}
vsupply vdd  0 dc {vdd}

* ----------------------------------------------------------------------------
* Code pins
* ----------------------------------------------------------------------------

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

.control
let supply = @vsupply[dc]
let caps = vector(64)
let code = 0
while code < 64
  alter vc0 dc = supply*(code % 2)
  alter vc1 dc = supply*(floor(code/2) % 2)
  alter vc2 dc = supply*(floor(code/4) % 2)
  alter vc3 dc = supply*(floor(code/8) % 2)
  alter vc4 dc = supply*(floor(code/16) % 2)
  alter vc5 dc = supply*(floor(code/32) % 2)
  ac lin 1 5e6 5e6
  let cap = imag(i(vvg))/(2*pi*5e6)
  setplot const
  let caps[code] = ac1.cap
  destroy ac1
  let code = code + 1
end

* code as the scale of the record
setplot new
let code = vector(64)
let cap = const.caps
setscale code
wrdata cc_codes.txt cap
.endc
.end
