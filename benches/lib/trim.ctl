* ----------------------------------------------------------------------------
* trim.ctl  Capacitance-based Cc and Rc trim of the channel benches
* ----------------------------------------------------------------------------

* Cc takes the code nearest Cs less one LSB at this corner. Rc then takes the
* code whose series resistance times the trimmed Cc is nearest rcproductc, so
* the compensation lag follows Cc as the production trim makes it do. The
* codes and the figures behind them go to trim.txt for the post script.

* Results live in the const plot, because every analysis opens a plot of
* its own and a plain let would leave them behind.
save vcal_vg#branch
setplot const
let capacitance = vector(7)
let resistance = vector(5)
foreach source vrc0 vrc1 vrc2 vrc3
  alter $source dc = 0
end

* ----------------------------------------------------------------------------
* Cc bits
* ----------------------------------------------------------------------------

ac lin 1 5meg 5meg
let capacitance[0] = abs(imag(vcal_vg#branch)) / (2 * pi * 5e6)
foreach bit 0 1 2 3 4 5
  alter vcal$bit dc = $&vddc
  ac lin 1 5meg 5meg
  let capacitance[$bit + 1] = abs(imag(vcal_vg#branch)) / (2 * pi * 5e6) - const.capacitance[0]
  alter vcal$bit dc = 0
end
setplot const
let czero = capacitance[0]
let cbit = capacitance[1,6]

* nearest code, by the sum of its bits
let best = 0
let error = 1
let code = 0
while code < 64
  let cap = czero
  let rest = code
  let index = 0
  while index < 6
    let cap = cap + cbit[index] * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let index = index + 1
  end
  if abs(cap - csc) < error
    let error = abs(cap - csc)
    let best = code
  end
  let code = code + 1
end
let trim = best - 1

* trimmed capacitance, and the copy's Cc pins at the trimmed code
let ctrim = czero
let rest = trim
let index = 0
foreach source vcal0 vcal1 vcal2 vcal3 vcal4 vcal5
  let bitlevel = rest - 2 * floor(rest / 2)
  let ctrim = ctrim + cbit[index] * bitlevel
  let level = vddc * bitlevel
  alter $source dc = $&level
  let rest = floor(rest / 2)
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Rc bits at the trimmed Cc code
* ----------------------------------------------------------------------------

ac lin 1 5meg 5meg
let resistance[0] = real(1 / vcal_vg#branch)
foreach bit 0 1 2 3
  alter vrc$bit dc = $&vddc
  ac lin 1 5meg 5meg
  let resistance[$bit + 1] = real(1 / vcal_vg#branch) - const.resistance[0]
  alter vrc$bit dc = 0
end
setplot const
let rzero = resistance[0]
let rbit = resistance[1,4]

let rtrim = 0
let error = 1
let code = 0
while code < 16
  let res = rzero
  let rest = code
  let index = 0
  while index < 4
    let res = res + rbit[index] * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let index = index + 1
  end
  if abs(res * ctrim - rcproductc) < error
    let error = abs(res * ctrim - rcproductc)
    let rtrim = code
    let rseries = res
  end
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Channel pins
* ----------------------------------------------------------------------------

let rest = trim
foreach source vcc0 vcc1 vcc2 vcc3 vcc4 vcc5
  let level = vddc * (rest - 2 * floor(rest / 2))
  alter $source dc = $&level
  let rest = floor(rest / 2)
end
let rest = rtrim
foreach source vrc0 vrc1 vrc2 vrc3
  let level = vddc * (rest - 2 * floor(rest / 2))
  alter $source dc = $&level
  let rest = floor(rest / 2)
end
echo "cc_code = $&trim"
echo "rc_code = $&rtrim"

* codes, Cs, Cc at code 0 and trimmed, Rc times Cc
let record = vector(6)
let record[0] = trim
let record[1] = rtrim
let record[2] = csc
let record[3] = czero
let record[4] = ctrim
let record[5] = rseries * ctrim
setplot new
let item = vector(6)
let value = const.record
setscale item
wrdata trim.txt value
setplot const
