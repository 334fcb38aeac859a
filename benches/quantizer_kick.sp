* ----------------------------------------------------------------------------
* quantizer_kick.sp  Comparator kick on v2 with the integrator driving it
* ----------------------------------------------------------------------------

.include cells/integrator.spice
.include cells/flash_quantizer.spice

.param period = 8.3333n

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------

* the quantizer has its own supply source so that its current can be read
vdd     vdd     0      {vdd}
vquant  vdd_q   0      {vdd}
ibias   vdd     ibias  5u
ven     en      0      {vdd}
vreset  reset   0      0

* Six cycles from 10 ns, then the clock stays low with every comparator in
* reset, as it is at the next decision instant.
vclock  clkp    0      pulse(0 {vdd} 10n 100p 100p {period/2 - 100p} {period})
bstop   clk0    0      v = time < 59n ? v(clkp) : 0
xcn1    clk1    clk0   0      0      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp1    clk1    clk0   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcn2    clk     clk1   0      0      sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2    clk     clk1   vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Integrator driving v2
* ----------------------------------------------------------------------------

* v1 from the first stage's output resistance and wire
vsource source  0      {vdd/2}
rsource source  v1     30k
cwire   v1      0      20f

xint    v1 v2 vmid ibias reset en vdd 0 integrator

* C2 blocks DC, so lhold closes the DC loop through R2 and puts v2 at vmid
* plus vshift. Over the run it carries a fixed current and holds nothing.
vshift  v2      hold   0
lhold   hold    v1     1k

* ----------------------------------------------------------------------------
* Quantizer and its load
* ----------------------------------------------------------------------------

xquant  v2 clk en 0 t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vmid vdd_q 0 flash_quantizer

* DAC switch gates and wire
ct1     t1      0      65f
ct2     t2      0      65f
ct3     t3      0      65f
ct4     t4      0      65f
ct5     t5      0      65f
ct6     t6      0      65f
ct7     t7      0      65f
ctb1    tb1     0      65f
ctb2    tb2     0      65f
ctb3    tb3     0      65f
ctb4    tb4     0      65f
ctb5    tb5     0      65f
ctb6    tb6     0      65f
ctb7    tb7     0      65f

.control
set num_threads=1
save v(v2) v(xquant.clkbuf) i(vquant)

* v2 3 mV above each threshold vdd*(k+5)/18 in turn
let supply = @vdd[dc]
foreach level 1 2 3 4 5 6 7
  let shift = supply*($level + 5)/18 - supply/2 + 3m
  alter vshift dc = shift
  tran 10p 81n 0 10p
  let quant_current = -i(vquant)
  wrdata kick{$level}.txt v(xquant.clkbuf) v(v2) quant_current
  destroy tran1
end
.endc

.end
