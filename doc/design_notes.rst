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
typical). A planted fault that put the long mirror back failed row
``ota1_phase_margin_light`` until the split compensation array (section 8.3)
put more capacitance on vg at code 0 and lowered the light-load crossover to
93 MHz at slow_cold. The margin is now 73 to 81 degrees, and with the long
mirror, a 4/8 or a 10/8 mirror, a cascode of 1.2 um or one of 3 um length it
stays at 61 to 86 degrees, so that fault was retired. The planted fault
``ota1_narrow_pair`` draws the input pair 16 um wide instead of 160 um and
fails row ``ota1_noise`` at fast_hot (8.98 nV/rtHz).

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

``ota1_noise`` is 7.33 nV/rtHz at typical and 6.96 at slow_cold, but 8.61 at
fast_hot, against the limit of 8 (signoff run, schematic). A breakdown of an
earlier fast_hot run (74 nV^2/Hz in all) gave Rf 26.3, the input pair 28.7,
the nfet mirror 7.4 and the pfet sources 6.3 nV^2/Hz. The kit's lvt model
gives a channel noise of about 1.4 times 4kT/gm, and weak-inversion gm falls
at 85 C. Three attempts are recorded in ``doc/attempts/ota1_noise_1.txt`` to
``ota1_noise_3.txt``.

1.7 Mirror-side cascode in triode at 1.62 V and 85 C
----------------------------------------------------

At the crossed corners every 85 C case missed the row (9.68 nV/rtHz at
slow_hot_1v62). There the nfet mirror's gate sat at 1.05 V and left the
mirror-side pfet cascode in triode (Vds 0.14 V against a Vdsat of 0.27 V), so
the pfet-source bias reached the output with 21 nV^2/Hz. The mirror is now
lvt (1/0.8 um), which also removed most of its 1/f noise, the tail carries
230 uA (48 units), the pair is 160/0.2 um, the cascodes 12 um wide, the
sources 2/3 um, and Rf is 65 kOhm instead of 50. ``ota1_noise`` is 6.48
nV/rtHz at typical, 5.95 at slow_cold, 7.69 at fast_hot and 7.78 at
fast_hot_1v62, the worst crossed corner, with both phase-margin rows above
55 degrees (schematic). OTA1 draws 254 uA at typical instead of 219. The
loop calculation keeps its signal transfer within -0.7 to 0 dB (water) and
-1.9 to -1.2 dB (gel) with Rf at 65 kOhm, and at 80 kOhm the gel fit with
Cs 3.0 pF collapses, so 65 kOhm is the smallest Rf that meets the row with
margin in the loop. At a fixed current, L = 0.2 um for the pair gains 4 to
5 degrees of light-load margin over 0.3 um for 3 % of its gm.

1.8 False crossings in ota1_loop
--------------------------------

Two trial sizings gave heavy-load phase margins of 3.8 and -188 degrees, at
unity-gain crossings between 340 MHz and 1 GHz that were not in the loop.
The sparse solver with the 1 F servo capacitor of the loop break made them.
``ota1_loop`` now uses KLU and a 1 TOhm, 1 uF servo (the same time
constant), and on the design both benches agree within 0.05 degrees at all
13 corners.

2. Bias
=======

2.1 Ready detector fired at 8 % of the current
----------------------------------------------

A detector that compared two ratioed mirror copies of the core current fired
at 8 % of the final current, because both copies scale together during
start-up. It was replaced by a 1.05 times pfet copy against a replica of the
degenerated core branch, so ``ready`` rises at 93 to 96 % of the final
current.

2.2 Ready fell back under mismatch
----------------------------------

