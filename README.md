# padprobe-modulator

padprobe-modulator is a hard macro for the receive chip of a transesophageal
3D ultrasound probe, in SKY130 at 1.8 V. It is a continuous-time band-pass
delta-sigma ADC that sits under one piezo element and digitizes that
element's echoes from 3 to 7 MHz. The element's motional RLC branch is the
loop's first resonator: the feedback DAC drives the non-inverting input of the
first OTA, the element hangs from that OTA's virtual ground, and the OTA turns
the element's current into a voltage on a MIM feedback capacitor with a
resistor across it. A second tap of the DAC drives a trimmed Cc in series
with Rc into the same node, which cancels the charge that each DAC step puts
on the element's parallel capacitance Cs. A 3-bit flash quantizer closes the
loop at 120 MHz.

## 1. Block diagram

```
             clk 120 MHz ──────────────────────────────┐
                                                       v
 element  ┌──────────────┐ v1  ┌──────────────┐ v2 ┌────────────────┐ t1..t7
 (BVD) ───┤ first_stage  ├────>┤ integrator   ├───>┤ flash_quantizer├──┬──> dout1..dout7
  vg  ┌──>┤ OTA1, Rf||Cf │     │ OTA2, R2, C2,│    │ 7 StrongARM    │  │
      │   └──────▲───────┘     │ R3           │    │ + ladder       │  │
      │          │ vmain       └──────────────┘    └────────────────┘  │
      │   ┌──────┴───────┐ vcomp  ┌───────────────────────┐            │
      └───┤ compensation │<───────┤ string_dac            │<───────────┘
          │ Cc 6b, Rc 4b │        │ string, TGs, buffer   │
          └──────────────┘        └───────────────────────┘
   constant_gm_bias feeds OTA1, OTA2 and the vcomp buffer, and its ready
   detector releases the reset switches, then the DAC's and the ladder's
   precharge strings; ccode[5:0], rcode[3:0], en are pins
```

## 2. Results

The rows below come from CI's `signoff run signoff/padprobe.toml` on a
fresh clone of commit d82b01f, at the typical (tt, 1.8 V, 27 C), slow_cold
(ss, 1.62 V, 0 C) and fast_hot (ff, 1.98 V, 85 C) corners. Every block is a
schematic with junction areas and estimated wire loads, and the
compensation array is its extracted layout in every bench. The channel
benches trim the array at each corner (Cc two codes under the least
front-end residual, design notes section 8.6). Each figure is the worst
over the corners, and the corner that gave it is named. The behavioural
model is not built, so the model rows are not measured.

