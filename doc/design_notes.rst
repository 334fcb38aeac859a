==========================
padprobe channel design notes
==========================

Each note records a design failure met on the way: what failed, its cause and
its fix. Figures are from schematic netlists unless a note says otherwise.

1. First stage
==============

1.1 Mirror ratios off by 25 %
-----------------------------

The tail and source mirrors of folded_cascode_ota first mirrored a 2/1 diode
into one wide device, and the currents came out about 25 % off. The cause is
the width dependence of the threshold voltage (pfet_01v8 is near 1.0 V). The
mirrors are now built from unit devices with the same W and L as their diode,
repeated with m.

1.2 Tail gate noise at the output
---------------------------------

The tail mirrors its diode 40 times, so the diode's gate noise reached the
tail current and then the output, and it grew with the input pair's width.
The tail's gate line is now filtered by a long triode nfet (0.42/10, on while
en is high) into a 10/10 MOS capacitor, below 1 MHz.

1.3 Light-load phase margin of 49 degrees
-----------------------------------------

With Cs of 1.2 pF and Cc at code 0, the first stage had 49 degrees of phase
margin. The cause was the pole of a long 3/4 nfet mirror below the 120 MHz
crossover. A small 0.6/0.8 mirror moved the pole well above it (61 degrees at
typical). The planted fault ``ota1_long_mirror`` puts the long mirror back and
must fail row ``ota1_phase_margin_light``.

Capacitance added at v1 also lowers this margin, because the feedback factor
has a poor phase below the Rf Cf zero at 32 MHz. Wire load on v1 must stay
small.

1.4 Loop-gain testbench with a 1 F injection capacitor
------------------------------------------------------

The first ``ota1_loop`` testbench injected through a 1 F capacitor and showed
a false unity-gain crossing near 1.9 GHz, from an ill-conditioned AC solution.
The injection capacitor is now 1 uF, which is still a short far below 3 MHz.

1.5 No operating point for OTA2 in block testbenches
----------------------------------------------------

With reset low, C2 blocks OTA2's DC feedback, so the integrator alone has no
defined operating point. In the channel the delta-sigma loop sets it. The
first-stage testbenches hold v2 at mid-rail with a servo on the integrator's
vmid pin, filtered far below 1 Hz, so the integrator works normally in band.

1.6 Input-referred noise at fast_hot
------------------------------------

``ota1_noise`` is 7.39 nV/rtHz at typical and 7.05 at slow_cold, but 8.64 at
fast_hot, against the limit of 8. At fast_hot the 73.9 nV^2/Hz splits into Rf
(26.3), the input pair (28.7), the nfet mirror (7.4) and the pfet sources
(6.3). The kit's lvt model gives a channel noise of about 1.4 times 4kT/gm,
and weak-inversion gm falls at 85 C. Three attempts are recorded in section 5.
The row stays in ``signoff/pending``.

2. Bias
=======

2.1 Ready detector fired at 8 % of the current
----------------------------------------------

A detector that compared two ratioed mirror copies of the core current fired
at 8 % of the final current, because both copies scale together during
start-up. It was replaced by a 1.05 times pfet copy against a replica of the
degenerated core branch, so ``ready`` rises at 93 to 96 % of the final
current.

3. String DAC and compensation array
====================================

3.1 pfet_01v8_lvt at L = 0.15 um
--------------------------------

The kit has no pfet_01v8_lvt model at L = 0.15 um. Every lvt pfet is drawn at
L = 0.35 um.

3.2 Slow string after wide tap switches
---------------------------------------

A first string with 20/40 um tap switches had a tap time constant of about
10 ns, because the switches' junction and channel charge was dumped onto the
string and recovered through its 25.6 kOhm. The switches were made smaller
(8/16 um on vmain, 6/12 um on vcomp), which trades the TG on-resistance at
slow_cold against the time constant.

3.3 vcomp buffer gain of 0.8
----------------------------

The vcomp follower first had its input pfet's body on vdd, and the body
effect gave a gain of 0.8. The input pfet now sits in its own well, tied to
its source.

3.4 Large fixed part of Rc
--------------------------

The first Rc bypass switches (24 um) left a fixed part of 923 Ohm. They were
widened to 144 um, which leaves 308 Ohm at typical. The bypass switches sit
near mid-rail, where a TG is weakest.

3.5 ngspice control loops lose vectors
--------------------------------------

Every analysis in an ngspice control section opens a plot of its own, and a
vector made with a plain let stays in the plot where it was made. Loops that
collect results across analyses keep them in the const plot, and name the
analysed source through a shell variable (``alter vcal$bit``).