With the 1.05 times copy, ``ready`` fell back about 1.2 us after en in one
mismatch sample of the channel run (section 8.8), and ``bias_startup`` with
10 fixed-seed mismatch samples at typical showed two samples (2 and 8 of
the new draw) in which ``ready`` never rose at all: a 5 % margin is about
one sigma of the mismatch between the pfet copy and the mirror and between
the replica and XMn2. The copy is now 1.25 times the core current, and a
weak pfet (XMlatch, 0.42/1 um, gate on the first inverter's output) holds
``sense`` high once it has risen, until en falls. XMdete and XMdetk pull
``sense`` down through it. The delay chain that follows, not the
detector's margin, sets when reset falls.

The bench now dips the supply by 40 mV for 2 us after start-up and counts
every fall of ``ready`` while en is high (rows ``ready_hold`` and
``ready_hold_mismatch``), and it pulses en low for 5, 10, 20 and 40 ns
(row ``en_glitch_hold``). A 5 ns pulse at slow_cold first held reset for
only 0.39 us against 0.60 us after a power-down, because the 2 um discharge
switch, driven by a minimum inverter, did not empty the 1.8 pF in time. The
switch is now 6 um and the en inverter 1/2 um, and the shortest hold is 0.85
to 0.90 of the power-down hold at every locked and crossed corner
(``bias_startup``, schematic). All 10 mismatch samples now have no fall of
``ready``.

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

3.3 First vcomp follower with a gain of 0.8
-------------------------------------------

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
collect results across analyses keep them in the const plot, and name the analysed source through a shell variable (``alter vcal$bit``).

3.6 Second DAC: buffered taps still too slow
--------------------------------------------

The second string_dac buffered both taps with the same two-stage class-AB
amplifier and drove vmain through 1.9 kOhm into 100 fF. vmain's time constant
was 2.8 ns and vcomp's 5.9 ns at Cc code 32 (dac_settle, typical). OTA1's
input is not bootstrapped while OTA1 slews, so vmain sees about 0.37 pF, and
every code change sags the string by 20 to 40 mV for 3 to 4 ns as the
selected node is recharged through its 6 kOhm. The two taps could not be
matched within 0.1 ns at any corner, and section 4.2 shows that equal time
constants are the wrong target in any case.

3.7 vmain taken from vcomp by a divider
---------------------------------------

vmain is now a resistive divider from vcomp (10.0 kOhm to vmain, 16.7 kOhm
to vss, 24.8 kOhm to vdd, 5 kOhm Thevenin) with a MIM cap on vmain. The step
gain is exactly 1/2 by the resistor ratio, and vmain repeats vcomp's actual
waveform, slewing included, so that the cancellation of section 4.2 no longer
depends on matching two amplifiers. The divider's time constant must be half
of Rc Cc at the trimmed code. OTA1's input capacitance is part of it and is
not known well enough by hand, so the design Rc code was chosen by the
channel itself (``channel_tone``, typical, schematic, Cc code 31): Rc code 5
gave 32.1 dB, 7 gave 42.4 dB, 9 gave 38.6 dB, 11 gave 33.4 dB and 15 gave
17.7 dB. The design Rc code is 7. The vmain tap switches and the vmain amplifier are gone. vmain's source
resistance is 5 kOhm, so its noise is about 9 nV/rtHz plus half of vcomp's,
above the 7 nV/rtHz of the noise budget. The noise budget is the model's to
judge and is not a transistor row.

3.8 Switch resistance against settling
--------------------------------------

TG pairs that meet 1 kOhm at slow_cold mid-rail are 4 to 8 times wider than
the 2/2 um pairs used, and their junction charge lengthens the string's
recovery after every code change. With buffered taps the pairs drive only a
gate, so the resistance sets no time constant of its own. Three attempts
at the row on the string of section 3.10 (``doc/attempts/dac_tg_ron_1.txt``
to ``dac_tg_ron_3.txt``: 24/24 um pairs, pfets in wells of their own with
8/8 um pairs, and pairs sized for each tap's level) reached 1.29 to 3.0
kOhm at slow_cold, and the wide pairs' junctions on selc stretched the
7-code step to 24 to 46 ns with 17 to 44 mV of history. At codes 5 and 6
both devices of a pair are weak at 1.62 V and 0 C. The row ``dac_tg_ron``
stays unmet and listed.

3.9 Third DAC: a fast vmain from a compensated divider
------------------------------------------------------

The divider of section 3.7 left vmain at about 7 ns in the channel, and the
extracted array's extra lag on the Rc node then broke the cancellation
(section 7.2). vmain is now divided from the vcomp node by a compensated
divider (67 kOhm units, 2.13 pF across the upper leg) and filtered by 0.70
kOhm into 2.0 pF, so that tau_main is about Rf Cf / 2 and OTA1's 0.1 to 0.3
pF is a small part of it. ``dac_settle`` gives tau_main = 0.61 ns at
fast_hot and 0.97 ns at slow_cold (schematic, Cs 2.0 pF, Cc trimmed). The
filter is res_high_po and MIM, but the array's bit and bypass switches, which
carry much of the branch's series resistance, do not track it, so the ratio
of the two time constants holds only at the supply and temperature of the
trim (section 4.3). The string is
36 units at 25 uA, the vcomp buffer has a pfet_01v8_lvt pair and a class-AB
output (81 to 97 Ohm at 5 MHz), and the DAC draws 86 to 117 uA. The static
vmain steps are within 0.78 % of vdd/36 at every corner. Settling of a
7-code step with Cc at full scale is still 10 to 14 ns against 6 ns (three
attempts in ``doc/attempts``), and the 1 um tap pairs reach 4.8 to 29 kOhm,
because the selected tap drives one gate and wider pairs slow the string.

3.10 Noise of the vcomp path
----------------------------

The vcomp node carried 32.9 nV/rtHz at typical (``frontend_noise``, 3 to
7 MHz) against the 7 nV/rtHz line of the noise budget. The device
contributions put the buffer's nfet mirror first (23 nV/rtHz), then the
string (17 nV/rtHz, 4kT times the tap's 16.6 kOhm), then the input pair (15
nV/rtHz). The mirror's gm exceeded the pair's, and its short-channel
thermal noise factor is about 1.8. The string now carries 35 uA on
res_high_po_2p85 units of 1.45 kOhm, the tap nfets are 2 um, the pair is
16/0.5 um at 41 uA and the mirror 4.5/0.5 um. The node carries 25.7, 25.9
and 28.2 nV/rtHz at slow_cold, typical and fast_hot, and the vcomp path
16.8, 16.7 and 19.4 nV/rtHz referred to the echo. The front end without the
element's R gives 30.2, 32.4 and 38.8 nV/rtHz against about 39. The
string's share follows 4kT x(1-x) vdd/I at the tap, so a 7 nV/rtHz node
would need about 150 uA in the string alone, and a capacitor on the taps
turns the selected switch's charge into a code-dependent level error. The
budget's line is not met and stays listed. Because vmain is divided from
vcomp, the vcomp path reaches the echo at about 0.63 times its node
density, not at the 1.7 times that the budget assumed.

The 7-code step now settles in 10.8 to 14.6 ns, against 14.6 to 17.5 ns,
and the DAC draws 96, 114 and 137 uA at slow_cold, typical and fast_hot
(``dac_settle``, schematic with the extracted array).

3.11 Degenerated mirror slows vcomp
-----------------------------------

Source resistors of 5 to 7 kOhm under the mirror halved its noise, but the
7-code step then settled in 17 to 20 ns instead of 11 ns, the history error
reached 6 to 10 mV, and pair A's drain rose, so the level at code 0 fell by
70 mV at typical. A plain mirror was kept.

3.12 Pair in triode at code 0, fast_hot
---------------------------------------

A mirror of 3/1 or 1.5/1.5 um, or a 32 um pair, put pair A into triode at
code 0. vcomp then stood 26 to 150 mV under its tap, and the code 0 step
error reached 5.4 % at fast_hot. A tail at L = 0.5 um did the same, because
it ran at 65 uA at fast_hot. The mirror is 4.5/0.5 um and the tail 8/1 um.

3.13 Tail noise through the pair
--------------------------------

With a higher-impedance mirror, the tail's reference noise, mirrored 16
times, reached vcomp at up to 11 nV/rtHz. The tail gate is filtered by 800
kOhm and 0.25 pF, and the filter resistor is shorted while precharge is
high. With 1 pF on a 2.5 uA reference the gate slewed so slowly after en
that vcomp came up 0.2 us late, and ``dac_start_error`` reached 8.3 mV at
slow_cold against 2.3 mV.

3.14 Output rest current and tail current
-----------------------------------------

A pull-up rest current of 16 uA raised ``dac_zout`` to 104 Ohm, so it stays
at 28 uA. A 31 uA tail lengthened the 7-code step by about 5 ns, so it
stays at 41 uA. With a 5 uA tail reference the DAC drew 119.8 uA at
typical, so the reference is 2.5 uA (114.1 uA).

3.15 Code 0 step on the skewed corners
--------------------------------------

At the crossed corners ``dac_step_main`` misses at fs_cold_1v62 (7.92 %)
and fs_hot_1v98 (4.99 %), both on the step from code 0 to code 1. The
vcomp buffer's operating point at code 0, fs_cold_1v62 (schematic
string_dac alone, ``op``) shows the cause: the pull-down's gate x sits at
0.708 V, 38 mV above the mirror's Vgs (0.670 V), so pair B runs in triode
(|Vds| 0.134 V against a Vdsat of 0.163 V) and vcomp stands 11 mV above
its tap. With fast pfets the pair's source falls, with slow nfets the
mirror's and the pull-down's Vgs rise, and at 1.62 V the code 0 tap
(0.139 vdd) leaves the pair about 0.17 V of drain headroom.

The static steps of codes 0 to 7 were swept on operating points at 14
process, supply and temperature points (the four process skews at 1.62 and
1.98 V, 0 and 85 C, and the locked corners), for the pull-down's width and
the mirror's width. The worst step of each:

- pull-down 8 um, mirror 4.5 um (the design): 13.7 % at fs_hot_1v62, a
  point outside ``corners/crossed.toml``, 7.9 % at fs_cold_1v62;
- 11 um: 4.8 % at fs_cold_1v62; 12 um: 4.4 % at fast_hot_1v62; 14 um:
  5.2 % at fast_hot_1v62, where x falls under the mirror's Vgs and the
  error changes sign;
- a wider mirror with a wider pull-down: 36 and 9 um 2.3 %, 44 and 11 um
  2.3 %.

Every width kept the locked corners within 1 %. The widths that meet the
row everywhere slow the class-AB output: with 36 and 9 um the 7-code step
with Cc at full scale settles in 19.2 and 22.8 ns at typical and fast_hot,
with 44 and 11 um in 20.4 and 24.3 ns, against 11.4 and 13.4 ns, and the
history error reaches 4 to 7 mV (``dac_settle``, schematic DAC with the
extracted array). A 14 um pull-down alone was tried in the channel:
``dac_settle`` gave 2.88 % at fs_cold_1v62 and 1.60 % at fs_hot_1v98, but
5.25 % at fast_hot_1v62 (``doc/runs/crossed_corners.txt``, commit
7a924a3), and ``channel_tone`` at fast_hot lost 2.0 to 2.5 dB on every
element (water 42.36 against 44.83 dB, gel 34.52 against 36.90, Cs 1.2 pF
42.20 against 44.09, Cs 3.0 pF 33.98 against 36.13) with
``peak_8_12_db`` at 15.61 against 11.53 dB, the second figure of each pair
from commit 8aa7156 with the 8 um pull-down and the earlier vmain filter
resistor. With the 8 um pull-down and the filter resistor of section 8.13
the water fit gives 44.75 dB there, so the loss is the pull-down's. The
pull-down stays at 8 um,
and the code 0 step at the skewed low-supply points is listed in
``signoff/pending`` (``crossed_corners``). It is a limit of a pfet pair
with a diode mirror over this range at 1.62 V; a mend needs a buffer
whose input pair's drains do not sit at an nfet's Vgs.

4. Whole channel
================

4.1 Loop oscillation near 10 MHz with the first DAC
---------------------------------------------------

The first whole-channel run (``channel_tone``, typical, schematic) gave an
in-band SQNR of 18.7 dB, with codes jumping between 0 and 7 and v2 beyond
both rails. vmain crept to each new level over 8 ns or more, because its
source was the 25.6 kOhm string and a TG pair into about 0.35 pF, while vcomp
stepped within about 1 ns but by only 53 to 91 mV a code. Each code change
then left a large uncancelled charge on vg, which Cf (100 fF) turns into a
v1 pulse 20 times the charge error per pF. The DAC was rebuilt with both taps
buffered (section 3 of ``cells/string_dac.spice``).

4.2 Compensation lag must be twice vmain's time constant
--------------------------------------------------------

With an ideal stand-in DAC (scratch runs only, never part of the product)
and vmain's time constant equal to Rc Cc, the channel still reached only 31.8
to 36.9 dB over Cc codes 29 to 35. The cancellation does not ask for equal
time constants. The charge on Cc is Cc (vx - vg), where vx is Cc's bottom
plate. For Cc = Cs the charge must equal Cs vg at every instant, so vx must
be exactly twice vg. With a fast vcomp step of 2 dV into Rc and vg following
vmain with a single pole tau_main, vx = 2 vg holds only when

    Rc Cc = 2 tau_main,

where Rc is the whole series resistance (buffer output, Rc segments and bit
switches). A loop simulation with ideal blocks gives 46.4 dB at -3 dBFS with
Rc Cc = 2 tau_main, 45.5 dB at 1.8 tau_main, 40.2 dB at 2.2 tau_main, and
22.7 dB at tau_main. The vmain filter is sized to this rule for the trimmed
code at Cs = 2 pF, and it is the reason that Rc must follow Cc in the trim
(design review, case 14).

4.3 Trim against vmain's measured time constant
-----------------------------------------------

With vmain at 0.6 to 1.0 ns, a fixed Rc Cc product in the trim would give up
the tracking that the divider's passives provide: the product set at
typical is 26 % long at fast_hot and 20 % short at slow_cold. The channel
benches therefore read tau_main at each corner on a copy of the DAC with OTA1
as its load, its virtual ground on Cs and on the array at the trimmed Cc code
(``benches/channel.py``), and set Rc so that the product is twice that. A
first copy without the array read 0.72 ns at fast_hot against 0.61 ns in
``dac_settle``, because without Cc the virtual ground does not follow vmain
and OTA1's gate capacitance is not bootstrapped.

The trim copy of the array was driven at vdd/2, the old vcomp level. The
Rc bypass pairs sit at vcomp's level in the loop (5/36 to 19/36 of vdd), and
at slow_cold the zero-code resistance read 909 Ohm at vdd/2 against 250 Ohm
at vdd/3. Every trim copy and ``cc_codes`` now drive the array at vdd/3,
between codes 3 and 4.

The trim then read the series resistance from the drive side alone. The
cancellation needs 2 (1 + s tau_main) Y21 - Y22 = s Cs, which involves the
reverse admittance as well, and the bypass pairs' capacitance on the inner
Rc nodes makes the two differ by 15 to 25 % (design review, finding 27). The
trim now reads both ports at all 16 Rc codes. At Cs 2 pF the chosen Rc code
fell by one at slow_cold and fast_hot.

5. Integrator and quantizer
===========================

5.1 nfet comparator pair at 0.54 V common mode
----------------------------------------------

An nfet_01v8_lvt input pair cannot decide at 0.54 V common mode at
slow_cold: its threshold is 0.67 V at L = 0.15 um and it carries only
0.3 uA/um at 0.54 V. The StrongARM uses a pfet_01v8_lvt pair (1.7 uA/um at
0.54 V source-gate voltage).

5.2 Hysteresis from the SR latch
--------------------------------

The NAND SR latch first sat directly on the StrongARM's latch nodes and
loaded them unequally according to its state, so the comparator kept its
old decision against a 1 mV input. Equal inverters between the latch nodes
and the SR latch removed the hysteresis (below 0.3 mV).

5.3 Kickback of seven comparators on v2
---------------------------------------

The seven comparators kick v2 together. With v2 driven through 2 kOhm the
thresholds moved by -60 to -240 mV. An 11 kOhm resistor in series with each
input gate keeps the kick on the gates as common mode, so the thresholds now
move together by -23 to -37 mV at typical (-7 to -21 at slow_cold, -51 to
-63 at fast_hot) and the integrator absorbs the shift. The spread between
comparators is 12 to 14 mV, and the resistors add about 0.4 ns of input lag.
The kick left on v2 at the next decision is read by ``quantizer_kick``,
with the integrator that drives v2 in the channel and v1 behind the first
stage's output resistance, at every corner (row ``quantizer_kick``). Inside
a whole-channel run it is not separated from the loop's own signal on v2.

5.4 Decision time at slow_cold
------------------------------

The comparator decides in 0.71 to 0.76 ns at typical but 1.29 ns at
slow_cold with 1 mV at 0.81 V common mode, against the 1 ns timing budget.
Input pairs of 8, 12 and 16 um, lvt cross-coupled nfets, a 10 um tail and
3 um cross pfets did not reach 1 ns. The limit is the pfet pair's current at
0.54 V source-gate voltage and 0 C. The split quantizer of section 5.7
mends it.

5.5 Miller OTA polarity and current
-----------------------------------

The first miller_ota had its mirror diode on the wrong side, which made the
integrator's loop gain negative, and its short-channel sink mirror carried
75 uA instead of 55 uA. The pair's drains were swapped and the sink was
narrowed from 22 to 16 um.

5.6 Testbench artefacts
-----------------------

The first decision of a comparator run can repeat the latch state left by
the operating point, so the decision-time script skips the first two
decisions. A 1 kH loop-break inductor loaded OTA2's output at 10 Hz and hid
its DC gain, so the inductor is 1e9 H.

5.7 Split quantizer
-------------------

The decision time of 5.4 is met by a split quantizer: thresholds 1 to 3
keep a pfet-input StrongARM (``strongarm_comparator``, pair 16/0.35 um,
lvt cross nfets, a faster output path), and thresholds 4 to 7, where a
pfet pair has little source-gate voltage, take an nfet_01v8_lvt-input
StrongARM (``strongarm_comparator_n``, pair 12/0.15 um, 8 um tail on clk).
The two cells kick v2 in opposite directions at the clock edges, which
halves the peak kick, and each ladder tap carries 3 pF against the kick
(5.8).
With 1 mV of input the slowest threshold decides in 0.862 ns at
slow_cold, 0.767 ns at slow_hot_1v62 and 0.693 ns at sf_cold_1v62
(``comparator_offset``, schematic). Over v2's range at slow_cold (0.45 to
1.17 V, v2 through 2 kOhm, a staircase through the mid-points between the
thresholds and full-range jumps) every code came out right, each within
0.88 ns.

