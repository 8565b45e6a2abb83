# Behavioural loop model

The model is the PLL as ngspice runs it without transistors. The oscillator (`osc.va`) and the filter
(`lpf.va`) are Verilog-A built by OpenVAF into the run folder. The divider, the phase detector, the
bridges and the comparators are XSPICE, the pump is a set of switched currents, and the controller is the
RTL itself through d_cosim and Verilator. Every value comes from the block benches of the same corner
through `model_params_{cold,room,hot}.spice`. `loop_model.sp` holds the blocks and each deck adds its own
sources and measurements.

| Deck | Run | Writes |
|---|---|---|
| `coldstart.sp` | reset, calibration at production windows and lock through the controller, stopped 2 µs after `locked` or `cal_fail` (320 µs at most), with the taps' reference filter | `coldstart.txt`, `coldstart.vcd`, `coldstart_taps.txt` |
| `step.sp` | fixed code and icp, vctrl and C1 preset, reference 0.5 ns behind the feedback clock, pump on from the first reference edge | `step.vcd` (turned into `model_edges.txt`), `vctrl.txt`, `step_wave.txt` |
| `ramp.sp` | locked on a fixed code, temperature to the other extreme over 20 µs and back | `ramp.vcd`, `ramp_window.txt` |
| `motion.sp` | the oscillator alone on vctrl at a fixed code, driven with the loop bench's vctrl steps and then held, at 10 ps steps | `motion_model_steps.txt`, `motion_model_held.txt` |
| `sweep.sp` | every code at the three hold voltages, and 2 µs on one code at two resolutions | `sweep.txt`, `sweep.vcd`, `fitted.txt` |

`benches/model_run.tcl` drives them, and the loop bench runs `step.sp` and `motion.sp` for its checks against
the transistor oscillator (`benches/loop_forms.tcl`). The measurements are `meas/coldstart.py`, `meas/step.py` and
`meas/ramp.py`.

## Oscillator

The frequency follows the fitted form 1/f² = Σ c(T)ⱼ uʲ + Σ kbᵢ (bitᵢ − refbitᵢ), with the coefficients
interpolated through -40, 27 and 125 °C from the voltage on the `temp` node, so a temperature ramp is a PWL
source. vctrl reaches u through the measured pole and zero of the varactor gates' bias network, and the tank's capacitance on
vctrl is a nonlinear capacitor from vctrl to ground. u is held inside the fitted span of 0.2 to 1.6 V, which
matters only while the filter charges from zero after reset. The phase is `idt(f)` in carrier cycles.
OpenVAF ignores the initial condition of `idt`, so a start phase is added outside the integral.

## Taps' reference

The cold start carries a copy of the filter ahead of the taps' follower: a source at the reference's final
value behind the reference's own resistance, the filter resistor with a switch across it that `tap_pre`
closes, and the capacitance on the filter node. The taps' block bench (`benches/blocks/tapref.sp`) runs in
the same bench at the same corner and gives the four values from the filter node's impedance at 10 Hz and
1 MHz with `tap_pre` low and high. The source steps on at reset release, so the bias block's own start-up
is left to the block bench, which powers the bias, the reference, the follower and the ladder up from 0 V.
The values come from the corner's own temperature and serve the cold starts at both extremes.

The deck takes the first search count's start from the first rise of bank bit 3, which comes 1032 reference
cycles after the count's enable (the RTL case `tap_precharge` checks that latency). It records the filter
node's relative error at that start and its largest value over the count. `meas.coldstart taps` turns the
largest into a bound on the oscillator's error: the error times the top tap's voltage times the largest local
gain of the fitted oscillator over every code and 0.2 to 1.6 V, printed in MHz and in counts of a 1024-cycle
search window (2.34 MHz).

## Resolution

The output is a limited sine of the phase divided by `prescale`. With prescale 8 it stands for the third
/2 stage at 300 MHz, and XSPICE divides by 3 from there. The phase integral carries every carrier cycle
exactly, so nothing is lost by not resolving the carrier itself.

The time points are placed by `$bound_step`: two a cycle of the output, each 0.5 ps (`lead`) after a
crossing. The bridge therefore sees every edge 0.5 ps late whatever the step, and the divider delay is
shortened by `lead`. This is 0.25 time points a carrier cycle. Resolving the carrier itself
(prescale 1, XSPICE /24) needs 2 a carrier cycle and about three times the CPU.

