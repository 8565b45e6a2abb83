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

RESULTS_TABLE

## Running it

Two commands do everything on a fresh machine:

- `make lock` runs the closed loop on transistors at the typical corner and prints its figures.
- `make test` is what CI runs: the measurement tests, the pending list, and `signoff run` on
  `signoff/pll.toml` at every corner.

Other targets: `make tune CORNER=ss` (tuning curves at one corner), `make blocks CORNER=tt` (every block
bench at one corner), `make behavioural` (the loop on behavioural blocks, no kit models).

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