5.8 Ladder taps settle off their DC level under the kick
--------------------------------------------------------

Each comparator's gate charge swings at both clock edges, and the string
(about 30 kOhm from a middle tap) returns it to the tap's 1 pF only over
tens of ns, so the taps settle, over some 12 cycles at typical, at a level
set by the kick: 11.5, 10.1 and 6.0 mV low at taps 1 to 3 (pfet cells) and
2.2, 5.3, 6.1 and 6.3 mV high at taps 4 to 7 (nfet cells), with v2 below
every threshold after the staircase (a 400 ns run of the
``quantizer_thresholds`` deck at typical). ``quantizer_thresholds`` takes
comparator k at edge k, when taps 1 and 2 had moved only 2.8 and about
5 mV, so it understates the settled error by up to 8.7 mV at threshold 1;
its mismatch samples, worst 19.8 mV with 1 pF, would have reached about
20.6 mV settled. With 3 pF a tap the settled shifts are 3.6, 3.0 and 2.1 mV
low and 1.7 to 2.5 mV high, reached after about 30 cycles, and the tap
decoupling is now 3 pF (38 x 38 um MIM, about 10 100 um2 for the seven). The
bench then took each comparator within its first seven cycles, before the
taps had settled (section 5.10 gives the settled reading). With 3 pF the bench gives 1.42, 1.02 and
2.52 mV at typical, slow_cold and fast_hot, and 18.9 mV in the worst of its
10 typical mismatch samples; ``quantizer_kick`` leaves 1.63, 1.87 and
0.98 mV on v2 and the quantizer takes 0.235 mW at typical.

5.9 Threshold mismatch over its limit after the reference precharge
-------------------------------------------------------------------

The sign-off run of commit 3ac6139 gave 20.48 mV in sample 7 of
``quantizer_thresholds_mismatch`` (typical, 10 fixed-seed samples,
schematic) against 20 mV, where the worst sample had been 18.9 mV. Both
netlists were run again with 10 samples at typical. Without mismatch the
worst threshold is 1.42 mV in both, and with mismatch the range of the
samples moved from 7.9 to 18.9 mV to 4.6 to 20.5 mV. The reference
precharge string added devices to the ladder, so the fixed-seed draw of
every sample changed, and the row had kept only 1.1 mV of margin
(``quantizer_thresholds_settled``). The pfet comparator cells have an
offset sigma of 8.35 mV (``comparator_offset``), the same order as the
spread. Sections 5.10 to 5.13 give the settled reading, the share of each
source and the fix.

5.10 Settled thresholds in quantizer_thresholds
-----------------------------------------------

The testbench holds v2 below threshold 1 for 40 idle cycles and then runs
a bisection in one transient: twelve staircases of eight cycles, in which a
testbench integrator moves trial level k after comparator k has decided.
The taps therefore stay kicked all through the search. A 60-cycle warm-up
and a 10 ps step each changed no threshold by more than 31 uV. The post
refuses a run in which a tap's average moves by more than 0.5 mV from the
first staircase to the last (0.04 to 0.27 mV on the landed cells, the most
at slow_cold, where all taps creep up together for a reason not found). A
run takes 84 s of one core, against 62 s before. On the previous cells the
settled reading is 3.61 mV at typical and 24.52 mV in the worst mismatch
sample (sample 7, threshold 1), against 20.48 mV from the old bench.

A numeric parameter written in braces inside a B-source expression is
substituted as text, so ``x/{8*period}`` became ``x/8*period``. The deck
uses bare parameter names there.

5.11 Sources of the threshold mismatch
--------------------------------------

Mismatch was switched off in one cell at a time (``mismatch_factor = 0``
inside the subcircuit, which keeps every other draw). In sample 7 threshold
1 reads -3.6 mV without mismatch, -22.2 mV from comparator 1 and +1.2 mV
from the ladder. In the pfet cell one input device's threshold moves the
comparator's threshold by only 0.5 to 0.6 mV per mV, the cross-coupled
pfets by 0.28 to 0.30 mV/mV and the cross-coupled nfets by 0.10 mV/mV, so
the latch outweighed the input pair. The ladder's 0.35 um units gave 3.4 to
3.7 mV sigma a tap, much of it from their contact heads. In the nfet cell
the input pair dominates (0.97 mV/mV).

5.12 Larger input pairs
-----------------------

Pairs of 32/0.35 um (pfet cell) and 24/0.15 um (nfet cell) doubled the
kick. The systematic error at threshold 1 went to -8.2 mV, the worst sample
to 26.0 mV, the kick left on v2 to 23.0 mV at typical and the quantizer's
power to 0.326 mW. Cross-coupled pfets of 3/0.3 um raised the decision time
to 2.25 ns at slow_cold. Neither change was kept.

5.13 Kick cancellation and latch sizing
---------------------------------------

A 13 fF MIM from each pfet-cell tap to an inverted copy of the clock, and a
7.6 fF MIM from each nfet-cell tap to a buffered copy, move the opposite
charge at the same edges. The systematic threshold error falls from 3.61 to
0.61 mV at typical (2.89 mV at slow_cold, 2.05 mV at fast_hot). These
devices stand after the comparators in ``flash_quantizer``, so the
fixed-seed draws of the other cells are kept and the samples compare one to
one. The cross-coupled pfets of the pfet cell are 6 um wide and its
cross-coupled nfets 2 um, and the ladder units are res_high_po_1p41, 27.73
um long (0.7 mV sigma a tap). The results are given in the following table
(schematic, 10 fixed-seed samples for the mismatch row).

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - quantizer_thresholds_mismatch, worst of 10 samples
     - 24.52 mV (settled reading)
     - 15.92 mV
   * - comparator_offset, sigma of 30 samples
     - 8.35 mV
     - 5.80 mV
   * - comparator_decision, slow_cold
     - 0.862 ns
     - 0.927 ns
   * - quantizer_kick, slow_cold / typical / fast_hot
     - 1.87 / 1.63 / 0.96 mV
     - 1.85 / 1.09 / 0.23 mV
   * - quantizer_power, typical
     - 0.229 mW
     - 0.282 mW

The decision time at slow_cold keeps 73 ps of margin. The worst samples
after the change come from one comparator each (15.4 and -15.9 mV at
threshold 1 in samples 8 and 7, 15.9 mV at threshold 5 in sample 4), as
read from the ladder's operating points and the run without mismatch.

6. Testbenches
==============

6.1 Trapezoidal ringing in bias_startup
---------------------------------------

At slow_cold the sampled output current of ``bias_startup`` alternated
between 4.06 and 4.23 uA from one 5 ns step to the next, a numerical ringing
of trapezoidal integration on the diode loads, and the settling measure
refused the record as still moving. The testbench integrates with Gear, and
the current is flat at 4.148 uA.