| Row | Bench | Limit | Worst | Corner | Netlist | Status |
|---|---|---|---|---|---|---|
| ota1_noise | ota1_noise | <= 8 nV/rtHz | 7.53 | fast_hot | schematic | met |
| ota1_phase_margin | ota1_loop | >= 55 deg | 106.7 | fast_hot | schematic, array extracted | met |
| ota1_phase_margin_light | ota1_loop | >= 55 deg | 73.3 | slow_cold | schematic, array extracted | met |
| ota2_phase_margin | ota2_loop | >= 55 deg | 70.7 | fast_hot | schematic | met |
| comparator_offset | comparator_offset | sigma <= 12 mV | 5.80 | typical, 30 samples | schematic | met |
| bias_startup | bias_startup | <= 5 us | 0.229 | slow_cold | schematic | met |
| cc_dnl | cc_codes | <= 0.5 LSB | 0.122 | slow_cold | extracted | met |
| cc_monotonic | cc_codes | 1 | 1 | all | extracted | met |
| cc_span_low | cc_codes | <= 1.2 pF | 0.068 | slow_cold | extracted | met |
| cc_span_high | cc_codes | >= 3.0 pF | 3.59 | fast_hot | extracted | met |
| tone_typical | channel_tone | >= 40 dB | 45.5 | typical | schematic, array extracted | met |
| tone_corners | channel_tone | >= 34 dB | 40.9 | slow_cold | schematic, array extracted | met (45.5 typical, 44.8 fast_hot) |
| tone_gain | channel_tone | -3 to +1 dB | -0.67 to -0.20 | fast_hot, slow_cold | schematic, array extracted | met |
| power | channel_tone | <= 1.2 mW | 1.138 | typical | schematic, array extracted | met |
| dynamic_range, dynamic_range_gel | model_dr | >= 46 dB | | | model | not built |
| trim_accuracy | trim_model | <= 1 LSB | | | model | not built |
| model_agreement | model_agreement | <= 3 dB | | | model | not built |
| tone_gel (project) | channel_tone | >= 34 dB | 41.4 | typical | schematic, array extracted | met |
| tone_cs_low (project) | channel_tone | >= 34 dB | 46.4 | typical | schematic, array extracted | met |
| tone_cs_high (project) | channel_tone | >= 34 dB | 41.2 | typical | schematic, array extracted | met |
| no_tone_8_12 (project) | channel_tone | <= 12 dB | 18.9 | slow_cold | schematic, array extracted | missed at slow_cold (11.3 typical, 10.2 fast_hot) |
| rc_level_spread (project) | branch_resistance | <= 10 % | 14.4 | slow_cold | schematic, array extracted | missed (13.2 typical, 9.9 fast_hot) |
| dac_settle_main (project) | dac_settle | <= 6 ns | 14.5 | slow_cold | schematic, array extracted | missed |
| dac_settle_comp (project) | dac_settle | <= 6 ns | 13.1 | fast_hot | schematic, array extracted | missed |
| dac_step_main, dac_step_comp (project) | dac_settle | <= 3 % | 0.87, 0.08 | typical, slow_cold | schematic | met |
| dac_tau_main (project) | dac_settle | 0.6 to 1 ns | 0.610 to 0.969 | fast_hot, slow_cold | schematic, array extracted | met |
| dac_zout (project) | dac_settle | <= 100 Ohm | 80.8 | fast_hot | schematic | met |
| dac_tg_ron (project) | dac_settle | <= 1000 Ohm | 25 663 | slow_cold | schematic | missed |
| dac mismatch rows (project) | dac_levels | <= 3 %, 3 %, 1 % | 1.47, 1.56, 0.58 | typical, 10 samples | schematic | met |
| dac_start_error (project) | reset_release | -10 to 10 mV | 8.8 | fast_hot | schematic, array extracted | met |
| ladder_start_error (project) | reset_release | -5 to 5 mV | -2.5 | fast_hot | schematic | met |
| off_current (project): bias, first stage, DAC, array and ladder | reset_release | <= 1 uA | 0.53 | fast_hot | schematic, array extracted | met for these blocks, and the figure assumes the clock is stopped; the whole macro, whose quantizer has no power-down, misses it at fast_hot |
| ready_hold, ready_hold_mismatch (project) | bias_startup | 0 falls | 0, 0 | all; typical, 10 samples | schematic | met |
| en_glitch_hold (project) | bias_startup | >= 0.8 | 0.850 | fast_hot | schematic | met |
| cancellation_mismatch (project) | cancellation | sigma <= 1 % | 0.758 | typical, 30 samples | schematic, array extracted | met |
| comparator_decision (project) | comparator_offset | <= 1 ns | 0.927 | slow_cold | schematic | met |
| comparator_offset_n (project) | comparator_offset | sigma <= 12 mV | 5.57 | typical, 30 samples | schematic | met |
| quantizer_thresholds_mismatch (project) | quantizer_thresholds | <= 20 mV | 15.9 | typical, 10 samples | schematic | met |
| quantizer_kick, quantizer_power (project) | quantizer_kick | <= 3 mV, <= 0.33 mW | 1.85, 0.282 | slow_cold, typical | schematic | met |
| quantizer_thresholds (project) | quantizer_thresholds | <= 20 mV | 2.89 | slow_cold | schematic | met |
| cc_dnl_mismatch (project) | cc_codes | <= 0.5 LSB | 0.107 | typical, 10 samples | schematic | met |

