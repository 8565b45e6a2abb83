Design review
=============

The plan was reviewed before design by reading and arithmetic on the kit's model files, with no simulation.
A second reading of the plan raised one more case (R1), checked here by simulation.
Each finding below names its failing case, its severity, the fix taken, and the test or run that covers it.
Where that test belongs to a part that is not built yet, the part is named and the item stays in
``signoff/pending``.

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
     - ``vco_tune.cvctrl_max_pf`` (built); ``phase_margin`` and ``model_overshoot`` wait for the model.
   * - S2
     - The planned tuning curve forced a local gain of 0.47 of the chord at 0.4 and 1.4 V, giving 0.85 MHz and 45°
       at ff.
     - serious
     - Three varactor sections with staggered gate bias, local gain held to 0.88 to 1.12 of the chord.
     - ``vco_tune.gain_ratio_min`` and ``gain_ratio_max`` (built); ``bandwidth_low`` and ``phase_margin`` wait for
       the model.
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
     - The loop bench prints ``ir_v`` at every corner (built); ``phase_margin`` waits for the model.
   * - S5
     - A ±4 % process allowance against a mostly-MIM tank with a ±12 % corner left the top code at 2.449 GHz at ss.
     - serious
     - Schematic codes span 2.18 to 2.70 GHz at typical.
     - ``tune_low`` and ``tune_high`` at every corner (built), again after layout (not drawn yet).
   * - S6
     - A short-window cold start fed the rows after trim, so bandwidth and margin passed or failed by chance.
     - serious
     - The rows use the code and icp of a cold start at the production windows.
     - Model bench and a logic-bench case with short windows (model and logic not built yet).
   * - S7
     - ``locked`` stayed high when the feedback clock stopped.
     - serious
     - Window time-out sets ``lol``, comparators are read on reference-timed windows, and a watchdog on
       ``fb_clk`` covers a stopped reference.
     - Logic-bench cases with ``fb_clk`` and ``clk_ref`` stopped (logic not built yet).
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
     - Pump block bench; ``ref_spur`` bench not built yet.
   * - M4
     - The tank had no vdd, so off-state bank switches could not be pulled up.
     - minor
     - ``vdd`` is a port of ``tank``.
     - ``vco_tune`` at ss (built).
   * - M5
     - Half a step at MIM high plus one 1024-cycle count used the whole vctrl margin.
     - minor
     - The final decision uses a 4096-cycle count.
     - Logic-bench case near a code boundary (logic not built yet).
   * - M6
     - In lock the enable synchroniser can sample in its aperture, so counts dither by one.
     - minor
     - Lock accepts 256 ± 1.
     - Logic-bench case with coincident edges (logic not built yet).
   * - M7
     - The bias's power-down input had no driver.
     - minor
     - The logic drives ``pd`` from a register bit. Until then the decks tie it low.
     - Logic bench (not built yet).
   * - M8
     - The hold voltages are ratioed to vdd, so they are 0.9, 0.6 and 1.2 V only at nominal supply.
     - minor
     - Not changed. The IP has no bandgap and the supply ratio is the stablest voltage on chip. The effect is
       carried in the vctrl and gain budgets.
     - ``temp_vctrl_low`` and ``temp_vctrl_high`` (bench not built yet).
   * - M9
     - The closed-loop -3 dB point is about 1.6 times the open-loop unity-gain frequency.
     - minor
     - Bandwidth is defined as the open-loop unity-gain frequency.
     - Row definitions of ``bandwidth_low`` and ``bandwidth_high``.
   * - M10
     - Trim quantization is about ±3 %, not ±2.5 %.
     - minor
     - The gain table carries ±3 %.
     - Model bench (not built yet).
   * - M11
     - Trap at 50 steps a cycle lowers the tank frequency by 0.13 %.
     - minor
     - Frequency rows run at 100 steps a cycle. The loop's preset search runs at the loop's own 50 steps.
     - ``benches/vco_tune.sp`` and ``benches/vco_preset.sp`` (built).
   * - M12
     - The benches sum to about 225 CPU minutes with faults, so CI lands near 35 to 45 minutes.
     - minor
     - Accepted inside the 120-minute limit. Benches share no results.
     - CI time of each landing.
   * - M13
     - Counters sized to their windows wrap at the exact target.
     - minor
     - 11, 13 and 9 bits or more, saturating.
     - Logic-bench case one count above the target (logic not built yet).
   * - M14
     - round(K / difference) in one 10 ns cycle fails slow-corner timing.
     - minor
     - A divider over several cycles.
     - ``flow_setup`` (flow not built yet).
   * - M15
     - C1 carries up to 0.3 V into the release unless the hold lasts about 6·R·C1.
     - minor
     - The sequencer holds for 3 µs.
     - Model cold start (model not built yet).
   * - M16
     - 1.5 µs left 2 to 4 % of the step still settling at ff.
     - minor
     - 2.5 µs before the step, a +0.5 % step.
     - Loop bench (the settling run is built; the frequency step comes with the model comparison).
   * - M17
     - A start-up point that aborts could drop out of a minimum, and a sweep clamped at 0.4 or 1.4 V passes at
       equality.
     - minor
     - Failed points fail the figure; ``vco_temp`` sweeps 0.2 to 1.6 V and fails on a missing crossing.
     - ``tests/test_tune.py`` (failed and missing points); ``vco_temp`` not built yet.
   * - R1
     - The varactor gates are AC-coupled and biased through resistors, so vctrl to frequency carries
       (1+sR·Cc)/(1+sR·(Cc+Cv)). With 30 kΩ, 0.5 pF and 0.25 pF this is 6° of lag at 2.5 MHz, which would take
       the worst margin below 50° while a model with a static f(vctrl) still passed.
     - serious for the plan; not seen in this design
     - The gate bias network is low impedance (670 Ω gate resistors on a ladder of about 0.5 kΩ taps), so the
       pole sits near 40 MHz. ``benches/vco_fm.sp`` measures 0.17, 0.53 and 0.87° of lag at 1, 2.5 and 4 MHz at
       tt on the schematic (a run outside signoff), gain flat at 142 MHz/V. The model must still carry the measured pole.
     - ``vco_fm`` (built, tt only); the model part stays in ``signoff/pending`` as ``varactor_bias_pole``.
