=============================
padprobe channel design review
=============================

1. Findings
===========

The plan of the channel was reviewed before design by reviewers who had no
part in it and got only the specification and the plan. Each finding below is
a failing case worked through the plan, with its severity, the fix carried by
the architecture, and the test or run that covers it. A finding whose part is
not built yet names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - high
     - A first stage that integrates on Cf alone, followed by the integrator,
       turns phase above resonance. The closed loop has poles at 10.4 MHz with
       \|z\| of 1.22 (water) and 1.23 (gel) for every Cc code.
     - Rf of 50 kOhm across Cf, so the element term is a band-pass in phase
       with the direct path, and a zero (R3 with C2) in the integrator.
     - Transistors: ``channel_tone`` prints ``peak_8_12_db``, the largest bin
       from 8 to 12 MHz over the median bin there (row ``no_tone_8_12``).
       The model's pole-radius check (trimmed code -2 to +1, both fits, every
       corner, below 0.95) comes with the model, which is not built yet.
   * - 2
     - high
     - vcomp taken straight from a 60 uA string has a 7 to 8 kOhm source, so
       its time constant into Cc is 9 to 25 ns against 2 ns on vmain and v1
       jumps up to 1.28 V a DAC step.
     - vcomp is buffered by a class-AB amplifier. vmain is divided from
       vcomp (step gain 1/2, 5 kOhm source), so it repeats vcomp's waveform,
       and the divider's time constant is half of Rc Cc, which is the
       cancellation condition (design notes, section 4.2). The review's
       2.5 kOhm vmain source is not met.
     - ``dac_settle``: both taps within 1 % in 6 ns for a 7-code step with
       Cc at full scale, time constants printed, every corner (slow_cold
       binds). ``channel_tone`` prints the largest code step of the record
       and the swing of v1.
   * - 3
     - high
     - A Cc code far above Cs rails the loop, and the constant bitstream has
       no in-band noise, so a trim that ranks by in-band noise lands on it.
     - Records with 8 consecutive end codes, a mean outside 3.5 +- 1, or
       too few levels are rejected before ranking (see case 15 for the level
       rule).
     - Part not built yet: the trim procedure and ``trim_model``.
   * - 4
     - medium
     - The stable window of Cc (about Cs - 0.3 pF to Cs + Cf) is narrower
       than a coarse step of 8 codes.
     - Coarse step of 4 codes, then the 8 codes around the best.
     - Part not built yet: ``trim_model`` sweeps Cs from 1.2 to 3.0 pF in
       20 fF steps at every corner.
   * - 5
     - high
     - Without a DC path at vg, a supply still ramping when reset opens, or
       a 40 mV supply step, leaves the loop railed.
     - Rf across Cf gives vg its DC path.
     - ``make startup``: the channel with vdd ramped from 0 over 100 us and
       en tied to vdd, then the tone, and a 40 mV supply step mid-run, a
       make target whose result is recorded in ``doc/runs``. On commit
       4464837 at typical (76 minutes of one core) the tone gives 44.1 dB
       before the step and 41.9 dB after it, with a code mean of 3.54 and
       3.53.
   * - 6
     - medium
     - OTA1's open-loop gain is only 34 to 36 dB, so its loop gain at 5 MHz
       is about 4 and the first stage falls short of its ideal gain.
     - R2 of at least 100 kOhm. The model takes the first stage's real
       closed-loop response from a block simulation.
     - ``ota1_loop`` prints the loop gain at 5 MHz beside both phase margins.
       The model and ``model_agreement`` are not built yet.
   * - 7
     - medium
     - The noise budget used one noise gain of 2.25. The real factor from
       OTA1's input to the echo is 4.3 at 3 MHz, 1.5 at resonance and 6.3 at
       7 MHz.
     - Every source is referred through its own gain, and the model injects
       each noise where it arises.
     - ``ota1_noise`` (schematic .noise, every corner). The model comparison
       within 1 dB at fast_hot comes with the model, not built yet.
   * - 8
     - medium
     - Seven StrongARM comparators at 120 MHz take 0.28 to 0.35 mW, above the
       first power line.
     - Power re-budgeted to 1.10 mW in all.
     - Row ``power`` from ``channel_tone``, which also prints each block's
       supply current (the core has a supply pin a block).
   * - 9
     - medium
     - Standard TGs at slow_cold cannot pass the ends of the vcomp range.
     - lvt TGs with at most 1 kOhm on every tap they pass.
     - ``dac_settle`` prints ``tg_ron_max_ohm`` at every corner (row
       ``dac_tg_ron``).
   * - 10
     - medium
     - vg follows vdd/2 while the foil is at vss, so supply ripple in band
       reaches the element as an echo of half its amplitude.
     - The datasheet states the in-band ripple limit (about 1 mV peak).
     - ``make ripple`` on transistors at every corner (idle channel, 1 mV
       at 5 MHz on the supply): a spur of -56.7, -55.4 and -59.5 dBFS at
       typical, slow_cold and fast_hot, recorded in ``doc/runs``. The
       model's ripple run and the datasheet are not built yet.
   * - 11
     - medium
     - The coefficients that stay stable over trim residue, delay, DAC time
       constant and both fits give a linear SQNR of only 47.5 dB (water) and
       49.8 dB (gel) at full scale.
     - None that eases a row. The model trades coefficients against
       robustness.
     - Not built yet: ``dynamic_range`` and ``dynamic_range_gel`` on the
       model at every corner.
   * - 12
     - medium
     - A whole-channel transient of about 250 transistors takes 8 to 15
       minutes a corner, which breaks the CI target if corners run in turn.
     - Corners run side by side, the channel starts from a settled bias and
       only the measured nodes are saved.
     - ``.ci/run`` prints its wall time at the end of every run.
   * - 13
     - medium
     - Recovery from an input above full scale could not be settled by hand.
     - Overload recovery is shown, not assumed.
     - ``make overload`` (a burst 6 dB above full scale, then an idle
       input): back to the idle codes within 51 cycles at typical and 47 at
       fast_hot, but within 105 at slow_cold against 64, listed in
       ``signoff/pending`` (``overload_recovery``).
   * - 14
     - high
     - Rc held at one code while Cc is searched leaves the compensation lag
       at R times Cc. A lag matched at Cc = 2 pF is 0.8 ns late at 3.0 pF and
       0.64 ns early at 1.2 pF, against 0.1 ns allowed, so the right Cc code
       can be rejected as noisy before Rc is searched.
     - During the Cc search, Rc follows each Cc code so that the series
       resistance times Cc stays constant. The model computes the vcomp lag
       from that product.
     - Part not built yet: the trim procedure, the model and ``trim_model``.
       The rule is part of the trim procedure's description in
       ``signoff/pending``.
   * - 15
     - medium
     - An idle, well-compensated channel toggles between codes 3 and 4, and
       v2 moves too little to reach a third level. A rule that rejects
       records with fewer than three levels throws the best code away.
     - A two-level record is rejected only if it holds an end code (0 or 7)
       or its levels are not adjacent. The exhaustive reference search
       applies no rejection rule that could hide a good code.
     - Part not built yet: the trim procedure and ``trim_model``. The rule is
       part of the trim procedure's description in ``signoff/pending``.
   * - 16
     - high
     - The reset switches open once the bias is up, but nothing told them
       so. Driven from en alone they open with the OTAs unbiased and the loop
       starts from an arbitrary state.
     - constant_gm_bias has a bias-ready detector whose outputs ``ready``
       and ``reset`` drive the reset switches of the first stage and the
       integrator.
     - ``channel_tone`` starts every run with en low, raises it at 100 ns,
       prints the time to ``ready`` and fails if ready rises after the
       record has started. Its tone rows are then the enable sequence's
       result at every corner.