6.2 Whole-channel run of 30 minutes
-----------------------------------

The first ``channel_tone`` run took over 30 minutes of one core, against the
8 to 15 minutes planned. The global ``reltol=1e-4`` doubled the Newton
iterations and timepoints, and the trim copy of the compensation array adds
about a quarter to every matrix load. reltol is back at ngspice's default,
which halved the time of a 16-cycle test (28.9 s to 13.7 s), and the
transient keeps a 100 ps maximum step. A channel run now takes 15 to 20
minutes, and CI runs the three corners side by side.

6.3 Trim copy of the drawn array doubled the channel run
--------------------------------------------------------

Once the compensation array was drawn, its extracted netlist held 289
devices, because every finger of the wide Rc bypass switches is a device of
its own. The channel benches carried a second copy of the array for their
capacitance trim, which stayed in the transient although it only served the
AC analysis before it, and a 49-cycle run took 164 s against 100 s without
it. The channel benches are now one command (``benches/channel.py``) that
measures the trim copy in an AC deck of its own, chooses the codes in tested
Python (``padprobe/capacitance_trim.py``) and then runs the channel deck with
those codes.

6.4 Trim copy at code 0 and switches in AC
------------------------------------------

The first Python trim refused the schematic array at code 0, because with
every bit open almost nothing lies between its ports and the measured
admittance was -64 pS, a few attofarads of either sign. Capacitance is now
read from the magnitude of the admittance's imaginary part, and only the Rc
reading, which is taken with Cc switched in, requires a capacitive branch.
The known-answer test of the trim first used ngspice's sw element in its
stand-in array, which stays open in an AC analysis whatever its control
voltage, so every bit read zero. The stand-in uses level-1 MOS switches.

6.5 Offset bench's toggle run off the searched flip level
---------------------------------------------------------

``comparator_offset`` failed on 4 of the first 8 typical mismatch samples
(12 of 30): in the toggle run, which sets each comparator 1 mV either side of
the flip level found by the search, one of the pfet-input comparators kept
one output for every cycle, and the decision-time script found no crossing.
The suspected cause, an unreset input-pair drain that carries the last
decision into the next one, was ruled out by simulation. After a decision
at +40 mV and one at -40 mV, the reset state before the next decision
differs by 4 uV across the pfet cell's pair drains (0.95 mV in common) and
by 89 uV across the nfet cell's (0.4 to 0.5 mV in common), and the two flip
levels of the search differ by 0.01 mV (pfet) and 0.2 mV (nfet). A
bisection that held each input constant for all cycles gave the same flip
levels as the search, within 0.15 mV.

The cause was the bench's time step. The search ran at a 20 ps maximum
step and the toggle run at 5 ps. With the search's centres, the toggle run
toggled every comparator at 20 ps and stuck comparator 1 at 5 ps. A
bisection of sample 1 gave the pfet cells' flip levels 5.32, 0.84 and
8.10 mV at 20 ps, 3.73, 1.60 and 7.91 mV at 10 ps and 3.79, 1.51 and
7.84 mV at 5 ps; the nfet cells moved by less than 0.2 mV. At 20 ps the
pfet cell's flip level is off by up to 1.6 mV, more than the toggle run's
1 mV. Both runs of the bench now take 10 ps, and the search 10 bisection
steps (125 uV) instead of 16, which keeps a sample near its former run
time. No circuit change was made for this. With the bench mended all 30
typical samples pass: the offset sigma is 8.35 mV at threshold 1 (pfet cell)
and 5.57 mV at threshold 7 (nfet cell), the hysteresis at most 0.125 mV
(pfet) and 0.25 mV (nfet), and the decision at most 0.504 ns.

A debugging run outside signoff must use signoff's start-up file
(``SPICE_USERINIT_DIR`` pointing at the run's ``spice`` folder, with
``ngbehavior=hsa``): without it the same deck gave other flip levels.

6.6 Trim sweep refused its offsets
----------------------------------

The first ``make trim_sweep`` stopped both of its runs at once:
``signoff sim --at ccoffset=-1,1`` passes the values as -1.0 and 1.0, and
``benches/channel.py`` read them as integers. The offsets are now read as
numbers that must be whole (``code_offset``, with a test).

6.7 Four copies of the core's wire loads
----------------------------------------

The core's estimated wire loads were typed again in ``dac_settle``,
``frontend_noise`` and the trim's front-end copy in ``benches/channel.py``.
The ``dac_settle`` copy held the line for t2 twice, and any change to the
core would have left the trim's copy behind, which shifts the trimmed Cc
code. The loads are now one subcircuit, ``core_wires`` in
``cells/padprobe_channel.spice``, which the core and all three testbench
copies instantiate. The trim gives the same codes as before at typical (Cc
33, Rc 3, vmain 0.768 ns).

6.8 Solver and maximum step of the whole-channel runs
-----------------------------------------------------

The whole-channel decks (``channel_tone``, ``channel_ripple``,
``channel_overload`` and ``channel_startup``) run the transient with
``option klu`` and a 200 ps maximum step (``tran 20p tstop 0 200p``) instead
of the default SPARSE solver at 100 ps. The settling stays at 240 cycles and
the record at 512 cycles.

The settings were chosen on copies of the ``channel_tone`` deck of commit
7ad5366 at typical (schematic blocks with the extracted array, Cc 33, Rc 3,
water fit), cut to 105 cycles. The run times are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Solver, maximum step
     - CPU (s)
     - Timepoints
   * - SPARSE, 100 ps
     - 126
     - 11 375
   * - KLU, 100 ps
     - 112
     - 11 374
   * - KLU, 200 ps
     - 86
     - 7 890
   * - KLU, 300 ps
     - 76
     - 6 842
   * - KLU, 400 ps
     - 58
     - 6 342

All five gave the same 103 codes. Against SPARSE at 100 ps, v1 and v2 at the
sampling instants moved by at most 0.08 and 0.7 mV with KLU at 100 ps, 1.7
and 9.6 mV at 200 ps and 5.6 and 25 mV at 400 ps, the largest while v2 was
railed in the start-up. On 300-cycle copies 400 ps took 19 % fewer
timepoints than 200 ps, and its codes parted from those of 200 ps at cycle
252. KLU saved 11 % of the CPU time per timepoint here and 3 % in the full
runs below, so most of the saving comes from the longer step.

The settling was not shortened. In 260-cycle copies with the new settings
the loop left its start-up (codes 0 and 7 in bursts) at cycle 112 at
typical, 76 at fast_hot and 193 at slow_cold, so a record that starts
earlier than 240 cycles would hold part of the slow_cold start-up. At
typical the 512-cycle records of the old run that start from 140 to 240
cycles gave 42.1 to 46.1 dB, and those that start earlier gave less (40.4 dB
at 130 cycles, 33.1 dB at 120).

One full run of each setting was made with ``channel_water`` (the
``channel_tone`` deck with the water fit, as the typical row of
``channel_tone``) at typical on commit 7ad5366, with schematic blocks and
the extracted compensation array. The CPU time is that of the whole bench,
trim included, on a shared machine. The results are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - SPARSE, 100 ps
     - KLU, 200 ps
   * - CPU (s)
     - 907
     - 619
   * - Timepoints
     - 82 341
     - 57 669
   * - sqnr_db
     - 42.09
     - 41.87
   * - gain_db
     - -0.556
     - -0.541
   * - peak_8_12_db
     - 20.33
     - 22.08
   * - hd2_dbc
     - -20.99
     - -20.82
   * - hd3_dbc
     - -28.14
     - -30.70
   * - power_mw
     - 1.052
     - 1.054
   * - v1_swing_mv
     - 382
     - 470

The SPARSE run repeats the sign-off figures of that design (42.09 dB, 1.052
mW). With the new settings the run takes 30 % fewer timepoints and 32 %
less CPU time, short of the 35 % aimed at. Single
512-cycle figures scatter by a few dB: records of one run that start 10 or
20 cycles apart differ by up to 4.6 dB in SQNR and 2.6 dB in the 8 to
12 MHz peak, and the differences in SQNR, gain, peak, hd2 and power lie
within that. hd3 was 1.5 to 2.7 dB lower with the new settings at every
record start from 140 to 240 cycles (-30.2 to -31.4 dBc against -28.1 to
-29.4 dBc), more than the 1.2 dB that it moves between records of one run,
so the runs of ``make harmonics`` should be read with this in mind. hd2
and hd3 of the SPARSE run were computed afterwards from its record.

6.9 Supply-ramp run stopped at the end of the ramp
--------------------------------------------------

``make startup`` on commit 7ad5366 (the array before section 8, SPARSE at
100 ps) ran for 135 minutes of one core and then stopped at 100 us, the
corner of the supply's piecewise-linear ramp, with "Timestep too small;
time = 0.0001, timestep = 1.25e-22" (ngspice named the branch of the rcode3
pin source). No output row had been saved, because the deck saves from
101 us. The trim pins are sources of the fixture at the final vdd, so
during the ramp they stand up to 1.8 V above the rising supplies, and the
ramp's corner is a step in slope on every supply. A ramp whose pins follow
the supply and whose corner is rounded is the next try; its run was not
started, because it would not have ended within the time left. The recorder
of that run was stopped early by mistake, so the failure is kept here and in
``signoff/pending`` (``channel_startup_run``) rather than in ``doc/runs``.

The ramp is now a raised cosine over the same 100 us, so its slope is zero
at both ends, and the clock and the trim pins swing to the ramping supply
(node pinsupply of the fixture). ``make startup`` on commit 4464837 ran
through at typical in 76 minutes of one core: 44.1 dB before the 40 mV step
and 41.9 dB after it, codes 3.54 and 3.53 on average, steps of at most two
codes (``doc/runs/channel_startup_typical.txt``). Only typical was run.

7. Whole channel at the corners
===============================

