# 2.4 GHz ADC clock PLL on SKY130

An integer-N charge-pump PLL that multiplies a 100 MHz reference by 24 and drives the 150 fF clock input of
a high-speed ADC at 2.4 GHz. It runs from 1.8 V ±5 % over -40 to 125 °C. A cross-coupled LC oscillator with a
5-bit switched MIM bank and a three-section accumulation varactor is centred by a fixed MIM, so that one bank
code chosen at start-up holds lock over the whole temperature range. The pump's unit current is a PTAT plus
a V_GS/R current through the same poly as the filter resistor, so its I·R stays flat over corners.

```
 ref 100 MHz ──► PFD ─up/dn─► PUMP ──► vctrl ──► VCO (core, tank, coil) ──► CML2CMOS ──► clk_adc (150 fF)
                  ▲            ▲ ▲        │  LPF        ▲ bank[4:0]                │
                  └─ fb ◄─ /3 ◄─ /2 ◄─ /2 ◄─ /2 ◄──────┼──────────────────── clk_div
                               │ │        └─► WINCMP ──┼─► lo, hi
                         icp[5:0], preset, pump_en     (controller not built yet)
 BIAS (constant-gm core, start-up leg, V_GS/R term) feeds the core tail, pump, replica buffer, buffer and comparators.
```

## Results

Every figure below comes from the transistor schematics (no layout yet), unless it says otherwise, and names
the bench that made it. Rows not yet met are listed in `signoff/pending` with their reason.

| Row | Limit | Result | Source and run |
|---|---|---|---|
| tune_low | ≤ 2.34 GHz | 2.107 / 2.014 / 2.208 GHz (tt / ss / ff) | schematic, `vco_tune` |
| tune_high | ≥ 2.46 GHz | 2.862 / 2.774 / 2.953 GHz | schematic, `vco_tune` |
| code_overlap | ≥ 20 % | 89.7 / 87.5 / 90.8 % | schematic, `vco_tune` |
| lock_typical | ≤ 5 ps | 0.02 ps | schematic, `loop` at tt |
| power | ≤ 36 mW | 12.5 mW | schematic, `loop` at tt, last 200 ns in lock |
| lock_corners | ≤ 5 ps | 0.02 / 0.02 / 0.01 ps (tt / ss / ff) | schematic, `loop` |
| start | ≥ 0.3 V | pending: no start-up bench yet (the tuning sweep reads 0.75 / 0.55 / 0.90 V, which is not the row's run) | schematic, `vco_tune` |
| temp_vctrl_low, temp_vctrl_high | 0.4 to 1.4 V | pending: no bench yet | |
| ref_spur | ≤ -42 dBc | pending: no bench yet | |
| duty | 45 to 55 % | pending: no mismatch bench yet (48.7 % at tt without mismatch) | schematic, `block_buffer` run by `make blocks` |
| model_settling, model_overshoot | ≤ 20 % | pending: no model yet | |
| bandwidth_low, bandwidth_high, phase_margin, temp_ramp | | pending: no model yet | |
| jitter (stretch row too) | ≤ 1.5 ps (1.2) | pending: no noise bench yet | |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | pending: no controller yet | |

The figures of `vco_tune` and `loop` come from one whole `signoff run` of `signoff/pll.toml` on a clean
clone, as CI runs it. Lock error is the largest deviation of the reference-to-feedback edge offset from its
final value over the last 20 reference cycles.

The loop runs every analog block as transistors at every corner. It starts from the preset that its own bench
finds (code 16 and 0.87 V at tt, code 11 at ss, code 22 at ff), with the reference 0.5 ns behind the feedback
clock, and runs 2.5 µs. Beside its rows it prints, at tt:

| Figure at tt | Value |
|---|---|
| settling to within 5 ps of the final offset | 1060 ns |
| static phase offset (feedback after reference) | 50 ps |
| locked vctrl | 0.840 V |
| unit pump current times filter resistor | 53.6 mV (54.2 at ss, 53.8 at ff) |
| CPU time of the transistor loop, one thread | 3019 s (3169 s with the preset search) |

The tuning bench also prints the figures that the design review asked for. Over codes and corners the local
gain over 0.4 to 1.4 V stays within 0.77 to 1.18 of the 0.6 to 1.2 V chord (the plan asks 0.88 to 1.12), the
slope stays positive from 0.2 to 1.6 V (at least 44 MHz/V), and the tank puts up to 6.4 pF on vctrl (the
plan assumed 2.1 pF). These misses are listed in `signoff/pending`. At 2.5 MHz the varactor's gate bias
adds 0.53° of lag from vctrl to frequency (`vco_fm` at tt, schematic, run with `make fm` outside the whole
run).

## Running it

Two commands do everything on a fresh machine:

- `make lock` runs the closed loop on transistors at the typical corner and prints its figures.
- `make test` is what CI runs: the measurement tests, the pending list, and `signoff run` on
  `signoff/pll.toml` at every corner.

A whole `signoff run` took 58 minutes on 8 cores, most of it the three transistor loops (50 to 53 CPU
minutes each) run side by side.

Other targets: `make tune CORNER=ss` (tuning curves at one corner), `make fm` (vctrl to frequency at 1 to
4 MHz), `make blocks CORNER=tt` (every block bench at one corner; each keeps its full log in its run folder),
`make swaps` (the loop with blocks swapped for transistors one at a time) and `make behavioural` (the loop on
behavioural blocks, no kit models).

The project needs the sign-off command `signoff`, which is installed on the machine and judges every row of
the specification. Only its last line `SIGNOFF PASS` is a sign-off. While rows stay open the run ends
`SIGNOFF OPEN`, which lists what is pending and why.

Tools used: ngspice 45, Tcl 8.6, Python 3 with pytest, and the SKY130 kit under `$PDK_ROOT`. ngspice 45 and
`signoff` come with the machine image, because Debian's packages carry an older ngspice. `.ci/run` installs
the rest.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block; the parents `vco`, `divider` and `pll` are included by the decks |
| `benches/` | ngspice decks and their Tcl drivers; `blocks/` holds the block benches |
| `meas/` | Python measurements that turn bench output into figures |
| `tests/` | tests of the measurement code; `cases/` holds their input files |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failure notes |