The review also found sound: the compensation tap's direction and doubled
step, the element's resonance and Q for both fits, the effect of a bubble in
the thermometer code, the DAC code at reset release, Cc's span at the low
MIM corner, OTA1's and OTA2's reach within their currents, and the area.

2. Review of the first transistor cut
=====================================

The first transistor cut was reviewed by rerunning sign-off on a fresh clone,
reading its netlists and waveforms, a .noise run of the first stage with the
real DAC, and a loop calculation with ideal blocks and the first cut's tap
time constants. Each finding is listed in the following table with the run
that covers it. Findings whose fix is not in the channel yet stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 17
     - high
     - The loop runs far from its linear design: v1 swings 502 mV at
       typical, v2 leaves the quantizer's range and the code jumps by 4 to 6
       levels.
     - Part of the cause was OTA1 starting with a starved tail (finding 21).
       The rest is the cancellation's timing with a slow vmain (finding 22).
     - ``channel_tone`` prints ``v1_swing_mv``, ``v2_low_v``, ``v2_high_v``
       and ``code_step_max`` at every corner.
   * - 18
     - high
     - The DAC is the weakest block: end steps 18 % long and 20 % short at
       slow_cold, history on the end codes, 7-code steps settling in 19 to
       32 ns, 141 to 151 uA against 100.
     - The third DAC (design notes, section 3.9): static steps within
       0.78 % at every corner, 86 to 117 uA, vmain at 0.62 to 0.97 ns.
       7-code steps still settle in 9 to 19 ns and the tap pairs stay
       above 1 kOhm.
     - Rows ``dac_step_main``, ``dac_step_comp``, ``dac_tau_main`` and
       ``dac_zout`` met; ``dac_settle_main``, ``dac_settle_comp`` and
       ``dac_tg_ron`` (``dac_settle``, every corner) missed and listed in
       ``signoff/pending``.
   * - 19
     - medium
     - v2 dips by a median of 256 mV at typical (379 mV at fast_hot) at the
       comparators' reset edge.
     - The split quantizer (nfet-input cells on the upper thresholds) and
       3 pF ladder taps leave at most 1.9 mV of the kick at the next
       decision. In the channel v2 stays within 0.48 to 1.47 V at every
       corner.
     - Row ``quantizer_kick`` (``quantizer_kick``, every corner); the
       channel runs print ``v2_low_v`` and ``v2_high_v``.
   * - 20
     - medium
     - The comparator decides in 2.55 ns at the top threshold at slow_cold
       against 1 ns, so the loop delay depends on the code.
     - As finding 19: 0.86 ns at slow_cold for the slowest threshold,
       0.77 ns at slow_hot_1v62.
     - Row ``comparator_decision`` (every threshold, every corner, and the
       crossed corners).
   * - 21
     - high
     - The channel collapses at slow_cold (20.8 dB).
     - Cause found: OTA1's filtered tail gate charged for about 2 us after
       ``ready``, so the loop started railed. The filter is shorted while
       reset is high, OTA1's bias diode takes 20 uA, and ``ready`` is
       delayed by about 100 ns (design notes, section 7.1).
     - Row ``tone_corners`` (``channel_tone``, every corner). The
       remaining start-up overload came from the reference string, vmain,
       vg and vcomp still settling at reset release (finding 31, design
       notes, section 7.5).
   * - 22
     - high
     - Rc Cc 10 to 20 % short of twice a 2.45 ns vmain time constant costs
       10 to 20 dB, and the two are built of unlike devices.
     - vmain at 0.62 to 0.97 ns (finding 18), its passives like Rc's and
       Cc's, and the trim reads vmain's time constant at each corner and
       sets Rc Cc to twice it (findings 27 and 28).
     - ``tests/test_capacitance_trim.py`` (known answers, also through
       ngspice on a stand-in array), ``tests/test_loop.py``, rows
       ``tone_gel``, ``tone_cs_low`` and ``tone_cs_high`` at typical.
   * - 23
     - medium
     - With the real DAC the front end's echo-referred noise is 44.2 nV/rtHz
       against 26.0 with ideal taps.
     - With the third DAC and the quieter first stage it is 32.9 nV/rtHz
       at typical and 39.0 at fast_hot. vmain's source is within its line
       of the budget (4.2 and 5.2 nV/rtHz), the vcomp path is not.
     - ``frontend_noise`` (every corner); ``vcomp_path_noise`` in
       ``signoff/pending``.
   * - 24
     - medium
     - The in-deck Cc rule was an ngspice control fragment without a test.
     - The rule is Python with known-answer tests, and the trim copy of the
       array is measured in an AC deck of its own.
     - ``tests/test_capacitance_trim.py``; the trim codes are printed by
       every channel run (``cc_code``, ``rc_code``, ``rc_product_ns``).
   * - 25
     - low
     - ``ready`` rose while the supply was still ramping in
       ``bias_startup``.
     - The ready delay's capacitor is empty while not ready, so reset is
       asserted from the start of a ramp, and ready rises once the bias
       has settled (1.44 V at typical).
     - ``bias_startup`` prints ``ready_us`` (every corner); ``make
       startup`` at typical (finding 5) converts at 44.1 dB after the
       ramp.