7.1 Loop railed after reset at slow_cold
----------------------------------------

``channel_tone`` gave 42.4 dB at typical and 35.2 dB at fast_hot but 20.8 dB
at slow_cold, where v2 reached -0.07 V. Lower and higher Rc codes (3 to 13)
and Cc codes 24 to 30 did not mend it. A shorter run at slow_cold (256
cycles after 160, schematic) gave 1.6 dB and showed the cause: from reset
release until about 1.5 us, vmain sat at code 7 while vg stayed 0.2 to
0.36 V below it, so OTA1 was not regulating and v2 was railed high. OTA1's
tail gate (vbn) is fed through a triode nfet into about 2 pF (its own 0.7 pF
capacitor and the 40 tail units), and at slow_cold that filter charged to
within 10 mV of its final 0.69 V only after 2 us, while ``ready`` rose 73 ns
after en. The tail was starved while the loop started, the loop railed, and
the element's resonance rang down through most of the settling time.

The filter is now shorted while reset is high (``XMfast``), OTA1's diode
takes 20 uA instead of 5 uA so that it charges the tail gates in tens of
nanoseconds, and ``ready`` is held about 100 ns longer by an RC
(``XRdelay``, ``XCdelay``) before the reset switches open. In a bench of the
bias and first stage at slow_cold, vbn is within 1 mV of its final level
when reset falls (0.45 us). The same shorter run then gave 36.7 dB at
slow_cold and 38.4 dB at typical.

The first delay capacitor was charged while the channel was not ready, so on
a supply ramp it started empty and ``ready`` was high until it charged
(``bias_startup`` printed ``ready_us = -5.0``, the ready edge at the start of
the ramp). The capacitor now holds the not-ready level when it is empty and
is emptied by en low (``XMempty``), so reset is asserted from the start of a
ramp. ``bias_startup`` at typical gives ``ready_us = -2.03``: ready rises
while the supply passes 1.44 V, with the bias already settled.

7.2 Extracted array in the loop
-------------------------------

With the extracted compensation array in every bench, ``channel_tone`` fell
to 24.1 dB at typical, 19.6 dB at slow_cold and 24.4 dB at fast_hot (512
cycles, Rc trimmed to keep Rc Cc at 1.76 ns), with v2 beyond both rails and
a peak of 17 dB between 8 and 12 MHz. Shorter runs (256 cycles, extracted)
with Rc moved up gave 32.6 dB at typical (Rc code 7) and 31.3 and 33.1 dB at
slow_cold (Rc codes 3 and 6). The drawn array adds 87 fF of wiring and up to
266 fF of bottom-plate capacitance to the Rc node and 214 fF on vg, so vx
lags further behind vcomp, and with vmain's time constant near 7 ns the
cancellation's timing error grows past what the loop tolerates. The loop
calculation (``padprobe/loop.py``) shows the same sensitivity: with vmain at
2.45 ns a product 20 % short gives a pole radius of 1.06, while at 0.5 ns it
stays at 0.89 (with Rc Cc counted without the buffer's resistance, which is
common to both taps). The fix is the faster DAC, and until it is in the loop the
channel benches simulate the schematic array with the extracted wire loads
(22.5 fF on vg, 87 fF on the Rc node). The drawn array is signed off on its
own in ``signoff/compensation_array.toml``.

With the schematic array and those loads, ``channel_tone`` gives 29.0 dB at
typical, 31.8 dB at slow_cold and 27.5 dB at fast_hot (512 cycles, Rc from
the bench trim at codes 8, 3 and 9). The first cut's 42.4 dB at typical was
made with 15 fF on the Rc node and Rc fixed at code 7. With the third DAC in
the loop every bench simulates the extracted array again (sections 7.3 and
7.4).


7.3 Period-two cycling from the virtual ground's own capacitance
----------------------------------------------------------------

With the third DAC the channel gave 38.8 dB at typical, 37.9 at slow_cold
and 37.7 at fast_hot (``channel_water``, schematic, first-stage sizes before
Rf went to 65 kOhm), and 37.9 dB at typical with the extracted array. The
loop calculation gives 42 to 46 dB for the same blocks. The transistor runs
showed a cycle of period two on top of the signal: the code alternated by 3
to 4 levels from one clock to the next (3, 6, 3, 7, 4, 7 ...), v1 swung
0.97 V peak to peak against 0.28 V in the calculation, and v2 reached 0.03
and 1.60 V.

The Cc rule of the benches took the element's Cs alone. The virtual ground
also carries OTA1's input, the core's 40 fF of wire and the array's own
wiring (214 fF in the extracted layout), and a DAC step must charge all of
it. A front-end copy (DAC, first stage, array, Cs and the wire loads) read
v1 - vg against vmain at 5 MHz for every Cc code: the least residual lay at
code 35 at typical (schematic) where the rule had taken 31, so the loop ran
4.5 LSB under-compensated, with a direct gain g near 3.7 instead of 1.6 and
too much loop gain at half the clock rate. The loop calculation with the
same 270 fF left uncancelled still converts (40.2 dB), but its v1 swing
doubles, and in the transistor loop the comparator kick and the DAC's slow
tail then hold the cycle.

The benches now take Cc one code under the least residual of that copy
(``padprobe/capacitance_trim.py``, ``benches/channel.py``). With the
extracted array the rule moves from code 28 to 33 at typical, 24 to 28 at
slow_cold and 33 to 37 at fast_hot (Cs 2 pF).

7.4 Landed channel at the corners
---------------------------------

With the third DAC, the 65 kOhm first stage, the split quantizer, the
residual trim and the extracted array in every bench, ``channel_tone`` gives
the figures in the following table (512 cycles after 240, water fit unless
named, schematic blocks with the extracted array).

.. list-table::
   :header-rows: 1

   * - Case
     - Cc, Rc
     - SQNR (dB)
     - Peak 8 to 12 MHz (dB)
     - Power (mW)
   * - typical
     - 33, 3
     - 35.2
     - 17.7
     - 1.058
   * - slow_cold
     - 28, 3
     - 16.2
     - 15.3
     - 0.765
   * - fast_hot
     - 37, 2
     - 41.4
     - 17.6
     - 1.562
   * - typical, gel fit
     - 26, 4
     - 37.5
     - 12.8
     - 1.053
   * - typical, Cs 1.2 pF
     - 21, 5
     - 37.3
     - 12.9
     - 1.056
   * - typical, Cs 3.0 pF
     - 47, 2
     - 34.4
     - 21.4
     - 1.071

The period-two cycling of section 7.3 is gone: the code steps by at most 4
(2 to 3 at most corners) and v2 stays within 0.48 to 1.47 V. Two faults
remain. At slow_cold the loop is overloaded from en until about 2.1 us,
while vmain settles through its 67 kOhm divider (design review, finding 31),
and the record starts at 2.0 us, so the figure holds the end of that
start-up. The row's measure takes the 512 codes with a rectangular window,
so a slow transient leaks into every bin. The same slow_cold record with a
Hann window (tone bins excluded, a scratch check, not a row) gives 38.3 dB,
as does the typical record, so the in-band noise itself is near 38 dB at
both corners. The largest bin from 8 to 12 MHz is at every corner bin 42, the
tone's second harmonic, which an Rc that changes with vcomp's level
(finding 26) can produce.

Both fixes belong in the circuits, not in the testbenches. The start-up
is mended in section 7.5, where the reference string turned out to be the
larger part of it. The Rc bypass is not mended yet. vmain's divider nodes must be held near their level while reset
is high (a precharge from vmid), or reset held until the divider has
settled, so the loop starts within range. A longer settling time in the
benches would only hide the start-up. The Rc bypass pairs must conduct
alike at every vcomp level, either wider pairs with their node capacitance
counted by the trim or a lower vcomp range with nfet-only bypasses, which
means drawing the array again. Driving the trim copy at vdd/3 only picks the
middle of that spread.

A trim sweep at typical (``make trim_sweep``) puts the Rc rule at its
optimum: Rc two codes either way gives 32.9 and 32.1 dB against 35.2 dB at
the trimmed code 3. Cc one code either way gives 37.6 and 38.4 dB, both above
the trimmed code's 35.2 dB. Single 512-cycle figures scatter by a few dB, so
this shows no clear Cc optimum. It is not a case for moving the rule.

7.5 Start-up from en
--------------------

The slow_cold records of section 7.4 began inside the channel's start-up.
A bench of the bias, the DAC, the first stage, the array and the
reference string (``reset_release``, idle codes 3 and 4 toggling from en)
and a short channel run to 0.7 us at slow_cold (scratch, schematic blocks
with the extracted array) showed four nodes still far from their levels
when reset fell, as the following table lists.

.. list-table::
   :header-rows: 1

   * - Node
     - At reset release, before the fixes
     - Cause
   * - vmid and the thresholds
     - vmid 1.16 V against 0.81 V at slow_cold, so v2 sat at the rail and
       the DAC at code 7 through reset
     - with en low the reference string floats at vdd, and its 21 pF of
       taps discharge through 120 kOhm with a time constant of about 0.65 us
   * - vmain
     - 70 to 80 mV off its level (bias and DAC, typical and slow_cold)
     - the divider floats while en is low and settles through 67 kOhm
       into about 4.3 pF
   * - vg
     - 0.3 to 0.5 V under vmain
     - OTA1's output branch slews vg's 4 pF at about 1 V/us
   * - vcomp
     - 25 to 50 mV under its level
     - Rab Cab (0.2 us) sets the pull-up's rest current after en

