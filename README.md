# 2.4 GHz ADC clock PLL on SKY130

An integer-N charge-pump PLL that multiplies a 100 MHz reference by 24 and drives the 150 fF clock input of
a high-speed ADC at 2.4 GHz. It runs from 1.8 V ±5 % over -40 to 125 °C. A cross-coupled LC oscillator with a
5-bit switched MIM bank and a three-section accumulation varactor is centred by a fixed MIM, so that one bank
code chosen at start-up holds lock over the whole temperature range. The pump's unit current is a PTAT plus
a V_GS/R current through the same poly as the filter resistor, so its I·R stays flat over corners. The same
current through that poly, filtered and buffered, sets the varactor's gate taps, so the supply does not tune the
oscillator through them and the tuning curve stays flat enough for one loop bandwidth at every corner. A
controller clocked by the reference picks the bank code at vdd/2, trims the pump current against the
measured oscillator gain, releases the loop and watches its lock. The datasheet is `doc/datasheet.rst`.

```
 ref 100 MHz ─┬─► PFD ─up/dn─► PUMP ──► vctrl ──► VCO (core, tank, coil) ──► CML2CMOS ──► clk_adc (150 fF)
              │    ▲            ▲ ▲        │  LPF        ▲ bank[4:0]                │
              │    └─ fb ◄─ /3 ◄─ /2 ◄─ /2 ◄─ /2 ◄──────┼──────────────────── clk_div
              │                  │ │        └─► WINCMP ──┼─► lo, hi
              └──────────────► CONTROLLER (sequencer, band search, gain trim, lock, registers)
                                 icp[5:0], preset, preset_sel, pump_en, bank[4:0], pd, tap_pre
 BIAS (constant-gm core, start-up leg, V_GS/R term) feeds the core tail, pump, replica buffer, buffer, comparators
 and TAPREF (reference, precharged filter, follower), which drives the tank's varactor ladder.
```

## Results

Every figure below comes from one whole `signoff run` of `signoff/pll.toml` by `.ci/run` on a clean clone of
commit 41e6bbd (CI of 41e6bbd). The PLL's benches simulate the drawn tank's extracted netlist (Magic's extraction,
capacitance only, with its parallel fingers merged by `make pex`) with its series resistance computed from the
layout (`circuits/tank_buses.spice`, see Tank layout), and the schematics of the other blocks, or the model
fitted to them. signoff labels these figures `schematic` because the other blocks have no layout. That run
ended SIGNOFF OPEN on the project's `model_motion` row and its goal, which `signoff/pending` lists with their
reasons.