In the cold start and the ramp the reference is an ideal 100 MHz clock in the event domain: a NOR gate
with 5 ns delays that feeds back on itself, started by a bridge that reads the top of a 1 ps ramp, where a
time point always falls. Its rising edges come 3 ps after those of a crystal started at a quarter cycle
(7.503 ns and every 10 ns after) and need no analog time point. The reset is released 1 ps before the tenth
rising edge in the same way.

A reference built of the oscillator model itself, with one time point just after each rising edge, costs
five times the CPU. ngspice rejects a step whenever the model's bound at the new point is below 0.9 of the
step just taken, and with two such bounds the step that lands on one crossing often leaves less than that
to the other. A cold start then rejected 27 % of its steps, and after each rejection the step grew back
from a fraction of a picosecond. With the clock in the event domain a cold start rejects about 5 % of its
steps, nearly all of them after the pump is released. A pulse source was tried before the crystal: its
corners restart the time step at every edge, and a bridge that reads between corners is late by up to one
step, which showed as 116 ps jumps of the reference edge in the step run.

The step run (`step.sp`) keeps the crystal. Its settling time and static offset follow the time points
next to the pump's 10 ps edges, which the crystal's own time points refine. With the event-domain clock the
settling time moved from 1590 to 1700 ns at ss and from 540 to 490 ns at ff, and the static offset by 3 ps.
A run with a time point every 20 ps settles in 1580 ns at ss and 550 ns at ff, and its static offset is
4.7 ps (ss) and 1.4 ps (ff) above that of the production step run.

## Accuracy and cost

`sweep.sp` runs the production resolution and the carrier-resolved oscillator side by side on the same
vctrl for 2 µs and compares both with the fitted frequency. The bench prints these figures at every corner.

| Figure | tt | ff | Hand-set parameters |
|---|---|---|---|
| model_f_error_ppm (prescale 8 against the fitted f) | 0.20 | 0.13 | 0.032 |
| carrier_f_error_ppm (prescale 1 against the fitted f) | 0.20 | 0.13 | 0.032 |
| prescale_edge_spread_ps (feedback edges of the two chains) | 0.001 | 0.001 | 0.001 |
| model_edge_jitter_ps (feedback edges against a straight line) | 0.0004 | 0.0005 | 0.0005 |

The tt and ff columns come from the model bench on the schematic blocks. Both resolutions agree to the last
digit, and the 0.1 to 0.2 ppm left against the fitted value is far below one count of a 4096-cycle window
(244 ppm).

CPU time, one thread, on a machine shared with other runs. The first 40 µs of a cold start (reset, bias
settling and the first search codes) with the hand-set parameters in `tests/cases`:

| prescale | Time points a carrier cycle | Accepted and rejected steps | CPU |
|---|---|---|---|
| 1 (carrier, XSPICE /24) | 2 | 283,000 and 56,000 | 29.6 s |
| 2 | 1 | 236,000 and 79,000 | 28.1 s |
| 4 | 0.5 | 173,000 and 73,000 | 21.6 s |
| 8 | 0.25 | 132,000 and 57,000 | 16.6 s |
| 8, crystal reference with its falling edges left free | 0.25 | 92,000 and 37,000 | 10.1 s |
| 8, reference in the event domain (production) | 0.25 | 23,500 and 13 | 3.2 s |

The last two rows were measured again side by side on a loaded machine, where the crystal run took 18.6 s
and the event-domain run 3.2 s. The saving is smaller than the step count suggests, because the rejected
steps around the pump edges do not scale with the prescaler. In the model bench of the CI of 56bac7d, on the
fitted blocks of the extracted tank, a whole cold start to 2 µs past lock (about 253 µs) took 110 to 122 s
with the crystal. On the same parameter files it took 19 to 26 s with the event-domain clock at every
corner. The cold starts, ramps, sweep and controller build of the bench took 421 CPU seconds at tt with
the crystal and 120 with the event-domain clock, 303 and 99 at ss, and 301 and 96 at ff.

Apart from the static offset of the step run (see Resolution), the remaining error is in what the model
leaves out, not in the integration:

- The pump currents, the zero-error charge, the filter and the comparators take the values of the parameter
  file's own temperature. Only the oscillator follows the temperature node, so the ramp moves the oscillator
  and keeps the pump and filter of its starting temperature.
- The zero-error charge is applied per cycle at every icp. The fitted value comes from one pump code.
- The phase detector sees the reference 3 ps after its midpoint crossing, and the feedback exactly the fitted
  divider delay after the carrier's crossing. The 3 ps is constant, so only the static offset moves.
- The comparators trip at `cmp_lo_v` and `cmp_hi_v` with vctrl rising and `cmp_hyst` lower with vctrl falling.