The bias block now gives two signals. ``reset`` is delayed by 400 kOhm and
1.8 pF and squared up by two inverters, and it falls 0.29 to 0.50 us after en
(``bias_startup``, fast_hot to slow_cold). While it is high, vg is tied to vmain besides the first stage's and the integrator's
reset switches. ``precharge`` falls 72 to 120 ns later and is low while
en is low. While it is high, a string of the reference string's ratios at
a tenth of its resistance drives every tap, a copy of vmain's divider at a
tenth of its resistance sets vd for whatever code vcomp holds (vmain =
vcomp/2 + vdd/3 at every code), and Rab is shorted. Each precharge string
is a copy of the ratios it stands in for, so the two agree when it opens.
The precharge outlasts reset, because vg's tie carries OTA1's current and
the element's ringing into vmain's source while reset is high, and the
divider copy must set vd again after the tie has opened.

``reset_release`` gives the figures in the following table (schematic,
the array extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Release (us)
     - vmain - vcomp/2 (mV)
     - Worst reference (mV)
     - vcomp (mV)
     - Current, en low (uA)
   * - slow_cold
     - 0.638
     - 1.9
     - 1.1
     - 1.3
     - 0.001
   * - typical
     - 0.514
     - 5.7
     - -1.4
     - 1.4
     - 0.005
   * - fast_hot
     - 0.431
     - 5.0
     - -2.5
     - 1.9
     - 0.65

Five attempts on the way failed, and each is kept here with its cause.
Holding vd at the DAC string's middle tap (vdd/2) is right only for the
mean of codes 3 and 4. A held vd is off by half of vcomp's distance from
that level, up to 3.5 steps if the quantizer holds an end code through
reset, and toggling codes pumped the string's middle by up to 14 mV at
fast_hot. The divider copy's legs first opened on the raw reset, which fell
over about 100 ns, so one leg conducted alone for tens of nanoseconds and
moved vd by up to 44 mV at slow_cold. The first reference copies, at a
fifth and at 0.4 times the resistance, either moved ref7 by 3.3 mV through
their end switches or had not settled when reset fell (14 mV at typical).
With the precharges released on reset itself, vg's tie left vmain 11 to
12 mV off at typical and fast_hot. The first precharge strings were also
gated by reset alone, which is high while en is low, so they drew 75 to
92 uA in power-down.

The channel figures of the following table come from ``channel_water``
and ``channel_tone`` (512 cycles after 240, schematic blocks with the
extracted array, the trim codes of each run unchanged at 33 and 3, 28 and 4,
37 and 2).

.. list-table::
   :header-rows: 1

   * - Design
     - slow_cold (dB)
     - typical (dB)
     - fast_hot (dB)
     - typical, Cs 3.0 pF (dB)
   * - section 7.4 (commit af954f2)
     - 16.2
     - 35.2
     - 41.4
     - 34.4
   * - vmain, vg and vcomp set in reset (commit 4e1c163)
     - 33.3
     - 37.9
     - 41.1
     - 36.4
   * - and the reference precharge (commit 5ff2c58)
     - 37.9
     - 39.6
     - 44.9
     - 41.7
   * - precharge after reset, off with en low (commit 7524dc7)
     - 36.2
     - 42.1
     - 45.2
     - 38.6

With the landed design ``tone_typical`` and ``tone_corners`` are met, and
the gel fit and Cs 1.2 pF give 44.6 and 42.0 dB at typical. The largest bin
from 8 to 12 MHz is still the tone's second harmonic (13.9 to 21.8 dB over
the median), so ``no_tone_8_12`` stays missed. Single 512-cycle figures
scatter by a few dB (Cs 3.0 pF gave 41.7 and 38.6 dB on the last two
designs), so each figure holds for its own run.

The ready delay was also tried shorter with the vmain precharge of commit
4e1c163 at slow_cold: 200 kOhm with 0.9 pF gave 16.2 dB and 400 kOhm with
0.9 pF gave 25.3 dB, against 33.3 dB at 400 kOhm with 1.8 pF, because the
reference string was still settling.

8. Linearity of the compensation branch
=======================================

8.1 Branch resistance follows the drive level
---------------------------------------------

The cancellation holds Rc Cc = 2 tau_main only if the branch's series
resistance, and the charge its inner nodes take, are the same at every DAC
level. The bench ``branch_resistance`` trims the array for Cs 1.2, 2.0 and
3.0 pF with the channel benches' own rule, then reads the real part of the
branch impedance (drive to vg, 5 MHz) with the drive at vcomp's level and vg
at vmain's level of each code from 0 to 7. On the array of commit 7ad5366
(extracted) the spread, (max - min) / min, was 74.0 % at typical, 199.3 % at
slow_cold and 60.7 % at fast_hot. Two mechanisms add up:

* The Rc bypass gates sat at vcomp's level, which spans 0.39 vdd. At
  slow_cold (1.62 V, ss, 0 C) an lvt transmission gate with the pfet twice
  the nfet conducts about nine times worse at 0.86 V than at 0.23 V.
* Every capacitance on an inner node counts in the branch times the
  resistance between that node and the drive (R C_node / Cc to first
  order). The bit switches, their junctions and the bottom plates sat on
  the node after the whole of Rc, and the bypass gates' channel and
  junction capacitance depends on the level.

The row ``rc_level_spread`` holds the spread to 10 % at every corner on the
extracted array.

8.2 Rc between the top plates and vg
------------------------------------

The first redesign moved all of Rc between the top plates (``ctop``) and vg,
where the level moves by vmain's 0.19 vdd instead of vcomp's 0.39 vdd,
and gave each bypass pfet a well of its own, tied to its terminal while it
conducts and to vdd while it is open. A tied pfet has no body effect, and a
gate with the pfet eight times the nfet then varies by 36 % over vg's
range at slow_cold, against 71 % with the well on vdd (11 % with the nfet's
body tied as well, which needs a deep n-well for every gate). An open gate
must not stay tied, because the gate capacitance in accumulation then hangs
on the node (a spread of 15 % at typical with every gate open). The
bit switches joined the drive to the bottom plates, so their junctions and
the bottom-plate capacitance were driven by the DAC.

The spread fell to 4.0 % at typical (schematic), and the drawn array of
commit d5e48a2 gave a second harmonic of -45.5 dBc at typical (128
cycles). The array then added 0.7 to 2.1 pF to vg's own capacitance,
mostly the channels of the conducting pfets, and Cs 3.0 pF was beyond Cc's
reach at fast_hot. A flat gate needs a pfet as strong as its nfet, about
8.4 fF/um2 of gate on vg's side, and gates small enough for the reach have
more fixed resistance than the 0.5 kOhm that Cs 3.0 pF asks at slow_cold.
The record is ``doc/attempts/rc_level_spread_1.txt``.

8.3 Rc split between the drive and vg sides
-------------------------------------------

Bits 0 and 1 need the widest gates, so they sit next to the drive, where
their capacitance is driven by the DAC; bits 2 and 3 sit between the top
plates and vg, where their small gates add 0.2 to 0.5 pF to vg. The bit
switches hang from the node after bits 0 and 1 (at most 0.3 kOhm from the
drive). The branch_resistance figures of the drawn array (commit 9a5ef21,
extracted) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cs 1.2 pF (codes, spread)
     - Cs 2.0 pF
     - Cs 3.0 pF
   * - typical
     - 25, 5: 11.2 %
     - 36, 2: 11.1 %
     - 50, 1: 13.1 %
   * - slow_cold
     - 22, 5: 18.4 %
     - 32, 1: 10.9 %
     - 44, 0: 8.1 %
   * - fast_hot
     - 28, 3: 11.3 %
     - 41, 4: 2.9 %
     - 57, 1: 9.9 %