Every missed row and every part not built yet is in `signoff/pending` with
its reason, and each missed row names its three recorded attempts in
`doc/attempts`. The pending list also keeps the runs outside CI that miss a
target of the design review: the overload recovery at slow_cold (105 cycles
against 64), the vcomp path's noise against its budget line, and the
crossed corners at which the quantizer's kick, the DAC and the branch miss
their rows. The
channel benches trim the array at each corner: Cc two codes under the code
whose front-end residual is least, and Rc so that Rc Cc is twice vmain's
time constant. A trim holds only for the element it was taken with and at
the supply and temperature at which it was taken: the gel fit run on the
water fit's codes makes the loop rail, and a code held from 27 C and 1.8 V
converts at slow_cold, but below the code trimmed there. The codes of each
run are printed with its figures: Cc 35 and Rc 4 for the water fit at
typical, 31 and 1 at slow_cold, 40 and 4 at fast_hot. The tone's second
harmonic is -29.7 dBc at typical, -24.1 dBc at slow_cold and -32.0 dBc at
fast_hot (`hd2_dbc`). While the channel is not ready, precharge strings set
the quantizer's references and vmain's divider, so the loop starts within
range at every corner (design notes, section 7.5), and `make startup`
converts at 44.1 dB after a 100 us supply ramp at typical (commit 4464837).

`bash .ci/run` on a fresh clone of commit 71ab12b beside the project,
pinned to two cores (`taskset -c 0,1`, empty HOME, CI=true), exited 0 in
53 min 31 s and gave every figure of the table: compensation_array ended
in SIGNOFF PASS (DRC, LVS, the extracted Cc rows and its layout fault)
and padprobe in SIGNOFF OPEN (39 of 48 rows), with the model rows,
`no_tone_8_12`, `rc_level_spread` and the DAC's settling and tap rows open
in `signoff/pending`, and the planted fault `ota1_narrow_pair` caught by
`ota1_noise`. The commits after it change documentation, comments and the
pending list's words only.

The output spectrum of CI's `channel_tone` run at typical on commit d82b01f
is shown below (the deck that `make tone` runs, schematic blocks with the
extracted split array, drawn by `scripts/tone_spectrum.py`). The tone's
second harmonic near 10 MHz stands 9.7 dB over the median from 8 to 12 MHz,
which `no_tone_8_12` counts.

![Output spectrum at typical](doc/figures/tone_spectrum_typical.png)

## 3. Compensation array layout

The compensation array is drawn by `layout/compensation_array.py` with
KLayout's Python module (`make layout`) and measures 89.2 um x 107.1 um. Its
63 Cc units and one spare sit in an 8 x 8 array of 5.48 um MIM capacitors,
surrounded by a ring of 36 dummy units with both plates on vss. The MSB takes
one colour of a checkerboard and bits 0 to 4 the other, each bit
point-symmetric about the centre. Each bottom plate drops to a met1 track
under its column, with grounded met1 lines between neighbouring tracks, and
the top plates are joined by a met4 mesh (net ctop). Rc is split: bits 0 and
1 with their bypass gates sit in the switch row between the drive pin and
the bit switches' common node, and bits 2 and 3 (12 res_high_po units in two
columns to the right of the array) run from ctop to vg, their gates in a row
above the array. Each bypass pfet sits in a well of its own, tied to the
gate's terminal while it conducts and to vdd while it is open (design notes,
section 8).

The pins are placed as given in the following table.

| Pin | Layer | Place |
|---|---|---|
| vg | met4 | top edge, right |
| drive | met4 | right edge, bottom |
| ccode0 .. ccode5, rcode0 .. rcode3 | met2 | bottom edge |
| vdd, vss | met1 | rails of the switch row |

`signoff run signoff/compensation_array.toml` finds no DRC error in the
KLayout deck or in Magic's full rules, matches the layout to
`cells/compensation_array.spice` with netgen (128 devices), and holds the Cc
rows on the extracted netlist (capacitance only) at every corner: DNL at
most 0.122 LSB, monotonic, and a span from 68 fF to 3.59 pF at fast_hot.
Every bench of `signoff/padprobe.toml` that uses the array, the
whole-channel runs included, simulates its extracted netlist. A planted
layout fault (one MSB unit wired to bit 4) is caught by the extracted DNL
row.

