* ----------------------------------------------------------------------------
* ota2_loop.sp  Integrator loop gain with the quantizer as load
* ----------------------------------------------------------------------------

.include cells/integrator.spice
.include cells/flash_quantizer.spice

* ----------------------------------------------------------------------------
* Supply, bias and controls
* ----------------------------------------------------------------------------

vdd     vdd    0      {vdd}
ibias   vdd    ibias  5u
ven     en     0      {vdd}
vreset  reset  0      0

* clock held high, every comparator decided and its pair in triode (largest load)
vclk    clk    0      {vdd}

* ----------------------------------------------------------------------------
* Integrator, loop broken at the far end of R3
* ----------------------------------------------------------------------------

* first stage output resistance
vsource source 0      {vdd/2}
rsource source v1     30k

xint    v1 v2 fb vmid ibias reset en vdd 0 integrator_core

* fb takes v2's DC through lbreak and the stimulus through cinject
lbreak  v2     fb     1k
cinject inject fb     1
vinject inject 0      dc 0 ac 1

* C2 blocks DC, so lhold closes the DC loop through R2 instead. vshift puts
* v2 50 mV above vmid, clear of every threshold.
vshift  v2     hold   50m
lhold   hold   v1     1k

xquant  v2 clk en 0 t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vmid vdd 0 flash_quantizer

* ----------------------------------------------------------------------------
* OTA2 alone for its open-loop DC gain
* ----------------------------------------------------------------------------

ibiasdc vdd    ibiasdc 5u
xdc     vmid   dcinn  dcout  ibiasdc en vdd 0 miller_ota
ldc     dcout  dcinn  1e9
cdc     dcinject dcinn 1
vdc     dcinject 0    dc 0 ac 1

.control
set num_threads=1
save v(v2) v(fb) v(dcout) v(dcinn)

* Below 1 MHz C2 opens the loop, and its unity crossing there leads by about
* 90 degrees. The sweep starts above it.
ac dec 50 1meg 10g
let loop = -v(v2)/v(fb)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im

ac dec 1 10 100
let gain = -v(dcout)/v(dcinn)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata dcgain.txt gain_re gain_im
.endc

.end