With the trim of section 8.6 (two codes under) the spread is 13.2 % at
typical, 14.4 % at slow_cold and 9.9 % at fast_hot, and the row stays
missed. What is left comes from the bit switches, which still
pass vcomp's levels (their pfets, twice the nfets, hardly conduct at the top
of the range at slow_cold), and from the drive-side gates' capacitance
behind a conducting segment. Switched wells on the bit switches were tried
on the schematic and gave 15.5 % at best (``doc/attempts``, files
``rc_level_spread_2.txt`` and ``rc_level_spread_3.txt``). The fix still open
is a bit switch that stays flat over vcomp's range without adding
capacitance on the common node, for example nfets in a deep n-well with
their bodies tied to the source (section 8.2 gives 11 % for such a gate
at vg's level).

8.4 Channel runs with each branch
---------------------------------

Each branch was run in the channel on short records: ``channel_water``
(water fit, the bench's own trim, then one code under the least residual)
cut to 128 cycles after 200, with the tone
at bin 5 (4.69 MHz, -3 dBFS), KLU and a 100 ps step. The harmonics are read
from the same record, so each holds to a few dB. The figures are given in
the following table (schematic blocks; the array as named).

.. list-table::
   :header-rows: 1

   * - Branch, corner
     - Array netlist
     - HD2 (dBc)
     - HD3 (dBc)
     - SQNR (dB)
     - v1 swing (mV)
   * - commit 7ad5366, typical
     - schematic
     - -28.6
     - -38.9
     - 42.5
     - 199
   * - commit 7ad5366, typical
     - extracted
     - -21.1
     - -41.3
     - 44.1
     - 460
   * - ideal switches and passives, typical
     - ideal
     - -31.1
     - -27.7
     - 39.7
     - 167
   * - Rc on the vg side (section 8.2), typical
     - extracted
     - -45.5
     - -36.5
     - 33.9
     - 257
   * - split Rc (section 8.3), typical
     - schematic
     - -28.9
     - -32.6
     - 46.6
     - 143
   * - split Rc, typical
     - extracted
     - -32.8
     - -34.4
     - 45.6
     - 289
   * - commit 7ad5366, slow_cold
     - extracted
     - -16.2
     - -20.9
     - 33.9
     - 316
   * - split Rc, slow_cold
     - extracted
     - -24.0
     - -30.2
     - 42.5
     - 228

On the schematic the old and the new branch and the ideal one leave much the
same harmonic. The drawn branch's wiring and bottom plates behind the whole
of Rc made the old array nonlinear, and the split array, whose bottom
plates sit behind at most bits 0 and 1, gains 11.7 dB at typical and 7.8 dB
at slow_cold on the extracted netlist.

8.5 Source of the remaining harmonic
------------------------------------

The split array's schematic was run as in section 8.4 at typical with one
more block made ideal at a time. With ideal DAC taps (vcomp from the
thermometer sum behind 50 Ohm, vmain = vcomp / 2 + vdd / 3 behind 0.77 ns)
the second harmonic was -30.0 dBc, no better. With OTA1 made an ideal
amplifier (gain 3000 behind 100 Ohm) it fell to -41.4 dBc, so OTA1 is the
next source. Whether its gain's change over v1's swing or its input pair's
response to the error on vg dominates was not separated.

At slow_cold the order is the other way round. On the same records the
split array's schematic left -24.5 dBc, with ideal DAC taps -25.6 dBc, and
with the ideal branch -39.4 dBc, so the branch's remaining spread (14 % at
slow_cold, section 8.3) is still the source there. OTA1 made ideal at
slow_cold did not give a usable record (v1 swung 0.97 V and the code
stepped by 5), so its share there is not known. The comparators were not
made ideal.

8.6 Cc two codes under the least residual
-----------------------------------------

With the split array the rule of section 7.3 (one code under the least
front-end residual) gave 39.9 dB at typical against the 40 dB of
``tone_typical``, and the in-band noise gathered at 6 to 7 MHz. Part of the
array's capacitance on vg's side (0.2 to 0.5 pF of ctop, the inner Rc node
and the conducting gates of bits 2 and 3) now sits behind the vg-side
segments, so it counts fully in the 5 MHz residual but less in a DAC step,
and the least residual lies one code high for the step. Every case of CI's
channel rows and the weak case at slow_cold were run with the rule and with
one code less (``channel_water`` with ``ccoffset``, 512 cycles, schematic
blocks with the extracted array, commit 8442c9d). The figures are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - One under: codes, SQNR (dB)
     - Two under: codes, SQNR (dB)
   * - water, typical
     - 36, 2: 39.9
     - 35, 4: 44.2
   * - water, slow_cold
     - 32, 1: 42.4
     - 31, 1: 38.2
   * - water, fast_hot
     - 41, 4: 42.7
     - 40, 4: 43.1
   * - gel fit, typical
     - 29, 3: 44.8
     - 28, 3: 42.0
   * - Cs 1.2 pF, typical
     - 25, 6: 41.4
     - 24, 6: 42.9
   * - Cs 3.0 pF, typical
     - 50, 1: 37.9
     - 49, 1: 42.1
   * - Cs 3.0 pF, slow_cold
     - 44, 0: 33.5
     - 43, 0: 37.4

Two codes under is better on average (41.4 against 40.4 dB) and in its
worst case (37.4 against 33.5 dB), and it meets ``no_tone_8_12`` at typical
(8.6 dB) where one under gave 13.8 dB. At typical Cc at code 37 (Rc 2)
gave 40.6 dB, and Cc 36 with Rc one code over its rule (code 3, a product of
1.87 ns against 2 tau_main = 1.55 ns) gave 38.6 dB. The benches take two codes under
(``padprobe/capacitance_trim.py``). Single 512-cycle figures scatter by a
few dB, so the table ranks the rules by their mean and their worst case,
not case by case.

8.7 Long records on the landed array
------------------------------------

``make harmonics`` and ``make cs_sweep`` were run on commit 690f921
(schematic blocks with the extracted split array, the two-under trim, 240
settling cycles), and each run is recorded in ``doc/runs``. The 1024-cycle
tone sits at bin 43 (5.04 MHz), so its second harmonic is bin 86 (10.08 MHz).
The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Cc, Rc
     - SQNR (dB)
     - HD2 (dBc)
     - HD3 (dBc)
     - Peak 8 to 12 MHz (dB)
   * - 1024 cycles, -3 dBFS, typical
     - 35, 4
     - 42.1
     - -34.1
     - -37.7
     - 11.9
   * - 1024 cycles, -20 dBFS, typical
     - 35, 4
     - 27.3
     - -33.1
     - -27.5
     - 14.4
   * - 1024 cycles, -3 dBFS, slow_cold
     - 31, 1
     - 38.1
     - -24.0
     - -43.3
     - 24.5
   * - 1024 cycles, -20 dBFS, slow_cold
     - 31, 1
     - 24.4
     - -24.0
     - -26.6
     - 9.0
   * - Cs 1.2 pF, slow_cold
     - 21, 6
     - 38.9
     - -28.4
     - -36.9
     - 14.3
   * - Cs 3.0 pF, slow_cold
     - 43, 0
     - 37.4
     - -26.3
     - -41.3
     - 16.0
   * - gel fit, slow_cold
     - 25, 3
     - 40.7
     - -26.5
     - -39.5
     - 15.7
   * - Cs 1.2 pF, fast_hot
     - 27, 6
     - 41.5
     - -36.0
     - -42.3
     - 7.8
   * - Cs 3.0 pF, fast_hot
     - 56, 1
     - 35.2
     - -35.1
     - -35.7
     - 7.1
   * - gel fit, fast_hot
     - 33, 5
     - 41.1
     - -43.2
     - -33.3
     - 4.5

Every case of the Cs sweep converts at 34 dB or more. Cs 3.0 pF at
slow_cold, which gave 30.3 dB on the previous array, now gives 37.4 dB.
Cs 3.0 pF at fast_hot is the weakest (35.2 dB), with code steps of 5 and
v1 swinging 0.64 V, against 44.2 dB on the previous array, and the gel fit
at fast_hot also steps by 5. At slow_cold the second harmonic stays at
-24 dBc when the tone falls from -3 to -20 dBFS, where a static
second-order error would fall by 17 dB, so at small signals it does not
behave like a static curvature of the signal path. Its source at -20 dBFS
was not traced.

8.8 A mismatch sample that stops converting
-------------------------------------------

``make mismatch`` (``channel_water`` with three fixed-seed mismatch samples
at typical, commit bc3516c, schematic blocks with the extracted split
array) gave 42.2 and 40.7 dB on samples 1 and 3, and 15.8 dB on sample 2.
In sample 2 the loop converts normally until about 1 us after en, then the
quantizer's supply current rises from about 130 to 416 uA and stays there,
v2 is held between 0.81 and 0.99 V, the codes toggle between 3 and 4, and
the tone passes at -22.6 dB. The other blocks draw their usual currents.
The trim of that sample took Rc code 2 where the others took 4, which on
its own gave 39.9 dB without mismatch (section 8.6). The same three samples
on commit 7ad5366, the array before this section (``channel_water``,
SPARSE at 100 ps), gave 39.0, 22.7 and 38.5 dB, with sample 2 held the same
way (gain -20.4 dB, v2 from 0.81 to 0.99 V, the quantizer at 252 uA), so the
fault predates the split array. A rerun of the three samples that also saved
the bias block's outputs shows the cause: in sample 2 reset rises again at
about 1.2 us and precharge at about 1.9 us while en stays high, so the
channel sits in reset (C2 shorted, vg tied to vmain) with the reference and
divider precharge strings on, which is the quantizer's extra current. The
ready detector (the 1.05x pfet mirror against the replica of XMn2, then the
long inverter) has no hysteresis, and with that sample's mismatch its sense
node falls back past the inverter's threshold once the channel runs. Section
2.2 gives the fix: a detector margin of 25 % and a latch on the sense node,
with mismatch rows on ``bias_startup``. With it, ``make mismatch`` (commit
4464837, the same three samples) gives 41.6, 42.0 and 41.1 dB, sample 2
included (``doc/runs/channel_water_mismatch.txt``).

8.9 Uncancelled charge at the channel's trim
--------------------------------------------

``dac_settle`` took Cc by a rule of its own (nearest Cs less one LSB) and Rc
at a fixed code, so its uncancelled charge (321 to 392 fF of Cs at the end
of the period) was not the trimmed channel's. It is now a command bench
(``benches/dac_settle.py``) that trims the array for Cs 2.0 pF with the
channel's own routine and passes both codes to the deck. The 1- and 3-code
steps then leave the charges in the following table (schematic DAC and
first stage with the extracted array, Cs 2.0 pF with its motional branch
open). A negative charge means that the array delivers more than the
element takes, because the trim also covers the capacitance on vg's side
of the feedback network.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (Cc, Rc)
     - 1-code peak, settled (fF)
     - 3-code peak, settled (fF)
     - Rc Cc / 2 tau_main
   * - slow_cold
     - 31, 1
     - -89.9, 7.3
     - -101.5, -73.1
     - 0.93
   * - typical
     - 35, 4
     - -83.3, -15.6
     - -86.5, -30.9
     - 1.11
   * - fast_hot
     - 40, 4
     - -116.2, -81.2
     - -89.8, -61.0
     - 1.16

The Cc full-scale settling case keeps Rc at its design code 4.

8.10 Trim sweeps at every corner and both fits
----------------------------------------------

The channel benches' trim (Cc two codes under the least residual, Rc for
Rc Cc = 2 tau_main) was swept on transistors around its own codes at every
corner and for both fits: Cc one code either way with Rc following it, and
Rc two codes either way at the trimmed Cc (``make trim_sweep``, ``make
trim_sweep_gel``, 512 cycles, schematic blocks with the extracted array).
The water-fit runs are of commit 4464837 and the gel-fit runs of commit
f10b2a4, whose channel netlist is the same. Two water records at typical
carry the tag 4464837-dirty, because the run before them had rewritten a
record in that tree, and no source was changed. The figures (SQNR in dB,
codes Cc, Rc) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Cc - 1
     - Rule
     - Cc + 1
     - Rc - 2
     - Rc + 2
   * - water, typical
     - 34, 4: 43.3
     - 35, 4: 44.4
     - 36, 2: 41.1
     - 35, 2: 41.2
     - 35, 6: 35.1
   * - water, slow_cold
     - 30, 1: 40.0
     - 31, 1: 38.7
     - 32, 1: 40.3
     - 31, 0: 37.8 (Rc - 1)
     - 31, 3: 32.3
   * - water, fast_hot
     - 39, 2: 36.1
     - 40, 4: 40.4
     - 41, 4: 42.7
     - 40, 2: 37.9
     - 40, 6: 31.8
   * - gel fit, typical
     - 27, 3: 40.8
     - 28, 3: 41.2
     - 29, 3: 39.1
     - 28, 1: 30.6
     - 28, 5: 39.7
   * - gel fit, slow_cold
     - 24, 3: 37.3
     - 25, 3: 41.7
     - 26, 4: 41.3
     - 25, 1: 39.9
     - 25, 5: 43.9
   * - gel fit, fast_hot
     - 32, 5: 34.1
     - 33, 5: 38.7
     - 34, 2: 41.2
     - 33, 3: 36.6
     - 33, 7: 33.2

