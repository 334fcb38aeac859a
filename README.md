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
          │ Cc 6b, Rc 4b │        │ string, TGs, buffers  │
          └──────────────┘        └───────────────────────┘
   constant_gm_bias feeds OTA1, OTA2 and the DAC buffers, and its ready
   detector releases the reset switches; ccode[5:0], rcode[3:0], en are pins
```

## 2. Results

RESULTS_TABLE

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
| `doc/` | Design review, design notes and recorded attempts at missed limits |
| `scripts/` | Spectrum plot and the recorder of long runs |

The design sources are cited by title and section: the transducer-as-resonator
principle and the Butterworth-Van Dyke model from An Element-Level
Sigma-Delta ADC for Ultrasound Imaging (M. D'Urbino, MSc thesis, Delft
University of Technology, 2017), Sections 1.2 and 2.1, and its capacitance
compensation from Section 2.4.4.
