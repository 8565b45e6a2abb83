# 2.4 GHz ADC clock PLL on SKY130

An integer-N charge-pump PLL that multiplies a 100 MHz reference by 24 and drives the 150 fF clock input of
a high-speed ADC at 2.4 GHz. It runs from 1.8 V ±5 % over -40 to 125 °C. A cross-coupled LC oscillator with a
5-bit switched MIM bank and a three-section accumulation varactor is centred by a fixed MIM, so that one bank
code chosen at start-up holds lock over the whole temperature range. The pump's unit current is a PTAT plus
a V_GS/R current through the same poly as the filter resistor, so its I·R stays flat over corners. A
controller clocked by the reference picks the bank code at vdd/2, trims the pump current against the
measured oscillator gain, releases the loop and watches its lock.

```
 ref 100 MHz ─┬─► PFD ─up/dn─► PUMP ──► vctrl ──► VCO (core, tank, coil) ──► CML2CMOS ──► clk_adc (150 fF)
              │    ▲            ▲ ▲        │  LPF        ▲ bank[4:0]                │
              │    └─ fb ◄─ /3 ◄─ /2 ◄─ /2 ◄─ /2 ◄──────┼──────────────────── clk_div
              │                  │ │        └─► WINCMP ──┼─► lo, hi
              └──────────────► CONTROLLER (sequencer, band search, gain trim, lock, registers)
                                 icp[5:0], preset, preset_sel, pump_en, bank[4:0], pd
 BIAS (constant-gm core, start-up leg, V_GS/R term) feeds the core tail, pump, replica buffer, buffer and comparators.
```

## Results

Every figure below comes from one whole `signoff run` of `signoff/pll.toml` by `.ci/run` on a clean clone of
commit 0ccea62. The PLL's benches simulate the drawn tank's extracted netlist (Magic's extraction with its
parallel fingers merged, `make pex`) and the schematics of the other blocks, or the model fitted to them.
signoff labels these figures `schematic` because the other blocks have no layout. Rows not yet met are listed
in `signoff/pending` with their reason.