![Compensation array layout](doc/figures/compensation_array_layout.png)

## 4. Use

The main job runs the whole channel on transistors at the typical corner on
the water-fit element, trims Cc and Rc, prints the in-band SQNR and the trim
codes, and writes the output spectrum to `build/tone_spectrum_typical.png`
(about 10 minutes of one core):

    make tone

The tests are the command that CI runs: the unit tests, the layout, then
`signoff run` on every configuration in `signoff/`, then the pending list:

    bash .ci/run

Other targets are given in the following table. Their results are recorded
in `doc/runs/`, failures too.

| Target | What it runs |
|---|---|
| `make bench BENCH=ota1_loop CORNER=slow_cold` | one bench at one corner |
| `make layout` | the compensation array's GDS into `build/gds/` |
| `make crossed` | each block's shortest bench at the crossed corners of `corners/crossed.toml`; `BENCHES="a b"` reruns some of them into a record of their own, `JOBS=N` runs N at once |
| `make trim_sweep CORNER=typical` | the tone with Cc one code and Rc two codes either side of the trim |
| `make trim_sweep_gel CORNER=typical` | the same with the gel-fit element, the trim's own codes included |
| `make startup` | supply ramp over 100 us with en tied to vdd, then the tone and a 40 mV step |
| `make overload` | a burst 6 dB above full scale, then idle: cycles to normal codes |
| `make ripple` | the idle channel with 1 mV at 5 MHz on the supply |
| `make mismatch` | the water-fit tone with three fixed-seed mismatch samples at typical |
| `make harmonics` | the tone over 1024 cycles (bin 43, 5.04 MHz) at -3 and -20 dBFS, typical and slow_cold, with its second and third harmonics |
| `make cs_sweep` | the tone with Cs at 1.2 and 3.0 pF and with the gel fit, at slow_cold and fast_hot |

The channel benches take the record length in cycles, the tone's bin and its
level in dBFS as run parameters (512, 21 and -3 by default), for example
`signoff sim signoff/padprobe.toml channel_water --corner typical --at
ncycles=1024 --at tone_bin=43 --at tone_dbfs=-20`. The bin must share no
factor with the record length, so the tone stays coherent, and must lie in
the band from 3 to 7 MHz.

## 5. Tools

The project needs ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with
the packages in `requirements.txt`, the klayout module of `$PYTHON_EXE` for
the layout, and `signoff`, the sign-off command of this machine, which runs
Magic and netgen for the drawn array. `signoff run signoff/padprobe.toml`
simulates every bench at the typical, slow_cold and fast_hot corners and
holds each figure to the specification. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list `signoff/pending`, which holds every unmet row
and every part of the specification that is not built yet.

## 6. Files

The project is organised as in the following table.

| Folder | Content |
|---|---|
| `cells/` | One block a file, hand-written SPICE subcircuits, and the parents first_stage, integrator, flash_quantizer and padprobe_channel |
| `benches/` | ngspice testbenches, their post-processing in `benches/post/`, the element model and channel fixture in `benches/lib/`, and `channel.py`, which trims the array and runs a whole-channel deck |
| `layout/` | The compensation array's layout script and its plot |
| `padprobe/` | Measurement code, the benches' Cc and Rc trim rule, and the loop calculation |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `corners/` | The crossed-corner configuration, outside CI |
| `tests/` | Unit tests and planted faults (`tests/faults/`) |
| `doc/` | Design review, design notes, recorded runs and attempts, and figures |
| `scripts/` | Spectrum plot, crossed-corner runs and the recorder of long runs |

The design sources are cited by title and section: the transducer-as-resonator
principle and the Butterworth-Van Dyke model from An Element-Level
Sigma-Delta ADC for Ultrasound Imaging (M. D'Urbino, MSc thesis, Delft
University of Technology, 2017), Sections 1.2 and 2.1, and its capacitance
compensation from Section 2.4.4.