3. Review of the fast vmain and the two-port trim
=================================================

The third DAC (design notes, section 3.9) and the trim of Rc against vmain's
measured time constant were reviewed by working cases through the array
copy at every locked corner and at 0 and 85 C and 1.62 and 1.98 V, an AC
copy of the DAC with OTA1 as its load, one-code step transients at typical
and slow_cold, an en step at slow_cold, and the loop calculation with the
array's readings. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 26
     - high
     - The Rc bypass pairs weaken as vcomp rises. At slow_cold (Cc code 26,
       Rc code 6) the series resistance is 924 Ohm with the drive at code
       0's level and 1667 Ohm at code 7's (511 to 670 Ohm at fast_hot), so
       the cancellation product on 6 to 7 steps is 1.65 to 1.70 times the
       trimmed one (transient, slow_cold). The loop calculation with Rc held
       at its code-7 value gives 18 to 34 dB at slow_cold.
     - Not fixed. A bypass whose conductance does not depend on vcomp's
       level (a lower vcomp range with nfet-only bypasses, or wider pairs
       with the trim counting their node capacitance) needs the array
       drawn again.
     - ``channel_tone`` at slow_cold (every corner in CI). Listed in
       ``signoff/pending`` (``rc_bypass_level``).
   * - 27
     - medium
     - The trim read the array's resistance from the drive side only. The
       bypass pairs put 0.26 to 0.99 pF on the inner Rc nodes, and the
       product that the cancellation sees was 1.12 to 1.33 times the one the
       trim set.
     - The trim reads both ports of the array copy at every Rc code and
       sets the product (2 R21 C21^2 - R22 C22^2) / C21 (first order of
       2 (1 + s tau_main) Y21 - Y22 = s Cs) nearest twice vmain's time
       constant, which a copy of the DAC with OTA1 as its load gives at
       the trimmed Cc code.
     - ``tests/test_capacitance_trim.py`` (a shunted pair with a known
       answer, readings swapped, a reverse reading of the wrong sign, a
       stand-in DAC through ngspice). Every channel run prints
       ``tau_main_ns`` and ``rc_product_ns``.
   * - 28
     - medium
     - The Rc codes are not binary: the bit steps are 132 to 192, 223 to
       302, 407 to 524 and 773 to 960 Ohm, and code 8 lies below code 7
       for Cc codes 15 to 27. The largest gap leaves the product 12 to
       16 % off at Cs 3.0 pF.
     - The trim measures all 16 Rc codes and takes the nearest product,
       so order does not matter. The step size stays.
     - ``tests/test_capacitance_trim.py`` (a code out of order is found).
   * - 29
     - medium
     - The loop calculation took Rc Cc = 2 tau_main less the buffer's
       resistance, which both taps share: 0.61 of the rule at its
       defaults.
     - Rc Cc = 2 tau_main.
     - ``tests/test_loop.py``.
   * - 30
     - low
     - With OTA1's input at its 0.3 pF end, the divider's step gain at
       5.6 MHz is 0.474 to 0.480 instead of 0.500, 8 to 10 % too much Cc.
       The row ``dac_ratio_mismatch`` reads DC levels only.
     - Not fixed. The trim's Cc rule reads Cs, and the loop calculation
       with this error still converts (39.5 to 43.9 dB).
     - None yet; the model, when built, takes the step gain from a block
       run.
   * - 31
     - low
     - With en low the divider and the vcomp buffer are off and vmain
       floats. At en, vmain settles through 67 kOhm into about 4.3 pF
       (about 290 ns), and at reset release (220 ns at slow_cold) it is
       90 to 450 mV off, depending on where it floated.
     - A copy of the divider at a tenth of its resistance sets vd while
       the channel is not ready, and the reference string, vg and the
       vcomp buffer are set with it (design notes, section 7.5). At reset
       release vmain - vcomp/2 is within 1.9 to 5.7 mV of its settled
       value.
     - Row ``dac_start_error`` (``reset_release``, every corner), rows
       ``tone_corners`` and ``tone_typical``.

