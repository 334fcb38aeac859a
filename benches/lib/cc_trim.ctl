* ----------------------------------------------------------------------------
* cc_trim.ctl  Capacitance-based Cc trim of the channel benches
* ----------------------------------------------------------------------------

* Each bit of the trim copy is measured at 5 MHz, and the channel's Cc pins
* get the code nearest Cs less one LSB at this corner. The production trim
* from the bitstream replaces this once it is built.

* Results live in the const plot, because every analysis opens a plot of
* its own and a plain let would leave them behind.
save vcal_vg#branch
setplot const
let capacitance = vector(7)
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
let czero_ff = czero * 1e15
echo "cc_code = $&trim"
echo "cc_zero_ff = $&czero_ff"

let rest = trim
foreach source vcc0 vcc1 vcc2 vcc3 vcc4 vcc5
  let level = vddc * (rest - 2 * floor(rest / 2))
  alter $source dc = $&level
  let rest = floor(rest / 2)
end