At slow_cold the rule gives Rc code 1, so Rc two codes under is code -1,
which the bench refuses (``doc/runs/trim_sweep_rc_slow_cold.txt``), and Rc
one code under was run instead. The rule is the best of its five cases for
the water fit at typical and the gel fit at typical, and within 1.6 dB of
the best Cc at slow_cold. At fast_hot both fits gain 2.3 to 2.5 dB one Cc
code over the rule, and the gel fit at slow_cold gains 2.2 dB two Rc codes
over it. Every case of the rule is at 38.7 dB or more, and Rc two codes
over costs 6 to 9 dB for the water fit, so Rc is the sharper of the two.
Single 512-cycle figures scatter by a few dB, so no rule change is made on
these runs. The production trim, which ranks the idle channel's in-band
noise for every Cc code, is the behavioural model's work and replaces this
rule.

8.11 Overload recovery at slow_cold
-----------------------------------

``make overload`` (a 5 MHz burst 6 dB above full scale for 73 cycles, then
an idle input) returns to the idle codes within 51 cycles at typical and
47 cycles at fast_hot, but within 105 cycles at slow_cold (commit d82b01f;
96 cycles on commit 8411e04), against the 64 cycles of design review
finding 13. The records of commit d82b01f carry the tag d82b01f-dirty,
because each rewrote a record that the tree already held, and no source was
changed. The same runs give a supply-ripple spur of -56.7, -55.4 and -59.5
dBFS at typical, slow_cold and fast_hot (``make ripple``), against -41.5
dBFS at fast_hot before the quieter vcomp path. After the burst the
slow_cold loop of commit 8411e04 swings between the end codes, 0 to 7 and
back every 20 cycles or so (near 6 MHz), with v2 at both rails, for about 75 cycles before it falls back to
small steps. The element alone rings down with 2 L / R = 0.34 us (41
cycles), so the ringing of the motional branch is part of the recovery, but
the share of the loop's own large-signal limit cycle at slow_cold has not
been separated. No design change has been made for it, and it is listed in
``signoff/pending`` (``overload_recovery``).

8.12 Crossed corners after the block changes
--------------------------------------------

The bias block, the quantizer and the string DAC changed after the crossed
corners were last run (commit abca36c), so their benches and
``branch_resistance`` were run again at every crossing of
``corners/crossed.toml`` (``make crossed JOBS=6 BENCHES="bias_startup
comparator_offset dac_settle reset_release branch_resistance"``, commit
3313024, 50 runs). The OTA and Cc benches kept their record of commit
abca36c. Both records were replaced by the runs of section 8.14.

The bias rows (``bias_startup``, ``ready_hold``, ``en_glitch_hold``),
``comparator_decision``, ``dac_zout``, ``ladder_start_error`` and
``off_current`` are met at every crossing. A first run of the rerun failed
at slow_cold_1v98, where the off current was -0.6 nA and then 0.6 nA, which
the sign-off command refused as a negative figure against a lone maximum
and then as one without its unit's prefix. The post now prints its size,
and the bench lists the figure as printed. The misses are:

- the DAC's settling and tap resistance at every crossing, as at the
  locked corners;
- ``dac_step_main`` at fs_cold_1v62 (7.92 %) and fs_hot_1v98 (4.99 %),
  against 3.78 % at fs_cold_1v62 before the quieter vcomp path (section
  3.10), which is a regression of that change at the skewed corners;
- ``dac_tau_main`` just outside 0.6 to 1 ns at four crossings (0.594 to
  1.006 ns), which the trim follows;
- ``dac_start_error`` at fast_cold_1v98 (12.2 mV against 10);
- ``rc_level_spread`` at six crossings (10.1 to 23.7 %).

No block was mended for these crossings, and they are listed in
``signoff/pending`` (``crossed_corners``).


8.13 Mismatch of the cancellation's two time constants
------------------------------------------------------

The production trim moves Rc with Cc by a fixed rule and does not measure
the branch, so a mismatch between Rc Cc and twice vmain's time constant
stays in the loop. ``cancellation`` reads both as the channel's trim reads
them (``benches/channel.py``): Rc Cc as the cancellation product of the
array's forward and reverse admittances, tau_main on the front-end copy,
with Cc and Rc held at the typical trim for Cs 2.0 pF (codes 35 and 4). At
typical the product is 1.5865 ns against 2 tau_main = 1.552 ns, 2.2 %
long, the trim's rounding at those codes. The row
``cancellation_mismatch`` holds the spread over 30 fixed-seed samples at
typical, sigma within 1 %: 3 % at three sigma is 0.05 ns of the
cancellation's timing, under half of one Rc step (100 Ohm in 787 Ohm). The
sign-off command's 3sigma statistic adds the mean, which here is the
rounding and not mismatch, so the row takes sigma.

With the vmain filter resistor drawn as res_high_po_2p85 (4.92 um, 14 um2)
the spread is 0.98 % (tau_main's sigma 0.76 %, the product's 0.49 %), at
the edge of the row. The same 0.70 kOhm as res_high_po_5p73, 11.14 um long
(64 um2), gives 0.76 %, with tau_main's sigma at 0.49 %. The rest comes
in equal parts from the branch, whose 100 Ohm Rc units are 0.51 um long
and whose bit and bypass switches have no matched partner in vmain's path.

A first version of the bench read the branch in place, as a series R and C
from vcomp - vg over the current into vg, at 20 MHz. That reading is not
the trim's (it gave a ratio of 1.001 at typical where the trim's product
gives 1.022), so the bench now uses the trim's own routines.

8.14 Crossed corners with every block bench
-------------------------------------------

``quantizer_kick`` and ``quantizer_thresholds`` were not in the crossed
set, so the quantizer's kick and thresholds had been judged at the locked
corners only. They are now in ``corners/crossed.toml`` with their rows
(the quantizer's power row names the typical corner alone and stays out),
and every block bench with a nominal row was run at every crossing
(``make crossed JOBS=5``, commit 7a924a3, 110 runs, none failed,
``doc/runs/crossed_corners.txt``). That commit had the 14 um pull-down of
section 3.15, so the benches that hold the string DAC were run again on
the 8 um pull-down (``make crossed JOBS=6 BENCHES="dac_settle
reset_release branch_resistance"``, commit 92e04a7, 30 runs, none failed,
``doc/runs/crossed_corners_rerun.txt``).

Met at every crossing: ``ota1_noise``, both OTA1 margins, ``ota2``'s
margin, the Cc rows, ``comparator_decision`` (0.917 ns at worst,
slow_cold_rc_low), ``quantizer_thresholds`` (3.86 mV at worst), the bias
rows, ``dac_step_comp``, ``dac_zout``, ``ladder_start_error`` and
``off_current``. Missed:

- ``quantizer_kick`` at five crossings: 4.42 mV at fast_hot_rc_high, 4.12
  at slow_hot_1v62, 3.20 at sf_hot_1v98, 3.17 at sf_cold_1v62 and 3.08 at
  fs_hot_1v98, against 3 mV (0.23 to 1.85 mV at the locked corners). At
  slow_hot_1v62, threshold 1, v2 falls 72 mV at the comparators' reset
  edge, overshoots by 19 mV 2 ns later and is still 5 mV off its trend at
  the next decision instant, 4 ns after the edge (the bench's record
  ``kick1.txt``). The two worst crossings have high passives, under which
  the comparators' 11 kOhm input resistors and the ladder are slower than
  at the locked fast_hot. No change was made to the quantizer;
- ``dac_step_main`` at fs_cold_1v62 (7.92 %) and fs_hot_1v98 (4.99 %), the
  code 0 headroom of section 3.15;
- ``dac_start_error`` at fast_cold_1v98 (12.2 mV against 10). ``ready``
  rises there at 0.40 us, earliest of the crossings, and vd still moves
  by tens of millivolts while the precharge copy's own nodes stand still.
  With the element's motional branch made negligible (a scratch copy of the
  bench's deck) the error is 6.5 mV against 12.4: the element, whose
  motional branch rings at 5 MHz with 2 L / R = 0.34 us after vg is brought
  up, drives current through vg's reset tie into vmain and the divider. The
  rest is the first stage's own settling after its reset;
- ``dac_tau_main`` just outside 0.6 to 1 ns at four crossings (0.592 to
  1.011 ns), which the trim follows;
- ``rc_level_spread`` at seven crossings (10.6 to 23.7 %), and the DAC's
  settling and tap resistance at every crossing, as at the locked corners.

No block was mended for the crossings, and they are listed in
``signoff/pending`` (``crossed_corners``).