| Row | Limit | tt | ss | ff | Source and bench |
|---|---|---|---|---|---|
| tune_low | ≤ 2.34 GHz | 2.096 | 2.004 | 2.165 | extracted tank, `vco_tune` |
| tune_high | ≥ 2.46 GHz | 2.698 | 2.647 | 2.724 | extracted tank, `vco_tune` |
| code_overlap | ≥ 20 % | 85.9 | 82.3 | 87.4 | extracted tank, `vco_tune` |
| start, smallest over -40 and 125 °C | ≥ 0.3 V | 0.561 | 0.360 | 0.735 | extracted tank, `vco_start` |
| temp_vctrl_low, temp_vctrl_high | 0.4 to 1.4 V | 0.679, 1.230 | 0.658, 1.186 | 0.756, 1.157 | extracted tank, `vco_temp` |
| ref_spur, 5 samples | ≤ -42 dBc | -72.8 | -74.0 | -72.0 | extracted tank, `pump` (worst sample, code by the band search) |
| duty, 10 samples | 45 to 55 % | 49.5 to 50.6 | 50.1 to 51.6 | 49.5 to 50.2 | schematic, `buffer` (driven at the extracted tank's amplitudes) |
| lock_typical, lock_corners | ≤ 5 ps | 0.274 | 0.317 | 0.291 | extracted tank: whole loop at tt, settling run of the two-run form at ss and ff (`loop`) |
| power | ≤ 36 mW | 14.8 |  |  | extracted tank, `loop`, last 200 ns in lock |
| bandwidth_low | ≥ 1 MHz | 1.191 | 1.131 | 1.283 | model of the extracted tank, `model` |
| bandwidth_high | ≤ 4 MHz | 2.35 | 2.45 | 2.27 | model, `model` |
| phase_margin | ≥ 50° | 54.4 | 52.7 | 55.4 | model, `model` |
| temp_ramp | 0 slips | 0 | 0 | 0 | model, `model` |
| model_settling | ≤ 20 % | 6.3 | 7.1 | 3.3 | model against transistors, `loop` |
| model_overshoot | ≤ 20 % | 6.1 | 3.8 | 2.4 | model against transistors, `loop` |
| jitter (stretch ≤ 1.2 ps) | ≤ 1.5 ps | 0.476 |  |  | estimate from sensitivities and `.noise`, extracted tank, `noise` |
| logic_bench | 0 failures | 0 |  |  | model at tt and RTL, `logic` |
| logic_reset | 0 unknown | 0 |  |  | RTL in Icarus, `logic_reset` |
| flow_setup | ≥ 0 ns | 0.89 |  |  | routed controller, worst of its slow and fast corners, `flow` |
| flow_hold | ≥ 0 ns | 0.10 |  |  | routed controller, `flow` |
| flow_violations | 0 | 0 |  |  | routed controller, `flow` |

The project holds bounds of its own from the design review as rows, each with a goal:

| Own row | Limit | tt | ss | ff | Source and bench |
|---|---|---|---|---|---|
| oxide (largest voltage across a gate oxide of tank or core) | ≤ 1.98 V | 1.837 | 1.752 | 1.925 | extracted tank, `vco_tune` |
| gain_ratio_low, gain_ratio_high (local gain over the chord of the locked code, corner and both temperature extremes) | 0.5 to 1.3 | 0.80, 1.17 | 0.78, 1.23 | 0.83, 1.13 | extracted tank, `vco_tune` |
| supply_spur (10 mV at 100 MHz on vdd, worst of 5 samples) | ≤ -42 dBc | -43.3 | -43.9 | -43.3 | extracted tank, `pump` |
| pump_gain_near_lock (charge per unit of phase error near lock over Icp, 5 samples) | 0.85 to 1.15 | 1.00 to 1.02 | 1.08 to 1.10 | 0.89 to 0.98 | schematic PFD and pump on the extracted tank's capacitance, `pump` |
| model_motion (fitted oscillator against the transistor oscillator in motion) | ≤ 10 % | **73.8** | 5.5 | **71.4** | model against transistors, `loop` (open) |
| replica_margin (pump's replica buffer) | ≥ 60° | 77.7 | 76.4 | 78.0 | schematic, AC run in `model` |
| buffer_clock (smallest input a side that clocks rail to rail) | ≤ 0.15 V | 0.10 | 0.10 | 0.10 | schematic, `block_buffer` |
| pump_mirror (pump's UP and DN outputs against code times the unit current) | ≤ 10 % | 3.97 | 5.58 | 4.26 | schematic, `pump_mirror` |
| bank_settled (largest departure of a bank switch node while the tuning bench reads it) | ≤ 20 mV | 13.3 | 12.0 | 12.1 | extracted tank, `vco_tune` |
| duty_yield (the ten duty samples' mean less and plus three σ) | 45 to 55 % | 49.0 to 51.1 | 49.4 to 52.3 | 49.1 to 50.5 | schematic, `buffer` |
| tail_pushing (the jitter estimate's tail-gate sensitivity against the carrier's pushing by a 1 mV gate step, at 1 MHz) | ≤ 10 % | 3.3 |  |  | estimate, extracted tank, `noise` |

The whole run also plants four faults, each a patch in `tests/faults/` that signoff applies to a copy of the
project, and each must fail the row it names. All four failed their rows in the CI of 41e6bbd:

| Fault | Slip | Row that fails |
|---|---|---|
| logic_search_slip | the band search keeps a trial bank bit when the count is low | `logic_bench` |
| pump_unit_mirror | the pump's reference diode drawn at half a unit, so every leg copies twice its current | `pump_mirror` |
| pump_unit_mirror_margin | the same patch, judged on the fitted loop | `phase_margin`: 42.5, 39.3 and 46.2° at tt, ss and ff against 50° |
| buffer_feedback_short | the buffer's feedback resistor drawn a tenth of its length | `buffer_clock` |

Beside the rows the benches print, in the same run:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| bank code and icp chosen by the cold start at -40 °C | 14, 49 | 11, 47 | 16, 50 | `model` |
| bank code and icp chosen by the cold start at 125 °C | 11, 52 | 9, 51 | 15, 54 | `model` |
| cold start from reset to `locked`, longest | 255.2 µs | 255.2 µs | 255.3 µs | `model` |
| where the lowest bandwidth and the lowest margin lie | 1.4 V, trimmed at -40 °C and run at 125 °C; 0.5 V, trimmed at 125 °C and run at -40 °C | the same | the same, the margin at 0.4 V | `model` |
| worst margin, per-cycle model | 58.3° | 56.8° | 59.0° | `model` |
| closed-loop -3 dB bandwidth, lowest and highest | 1.78, 4.13 MHz | 1.68, 4.30 MHz | 1.94, 3.92 MHz | `model` |
| local gain over the chord, 0.4 to 1.4 V, every fully swept code | 0.89 to 1.16 | 0.73 to 1.20 | 0.90 to 1.16 | `vco_tune` |
| smallest start amplitude at -40 and at 125 °C | 0.749, 0.561 V | 0.489, 0.360 V | 0.969, 0.735 V | `vco_start` |
| tank and coil Q at the locked code, without and with the tank's series resistance | 7.85, 7.01 (code 13) | 7.18, 6.15 (code 9) | 8.61, 7.92 (code 16) | `vco_tune` |
| supply pushing within 1 ns of a step, and static | -73, -33 MHz/V | -53, -17 MHz/V | -76, -42 MHz/V | `vco_tune` |
| capacitance on vctrl at 0.9 V | 4.27 pF | 4.18 pF | 4.59 pF | `vco_tune` |
| bank code by the band search, 5 samples | 14, 13, 13, 12, 14 | 9, 9, 9, 8, 9 | 17, 17, 16, 15, 18 | `pump` |
| bank code and icp by the controller's rules, transistor run's locked vctrl | 13, 50, 0.893 V (27 °C) | 9, 51, 0.908 V (125 °C) | 16, 50, 0.924 V (-40 °C) | `loop` |
| settling, model and transistors (settling run at ss and ff) | 1530, 1440 ns | 2110, 1970 ns | 930, 900 ns | `loop` |
| overshoot, model and transistors (settling run at ss and ff) | 49.2, 46.4 % | 57.7, 60.0 % | 48.2, 49.3 % | `loop` |
| judged window's drift, first five offsets against the last five | 0.061 ps | 0.22 ps | 0.24 ps | `loop` |
| reset overlap of the PFD at aligned edges, 5 samples | 296 to 315 ps | 347 to 371 ps | 249 to 262 ps | `pump` |
| ten transistor cycles' vctrl correction against the model's |  | 10.1 % | 16.7 % | `loop` |
| static phase offset at tt | 3.1 ps |  |  | `loop` |
| bench CPU seconds: `vco_tune`, `model`, `loop` | 398, 245, 1726 | 351, 240, 436 | 390, 259, 448 |  |

The lowest bandwidth lies at a locked vctrl of 1.4 V at 125 °C on the code trimmed at -40 °C, and the lowest
margin at 0.4 to 0.5 V at -40 °C on the code trimmed at 125 °C, where the flat curve's local gain is
highest. At ss and ff the transistor loop would take well over 30 CPU minutes, so the two-run form stands in
there: a settling run with the oscillator and dividers behavioural (fitted at that corner) and the PFD,
pump, filter, bias and comparators on transistors, then ten reference cycles on the whole transistor deck
started in lock. At both corners those cycles counted 24 carrier cycles a reference cycle with the reference
50 ps late and 50 ps early, and corrected the error the right way and within 10.1 and 16.7 % of the size the
model predicts. The ss and ff figures of `model_settling`, `model_overshoot` and `lock_corners` are the
settling run's, and the bench prints them as `settle_run_`. A short run of the transistor oscillator in
motion at every corner checks the fitted oscillator that the settling run uses (row `model_motion`): its
local gain and capacitance on vctrl agree within 2.6 and 1.3 %, and its bias network's pole
and zero agree at ss (5.5 %) but not at tt and ff, where they lie within about 15 % of each other and the model's fit of them
is ill-conditioned (`signoff/pending`). The transistor loop at tt starts after 800 ns of free running, with
tap_pre held over the first 300 ns as the controller holds it while the oscillator starts, so that the tail
gate's filter has taken the start-up kick through its precharge (`doc/failures.rst`). It is one run, which
pauses at 700 ns to measure the free-running period and moves the held start along the model's slope. Every
transistor run ends the 20 judged cycles 1.5 times the model's settling after the first reference edge, so
that a transistor loop up to that much slower is seen settling whole. A judged window whose first five and
last five offsets differ by more than 1 ps still drifts, and the bench then gives no lock figure, so the lock
rows fail. Where the ten-cycle check or the motion run finds no operating point with its 10 GΩ shunt from
every node, the bench tries 3 GΩ, 1 GΩ, 300 MΩ and 100 MΩ in turn, and prints the shunt it used.

The plots come from the same run: every code's tuning curve at tt on the extracted tank and vctrl through the
lock transient of the transistor loop at tt against the model (`make plots`, `doc/plots.py`), and the phase
noise by source at tt (`make noise_plot`, `doc/noise_plot.py`).

![Tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at tt](doc/noise_tt.png)

## Running it

Two commands do everything on a fresh machine with the tools below and `PDK_ROOT` set to the folder that
holds `sky130A`:

- `make lock` draws and extracts the tank, runs the model's block fit at tt and then the closed loop on
  transistors, and prints the loop's figures (about half an hour on an idle machine). Its files land in
  `build/signoff/pll.sim.loop/spec/loop/tt/`.
- `make test` is what CI runs: the unit tests, the pending list, the tank's layout and its merged extraction
  (`make pex`), `signoff run signoff/tank.toml`, and `signoff run signoff/pll.toml` at every corner with its
  faults. Each whole run lands in `build/signoff/tank/` or `build/signoff/pll/` (`report.json`, and each
  bench's files under `spec/BENCH/CORNER/`). The two runs are held to the CPU budget below.

Tools: ngspice 45, OpenVAF, Verilator 5, Icarus Verilog 13, Magic, netgen, KLayout, OpenROAD and Yosys with
the OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6, GNU time (`/usr/bin/time`), GNU make, patch, Python 3
with pytest, the sign-off command `signoff`, and the SKY130 kit under `$PDK_ROOT`. All but make, Tcl, GNU time,
patch and pytest come with the machine image, because Debian's packages carry older versions, and `.ci/run`
installs the rest. `make picture` needs a Python with the klayout module (`PYTHON_EXE`, default `python3`),
and `make plots` and `make noise_plot` need matplotlib. CI runs neither.

The project needs `signoff`, which is installed on the machine and judges every row of the specification.
Only its last line `SIGNOFF PASS` is a sign-off. While rows stay open the run ends `SIGNOFF OPEN`, which lists
what is pending and why.

The project's CPU budget is 200 minutes for the two `signoff run`s of `make test`, faults included, on the
8-core machine that set it. GNU time records each run's CPU in `build/cpu_tank.time` and `build/cpu_pll.time`,
and `benches/calibrate.tcl` times the calibration deck `benches/calibration.sp` into
`build/cpu_calibration.time` in the same `make test`. `benches/budget.tcl` then scales the runs' minutes by the
deck's CPU on the budget's machine over its CPU here, prints both figures, and fails a scaled figure over 200
minutes unless `signoff/pending` lists `whole_run_cpu`. In the CI of 41e6bbd the two runs took 145.2 CPU
minutes here and 147.3 scaled to the budget's machine (the calibration deck took 29.7 CPU s there against
30.1 s on the budget's machine). Earlier runs' figures are kept in the design failures (Run time).

| Target | What it runs | Results in |
|---|---|---|
| `make unit` | the measurement code's tests | the terminal |
| `make lock CORNER=ss` | the closed loop on transistors, or its two-run form at ss and ff | `build/signoff/pll.sim.loop/spec/loop/CORNER/` |
| `make model CORNER=ss` | block measurements, fit, cold starts, loop analysis, ramps and the replica margin at one corner | `build/signoff/pll.sim.model/spec/model/CORNER/` |
| `make fit CORNER=ss` | the block measurements and the fit alone | `build/signoff/pll.sim.model_blocks/...` |
| `make logic` | the controller around the model fitted at tt, and the RTL cases | `build/signoff/pll.sim.logic/...` |
| `make rtl`, `make reset` | the RTL cases alone, the reset test | `build/signoff/pll.sim.logic_rtl/...`, `build/signoff/pll.sim.logic_reset/...` |
| `make tune CORNER=ss` | tuning curves, oxide voltages, pushing and Q at one corner | `build/signoff/pll.sim.vco_tune/...` |
| `make fm CORNER=ss` | vctrl to frequency at 1 to 4 MHz | `build/signoff/pll.sim.vco_fm/...` |
| `make mirror CORNER=ss` | the pump's UP and DN outputs against their setting, every bit alone and code 63 at vctrl 0.4, 0.9 and 1.4 V | `build/signoff/pll.sim.pump_mirror/...` |
| `make replica CORNER=ss` | the pump's replica loop margin | `build/signoff/pll.sim.pump_replica/...` |
| `make start CORNER=ss`, `make temp CORNER=ss` | start-up from rest at every code, the lock window of one code across temperature | `build/signoff/pll.sim.vco_start/...`, `build/signoff/pll.sim.vco_temp/...` |
| `make spur CORNER=ss`, `make duty CORNER=ss` | the reference spur and the buffer's duty over their mismatch samples | `build/signoff/pll.sim.pump/...`, `build/signoff/pll.sim.buffer/...` |
| `make noise` | the jitter estimate at tt, the whole run's `noise` bench on its own | `build/noise/spec/noise/tt/` |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, the whole run's `flow` bench on its own | `build/flow/spec/flow/tt/` |
| `make layout`, `make pex`, `make tank`, `make picture RUN_NAME=...` | the tank's GDS with its bus record `build/layout/tank_buses.tsv`, its merged extraction for the PLL's benches, its own sign-off, and `doc/tank_layout.png` named by RUN_NAME | `build/layout/`, `build/pex/`, `build/signoff/tank/`, `doc/` |
| `make area` | the area estimate of the blocks not drawn, from their schematics' devices | the terminal |
| `make crossings`, `make crossings_bench BENCH=block_pump` | each block's shortest bench at ss cold, ff hot at 1.71 V, and ff and ss with the passives the other way (`benches/crossings.toml`), or one bench again | `build/crossings/`, `doc/crossings.rst` (generated) |
| `make plots RUN_NAME=...`, `make noise_plot RUN_NAME=...` | `doc/tuning_tt.png`, `doc/lock_tt.png` and `doc/noise_tt.png` from a whole run's spec folder (`RUN_SPEC`, default `build/signoff/pll/spec`) | `doc/` |
| `make study` | bandwidth and margin after trim with the trim constant, R, C1 or the tank's capacitance on vctrl scaled, on the model bench's fitted blocks of the last whole run | the terminal |
| `make blocks CORNER=ss` | every block bench at one corner | `build/signoff/pll.sim.block_*/...` |
| `make swaps`, `make behavioural` | the loop with blocks swapped for transistors one at a time, the loop on behavioural blocks | `build/signoff/pll.sim.swap_*/...`, `build/behavioural/` |

### Jitter estimate

The bench `noise` (`benches/noise.tcl`, `meas/isf.py`, `meas/noise.py` and the noise budget in `model/loop.py`)
estimates the random jitter at tt inside the whole run from simulated sensitivities and device noise. ngspice's
devices are silent in transient, so no noise transient is run. The bench first finds its own locked point on
the extracted tank: the sequencer's band search at vdd/2, the searched code's curve from 0.4 to 1.4 V, and icp
from the counts at vdd/3 and 2vdd/3. Each code runs 40 ns and is read from 30 ns, because the frequency still
rises for about 60 ns after start-up.

The oscillator's impulse sensitivity comes from 36 charge kicks in one transient and its noise from `.noise`
at 16 bias points of the cycle with the tank's outputs held, taken per group of devices that share one
effective sensitivity (each cross-coupled device, the tail, the tail's mirror, the bias block, each varactor
section, the bank, the taps, the coil, the buses and the buffer). Each group's noise current is weighed by its
own node's sensitivity over the cycle, with the pair's signs from AC probes, and the groups add in squares, so
that two devices of opposite sensitivity neither cancel nor add as one.

Held outputs cannot carry the slow noise of the tail path (the tail device, the tail's mirror and the bias
block), because a slow change of the tail current moves the outputs' common mode and amplitude and with them
the devices' capacitance. A transient at the locked point therefore lifts the tail gate, held at its operating
point through 1 Ω, by 1 mV, and then draws 30 µA more from the tail node, each read against the windows on
either side. `.noise` with the outputs held at the running common mode gives the tail's short-circuit noise
current and its gate's noise, by group. The tail path's slow noise is that current times the carrier's pushing
by the tail current, and its white part stays with the held outputs. The same noise taken through the gate's
pushing must agree within 10 % at 1 MHz (the project's row `tail_pushing`), which checks the current pushing,
the tail's transconductance and the `.noise` of both against one another.

The pump's noise comes from `.noise` in lock, gated by the current pulse through its steering switches in a
transient of the phase detector, pump, filter and the tank's capacitance. The replica buffer's noise reaches
vctrl through the charge of the steering nodes at every reference edge, and their capacitance is read at
1 GHz. The varactor taps are a source of their own, shaped by the loop like the oscillator's noise. A transient
at the locked point steps the follower's input by 10 mV and then forces small currents into tap_b, tap_a and
tap_d, one at a time, and the carrier's gain from each tap is solved from the four sets of moves, each read
against the windows on either side. Those gains must add up to about minus the oscillator gain, because moving
every tap is moving vctrl the other way. `.noise` of the bias block, the taps' reference, filter and follower
and the whole tank with its outputs held then gives each tap's density from 1 kHz to 100 MHz and the carrier's
frequency noise through those gains, with every device's share. ngspice leaves the body of a res_xhigh_po
silent, so the filter resistor's thermal noise is added from its heads' noise, scaled by its resistance as read
with 10 nA forced through it. Both decks reach tap_a and tap_d inside the tank by name, so the drawn tank must
keep those net names. The divider and buffer enter as edge-rate estimates. The reference is assumed at
-130 dBc/Hz at 10 kHz, falling 20 dB a decade to a -150 dBc/Hz floor. The loop shapes each source, and the
result is integrated from 10 kHz to 20 MHz.

| Figure | tt |
|---|---|
| locked code, icp and vctrl | 13, 50, 0.897 V |
| oscillator gain | 119.6 MHz/V |
| pump current, UP and DN | 486, 498 µA |
| noise duty of the pump, UP and DN (phase detector overlap) | 2.88, 3.01 % (301 ps) |
| steering nodes' capacitance, src_p and src_n | 0.41, 0.30 pF |
| loop crossover and closed-loop -3 dB | 1.89, 3.13 MHz |
| carrier's pushing by the tail gate and by the tail current | -1.312 MHz/mV, -36.0 MHz/mA |
| tail gate's pushing as the estimate applies it, and the gap (`tail_pushing`, at most 10 %) | 1.268 MHz/mV, 3.3 % |
| tail gate's slow noise at 1 MHz (tail's mirror and bias block) | 1.43 nV/√Hz |
| oscillator phase noise at 1 and 10 MHz | -110.8, -137.8 dBc/Hz |
| oscillator core power, figure of merit at 1 and 10 MHz | 5.37 mW, 171.1 and 178.1 dB |
| sensitivity rms | 0.402 |
| **jitter, 10 kHz to 20 MHz** | **0.476 ps** |
| shares of the variance: pump, oscillator, replica by charge sharing, reference, varactor taps, filter resistor, divider, buffer | 37.4, 30.1, 14.3, 11.4, 4.5, 2.0, 0.36, 0.03 % |
| oscillator by group: tail device, tail's mirror, bias block, all others | 0.210, 0.138, 0.037, 0.060 ps |
| varactor taps by part: follower, reference, filter, ladder | 0.094, 0.028, 0.022, 0.013 ps |
| bench CPU | 374 s |

The oscillator's phase noise by group of devices, as shares of its noise at each offset:

| Group | 1 MHz | 10 MHz |
|---|---|---|
| tail device | 76.0 % | 77.9 % |
| tail's mirror in the core (its input mirror, diode and gate filter) | 18.6 % | 0.87 % |
| bias block | 1.1 % | 0.04 % |
| cross-coupled NMOS, each | 0.74 % | 3.7 % |
| cross-coupled PMOS, each | 0.59 % | 2.9 % |
| coil | 1.1 % | 5.6 % |
| bank, varactor sections, taps, buses, buffer | under 0.2 % each | under 0.8 % each |

The figures come from the whole run of 41e6bbd (CI of 41e6bbd). The jitter row (1.5 ps) and its stretch
(1.2 ps) are met, and the oscillator's share (0.261 ps) is within the plan's 0.4 ps. The tail gate's filter
(800 kΩ and 15 pF, a corner near 12 kHz) keeps the bias block's and the mirror's noise out of the band above
the loop, so the gate carries 1.4 nV/√Hz at 1 MHz, most of it the filter resistor's own, and the tail
device's own noise sets the oscillator's. While the controller asserts `tap_pre` through its bias settling, a
switch shorts that resistor, so the gate settles from power-up through the mirror's diode. The model bench
reads the gate within 0.0006, 0.024 and 0.0008 mV of its final value when `tap_pre` falls at tt, ss and ff,
and within 0.17, 0.12 and 0.20 mV at the first count, where the switch's charge has landed. The taps' follower
is most of the taps' share, at 11 nV/√Hz on tap_b at 1 MHz.

## Varactor taps

The varactor's three sections take their gate bias from a poly ladder in the tank: vtap (1.45 V, section c),
tap_b (0.9 V, section b), tap_a (0.45 V, section a) and tap_d (0.15 V), each with 10 pF of MIM. Section c's
p+ diffusions sit on tap_d, so its gate, at 1.45 V plus most of the single-ended swing, stays under 1.98 V
against them while they stay below the well at vctrl 0.2 V. Sections a and b keep theirs on vss.

The ladder is driven from `circuits/tapref.spice`, not from vdd. The bias block's pump reference current
(PTAT plus V_GS/R, 10 µA on the new `i_tap` sink) is mirrored five times into 18 kΩ of the same poly, which
gives a reference of about 0.9 V that is flat over process and temperature. A 6.9 MΩ and 3 pF low-pass
(7.7 kHz) keeps the bias block's noise off the taps, and a transmission gate shorts its resistor while the
controller asserts `tap_pre` during its 128 cycles of bias settling, so the filter settles through the
reference's own resistance. A two-stage follower holds tap_b at the filtered reference by driving the top of
the ladder, so vtap is the reference times the ladder's ratio. The reference is taken at 0.9 V because a
mirror from 1.71 V cannot source into 1.45 V and stay saturated.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| reference and top tap | 0.900, 1.449 V | 0.905, 1.459 V | 0.908, 1.460 V | `block_tapref` in `model` |
| power of the reference, follower and ladder | 1.74 mW | 1.40 mW | 2.19 mW | `block_tapref` in `model` |
| follower's loop margin | 63.0° | 69.3° | 60.5° | `block_tapref` in `model` |
| taps' error from power-up at 3.28 µs | 0.012 % | 0.020 % | 0.019 % | `block_tapref` in `model` |
| taps' error at the first search count (5.49 µs) in the cold start | 1.2e-7 | 1.6e-6 | 1.0e-7 | `model` |
| largest departure over the vctrl staircase, top tap and others | 19.9, 7.6 mV | 14.3, 6.4 mV | 18.0, 4.8 mV | `vco_tune` |
| local gain over the chord of the locked code at -40, the corner's and 125 °C | 0.94 to 1.17, 0.93 to 1.16, 0.82 to 1.10 | 0.96 to 1.24, 0.77 to 1.12 | 0.91 to 1.13, 0.83 to 1.08 | `vco_tune` |
| spur from 10 mV at 100 MHz on vdd at the oscillator and at the ADC clock | -43.5, -33.9 dBc | -44.0, -31.6 dBc | -43.6, -37.4 dBc | `pump` |
| taps' jitter at tt | 0.099 ps, 2.7 % |  |  | `noise` |

The reference still follows the bias block's own supply sensitivity, about 3 % over 1.71 to 1.89 V, which
sets the static pushing together with the core. At the reference rate the core dominates: its common mode
follows vdd through the PMOS pair and couples onto vctrl, so the supply spur is set there and not by the taps
(`doc/failures.rst`). The figures come from the whole run of ff2f106. The plan's 2 mW is exceeded at ff,
where the ladder's low-resistance corner draws more current (`signoff/pending`).

## Controller

The controller is synthesisable SystemVerilog in `rtl/` (top `pll_ctrl`), clocked by the reference, with an
active-low asynchronous reset that is synchronised on release. The feedback clock is counted in its own
domain behind a synchronised enable, and each count is read only after the enable has come back. Its ports
and registers are tabled in the datasheet. A 16-bit register takes two addresses, low byte first.

### Cold start

1. Bias settling, 128 cycles, with vctrl held at vdd/2 by the pump's preset drive and the legs off.
2. Binary search over the five bank bits, each a 1024-cycle count of the feedback clock after a 200-cycle
   settling wait. A set bit adds capacitance, so it is kept while the count is above the target.
3. A 4096-cycle comparison of the chosen code and its neighbour across the target, keeping the nearer.
   Calibration fails if the nearer one is more than 1.5 steps plus one count from the target.
4. 4096-cycle counts at vdd/3 and 2vdd/3, and icp = round(6144 / difference) by a 34-cycle divider, clamped
   to 1 to 63. Calibration fails on a difference of zero or below, or a quotient above 126.
5. A 320-cycle hold at vdd/2 (over 6·R·C1), then release with the pump on.
6. Locked after four 256-cycle windows in a row within 256 ± 1 with both comparators inside. A count error
   above 2, a comparator outside for two windows or a window timed out by a stopped feedback clock clears
   `locked` and sets the sticky `lol`; the code is never searched again. A watchdog clocked by the feedback
   clock clears `locked` if the reference stops, and the run of good windows starts again, so `locked`
   returns four good windows after the reference does.

Each count is acted on three reference cycles after it ends. The count is captured with its comparisons
against the window targets, which are registers loaded from the exponents. The next two cycles reduce these to
single flags, and the third changes the state. The lock windows follow each other without a gap, because each
is decided while the next one counts. The divider takes two cycles a quotient bit and divides 2·TRIM_K by the
difference, and icp is half the quotient plus one, rounded down, which equals round(TRIM_K / difference).

The model's cold start at production windows takes 252.5 µs from reset release to `locked` at tt and 252.5
to 255.2 µs over the corners (model bench, CI of b7e760d), within 0.2 % of the 254.8 µs before the
controller's timing was closed, and the RTL
bench reaches `cal_done` after 24,150 reference cycles.

### Through the stock flow

`flow/flow.tcl` takes `rtl/` through the stock OpenROAD flow scripts on sky130hd (read_slang synthesis,
floorplan, placement, clock tree, routing), with `flow/pll_ctrl.sdc`: the reference at 10 ns, the feedback
clock at 8 ns (2.95 GHz over 24) in its own asynchronous group, and a bound on every crossing. The slow corner
is the kit's ss library at -40 °C and 1.60 V and the fast one ff at -40 °C and 1.95 V, because the kit has no
library at 1.71 V. The flow's own `make lvs` fails as installed, so it is left out. Synthesis maps at the
typical library with 3.5 ns for ABC and leaves adders to ABC, because the kit's full adder carries in 0.9 ns a
bit at the slow corner. Placement keeps a free site on either side of every cell, and global routing gets
less of met1 and met2 (`flow/fastroute.tcl`).

The flow bench (`flow` in `signoff/pll.toml`, `make flow`) runs the flow into a clean folder of its own run.
It then times the routed layout with its extracted parasitics in one OpenROAD session a corner, estimates
power at the typical library in a third and counts the layout's figures in a fourth. A missing or unparsed
report, a driver without parasitics, a corner without a timed path and an unconstrained endpoint or input each
fail the bench. The power is OpenROAD's estimate with both clocks at 100 MHz, the inputs held and every other
net toggling once in ten cycles. In the whole run of b7e760d it printed:

| Figure | Value |
|---|---|
| setup slack, slow and fast corner (5 % derate) | 0.91 and 2.92 ns |
| hold slack, slow and fast corner | 0.13 and 0.09 ns |
| router DRC markers, antenna nets, unrouted nets | 0, 0, 0 |
| core area and cells | 65,746 µm², 2940 |
| power at 100 MHz in lock (the flow's estimate, tt) | 4.99 mW |
| CPU of the bench, of which the flow | 281 s, 275 s |

## Model

The model (`model/`, see its README) is the PLL in ngspice without transistors: a Verilog-A oscillator and
filter built by OpenVAF, XSPICE phase detector, divider and comparators, the pump as switched currents, and
the controller's RTL through d_cosim and Verilator. Every parameter comes from block benches that the same
bench runs at its own corner (`benches/model_blocks.tcl`, `model/fit.py`): every code at vdd/2, the chosen
code's curve and capacitance on vctrl at -40, 27 and 125 °C with the varactor's bias pole, each pump leg,
the zero-error charge, the preset drive, the phase detector's reset overlap, the divider delay, the filter
and the comparators. `model/loop.py` holds the loop equations and takes the rows' worst case over trim at
either temperature extreme with the loop running at the other, at every locked vctrl from 0.4 to 1.4 V.

The code runs and the curve leave the divider out, and its delay comes from a 32 ns run of the chosen code at
vctrl 0.9 V at each temperature. The cold starts and ramps take their reference from an ideal clock in the
event domain, which places no analog time point. The step run keeps the oscillator model as its reference,
because its settling time follows the time points at the pump's edges (`doc/failures.rst`).

The loop bench repeats only what its own runs need: the block benches at the corner's own temperature, the
fit, and the code and icp that the controller's rules give on the fitted oscillator at the measured taps. It
runs no cold start. At every corner these rules gave the model cold start's code and icp.

## Tank layout

The tank (fixed MIM, the five bank bits with their switches and bias, the three varactor sections with their
coupling MIMs and gate resistors, the ladder and its decoupling) is drawn by `layout/tank.tcl` in Magic, which
writes `build/layout/tank.gds`. It is drawn around the coil's feed: the outp and outn pins sit on metal5 at the
centre, outp above the mirror axis and outn below. The two halves of the fixed MIM and the varactors'
coupling capacitors sit next to the feed, bit 4 to one side and bits 3 to 0 to the other, so each side carries
the same capacitance within one unit. outp and outn run as metal4 and metal5 straps stitched by via4 rows,
28.4 µm wide over the fixed and coupling capacitors and 8.2 µm over the bank, and every MIM's top plate lands
on the metal4 strap. Each varactor finger's gate is contacted at both ends, and the vctrl strips of the two
sides' rows are joined across the axis by metal2 plates, because the varactors' differential current returns
through them. The bias columns, ladder, park divider and decoupling sit in a band below, away from the straps.
The bank unit and the varactor unit are one cell each, placed in loops, and the kit's own device cells are
used. The coil stays a pi model outside the cell.

`signoff/tank.toml` holds the drawn tank to DRC (Magic and the kit's KLayout deck), LVS against
`circuits/tank.spice`, extraction and the row `tank_tune_high` (the tank's extracted netlist, its fingers merged
by `layout/merge_parallel.tcl` in the bench, with its series resistance, the schematic core, coil and bias).
Its planted fault moves the sw_n drop via of bit 4 onto its sw_p bar and is caught by LVS.

| Figure | tt | ss | ff |
|---|---|---|---|
| tank_tune_high, extracted with the series resistance (≥ 2.46 GHz) | 2.699 | 2.648 | 2.726 |
| the same deck with the schematic tank and no wiring | 2.984 | 2.921 | 3.019 |

The figures come from the `signoff run signoff/tank.toml` in the `.ci/run` of commit ff2f106, which ended
SIGNOFF PASS. The cell covers 96,042 µm² (93,978 µm² before the ladder moved to the taps' follower and gained
tap_d and its decoupling, and 105,352 µm² for the first drawing), and extraction adds 5.25 pF of wiring in
all, most of it the wide straps over the substrate, the vctrl returns and the tap lines. Extraction lowers the
top of the range by 10 %. The fixed MIM halves (11.7 µm a side) put the band search at code 13 at tt, 9 at ss
and 16 at ff, with 9 to 16 over the cold starts at both temperature extremes. The ladder's pins vtap and tap_b
sit on metal2 at the bottom edge under the ladder, away from the straps.

### Series resistance

The extraction is capacitance only, so the resistance between the coil's feed and the capacitors is computed
from the layout. As it draws, `layout/tank.tcl` writes a record of every strap (its stretch, width, layers and
via4 count) and every capacitor group (where it joins its strap, its units, each unit's capacitance to the
virtual ground, and each unit's own path of plates, vias, contacts, diffusion, gate poly and n-well). 
`layout/bus_resistance.tcl` reads it with the kit's sheet and cut resistances and their temperature
coefficients from the kit's files, and gives each group's series resistance and the current-weighted
equivalent a side, P / I², with every bank unit counted as on. It writes `circuits/tank_buses.spice`, a
generated file that `make test` checks against the drawn layout (`make buses_check`): one series resistor a
side for each kind of element, each a coefficient times the kit's own parameter with that kind's tc1 and tc2,
so every bench follows its corner's metal resistance and its own temperature. `circuits/vco.spice`, the tank's
own bench and the pump block bench put it between the coil's feed and the tank's pins.

| Carried series resistance (Ω) | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| a side, typical metal | 0.267 | 0.293 | 0.339 |
| a side, high metal (ss) | 0.354 | 0.386 | 0.442 |
| differential, typical metal | 0.534 | 0.586 | 0.678 |
| differential, high metal | 0.707 | 0.772 | 0.884 |

The table is the calculation's own output for the layout of commit 534ac8c (`make buses`).

The straps and via stacks alone cost about 1.2 % of the tank-and-coil Q. The rest is the devices' own paths,
which neither the kit's models nor the extraction hold: the varactors' n-well return from under each gate to
its ring (35 % of the total, from the kit's 1700 Ω/sq, which overlaps the pfet model's own 50 Ω body network
and may read about 15 % high), the bank switches' contacts (19 %) and the varactors' gate poly (15 %).
`vco_tune` prints the tank's Q at the locked code with and without the carried resistance: 7.78 and 6.94 at
tt (code 14, 10.7 % lost), 7.04 and 6.06 at ss (code 10, 14 %), 8.64 and 7.94 at ff (code 16, 8.1 %), in the CI
of b7e760d. That misses the plan's 3 % (`signoff/pending`, tank_series_resistance), and the start row still
holds with 20 % margin at its worst point (0.361 V at ss, 125 °C, code 31, vctrl 0.2 V).

Magic's resistance extraction was compared once, outside CI (`make bus_rc`, layout of commit 534ac8c, tt, code
12, vctrl 0.9 V, the tank alone driven differentially at 2.4 GHz). The capacitance-only netlist reads 1.284 Ω of
series resistance and a Q of 30.3, with the carried resistance 1.870 Ω and 20.8, and Magic's extraction
2.629 Ω and 14.9. The same comparison on the layout with the new ladder (commit c3b8ac0) gave 1.255 Ω and 30.8,
1.841 Ω and 21.0, and 2.608 Ω and 14.9. Making one group of Magic's nets ideal at a time puts 1.075 Ω of its extra 1.345 Ω on the
bank's switch nodes, 91 % of which is an artefact, because Magic ties each drain to one point of the gate edge
(91 Ω a unit side against 8.3 Ω with the current spread along the gate). The varactor gates take 0.151 Ω
(Magic joins each finger to one of its contacts), outp and outn 0.064 Ω and vctrl 0.061 Ω. Magic has no
n-well resistance.

The PLL's configuration gives the tank its layout, so that every bench of the PLL, the loop at every corner
included, simulates the extracted tank in place of the schematic. Magic writes each finger of the drawn arrays
as a transistor of its own (221 in the tank against 21 instances in the schematic), which made the tuning bench
three times slower. `layout/merge_parallel.tcl` merges transistors with the same model, nodes and parameters
into one line with `m` and `mult`, which ngspice simulates exactly as the separate fingers, and every
extracted capacitor stays. `make pex` writes that netlist to `build/pex/tank.spice`, and signoff holds it to
the schematic and to Magic's own capacitance.

![Drawn tank](doc/tank_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block; the parents `vco`, `divider` and `pll` are included by the decks |
| `rtl/` | the controller, one module a file |
| `flow/` | the controller's stock OpenROAD flow, its SDC, its checks and its bench |
| `model/` | the behavioural loop, the fit, the loop equations with the noise budget, and the trim study |
| `layout/` | the Magic script that draws the tank, the merge of its extracted fingers, and the script of its picture |
| `benches/` | ngspice decks and their Tcl drivers; `blocks/` holds the block benches, `model/` the block measurements of the model; `crossings.toml` the extra corners of `make crossings` |
| `meas/` | Python measurements that turn bench output into figures, and the area estimate |
| `tests/` | tests of the measurement code; `cases/` holds their input files, `rtl/` the RTL benches, `faults/` the planted faults |
| `signoff/` | the sign-off configurations of the PLL and the drawn tank, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes, the corner crossings (generated), the plots and their scripts |
