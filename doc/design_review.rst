Design review
=============

We reviewed the plan before design by reading and arithmetic on the kit's model files, with no simulation. A
second reading of the plan raised one more case (R1), which we checked here by simulation. We then reviewed
the first closed loop from its netlists and short block runs (L1 to L12), and the revised plan once more
(P1 to P5). Next we reviewed the corners, the drawn tank, the controller and the model from the landed files,
with short runs at one corner each (T1 to T10), and the revised tank plan once more (Q1 to Q5). The
controller's timing, the jitter estimate and the datasheet came after that (U1 to U5), and a check of the jitter
estimate against the oscillator's pushing (V1).

Each finding names its failing case, its severity, the fix we took and the test or run that covers it. Where
that test belongs to a part that is not built yet, the finding names the part and stays in
``signoff/pending``.

Every figure here is from the transistor schematics, or from the fitted model where a row of the model is
named. Figures from ``vco_tune``, ``model``, ``loop`` and ``block_buffer`` come from the whole ``signoff run``
that ``.ci/run`` made of the revision that added them. Those marked development runs come from ``signoff sim``
of one bench at tt, ss and ff outside that run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The varactor's capacitance on vctrl (0.7 to 2.1 pF) was left out of C2, so the pole fell to about 4 MHz
       and the margin to 42 to 48°, while a model built from the filter alone passed.
     - serious
     - Pump 400 µA, filter R 5.33 kΩ, C1 56.7 pF, C2 3.78 pF of which 2.28 pF is MIM. The tank bench measures the
       capacitance on vctrl.
     - ``vco_tune.cvctrl_max_pf``; the model bench fits C(vctrl) at three temperatures and carries it into
       ``phase_margin``; ``model_overshoot`` in the loop bench. C2's MIM was cut later (L1).
   * - S2
     - The planned tuning curve forced a local gain of 0.47 of the chord at 0.4 and 1.4 V, giving 0.85 MHz and 45°
       at ff.
     - serious
     - Three varactor sections with staggered gate bias, local gain held to 0.88 to 1.12 of the chord.
     - ``vco_tune.gain_ratio_min`` and ``gain_ratio_max``, and ``bandwidth_low`` and ``phase_margin`` in the
       model bench. The oxide repair (L3) took the ratio to 0.41 to 1.26 at ss (CI of b7e760d). With the taps
       off the supply (T1, T2) the locked code is back to 0.77 to 1.24 at ss over both temperature extremes,
       and ``bandwidth_low`` is met at every corner (CI of ff2f106).
   * - S3
     - A pfet varactor with its diffusions on vctrl forms a channel above about 1.1 V at ss, so its gain collapses
       or reverses.
     - serious
     - Accumulation only: p+ diffusions on vss, wells on vctrl, L at least 0.5 µm.
     - ``vco_tune.slope_min_mhz_per_v`` over 0.2 to 1.6 V at every code (built).
   * - S4
     - R·C1 spreads 0.735 to 1.35 over the kit's corners and temperature, which left 49.4° at ss.
     - serious
     - The pump's unit current is PTAT plus V_GS/R through res_high_po, so I·R stays within ±10 %. The zero moved
       to ωc/ωz = 3.8.
     - The model bench prints the unit current times R at -40, 27 and 125 °C at every corner (51.3 to 55.8 mV);
       ``phase_margin``.
   * - S5
     - A ±4 % process allowance against a mostly-MIM tank with a ±12 % corner left the top code at 2.449 GHz at ss.
     - serious
     - Schematic codes span 2.18 to 2.70 GHz at typical.
     - ``tune_low`` and ``tune_high`` at every corner on the extracted tank: 2.064, 1.975 and 2.155 GHz, and
       2.700, 2.618 and 2.768 GHz at tt, ss and ff (CI of 0ccea62).
   * - S6
     - A short-window cold start fed the rows after trim, so bandwidth and margin passed or failed by chance.
     - serious
     - The rows use the code and icp of a cold start at the production windows.
     - The model bench takes the code and icp of cold starts at production windows at -40 °C, 125 °C and the
       corner's temperature. RTL case ``short_windows`` (code within 1, icp within 3).
   * - S7
     - ``locked`` stayed high when the feedback clock stopped.
     - serious
     - Window time-out sets ``lol``, comparators are read on reference-timed windows, and a watchdog on
       ``fb_clk`` covers a stopped reference.
     - RTL cases ``fb_stopped`` (``locked`` cleared in 332 cycles, ``lol`` set, no re-band) and
       ``ref_stopped`` (the watchdog clears ``locked`` 360 ns after the reference stops).
   * - M1
     - The high comparator at 1.45 V from a vdd ladder sat at 1.378 V at 1.71 V, inside the lock range.
     - minor
     - Thresholds at 0.19·vdd and 0.85·vdd.
     - Comparator block bench at ss and ff (``benches/blocks/wincmp.sp``).
   * - M2
     - The high comparator's input pair and the replica buffer's input left saturation at ff cold.
     - minor
     - Input stages chosen for their operating points, pfet_01v8_lvt in the buffer's PMOS half.
     - Pump block bench (replica tracking over 0.4 to 1.4 V) and comparator block bench.
   * - M3
     - At 1.4 V and 1.71 V the UP stack has 0.31 V, so 5 % UP/DN matching is unlikely.
     - minor
     - The mismatch is printed as a figure with a 10 % target; the spur stays far below its row.
     - ``block_pump`` gives 4.9 to 5.5 % over 0.4 to 1.4 V at 1.71 V. ``ref_spur`` (``pump``, 5 mismatch
       samples a corner): -72.1, -75.3 and -72.2 dBc worst at tt, ss and ff (CI of b7e760d).
       ``pump_mirror`` holds each UP and DN output to its setting: 3.97, 5.58 and 4.26 % worst, with UP/DN
       mismatch 4.84, 6.41 and 5.08 % (CI of b7e760d).
   * - M4
     - The tank had no vdd, so off-state bank switches could not be pulled up.
     - minor
     - ``vdd`` is a port of ``tank``.
     - ``vco_tune`` at ss (built).
   * - M5
     - Half a step at MIM high plus one 1024-cycle count used the whole vctrl margin.
     - minor
     - The final decision uses a 4096-cycle count.
     - RTL cases ``code_boundary_lower`` and ``code_boundary_upper`` (0.47 and 0.53 of a step).
   * - M6
     - In lock the enable synchroniser can sample in its aperture, so counts dither by one.
     - minor
     - Lock accepts 256 ± 1.
     - RTL case ``coincident_edges`` (40 of 40 windows locked with ±1 ps of dither).
   * - M7
     - The bias's power-down input had no driver.
     - minor
     - The logic drives ``pd`` from a register bit. Until then the decks tie it low.
     - ``pd`` is bit 0 of the CONTROL register, 0 after reset. RTL case ``override`` checks that power-down holds
       the sequencer. The analog decks still tie ``pd`` low.
   * - M8
     - The hold voltages are ratioed to vdd, so they are 0.9, 0.6 and 1.2 V only at nominal supply.
     - minor
     - Not changed. The IP has no bandgap and the supply ratio is the stablest voltage on chip. The effect is
       carried in the vctrl and gain budgets.
     - ``temp_vctrl_low`` and ``temp_vctrl_high`` (``vco_temp``, extracted tank): 0.739 to 1.224 V over tt, ss
       and ff (CI of b7e760d). The supply ratio also makes vdd act on the tuning through the varactor taps
       (T8).
   * - M9
     - The closed-loop -3 dB point is about 1.6 times the open-loop unity-gain frequency.
     - minor
     - Bandwidth is defined as the open-loop unity-gain frequency.
     - Row definitions of ``bandwidth_low`` and ``bandwidth_high``.
   * - M10
     - Trim quantization is about ±3 %, not ±2.5 %.
     - minor
     - The gain table carries ±3 %.
     - The model bench prints the logic's icp beside the ideal one from the same fitted curve; they agree within
       one count.
   * - M11
     - Trap at 50 steps a cycle lowers the tank frequency by 0.13 %.
     - minor
     - Frequency rows ran at 100 steps a cycle. To fit the whole run's CPU budget, ``vco_tune`` now runs at 50
       steps (8 ps), which reads about 0.1 % low against margins of 6 to 12 % on its rows. Its supply-pushing
       pair keeps 100 steps. The loop's preset search runs at the loop's own 50 steps.
     - ``benches/vco_tune.sp`` and ``benches/vco_preset.sp``.
   * - M12
     - The benches sum to about 225 CPU minutes with faults, so CI lands near 35 to 45 minutes.
     - minor
     - Accepted inside the 120-minute limit. Benches share no results. The project holds itself to 200 CPU
       minutes for the whole run, faults included.
     - CI time of each landing and the CPU seconds each bench prints: the sum is given with each landing (see P1).
   * - M13
     - Counters sized to their windows wrap at the exact target.
     - minor
     - 11, 13 and 9 bits or more, saturating.
     - 14-bit saturating counters. RTL case ``count_above_target`` (257 keeps lock, 259 and 253 raise ``lol``).
   * - M14
     - round(K / difference) in one 10 ns cycle fails slow-corner timing.
     - minor
     - A divider over several cycles.
     - The divider takes two cycles a quotient bit (T4). ``flow_setup`` in the ``flow`` bench.
   * - M15
     - C1 carries up to 0.3 V into the release unless the hold lasts about 6·R·C1.
     - minor
     - The sequencer holds for 3 µs.
     - The hold lasts 320 cycles (RTL case ``release_hold`` measures 341). The model bench prints vctrl at release.
   * - M16
     - 1.5 µs left 2 to 4 % of the step still settling at ff.
     - minor
     - 2.5 µs before the step, a +0.5 % step.
     - Replaced by L7: the loop starts 0.5 % fast with 0.5 ns of phase error and runs a fixed count past the
       model's settling.
   * - M17
     - A start-up point that aborts could drop out of a minimum, and a sweep clamped at 0.4 or 1.4 V passes at
       equality.
     - minor
     - Failed points fail the figure; ``vco_temp`` sweeps 0.2 to 1.6 V and fails on a missing crossing.
     - ``tests/test_tune.py`` (failed and missing points), ``tests/test_start.py`` and ``tests/test_temp.py``
       (missing points, no crossing, a falling crossing).
   * - R1
     - The varactor gates are AC-coupled and biased through resistors, so vctrl to frequency carries
       (1+sR·Cc)/(1+sR·(Cc+Cv)). With 30 kΩ, 0.5 pF and 0.25 pF this is 6° of lag at 2.5 MHz, which would take
       the worst margin below 50° while a model with a static f(vctrl) still passed.
     - serious for the plan; not seen in this design
     - The gate bias network is low impedance (670 Ω gate resistors on a ladder of about 0.5 kΩ taps), so the
       pole sits near 40 MHz. ``benches/vco_fm.sp`` measures 0.17, 0.53 and 0.87° of lag at 1, 2.5 and 4 MHz at
       tt on the schematic (a run outside signoff), gain flat at 142 MHz/V. The gate resistors were raised to 2 kΩ
       later (L4).
     - ``vco_fm`` at tt, ss and ff; the model bench fits its bias pole and zero at every corner and temperature and
       ``model/loop.py`` carries it.
   * - L1
     - The filter's pole stood 10 to 12 times its zero once the tank's 2.8 to 3.9 pF on vctrl was counted, which
       left 48.8° at ss and 0.4 V at the top crossover.
     - serious
     - C2's MIM cut from 2.28 to 1.475 pF, so that the pole is 16 times the zero at the locked point at tt with
       the tank counted (2.26 pF at 0.87 V on the oscillator as repaired for L3). R and C1 unchanged. With the
       extracted tank (1.3 pF more on vctrl) C2's MIM went down to 0.2 pF and C1 up to 62.4 pF.
     - ``model/loop.py`` in the model bench prints ``pole_zero_factor`` at lock and its minimum over 0.4 to 1.4 V,
       and ``phase_margin`` takes C2 at each vctrl from the same corner's fit. On the extracted tank (CI of
       0ccea62) the minimum is 13.9, 15.8 and 12.1 at tt, ss and ff, and the margin 53.9, 53.5 and 52.1°.
   * - L2
     - The buffer gave no output at 0.175 V a side at ss and ss cold, while the start row accepts 0.15 V.
     - serious
     - Two AC-coupled low-Vt gain stages a side, a self-biased slicer, latches after full swing.
     - The project's row ``buffer_clock`` (``block_buffer.amp_min_v`` at most 0.15 V): 0.10 V at tt, ss and ff,
       and at every crossing of ``make crossings``. The row ``start``: ``vco_start`` loads the core with the buffer
       and the ADC load and counts a point without a rail-to-rail ``clk_adc`` as zero. On the extracted tank it
       gives 0.705, 0.421 and 1.025 V at tt, ss and ff (CI of 0ccea62), and 0.313 V at ss cold in
       ``make crossings``.
   * - L3
     - Off bank switch nodes reached 2.45 to 2.55 V against a grounded gate, the top varactor gates 2.18 V.
     - serious
     - Off switch nodes parked at vdd/2, top tap at 1.25 V, a flatter ``i_vco``, tail at 85 times its diode.
       The top tap is now 1.45 V from the taps' own reference, with section c's diffusions on tap_d (T1).
     - The project's row ``oxide`` and its goal (``vco_tune.oxide_max_v`` at most 1.98 V): 1.829, 1.746 and
       1.924 V at tt, ss and ff on the extracted tank (CI of ff2f106). The amplitude spans 0.33 to 1.24 V.
   * - L4
     - 670 Ω gate resistors cost a third of the tank's Q.
     - serious
     - 2 kΩ gate resistors: tank Q at 2.4 GHz from 6.6 to 8.2 with the coil at tt, lag at 2.5 MHz under 1°.
     - ``vco_fm`` at tt, ss and ff (0.79 to 0.89° at 2.5 MHz, schematic tank) and ``vco_tune.q_total`` (7.8,
       7.0 and 8.6 on the extracted tank, and 6.9, 6.1 and 7.9 with its carried series resistance, CI of
       b7e760d, T10); the model bench fits the bias pole and zero at every corner and
       ``model/loop.py`` carries it.
   * - L5
     - The replica buffer had 43 to 48° of margin, and its 100 µA sink was below the largest pump current.
     - moderate
     - 3 pF Miller capacitor with about 1.4 kΩ, a sink of 76 pump units (1.2 times code 63).
     - The project's row ``replica_margin`` and its goal (``model.replica_pm_min_deg`` at least 60°), from the AC
       run inside the model bench at every corner: 76.4° worst in development runs.
   * - L6
     - The ladder taps had no decoupling, and +20 mV on vdd moved code 16 by -62 MHz/V.
     - moderate
     - A 10 pF MIM on each tap.
     - ``vco_tune`` prints the supply pushing within 1 ns of a step and from the operating point at the higher
       supply: -68, -51 and -68 MHz/V, and -32, -17 and -44 MHz/V, at tt, ss and ff (CI of ff2f106). The taps
       now come from their own reference, and the pump bench applies reference-rate ripple to vdd (T8).
   * - L7
     - CI took 58 to 67 minutes, most of it three 50-minute transistor loops.
     - moderate
     - One transistor run per corner serves the lock rows and the comparison with the model. It starts 0.5 %
       fast with 0.5 ns of phase error and ends 1.5 times the model's settling plus 30 cycles later. tt runs the
       whole transistor loop. ss and ff run the two-run form.
     - The loop bench's printed CPU seconds and the CI wall time.
   * - L8
     - The pump gave almost no current for 200 to 300 ns after enable.
     - moderate
     - Mirror gates kept on the diodes. The legs follow their icp bits alone and run into the replica node
       while the pump is held, and enable acts in the first gate of each steering pair, so enable moves no
       leg drain and does not kick the shared mirror gates.
     - ``block_pump`` (0.25 to 0.55 ns to 90 %, and the current stays within 0.9 % of its final value from
       2 ns after enable on, at tt, ss and ff).
   * - L9
     - The pump put -44 fC a cycle on vctrl at zero phase error.
     - moderate
     - Make-before-break drive of the steering switches.
     - ``block_pfd_pump_lpf`` (-12.9, -15.7 and -14.2 fC at tt, ss and ff with the reset overlap lengthened
       to 265 to 400 ps so that the pump's gain near lock is Icp); the model bench fits it at three
       temperatures.
   * - L10
     - A cap_mim_m3_2 stacked over a cap_mim_m3_1 shares met4, but both C1 halves were wired mid to vss.
     - minor
     - The m3_2 half is reversed, so mid sits on the shared met4.
     - The netlist against the kit's terminal order now; LVS once the filter is drawn.
   * - L11
     - The divider bench asked 2.9 GHz at ss, not 1.15 times the corner's top frequency.
     - minor
     - The bench asks 3.29, 3.19 and 3.40 GHz at tt, ss and ff.
     - ``block_divider`` (``div_ok`` at every corner, schematic).
   * - L12
     - The tuning bench fed the core an ideal 10 µA and 25 fF a side.
     - minor
     - ``vco_tune`` drives the core from the bias block with the buffer and the ADC load, and the tank is the
       extracted one, so the wire estimate is gone.
     - ``vco_tune``.
   * - P1
     - The benches summed to about 280 CPU minutes, about 140 minutes on a 2-core machine.
     - serious
     - Two-run form at ss and ff, thin block measurements in the model, faults aimed at short benches.
     - The CPU seconds each bench prints, with the sum given at each landing. The timed tool runs of both
       configurations and four faults took 193 CPU minutes in the CI of 0ccea62, and 311 in the CI of 56bac7d,
       which added the flow and noise benches. The whole ``.ci/run`` took 317 CPU minutes for 56bac7d, 209.5
       for 9d2b006 and 198.5 for 72244aa. The two runs of ``signoff run`` took 167.2 CPU minutes for e45bb15
       against the budget of 200 (168.8 for the whole ``.ci/run``), and 170.4 for b28d74b. For b7e760d they
       took 84.7 CPU minutes (85.4 for the whole ``.ci/run``), with unchanged benches about 2.5 times cheaper
       than for e45bb15. ``make test`` now holds their sum to the budget.
   * - P2
     - A settling run fully on the model would compare the model with itself.
     - serious
     - The settling run keeps the PFD, pump, filter, bias and comparators on transistors; only the oscillator and
       dividers are behavioural.
     - ``benches/loop_settle.sp`` in the loop bench at ss and ff.
   * - P3
     - An SDC with the reference alone leaves the feedback counters untimed.
     - serious
     - The feedback clock gets its own 8 ns clock, asynchronous, with bounded synchroniser paths.
     - ``flow/pll_ctrl.sdc`` and the ``flow`` bench in the whole run: an unconstrained endpoint at either
       corner fails the bench, each crossing is bounded, with the groups' ``-allow_paths`` so that a crossing
       left without a bound is timed as synchronous.
   * - P4
     - The locked vctrl reaches its window edges only after the full drift on a code trimmed at the other
       temperature extreme.
     - serious
     - Bandwidth and margin take the worst over trim at either extreme with operation at the other, from blocks
       measured at both.
     - ``model/loop.py`` in the model bench (prints where the worst occurs).
   * - P5
     - The review's worst cases (smallest amplitude at ss cold, largest oxide at ff hot) are crossings, not CI
       corners.
     - moderate
     - The crossings run with the corner benches, and a failing case is kept as a row on a short bench.
     - ``make crossings`` runs each block's shortest bench at four crossings on the extracted tank and writes
       ``doc/crossings.rst``; ``vco_start`` gives 0.313 V at ss cold, where the core takes 103 ns to start.
   * - T1
     - The planned fix for ``bandwidth_low`` (top tap at 1.45 V) takes the top varactor section's gate to about
       2.09 V against its own diffusions at ff cold, because the ladder is a fraction of vdd.
     - serious
     - Varactor taps from a supply-independent reference (``circuits/tapref.spice``). The bias block's pump
       reference current times the same poly gives 0.9 V, which is low-pass filtered and buffered by a
       follower that drives the top of the ladder. The top tap then sits at 1.45 V over corners and supply.
       Section c's diffusions sit on their own tap (tap_d, 0.15 V). No regulated tail was needed, because the
       largest oxide is a bank switch's, and section c's gate reaches 1.80 V against its diffusions at ff
       (development run on the extracted tank).
     - The ``oxide`` row and its goal in ``vco_tune``: 1.829, 1.746 and 1.924 V at tt, ss and ff (CI of
       ff2f106). The crossings at ff cold and hot are to be rerun on the final blocks (``signoff/pending``,
       corner_crossings).
   * - T2
     - No trim law closes ``bandwidth_low`` at ss: the local gain falls to 0.36 of the chord at 1.4 V and
       125 °C.
     - serious
     - The flat tuning curve of T1's taps: the locked code's local gain over the chord stays within 0.82 to
       1.17, 0.77 to 1.24 and 0.83 to 1.13 at tt, ss and ff over the corner's temperature and both extremes.
       The filter's R came down 3 % and C1 went up 20 % for margin on the new curve; the trim constant is
       unchanged.
     - ``bandwidth_low`` 1.169, 1.132 and 1.262 MHz, lowest at 1.4 V trimmed at -40 °C and run at 125 °C;
       ``bandwidth_high`` 2.37, 2.50 and 2.28 MHz; ``phase_margin`` 54.2, 52.3 and 55.3°, lowest at 0.4 to 0.5 V
       trimmed at 125 °C and run at -40 °C (model, CI of ff2f106). The own rows ``gain_ratio_low`` and
       ``gain_ratio_high`` with their goals hold the band of 0.5 to 1.3.
   * - T3
     - The pump-gain figures near lock came from a bench with 0.25 pF on vctrl where the loop has 2.8 to 7 pF,
       and the reset overlap was set on them. The overlap is the pump's noise duty.
     - serious
     - ``block_pfd_pump_lpf`` carries the tank's capacitance on vctrl at the locked point, and the figures in
       ``doc/failures.rst`` and ``doc/crossings.rst`` are corrected. The gain near lock is 1.08, 1.23 and 1.01
       times the bench's own Icp at tt, ss and ff, and 0.94 to 1.62 at the crossings (development runs). The
       noise bench takes the pump's noise duty from the steering current's pulse. The overlap is then retuned
       on that bench: the pump's switch drive and the phase detector's outputs are faster and the reset
       resistor is 18 µm, the shortest that holds the gain at ss. The overlap is 296 to 315, 347 to 371 and
       249 to 262 ps at tt, ss and ff, against the plan's aim of 150 to 250 ps (``signoff/pending``,
       pfd_reset_delay), and the crossings are not rerun on these blocks.
     - The project's row ``pump_gain_near_lock`` (0.85 to 1.15, five samples at every corner, on the pump
       bench, with a goal): 1.00 to 1.02, 1.08 to 1.10 and 0.91 to 0.97 (development runs of c8ea9a8);
       ``block_pfd_pump_lpf`` prints the overlap and the gain; the ``noise`` bench.
   * - T4
     - The controller's decisions and the trim divider took more than one 10 ns reference cycle at the slow
       corner (-6.81 ns after the flow's repair).
     - serious
     - Window targets held as registers, a finished count only captured with its comparisons and the decision
       taken over the next cycles, the lock window likewise, the divider at two cycles a quotient bit with a
       16-bit remainder. No multicycle or false path.
     - ``flow_setup`` in the ``flow`` bench: +0.91 ns of setup and +0.09 ns of hold at the worse of the slow
       and fast corners, no violation (CI of b7e760d).
   * - T5
     - At ss and ff the settling run uses the model's own oscillator, so the model is never compared with the
       transistor oscillator in motion.
     - serious
     - The loop bench runs the transistor oscillator in motion at every corner against ``osc.va`` driven by
       the same steps (bias, taps, buffer and divider at the locked code, vctrl stepped 100 mV up and down
       with 50 ns holds). It fits local gain, pole, zero and capacitance on vctrl to both alike. The ten
       transistor cycles compare the size of the vctrl correction with the model's step from the same start
       (within 25 %). The two-run form prints its settling figures as the settling run's (``settle_run_``).
     - The own row ``model_motion`` (at most 10 %) reads 71.5, 5.1 and 79.1 % at tt, ss and ff (CI of
       ff2f106). It is missed at tt and ff in the pole and zero, whose fit is ill-conditioned where they lie
       within about 15 % of each other, while gain and capacitance agree within 2.4 and 1.3 %
       (``signoff/pending``). The ten cycles' correction is within 8.1 and 7.9 % of the model's at ss and ff.
   * - T6
     - ``locked`` never came back after a stopped reference whose stop fell in the lock counter's arm phase.
     - moderate
     - The lock run count is cleared with ``locked``.
     - RTL cases with the reference stopped in each phase of the feedback counter, a register override during
       calibration and a trim quotient of 64 to 126 (``logic`` and ``logic_rtl``).
   * - T7
     - The jitter estimate left out the replica buffer's noise shared through the steering nodes, took the
       pump's noise duty from the logic overlap and assumed a flat -150 dBc/Hz reference.
     - moderate
     - The noise bench measures the steering nodes' capacitance and the current pulse, carries the replica's
       noise, and takes the plan's reference profile as a stated assumption.
     - The ``jitter`` row in the ``noise`` bench: 0.570 ps at tt, with the replica's share 13.5 %, the pump's
       noise duty 3.1 to 3.3 % and the reference 8.6 % (CI of b7e760d).
   * - T8
     - The taps are fractions of vdd, so vdd acts on the tuning (-51 to -76 MHz/V), and no bench applies
       reference-rate ripple on vdd.
     - moderate
     - The taps come from the supply-independent reference (T1). The pump bench applies 10 mV of sine at
       100 MHz to every block's vdd and gives the reference spur from the oscillator's FM and AM and the pump's
       vctrl ripple, and ``vco_tune`` prints the pushing within 1 ns of a step, after 32 ns and from the
       operating point at the higher supply.
     - The own row ``supply_spur`` with its goal reads -43.5, -44.0 and -43.6 dBc at tt, ss and ff (worst
       sample, CI of ff2f106). The pushing is -68, -51 and -68 MHz/V within 1 ns and -32, -17 and -44 MHz/V
       static, now set by the core. At the ADC clock the buffer's delay modulation gives -32 to -37 dBc
       (``signoff/pending``, supply_spur_adc).
   * - T9
     - The spur bench typed in code 8 at ss, where the loop chose 7.
     - minor
     - The spur bench takes its code by the sequencer's own search at vdd/2, measured in the bench.
     - ``pump`` at every corner: code 10 at ss in every sample, and 13 to 15 at tt and 16 to 18 at ff across
       the mismatch samples (CI of b7e760d).
   * - T10
     - The drawn tank's buses (1.6 µm metal4 strips 570 µm long, the coil fed at one end) cost most of its Q,
       which the capacitance-only extraction hides: Q falls from 8.5 to about 1.4 with their resistance, and
       the oscillator then does not start.
     - serious
     - The tank is redrawn around the coil's feed: fixed MIM halves and coupling capacitors at the feed, the
       bank's largest bits next, outp and outn as metal4 and metal5 straps 28.4 µm wide at the feed and
       8.2 µm over the bank, varactor gates contacted at both ends and wide vctrl returns between the rows.
       ``layout/bus_resistance.tcl`` computes the series resistance from the script's geometry record and
       the kit's sheet, cut and device resistances, and every bench carries it (``circuits/tank_buses.spice``).
       The core's PMOS pair is low-Vt and its tail 3.0 mA, so the start holds with that resistance at both
       temperature extremes.
     - ``vco_start`` at both temperature extremes with the carried resistance, and ``vco_tune`` printing the
       tank's Q with and without it. In the CI of b7e760d the smallest start is 0.560 / 0.361 / 0.733 V at
       tt / ss / ff (0.737 / 0.484 / 0.959 V at -40 °C), and the carried resistance takes the tank-and-coil Q
       at the locked code from 7.78 to 6.94 at tt, 7.04 to 6.06 at ss and 8.64 to 7.94 at ff, over the plan's
       3 % (``signoff/pending``, tank_series_resistance).
   * - Q1
     - A varactor tap fed by a bias current through poly is slow (0.6 to 1.9 µs), which puts a doublet inside
       the loop and drags the taps in the tuning benches.
     - serious
     - The filtered reference is buffered by a two-stage follower (11 to 35 MHz of loop bandwidth, at least
       58°) into a ladder of 1.9 kΩ (0.75 mA) with 10 pF on each of its four taps.
     - ``vco_tune``, ``vco_temp`` and the model's tuning deck print each tap's largest departure from its
       operating point over the vctrl staircase: at most 19.9, 14.3 and 18.0 mV on the top tap and 7.6 mV on
       the others in ``vco_tune`` at tt, ss and ff (CI of ff2f106). The motion check (T5) sees the rest.
   * - Q2
     - A fast tap taken straight from the bias block adds 0.25 to 2 ps of jitter.
     - serious
     - The low-pass (6.9 MΩ, 3 pF, 7.7 kHz) sits ahead of the follower, and the follower's first stage runs
       at 100 µA, which gives 10 nV/√Hz at 1 MHz on tap_b.
     - The ``noise`` bench carries the taps' reference, filter, follower and ladder as a source of their own:
       0.099 ps, 2.7 % of the variance, in a jitter estimate of 0.607 ps (CI of ff2f106).
   * - Q3
     - The taps are still charging when the band search starts, so the search can end one code high.
     - serious
     - The controller asserts ``tap_pre`` through its 128 cycles of bias settling, which shorts the filter's
       resistor so that the filter settles through the reference's own resistance. The filter is 3 pF with
       6.9 MΩ, because 8 pF left 1.5 % at ss.
     - The RTL case ``tap_precharge`` (``logic``); ``block_tapref`` from power-up, with the taps within
       0.012, 0.020 and 0.019 % at 3.28 µs at tt, ss and ff; the model's cold starts, whose first count
       starts at 5.49 µs with the taps within 1.6e-6 of their value, under 0.0003 of a count (model, CI of
       ff2f106).
   * - Q4
     - No bench would see a regulated amplitude, and the moved diffusions may make it unnecessary.
     - moderate
     - The oxide is held by the taps and section c's diffusion node, so no regulated tail was added and no
       bench needs a held state. The buffer's duty at the smallest amplitudes is left to U5.
     - The ``oxide`` row (T1) and ``vco_start`` at both temperature extremes: 0.559, 0.360 and 0.733 V at
       tt, ss and ff (CI of ff2f106).
   * - Q5
     - The buses' resistance needs the metal's temperature coefficient and each unit's via stacks, and a check.
     - moderate
     - The calculation takes each layer's sheet or cut resistance and its tc1 and tc2 from the kit's files,
       counts every unit's plate, via and contact stack, and carries the switches' drain diffusion, the
       varactors' gate poly and their n-well return, which neither the kit's models nor the extraction hold.
       We compared Magic's resistance extraction once outside CI (``make bus_rc`` on the layout of commit
       534ac8c, tt, code 12, 0.9 V, tank alone). It gave 1.284 Ω and Q 30.3 capacitance-only, 1.870 Ω and Q
       20.8 with the carried resistance, and 2.629 Ω and Q 14.9 in Magic's extraction. Of Magic's extra
       1.345 Ω, 1.075 Ω sits on the bank's switch nodes, 91 % of it an artefact, because Magic ties each drain
       to one point of the gate edge (91 Ω a unit side against 8.3 Ω with the current spread along the gate).
       The varactor gates take 0.151 Ω (each finger joined to one contact only), outp and outn 0.064 Ω and
       vctrl 0.061 Ω. Magic has no n-well resistance, which is 35 % of what is carried. The calculation
       weights every bank unit as on, so it carries more than the code 12 figure needs.
     - The calculation's tests (``tests/test_bus_resistance.py``), ``make buses_check`` in every run, and
       the recorded comparison.
   * - U1
     - The transistor run ended 1.25 times the model's settling plus the judged cycles, and each settling was
       read against its own run's last offset, so a transistor loop slower than that was read on a truncated
       tail and ``model_settling`` could pass while the window had not settled.
     - serious
     - The transistor run ends the 20 judged cycles after 1.5 times the model's settling, in both forms. A
       judged window whose first and last five offsets differ by more than 1 ps prints
       ``window_settled = 0`` and no lock figure, so the lock rows fail. The whole transistor loop now
       simulates its free running once, in the same run, to pay for the longer run.
     - ``tests/test_lock.py`` and ``tests/test_step.py``: the review's tail (5 ps, 330 ns, true settling
       1610 ns) reads 1490 ns (26 %, the row fails) and drifts by 1.43 ps; the transistor loop 1.13 and 1.45
       times slower and 0.90 and 0.77 times faster than the model gives the row's right verdict. The loop
       bench prints ``drift_ps``: 0.33, 0.044 and 0.029 ps at tt, ss and ff, all settled (CI of da5fdb3).
   * - U2
     - No planted fault moved a row of the model, because the pump's mirror fault was retargeted to the
       project's own schematic row.
     - serious
     - The fault ``pump_unit_mirror_margin`` plants the same patch (the pump's reference diode at half a
       unit, so every leg copies twice its current) against ``phase_margin``. The mirror entry stays.
     - The faults of the whole run: the patched model bench gives a phase margin of 42.3, 39.2 and 46.0° at
       tt, ss and ff against the row's 50°, so the fault is caught at every corner (CI of da5fdb3, 1085 CPU s).
   * - U3
     - The oscillator's slow noise was taken on the density summed over devices, so sources of opposite
       effective sensitivity cancel or add wrongly.
     - moderate
     - ``meas/noise.py`` takes the slow noise per group of one effective sensitivity (each cross-coupled
       device, the tail, the tail's mirror, the bias block, each varactor section, the bank, the taps,
       the coil, the buses and the buffer). Each group's current is weighed by its own node's
       sensitivity over the cycle, with the pair's signs from AC probes, and the groups add in squares. The
       tail path's slow noise goes through the carrier's pushing instead (V1).
     - ``tests/test_noise.py`` (two devices of opposite sensitivity add in squares, one group keeps the closed
       form) and the ``noise`` bench: -98.8 and -137.1 dBc/Hz at 1 and 10 MHz, figure of merit 159.1 dB at
       1 MHz, jitter estimate 1.043 ps (whole run of f43de6a, schematic).
   * - U4
     - The pending list still held plan figures that the plan no longer states, and the tuning bench reads
       bits 2 to 4 of the bank before their switch nodes settle.
     - minor
     - The pending list follows the plan. The tuning bench holds the common mode of each bit's switch nodes
       at its operating point through the oscillator's start and the first point, lets go with the 0.3 V
       step, and prints the largest departure of a switch node from that point over the read windows.
     - ``vco_tune.bank_departure_max_mv``: 13.6, 11.8 and 12.5 mV at tt, ss and ff, all after the
       0.6 V jumps of the ends sweep, against 15 to 40 mV unsettled before (development runs).
   * - U5
     - The duty row held on its ten samples, but at ss the samples' mean plus three σ was 56.6 %, so about 2 %
       of parts would leave 45 to 55 %.
     - serious
     - The slicer's inverters sit on 2 µm NMOS and 4.4 µm PMOS fingers, which centres the trip point and cuts
       the kit's narrow-device mismatch, and the bench drives the buffer at the drawn tank's smallest start
       amplitudes (0.180 V a side at ss). The project's row ``duty_yield`` holds the ten samples' mean less and
       plus three σ within 45 to 55 % at every corner, with a goal on it.
     - ``duty_yield`` on the ``buffer`` bench: mean 50.05, 50.83 and 49.82 % with σ 0.34, 0.49 and 0.23 at tt,
       ss and ff, so 49.0 to 52.3 % within three σ (whole run of f43de6a, schematic).
   * - V1
     - The estimate carried two thirds of the tail gate's pushing (0.83 against 1.31 MHz/mV), so jitter read
       1.04 ps, not 1.51.
     - serious
     - Tail path through the measured pushing; its gate filter at 12 kHz, precharged.
     - ``tail_pushing``, ``jitter``.