4. Review of the start-up precharges
====================================

The precharges of design notes section 7.5 were reviewed, in the state
with a single reset signal, by working cases through ``reset_release``,
``bias_startup`` and scratch decks of the bias block and the DAC at the
locked corners: en low, short en-low pulses, OTA1's input offset with vg
tied to vmain, the element's ringing through reset and the off switches'
leakage in normal operation. The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 32
     - high
     - ``reset_release`` gave 11.9 and 10.9 mV of divider error at typical
       and fast_hot against 10 mV. While reset is high, vg's tie to vmain
       carries the element's ringing and OTA1's current into vmain's
       source (about 6.8 kOhm through the divider copy). With the tie held
       off the error fell to 4.5 mV.
     - ``precharge`` holds the divider copy, the reference copy and the
       Rab short 72 to 120 ns past reset, after the tie has opened. The
       error is now 1.9 to 5.7 mV.
     - Row ``dac_start_error`` (``reset_release``, every corner). A
       release moved across one element period is not run.
   * - 33
     - medium
     - With en low reset is high, so the precharge strings drew 75 uA at
       typical and 92 uA at fast_hot in power-down, against about 2 nA
       before.
     - ``precharge`` is low while en is low.
     - Row ``off_current`` (``reset_release``, every corner): 0.001 to
       0.65 uA.
   * - 34
     - low
     - With the delay capacitor at 1.8 pF and its discharge switch at
       0.42 um, an en-low pulse of 20 ns at slow_cold emptied it only to
       0.53 V, and reset was held for 85 ns after the bias returned
       instead of about 0.4 us. A 10 ns pulse gave no reset, as before.
     - The discharge switch is 6 um wide and the en inverter drives it
       within a nanosecond, so a 5 ns pulse empties the capacitor at
       slow_cold (design notes, section 2.2).
     - Row ``en_glitch_hold`` (``bias_startup`` with en-low pulses of 5,
       10, 20 and 40 ns, every corner and every crossed corner): the
       shortest hold is 0.85 to 0.90 of the hold after a 5 us power-down.
   * - 35
     - low
     - The divider copy's off rail switches leaked into vd at fast_hot and
       moved vmain - vcomp/2 by 3.9 mV at code 0 and 1.5 mV at code 7.
     - Each rail switch is a stacked pair. ``dac_levels`` at fast_hot
       gives a step ratio error of 0.050 % against 0.067 % before the
       precharges.
     - ``dac_levels`` (row ``dac_ratio_mismatch`` at typical with
       mismatch samples).

