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
   detector releases the reset switches; ccode[5:0], rcode[3:0], en are pins
```

## 2. Results

The figures below come from `signoff run signoff/padprobe.toml` in a fresh
clone (the run that `.ci/run` makes), on schematic netlists with junction
areas and estimated wire loads, at the typical (tt, 1.8 V, 27 C), slow_cold
(ss, 1.62 V, 0 C) and fast_hot (ff, 1.98 V, 85 C) corners. Each figure is the
worst over the corners, and the corner that gave it is named. Nothing is
drawn or extracted yet, and the behavioural model is not built, so the model
rows are not measured.

| Row | Bench | Limit | Worst | Corner | Status |
|---|---|---|---|---|---|
| ota1_noise | ota1_noise | <= 8 nV/rtHz | 8.61 | fast_hot | missed (7.33 at typical) |
| ota1_phase_margin | ota1_loop | >= 55 deg | 99.8 | fast_hot | met |
| ota1_phase_margin_light | ota1_loop | >= 55 deg | 60.0 | slow_cold | met |
| ota2_phase_margin | ota2_loop | >= 55 deg | 69.3 | fast_hot | met |
| comparator_offset | comparator_offset | sigma <= 12 mV | 7.32 | typical, 30 samples | met |
| bias_startup | bias_startup | <= 5 us | 0.172 | slow_cold | met |
| cc_dnl | cc_codes | <= 0.5 LSB | 0.063 | slow_cold | met on the schematic only |
| cc_monotonic | cc_codes | 1 | 1 | all | met on the schematic only |
| cc_span_low | cc_codes | <= 1.2 pF | 0.0001 | fast_hot | met on the schematic only |
| cc_span_high | cc_codes | >= 3.0 pF | 3.40 | fast_hot | met on the schematic only |
| tone_typical | channel_tone | >= 40 dB | 42.4 | typical | met |
| tone_corners | channel_tone | >= 34 dB | 20.8 | slow_cold | missed (35.2 at fast_hot) |
| tone_gain | channel_tone | -3 to +1 dB | -0.93 | fast_hot | met |
| power | channel_tone | <= 1.2 mW | 1.066 | typical | met |
| dynamic_range, dynamic_range_gel | model_dr | >= 46 dB | | | not measured, model not built |
| trim_accuracy | trim_model | <= 1 LSB | | | not measured, trim not built |
| model_agreement | model_agreement | <= 3 dB | | | not measured, model not built |
| dac_settle_main (project) | dac_settle | <= 6 ns | 31.9 | typical | missed |
| dac_settle_comp (project) | dac_settle | <= 6 ns | 20.3 | slow_cold | missed |
| dac_step_main (project) | dac_settle | <= 3 % | 3.50 | slow_cold | missed |
| dac_step_comp (project) | dac_settle | <= 3 % | 0.037 | slow_cold | met |
| dac_tg_ron (project) | dac_settle | <= 1000 Ohm | 16 043 | slow_cold | missed |
| comparator_decision (project) | comparator_offset | <= 1 ns | 1.29 | slow_cold | missed |
| no_tone_8_12 (project) | channel_tone | <= 12 dB | 7.8 | slow_cold | met |

The verdict of that run is SIGNOFF OPEN: every missed row and every part
not built yet is in `signoff/pending` with its reason, and nothing else
failed. CI took 23 minutes on 8 cores.

The output spectrum of the typical run (channel_tone, typical, schematic,
Cc code 31, Rc code 7) is shown below. The channel starts every run with en
low, and ready rises 47 ns after en (73 ns at slow_cold, 35 ns at
fast_hot).

![Output spectrum, channel_tone at typical](doc/figures/tone_spectrum_typical.png)

## 3. Use

The main job runs the whole channel on transistors at the typical corner on
the water-fit element, prints the in-band SQNR and writes the output spectrum
to `build/tone_spectrum_typical.png` (about 15 minutes on one core):

    make tone

The tests are the command that CI runs: the unit tests of the measurement
code, then `signoff run` on every configuration in `signoff/`, then the
pending list:

    bash .ci/run

One bench at one corner, while working:

    make bench BENCH=ota1_loop CORNER=slow_cold

## 4. Tools

The project needs ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with
the packages in `requirements.txt`, and `signoff`, the sign-off command of
this machine. `signoff run signoff/padprobe.toml` simulates every bench at
the typical, slow_cold and fast_hot corners and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
`signoff/pending`, which holds every unmet row and every part of the
specification that is not built yet.

## 5. Files

The project is organised as in the following table.

| Folder | Content |
|---|---|
| `cells/` | One block a file, hand-written SPICE subcircuits, and the parents first_stage, integrator, flash_quantizer and padprobe_channel |
| `benches/` | Plain ngspice testbenches, their post-processing in `benches/post/`, and the element model and channel fixture in `benches/lib/` |
| `padprobe/` | Measurement code (noise average, phase margin, settling, spectrum, SQNR, Cc DNL) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests and planted faults (`tests/faults/`) |
| `doc/` | Design review, design notes, recorded attempts at missed limits, and figures |
| `scripts/` | Spectrum plot and the recorder of long runs |

The design sources are cited by title and section: the transducer-as-resonator
principle and the Butterworth-Van Dyke model from An Element-Level
Sigma-Delta ADC for Ultrasound Imaging (M. D'Urbino, MSc thesis, Delft
University of Technology, 2017), Sections 1.2 and 2.1, and its capacitance
compensation from Section 2.4.4.