| Row | Limit | tt | ss | ff | Source and bench |
|---|---|---|---|---|---|
| tune_low | ≤ 2.34 GHz | 2.064 | 1.975 | 2.155 | extracted tank, `vco_tune` |
| tune_high | ≥ 2.46 GHz | 2.700 | 2.618 | 2.768 | extracted tank, `vco_tune` |
| code_overlap | ≥ 20 % | 88.4 | 84.0 | 90.1 | extracted tank, `vco_tune` |
| start | ≥ 0.3 V | 0.705 | 0.421 | 1.025 | extracted tank, `vco_start` |
| temp_vctrl_low, temp_vctrl_high | 0.4 to 1.4 V | 0.748, 0.998 | 0.694, 0.978 | 0.834, 1.047 | extracted tank, `vco_temp` |
| ref_spur, 5 samples | ≤ -42 dBc | -71.7 | -74.0 | -71.7 | extracted tank, `pump` (worst sample) |
| duty, 10 samples | 45 to 55 % | 48.4 to 51.0 | 48.4 to 53.7 | 48.0 to 49.7 | schematic, `buffer` (driven at the extracted tank's amplitudes) |
| lock_typical, lock_corners | ≤ 5 ps | 0.136 | 0.191 | 0.213 | extracted tank: whole loop at tt, settling run of the two-run form at ss and ff (`loop`) |
| power | ≤ 36 mW | 13.2 | | | extracted tank, `loop`, last 200 ns in lock |
| bandwidth_low | ≥ 1 MHz | **0.831** | **0.696** | **0.974** | model of the extracted tank, `model` (open) |
| bandwidth_high | ≤ 4 MHz | 2.29 | 2.45 | 2.25 | model, `model` |
| phase_margin | ≥ 50° | 53.9 | 53.5 | 52.1 | model, `model` |
| temp_ramp | 0 slips | 0 | 0 | 0 | model, `model` |
| model_settling | ≤ 20 % | 1.8 | 8.9 | 12.5 | model against transistors, `loop` |
| model_overshoot | ≤ 20 % | 14.3 | 0.2 | 4.7 | model against transistors, `loop` |
| logic_bench | 0 failures | 0 | | | model at tt and RTL, `logic` |
| logic_reset | 0 unknown | 0 | | | RTL in Icarus, `logic_reset` |
| jitter, flow_* | | | | | outside the whole run yet: 0.41 ps estimate (`make noise`), setup -6.81 ns (`make flow`) (`signoff/pending`) |

The project holds three bounds of its own from the design review as rows:

| Own row | Limit | tt | ss | ff | Source and bench |
|---|---|---|---|---|---|
| oxide (largest voltage across a gate oxide of tank or core) | ≤ 1.98 V | 1.849 | 1.754 | 1.933 | extracted tank, `vco_tune` |
| replica_margin (pump's replica buffer) | ≥ 60° | 77.7 | 76.4 | 78.0 | schematic, AC run in `model` |
| buffer_clock (smallest input a side that clocks rail to rail) | ≤ 0.15 V | 0.10 | 0.10 | 0.10 | schematic, `block_buffer` |

Beside the rows the benches print, in the same run:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| bank code and icp chosen by the cold start at -40 °C | 11, 39 | 6, 36 | 17, 40 | `model` |
| bank code and icp chosen by the cold start at 125 °C | 12, 45 | 7, 44 | 18, 47 | `model` |
| cold start from reset to `locked`, longest | 254.8 µs | 252.1 µs | 254.8 µs | `model` |
| pole over zero at the locked vctrl, lowest over 0.4 to 1.4 V | 18.0, 13.9 | 19.5, 15.8 | 15.7, 12.1 | `model` |
| worst margin, per-cycle model | 56.4° | 57.3° | 53.8° | `model` |
| local gain over the chord, 0.4 to 1.4 V | 0.63 to 1.10 | 0.36 to 1.34 | 0.84 to 1.06 | `vco_tune` |
| slowest start from rest (code 31, 0.2 V) | 9.5 ns | 18.6 ns | 6.7 ns | `vco_start` |
| tank and coil Q at the locked point | 8.0 | 7.4 | 8.8 | `vco_tune` |
| supply pushing within 5 ns of a step | -66 MHz/V | -51 MHz/V | -68 MHz/V | `vco_tune` |
| capacitance on vctrl at 0.9 V | 3.64 pF | 3.40 pF | 3.77 pF | `vco_tune` |
| bank code and locked vctrl in the transistor run | 12, 0.922 V (27 °C) | 7, 0.788 V (125 °C) | 17, 0.941 V (-40 °C) | `loop` |
| settling, model and transistors | 1070, 1090 ns | 1590, 1460 ns | 540, 480 ns | `loop` |
| overshoot, model and transistors | 57.4, 50.3 % | 71.7, 71.8 % | 55.8, 58.5 % | `loop` |
| static phase offset at tt | -2.0 ps | | | `loop` |
| buffer duty without mismatch at 0.5 V a side | 50.4 % | 52.0 % | 49.4 % | `block_buffer` |
| bench CPU seconds: `vco_tune`, `model`, `loop` | 1047, 451, 1503 | 1066, 382, 650 | 1103, 512, 670 | |

The lowest bandwidth lies at a locked vctrl of 1.4 V at 125 °C, where the oscillator's local gain is
lowest, and the worst phase margin at ff (52.1°, trimmed at -40 °C and run at 125 °C) lies at the same vctrl.
At ss and ff the transistor loop would take well over 30 CPU minutes, so the two-run form stands in there: a
settling run with the oscillator and dividers behavioural (fitted at that corner) and the PFD, pump, filter,
bias and comparators on transistors, then ten reference cycles on the whole transistor deck started in lock.
At both corners those cycles counted 24 carrier cycles a reference cycle with the reference 50 ps late and
50 ps early, and corrected the error the right way.

The plots come from the same run by `make plots` (`doc/plots.py`): every code's tuning curve at tt on the
extracted tank, and vctrl through the lock transient of the transistor loop at tt against the model.

![Tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

### Jitter estimate

`make noise` (`benches/noise.tcl`, `meas/isf.py`, `meas/noise.py` and the noise budget in `model/loop.py`)
estimates the random jitter at tt from simulated sensitivities and device noise. ngspice's devices are silent
in transient, so the oscillator's impulse sensitivity comes from 36 small charge kicks in one transient on the
extracted tank, and each noise density from `.noise` at 16 bias points of the cycle. The pump and filter
noise come from `.noise` in lock, the divider and buffer from an edge-rate estimate, and the reference is an
assumed flat -150 dBc/Hz. The loop at the trimmed pump code shapes each source, and the result is integrated
from 10 kHz to 20 MHz. On the model bench's blocks of the CI run of 0ccea62 (code 12, icp 40, vctrl 0.921 V)
the estimate is 0.41 ps, with the pump at 68 % of the variance, the reference 14 %, the oscillator 13 % and the
filter resistor 4 %. The oscillator's own phase noise is -114 dBc/Hz at 1 MHz and -142 dBc/Hz at 10 MHz, and
its sensitivity has an rms of 0.377. The bench is not yet part of the whole run (`signoff/pending`).

## Controller

The controller is synthesisable SystemVerilog in `rtl/` (top `pll_ctrl`), clocked by the reference, with an
active-low asynchronous reset that is synchronised on release. The feedback clock is counted in its own
domain behind a synchronised enable, and each count is read only after the enable has come back.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 100 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| fb_clk | in | 1 | divided clock, 100 MHz in lock |
| cmp_lo, cmp_hi | in | 1 each | window comparators (vctrl below 0.19·vdd, above 0.85·vdd), two-stage synchronisers |
| bank | out | 5 | bank code |
| icp | out | 6 | pump code, 1 to 63 |
| preset, preset_sel | out | 1, 2 | hold vctrl at a ladder tap: 01 vdd/3, 00 vdd/2, 10 2vdd/3 |
| pump_en | out | 1 | pump legs enabled |
| pd | out | 1 | bias power-down |
| locked, lol, cal_done, cal_fail | out | 1 each | status |
| reg_addr, reg_wdata, reg_we, reg_rdata | in/out | 4, 8, 1, 8 | register port, read data one cycle after the address |

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | STATUS | R | 0x00 | [7:4] state (0 bias, 1 centre, 2 search, 3 final, 4 trim low, 5 trim high, 6 divide, 7 hold, 8 run, 9 fail), [3] cal_fail, [2] cal_done, [1] lol, [0] locked |
| 1 | CONTROL | R/W | 0x00 | [0] pd, [1] bank override, [2] icp override |
| 2 | RESTART | W | | any write restarts calibration and clears lol, cal_done and cal_fail |
| 3 | BANK | R/W | 16 | write: override code; read: code in use |
| 4 | ICP | R/W | 40 | write: override code (0 is taken as 1); read: code in use |
| 5 to 8 | SEARCH, FINAL, TRIM, LOCK_WINDOW | R/W | 10, 12, 12, 8 | log2 of each count window, 4 to 12 |
| 9, A | TRIM_K | R/W | 6144 | icp = round(TRIM_K / count difference) |
| B, C | DIFF | R | 0 | trim count difference, signed |
| D | STEP | R | 0 | count step between the two final codes |
| E | ERROR | R | 0 | the chosen code's count error |
| F | LOCK_ERROR | R | 0 | last lock count minus its window, signed |

Writes within two reference cycles of reset release are ignored. With a bank override set the search is
skipped, and with an icp override the trim is skipped.

### Cold start

1. Bias settling, 128 cycles, with vctrl held at vdd/2 by the pump's preset drive and the legs off.
2. Binary search over the five bank bits, each a 1024-cycle count of the feedback clock after a 200-cycle
   settling wait. A set bit adds capacitance, so it is kept while the count is above the target.
3. A 4096-cycle comparison of the chosen code and its neighbour across the target, keeping the nearer.
   Calibration fails if the nearer one is more than 1.5 steps plus one count from the target.
4. 4096-cycle counts at vdd/3 and 2vdd/3, and icp = round(6144 / difference) by an 18-cycle divider, clamped
   to 1 to 63. Calibration fails on a difference of zero or below, or a quotient above 126.
5. A 320-cycle hold at vdd/2 (over 6·R·C1), then release with the pump on.
6. Locked after four 256-cycle windows in a row within 256 ± 1 with both comparators inside. A count error
   above 2, a comparator outside for two windows or a window timed out by a stopped feedback clock clears
   `locked` and sets the sticky `lol`; the code is never searched again. A watchdog clocked by the feedback
   clock clears `locked` if the reference stops.

The model's cold start at production windows takes 252 µs from reset release to `locked` at tt (24,107
reference cycles to `cal_done` in the RTL bench), about 60 CPU seconds of ngspice.

### Through the stock flow

`flow/flow.tcl` takes `rtl/` through the stock OpenROAD flow scripts on sky130hd (read_slang synthesis,
floorplan, placement, clock tree, routing), with `flow/pll_ctrl.sdc`: the reference at 10 ns, the feedback
clock at 8 ns (2.95 GHz over 24) in its own asynchronous group, and a bound on every crossing. The slow corner
is the kit's ss library at -40 °C and 1.60 V and the fast one ff at -40 °C and 1.95 V, because the kit has no
library at 1.71 V. The flow's own `make lvs` fails as installed, so it is left out. `make flow` gave, on the
RTL and scripts of this commit (a development run outside CI):

| Figure | Value |
|---|---|
| setup slack, slow and fast corner (5 % derate) | **-6.81** and +2.93 ns |
| hold slack, slow and fast corner | +0.18 and +0.10 ns |
| router DRC markers, antenna nets, unrouted nets | 0, 0, 0 |
| core area and cells | 55,631 µm², 3,242 |
| CPU of one flow run | 1,514 s |

Setup fails at the slow corner because the sequencer's decisions and the trim divider take more than one
reference cycle (`doc/failures.rst`), so the flow bench stays out of the whole run for now.

## Model

The model (`model/`, see its README) is the PLL in ngspice without transistors: a Verilog-A oscillator and
filter built by OpenVAF, XSPICE phase detector, divider and comparators, the pump as switched currents, and
the controller's RTL through d_cosim and Verilator. Every parameter comes from block benches that the same
bench runs at its own corner (`benches/model_blocks.tcl`, `model/fit.py`): every code at vdd/2, the chosen
code's curve and capacitance on vctrl at -40, 27 and 125 °C with the varactor's bias pole, each pump leg,
the zero-error charge, the preset drive, the phase detector's reset overlap, the divider delay, the filter
and the comparators. `model/loop.py` holds the loop equations and takes the rows' worst case over trim at
either temperature extreme with the loop running at the other, at every locked vctrl from 0.4 to 1.4 V.

## Tank layout

The tank (fixed MIM, the five bank bits with their switches and bias, the three varactor sections with their
coupling MIMs and gate resistors, the ladder and its decoupling) is drawn by `layout/tank.tcl` in Magic, which
writes `build/layout/tank.gds`. The bank unit and the varactor unit are one cell each, placed in a loop, and
the kit's own device cells are used. The coil stays a pi model outside the cell. `signoff/tank.toml` holds the
drawn tank to DRC (Magic and the kit's KLayout deck), LVS against `circuits/tank.spice`, extraction and the row
`tank_tune_high` (the tank's extracted netlist with the schematic core, coil and bias). Its planted fault moves
one via of a bank switch and is caught by LVS.

| Figure | tt | ss | ff |
|---|---|---|---|
| tank_tune_high, extracted (≥ 2.46 GHz) | 2.700 | 2.619 | 2.769 |
| the same deck with the schematic tank | 2.903 | 2.808 | 2.983 |

The cell covers 105,352 µm² (about 650 by 163 µm), and extraction adds 3.8 pF of wiring in all. The
figures come from the `signoff run signoff/tank.toml` in the `.ci/run` of commit 0ccea62, which ended SIGNOFF
PASS. Extraction lowers the top of the range by 7 %.

The PLL's configuration gives the tank its layout, so that every bench of the PLL, the loop at every corner
included, simulates the extracted tank in place of the schematic and its 20 fF wire estimate a side. Magic
writes each finger of the drawn arrays as a transistor of its own (221 in the tank against 21 instances in the
schematic), which made the tuning bench three times slower. `layout/merge_parallel.tcl` merges transistors
with the same model, nodes and parameters into one line with `m` and `mult`, which ngspice simulates exactly as
the separate fingers, and every extracted capacitor stays. `make pex` writes that netlist to
`build/pex/tank.spice`, and signoff holds it to the schematic and to Magic's own capacitance.

Against the schematic tank (CI of 27e8b5e), the extracted tank (CI of 0ccea62) moves the PLL as follows:

| Figure | tt | ss | ff |
|---|---|---|---|
| tune_high, schematic and extracted tank | 2.893, 2.700 GHz | 2.799, 2.618 GHz | 2.973, 2.768 GHz |
| shift of tune_high | -6.7 % | -6.5 % | -6.9 % |
| bank code and locked vctrl in the transistor loop, schematic tank | 18, 0.854 V | 13, 0.795 V | 24, 0.905 V |
| the same on the extracted tank | 12, 0.922 V | 7, 0.788 V | 17, 0.941 V |
| capacitance on vctrl at 0.9 V, schematic and extracted tank | 2.35, 3.64 pF | 2.07, 3.40 pF | 2.54, 3.77 pF |

The drawn tank puts about 1.3 pF more on vctrl, so C2's MIM was cut from 1.475 to 0.2 pF and C1 raised by a
tenth to 62.4 pF, which brought the margin back (`doc/failures.rst`).

![Drawn tank](doc/tank_layout.png)

## Running it

Two commands do everything on a fresh machine:

- `make lock` runs the model, then the closed loop on transistors at the typical corner, and prints its
  figures.
- `make test` is what CI runs: the measurement tests, the pending list, the tank's layout from its script and
  its merged extraction (`make pex`), `signoff run` on `signoff/tank.toml`, and `signoff run` on
  `signoff/pll.toml` at every corner.

A whole `.ci/run` of commit 0ccea62 took 48 minutes on 8 cores. Its timed tool runs (every ngspice run and
the other tools that the benches time) add up to 193 CPU minutes, both configurations and their four faults
included. The run of commit 2a39516, with the same benches and figures, took 53 minutes and 205 CPU minutes,
above the 200 that the project allows itself (`signoff/pending`, whole_run_cpu). The longest bench is `loop` at tt (25 CPU minutes, most of it the whole transistor loop).

| Target | What it runs |
|---|---|
| `make model CORNER=ss` | block measurements, fit, cold starts, loop analysis, ramps and the replica margin at one corner |
| `make fit CORNER=ss` | the block measurements and the fit alone |
| `make logic` | the controller around the model fitted at tt, and the RTL cases |
| `make rtl`, `make reset` | the RTL cases alone, the reset test |
| `make tune CORNER=ss` | tuning curves, oxide voltages, pushing and Q at one corner |
| `make fm CORNER=ss` | vctrl to frequency at 1 to 4 MHz |
| `make replica CORNER=ss` | the pump's replica loop margin |
| `make start CORNER=ss`, `make temp CORNER=ss` | start-up from rest at every code, the lock window of one code across temperature |
| `make spur CORNER=ss`, `make duty CORNER=ss` | the reference spur and the buffer's duty over their mismatch samples |
| `make layout`, `make pex`, `make tank`, `make picture` | the tank's GDS, its merged extraction for the PLL's benches, its own sign-off, and `doc/tank_layout.png` |
| `make crossings` | each block's shortest bench at ss cold, ff hot at 1.71 V, and ff and ss with the passives the other way (`benches/crossings.toml`), written to `doc/crossings.rst` |
| `make noise` | the jitter estimate at tt on the model bench's blocks of the last whole run (`benches/noise.toml`) |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, with its slack, violations and size (outside CI, see `signoff/pending`) |
| `make plots RUN_NAME=...` | `doc/tuning_tt.png` and `doc/lock_tt.png` from a whole run's spec folder (`RUN_SPEC`, default `build/signoff/pll/spec`) |
| `make study` | bandwidth and margin after trim with the trim constant, R, C1 or the tank's capacitance on vctrl scaled, on the model bench's fitted blocks of the last whole run |
| `make blocks CORNER=ss` | every block bench at one corner; each keeps its full log in its run folder |
| `make swaps`, `make behavioural` | the loop with blocks swapped for transistors one at a time, the loop on behavioural blocks |

The project needs the sign-off command `signoff`, which is installed on the machine and judges every row of
the specification. Only its last line `SIGNOFF PASS` is a sign-off. While rows stay open the run ends
`SIGNOFF OPEN`, which lists what is pending and why.

Tools used: ngspice 45, OpenVAF, Verilator 5, Icarus Verilog 13, Tcl 8.6, Python 3 with pytest, and the
SKY130 kit under `$PDK_ROOT`. ngspice 45, OpenVAF, Verilator, Icarus and `signoff` come with the machine image,
because Debian's packages carry older versions. `.ci/run` installs the rest. `make flow` also needs OpenROAD,
Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (in the image), and `make plots` needs matplotlib; CI
runs neither.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block; the parents `vco`, `divider` and `pll` are included by the decks |
| `rtl/` | the controller, one module a file |
| `flow/` | the controller's stock OpenROAD flow, its SDC and its checks |
| `model/` | the behavioural loop, the fit, the loop equations and the trim study |
| `layout/` | the Magic script that draws the tank, the merge of its extracted fingers, and the script of its picture |
| `benches/` | ngspice decks and their Tcl drivers; `blocks/` holds the block benches, `model/` the block measurements of the model; `crossings.toml` the extra corners of `make crossings` |
| `meas/` | Python measurements that turn bench output into figures |
| `tests/` | tests of the measurement code; `cases/` holds their input files, `rtl/` the RTL benches, `faults/` the planted faults |
| `signoff/` | the sign-off configurations of the PLL and the drawn tank, the locked limits and the pending list |
| `doc/` | design review table, design failure notes, the corner crossings (generated) and the tank's picture |