5. Review of the corners work
=============================

The corners work was reviewed by rerunning CI on a fresh clone, channel runs
at the three corners for both fits and both ends of the Cs range, tones at
other levels and frequencies, idle records, the loop calculation with a
code-dependent series resistance, and a reading of the model and trim plan
against its budgets. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 36
     - high
     - The compensation branch is not linear. The tone's second harmonic
       is -20.5 dBc at typical, -16.7 at slow_cold and -14.3 with Cs
       3.0 pF, and with the branch made ideal it falls to -27.6 dBc. The
       branch's series resistance follows the drive level (74, 199 and
       61 % over codes 0 to 7 at typical, slow_cold and fast_hot,
       extracted).
     - Rc split between the drive side (bits 0 and 1) and the vg side
       (bits 2 and 3), bypass pfets with switched wells, bit switches
       behind at most bits 0 and 1, Cc trimmed two codes under the least
       residual (design notes, section 8). The spread is 13.2, 14.4 and
       9.9 %, and the harmonic is -35.8 dBc at typical and -23.9 dBc at
       slow_cold (512 cycles). With OTA1 made ideal it falls from -28.9 to
       -41.4 dBc on a 128-cycle record at typical, so OTA1 is the next
       source.
     - Row ``rc_level_spread`` (``branch_resistance``, every corner,
       extracted), missed with three attempts in ``doc/attempts``;
       ``channel_tone`` prints ``hd2_dbc`` and ``hd3_dbc``; row
       ``no_tone_8_12``; ``make harmonics`` and ``make cs_sweep`` records
       in ``doc/runs``.
   * - 37
     - high
     - CI took 60 minutes on 8 cores and 269 minutes of CPU, and a CI
       machine may have two cores.
     - The channel decks run with KLU and a 200 ps maximum step (design
       notes, section 6.8), 10 instead of 15 minutes of one core each.
     - CI timed once under ``taskset -c 0,1`` on a fresh clone, the time
       in the README.
   * - 38
     - high
     - The ideal idle loop is silent (pattern 3, 4, 4, 3 with no in-band
       power), while the transistor channel's idle noise ranks the Cc
       codes. A model that idles silently ties across the stable window.
     - Open. The model must reproduce the transistors' idle noise against
       Cc code before the trim is built on it, and a tie fails
       ``trim_model``.
     - None yet; listed with the model in ``signoff/pending``.
   * - 39
     - high
     - Dynamic range as the peak tone over the idle noise divides by zero
       on a silent loop.
     - Open. Dynamic range is read from SNDR against input level.
     - None yet; listed with the model.
   * - 40
     - medium
     - Single 512-cycle records scatter by about 5 dB (40.8 to 45.7 dB
       over twelve seeds of the loop calculation).
     - Open. The model's figures are medians of 16 seeded records with
       their spread.
     - None yet; listed with the model.
   * - 41
     - high
     - The model would be compared with the transistors at typical alone,
       where the loop calculation with one Rc Cc per corner reports 42 to
       44 dB at slow_cold against 36.2 dB on transistors.
     - Open. The model carries the branch's resistance at each level and
       the DAC's step response, and every channel run prints its SQNR.
     - None yet; listed with the model.
   * - 42
     - medium
     - The signal transfer tilts from -3.2 dB at 3.3 MHz to +5 dB at
       6.8 MHz, where a -3 dBFS echo overloads the loop.
     - Open. The datasheet states the transfer and the largest stable
       input at 3, 5 and 7 MHz.
     - None yet; listed with the model and the datasheet.
   * - 43
     - low
     - The README's off_current row and trim, and the string DAC's
       comment on Rc Cc / (2 tau_main), overstated what holds.
     - They name the blocks held, the stopped clock, and the trim's
       element, supply and temperature.
     - None; documents only.
