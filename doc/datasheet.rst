2.4 GHz ADC clock PLL on SKY130
===============================

The IP makes the 2.4 GHz sampling clock of a high-speed ADC from a 100 MHz reference. It is an integer-N
charge-pump PLL (N = 24) with a cross-coupled LC oscillator, and it runs from 1.8 V ±5 % over -40 to 125 °C.
A controller clocked by the reference picks one bank code at start-up, trims the pump current against the
measured oscillator gain and then watches the lock. The tank is centred by a fixed MIM, so the code chosen at
start-up holds lock over the whole temperature range without a new band search.

Every figure below names its source and the run that made it. "Extracted" means the drawn tank's extracted
netlist (capacitance only, parallel fingers merged) with the schematics of the other blocks, "schematic" the
transistor schematics alone, "model" the behavioural loop fitted to block benches at the same corner, and
"flow" the controller's routed layout from the stock OpenROAD flow. Unless a row says otherwise, the figures
come from the whole run of commit 41e6bbd (``.ci/run`` on a clean clone, "CI of 41e6bbd"). The corners are tt
(1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high, coil Q 10) and ff (1.89 V, -40 °C,
resistors and capacitors low, coil Q 12).

Every extracted figure carries the tank's series resistance between the coil's feed and its capacitors, which
the capacitance-only extraction does not see: the buses, every unit's plates, vias and contacts, and the
devices' own paths that the kit's models leave out (the varactors' n-well return and gate poly, the bank
switches' contacts). It is computed from the layout's geometry with the kit's resistances at each corner's
metal resistance and temperature (``layout/bus_resistance.tcl``, ``circuits/tank_buses.spice``).

Top level
---------

The IP is two macros joined at the top level: the analog macro ``pll`` (``circuits/pll.spice``, with the
blocks below it) and the controller ``pll_ctrl`` (``rtl/``, through the sky130hd standard cells). No netlist
of the joined top level exists yet. The joined pair is simulated only in the behavioural model, where the
controller's RTL runs through d_cosim.

.. code-block:: text

    ref ──► PFD ──► PUMP ──► vctrl ──► VCO (core, tank, coil) ──► CML2CMOS ──► clk_adc
             ▲       ▲ ▲      │ LPF        ▲ bank[4:0]                │
             └─ fb ◄─┼─┼──── /24 ◄────────┼─────────────────────── clk_div
                     │ │      └─► WINCMP ─┼─► lo, hi
    ref ─────────► pll_ctrl: icp[5:0], preset, preset_sel[1:0], pump_en, bank[4:0], pd, tap_pre

Pins of the joined IP
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Pin
     - Dir
     - Width
     - Function
   * - ``ref``
     - in
     - 1
     - 100 MHz reference, CMOS levels, to both macros
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset of the controller, active low, synchronised on release
   * - ``clk_adc``
     - out
     - 1
     - 2.4 GHz clock, rail to rail, into the ADC's 150 fF clock input
   * - ``locked``, ``lol``, ``cal_done``, ``cal_fail``
     - out
     - 1 each
     - status, in the reference domain
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``
     - in, in, in, out
     - 4, 8, 1, 8
     - register port, clocked by ``ref``; read data one cycle after the address
   * - ``vdd``, ``vss``
     - supply
     -
     - analog supply of ``pll``, 1.71 to 1.89 V
   * - ``vccd1``, ``vssd1``
     - supply
     -
     - supply of ``pll_ctrl`` (sky130hd), 1.71 to 1.89 V

The nets that join the two macros:

.. list-table::
   :header-rows: 1
   :widths: 22 22 8 48

   * - ``pll`` pin
     - ``pll_ctrl`` pin
     - Width
     - Function
   * - ``fb``
     - ``fb_clk``
     - 1
     - divided clock, 100 MHz in lock
   * - ``lo``, ``hi``
     - ``cmp_lo``, ``cmp_hi``
     - 1 each
     - window comparators, vctrl below 0.19·vdd and above 0.85·vdd
   * - ``bank4`` to ``bank0``
     - ``bank``
     - 5
     - bank code; a set bit adds capacitance
   * - ``icp5`` to ``icp0``
     - ``icp``
     - 6
     - pump code, 1 to 63 units
   * - ``preset``, ``preset_sel1``, ``preset_sel0``
     - ``preset``, ``preset_sel``
     - 1, 2
     - hold vctrl at a ladder tap: 01 vdd/3, 00 vdd/2, 10 2vdd/3
   * - ``pump_en``
     - ``pump_en``
     - 1
     - pump legs enabled
   * - ``pd``
     - ``pd``
     - 1
     - bias power-down
   * - ``tap_pre``
     - ``tap_pre``
     - 1
     - shorts the resistors of the varactor taps' reference filter and of the oscillator's tail gate filter
       while asserted, through the controller's bias settling (and while ``pd`` holds the controller there)
   * - ``vctrl``
     -
     - 1
     - control voltage, brought out for test only

Signal levels
~~~~~~~~~~~~~

Every logic pin is a 1.8 V CMOS level on its macro's supply. ``clk_adc`` swings rail to rail on ``vdd``. The
joining nets cross between the two supplies without level shifters, so both must come from the same 1.8 V
rail, or from rails held at the same voltage.

Reference input
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - frequency
     - 100 MHz (the controller's windows and the divide ratio assume it)
   * - swing and edges
     - rail to rail, 50 ps edges through 200 Ω in every bench
   * - duty cycle
     - the phase detector uses rising edges only
   * - phase noise
     - the jitter estimate assumes -130 dBc/Hz at 10 kHz falling to a -150 dBc/Hz floor; a noisier reference
       adds to the jitter inside the loop bandwidth
   * - load
     - the phase detector's input and 10 fF of wiring

Supplies and power
------------------

Supply current in lock, at each corner. The analog figures are the transistor loop's in lock (tt: the whole
loop's last 200 ns; ss and ff: the ten transistor cycles of the two-run form started in lock). The analog
macro's supply is read in the loop bench, and the controller's from the flow's estimate.

.. list-table::
   :header-rows: 1

   * - Supply
     - tt
     - ss
     - ff
     - Source
   * - ``vdd`` of ``pll``, current and power
     - 8.24 mA, 14.84 mW
     - 7.50 mA, 12.81 mW
     - 9.39 mA, 17.74 mW
     - extracted tank, ``loop``
   * - ``vccd1`` of ``pll_ctrl``, power
     - 5.24 mW
     -
     -
     - flow, OpenROAD's estimate at the typical library with both clocks at 100 MHz, inputs held and every
       other net toggling once in ten cycles

Only the typical figure of the controller is estimated. The specification's power row (at most 36 mW at tt,
buffer included) is held on the analog macro alone, and the two together take 20.1 mW at tt.

Power by block of the analog macro:

Each block's current is read from a 0 V source in its own feed inside ``circuits/pll.spice``. At tt it is
averaged over the last 200 ns of the whole transistor loop, and at ss and ff over the ten reference cycles of
both transistor runs of the two-run form. The bias block's outputs are current sinks, so each reference
current is drawn through the feed of the block it biases. The blocks add up to the supply's total within
0.1 %.

.. list-table:: Supply current and power by block (mA, mW), extracted tank, ``loop``
   :header-rows: 1

   * - Block
     - tt
     - ss
     - ff
   * - bias
     - 0.030, 0.053
     - 0.027, 0.046
     - 0.034, 0.065
   * - oscillator core with tank and the taps' reference, follower and ladder
     - 3.900, 7.020
     - 3.473, 5.938
     - 4.618, 8.728
   * - buffer with the ADC load
     - 2.604, 4.688
     - 2.471, 4.225
     - 2.758, 5.213
   * - dividers
     - 0.143, 0.257
     - 0.139, 0.239
     - 0.147, 0.277
   * - phase detector
     - 0.095, 0.171
     - 0.090, 0.154
     - 0.098, 0.185
   * - pump with replica buffer
     - 1.439, 2.591
     - 1.259, 2.153
     - 1.696, 3.206
   * - comparators
     - 0.033, 0.060
     - 0.035, 0.059
     - 0.034, 0.065
   * - total
     - 8.24, 14.84
     - 7.50, 12.81
     - 9.39, 17.74

Registers
---------

Addresses are 4 bits and data 8 bits. A 16-bit value takes two addresses, low byte first (TRIM_K at 9 and A,
DIFF at B and C). A write to the low byte of TRIM_K takes effect at once, so the host writes the low byte and
then the high byte before it restarts calibration.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 10 60

   * - Addr
     - Name
     - Access
     - Reset
     - Contents
   * - 0
     - STATUS
     - R
     - 0x00
     - [7:4] state (0 bias, 1 centre, 2 search, 3 final, 4 trim low, 5 trim high, 6 divide, 7 hold, 8 run,
       9 fail), [3] cal_fail, [2] cal_done, [1] lol, [0] locked
   * - 1
     - CONTROL
     - R/W
     - 0x00
     - [0] pd, [1] bank override, [2] icp override
   * - 2
     - RESTART
     - W
     -
     - any write restarts calibration and clears lol, cal_done and cal_fail
   * - 3
     - BANK
     - R/W
     - 16
     - write: override code; read: code in use
   * - 4
     - ICP
     - R/W
     - 40
     - write: override code (0 is taken as 1); read: code in use
   * - 5 to 8
     - SEARCH, FINAL, TRIM, LOCK_WINDOW
     - R/W
     - 10, 12, 12, 8
     - log2 of each count window, 4 to 12
   * - 9, A
     - TRIM_K
     - R/W
     - 6144
     - icp = round(TRIM_K / count difference)
   * - B, C
     - DIFF
     - R
     - 0
     - trim count difference, signed
   * - D
     - STEP
     - R
     - 0
     - count step between the two final codes
   * - E
     - ERROR
     - R
     - 0
     - the chosen code's count error
   * - F
     - LOCK_ERROR
     - R
     - 0
     - last lock count minus its window, signed

Writes within two reference cycles of reset release are ignored. With a bank override set the search is
skipped, and with an icp override the trim is skipped.

Cold start
----------

The controller runs the cold start after reset release, after a write to RESTART, and when ``pd`` is cleared.
Every count is of the feedback clock over a window of reference cycles.

1. Bias settling, 128 cycles, with vctrl held at vdd/2 by the pump's preset drive and the legs off.
2. Binary search over the five bank bits at vdd/2, each a 1024-cycle count after a 200-cycle settling wait.
   A set bit adds capacitance, so it is kept while the count is above the target.
3. A 4096-cycle comparison of the chosen code and its neighbour across the target, keeping the nearer.
   Calibration fails if the nearer one is more than 1.5 steps plus one count from the target.
4. 4096-cycle counts at vdd/3 and 2vdd/3, and icp = round(TRIM_K / difference), clamped to 1 to 63.
   Calibration fails on a difference of zero or below, or a quotient above 126.
5. A 320-cycle hold at vdd/2, then release with the pump on.
6. ``locked`` after four 256-cycle windows in a row within 256 ± 1 with both comparators inside.

The cold start takes 252.5 to 255.3 µs from reset release to ``locked`` at every corner (model, with the
production windows, at -40, 27 and 125 °C). The RTL bench reaches ``cal_done`` after 24,150 reference cycles.

Host actions
~~~~~~~~~~~~

- On ``cal_fail`` the oscillator could not reach 2.4 GHz within 1.5 code steps, or the trim measured no gain.
  The host reads ERROR, STEP and DIFF, and can restart through RESTART. If it fails again, the host may force
  a code and pump current through BANK and ICP with the overrides set, but the loop's bandwidth and margin are
  only specified after trim.
- On ``lol`` the loop lost lock after calibration (a count error above 2, vctrl outside the comparator window
  for two windows, or a stopped clock). ``lol`` is sticky and the code is never searched again on its own. The
  host holds off the ADC, reads LOCK_ERROR, and writes RESTART to calibrate again, which takes a full cold
  start.
- ``locked`` falls at once when the reference stops (a watchdog clocked by the feedback clock) and returns
  after four good windows once the reference is back.

Performance
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 30

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source and bench
   * - tune_low
     - ≤ 2.34 GHz
     - 2.096
     - 2.004
     - 2.165
     - extracted tank, ``vco_tune``
   * - tune_high
     - ≥ 2.46 GHz
     - 2.698
     - 2.647
     - 2.724
     - extracted tank, ``vco_tune``
   * - code_overlap
     - ≥ 20 %
     - 85.9
     - 82.3
     - 87.4
     - extracted tank, ``vco_tune``
   * - start
     - ≥ 0.3 V
     - 0.561
     - 0.360
     - 0.735
     - extracted tank, ``vco_start``
   * - temp_vctrl_low, temp_vctrl_high
     - 0.4 to 1.4 V
     - 0.679, 1.230
     - 0.658, 1.186
     - 0.756, 1.157
     - extracted tank, ``vco_temp``
   * - ref_spur, 5 samples
     - ≤ -42 dBc
     - -72.8
     - -74.0
     - -72.0
     - extracted tank, ``pump`` (worst sample, code by the band search)
   * - duty, 10 samples
     - 45 to 55 %
     - 49.5 to 50.6
     - 50.1 to 51.6
     - 49.5 to 50.2
     - schematic, ``buffer`` (driven at the extracted tank's amplitudes)
   * - lock_typical, lock_corners
     - ≤ 5 ps
     - 0.274
     - 0.317
     - 0.291
     - extracted tank: whole loop at tt, settling run of the two-run form at ss and ff (``loop``)
   * - power
     - ≤ 36 mW
     - 14.8
     -
     -
     - extracted tank, ``loop``, last 200 ns in lock
   * - bandwidth_low
     - ≥ 1 MHz
     - 1.191
     - 1.131
     - 1.283
     - model of the extracted tank, ``model``
   * - bandwidth_high
     - ≤ 4 MHz
     - 2.35
     - 2.45
     - 2.27
     - model, ``model``
   * - phase_margin
     - ≥ 50°
     - 54.4
     - 52.7
     - 55.4
     - model, ``model``
   * - temp_ramp
     - 0 slips
     - 0
     - 0
     - 0
     - model, ``model``
   * - model_settling
     - ≤ 20 %
     - 6.3
     - 7.1
     - 3.3
     - model against transistors, ``loop`` (settling run at ss and ff)
   * - model_overshoot
     - ≤ 20 %
     - 6.1
     - 3.8
     - 2.4
     - model against transistors, ``loop`` (settling run at ss and ff)
   * - jitter (stretch ≤ 1.2 ps)
     - ≤ 1.5 ps
     - 0.476
     -
     -
     - estimate from sensitivities and ``.noise``, extracted tank, ``noise``
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     - model at tt and RTL, ``logic``
   * - logic_reset
     - 0 unknown
     - 0
     -
     -
     - RTL in Icarus, ``logic_reset``
   * - flow_setup
     - ≥ 0 ns
     - 0.89
     -
     -
     - routed controller, worst of its slow and fast corners, ``flow``
   * - flow_hold
     - ≥ 0 ns
     - 0.10
     -
     -
     - routed controller, ``flow``
   * - flow_violations
     - 0
     - 0
     -
     -
     - routed controller, ``flow``

The project holds bounds of its own from the design review and the pump's mirror accuracy, each with a goal:

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Own row
     - Limit
     - tt
     - ss
     - ff
     - Source and bench
   * - oxide (largest voltage across a gate oxide of tank or core)
     - ≤ 1.98 V
     - 1.837
     - 1.752
     - 1.925
     - extracted tank, ``vco_tune``
   * - gain_ratio_low, gain_ratio_high (local gain over the chord of the locked code at the corner and both
       temperature extremes)
     - 0.5 to 1.3
     - 0.80, 1.17
     - 0.78, 1.23
     - 0.83, 1.13
     - extracted tank, ``vco_tune``
   * - supply_spur (10 mV at 100 MHz on vdd, worst of 5 samples)
     - ≤ -42 dBc
     - -43.3
     - -43.9
     - -43.3
     - extracted tank, ``pump``
   * - model_motion (fitted oscillator against the transistor oscillator in motion)
     - ≤ 10 %
     - **73.8**
     - 5.5
     - **71.4**
     - model against transistors, ``loop`` (open)
   * - replica_margin (pump's replica buffer)
     - ≥ 60°
     - 77.7
     - 76.4
     - 78.0
     - schematic, AC run in ``model``
   * - buffer_clock (smallest input a side that clocks rail to rail)
     - ≤ 0.15 V
     - 0.10
     - 0.10
     - 0.10
     - schematic, ``block_buffer``
   * - pump_mirror (pump's UP and DN outputs against code times the unit current)
     - ≤ 10 %
     - 3.97
     - 5.58
     - 4.26
     - schematic, ``pump_mirror``
   * - pump_gain_near_lock (charge per unit of phase error near lock over Icp, 5 samples)
     - 0.85 to 1.15
     - 1.00 to 1.02
     - 1.08 to 1.10
     - 0.89 to 0.98
     - schematic PFD and pump on the extracted tank's capacitance, ``pump``
   * - bank_settled (largest departure of a bank switch node while the tuning bench reads it)
     - ≤ 20 mV
     - 13.3
     - 12.0
     - 12.1
     - extracted tank, ``vco_tune``
   * - duty_yield (the ten duty samples' mean less and plus three σ)
     - 45 to 55 %
     - 49.0 to 51.1
     - 49.4 to 52.3
     - 49.1 to 50.5
     - schematic, ``buffer``
   * - tail_pushing (the jitter estimate's tail-gate sensitivity against the carrier's pushing by a 1 mV gate
       step, at 1 MHz)
     - ≤ 10 %
     - 3.3
     -
     -
     - estimate, extracted tank, ``noise``

Loop dynamics
~~~~~~~~~~~~~

The rows define bandwidth as the open-loop unity-gain frequency. The closed-loop -3 dB bandwidth is larger,
and both are given here over the locked vctrl range 0.4 to 1.4 V after trim, from the model (CI of 41e6bbd).
The lowest bandwidth lies at 1.4 V on the code trimmed at -40 °C and run at 125 °C, and the lowest margin at
0.4 to 0.5 V on the code trimmed at 125 °C and run at -40 °C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - open-loop crossover, lowest and highest (rows ``bandwidth_low`` and ``bandwidth_high``)
     - 1.191, 2.35 MHz
     - 1.131, 2.45 MHz
     - 1.283, 2.27 MHz
   * - closed-loop -3 dB bandwidth, lowest and highest
     - 1.78, 4.13 MHz
     - 1.68, 4.30 MHz
     - 1.94, 3.92 MHz
   * - phase margin, lowest
     - 54.4°
     - 52.7°
     - 55.4°
   * - local gain over the chord of the locked code, corner and both temperature extremes
     - 0.80 to 1.17
     - 0.78 to 1.23
     - 0.83 to 1.13

At the trimmed point of tt's noise bench (code 13, icp 50, vctrl 0.897 V) the crossover is 1.89 MHz and the
closed-loop -3 dB bandwidth 3.13 MHz.

Jitter
~~~~~~

The random jitter is an estimate, not a noise transient, because ngspice's devices are silent in transient. The
bench ``noise`` takes the oscillator's impulse sensitivity from 36 charge kicks and each source's density from
``.noise``, shapes them by the loop at its own trimmed point, and integrates from 10 kHz to 20 MHz. The
oscillator's slow noise is taken per group of devices that share one effective sensitivity, and the groups add
in squares. The tail path's slow noise (the tail device, its mirror and the bias block) goes through the
carrier's pushing by the tail current, measured in a transient at the locked point, and the same noise through
the pushing by the tail gate must agree with it within 10 % (the project's row ``tail_pushing``). The varactor
taps' reference, filter, follower and ladder are a source of their own. The reference is an assumed profile,
-130 dBc/Hz at 10 kHz falling to a -150 dBc/Hz floor, and the divider and buffer are edge-rate estimates. From
the CI of 41e6bbd:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - tt
   * - locked code, icp and vctrl
     - 13, 50, 0.897 V
   * - oscillator gain
     - 119.6 MHz/V
   * - pump current, UP and DN
     - 486, 498 µA
   * - noise duty of the pump, UP and DN (phase detector overlap)
     - 2.88, 3.01 % (301 ps)
   * - steering nodes' capacitance, src_p and src_n
     - 0.41, 0.30 pF
   * - loop crossover and closed-loop -3 dB
     - 1.89, 3.13 MHz
   * - carrier's pushing by the tail gate and by the tail current
     - -1.312 MHz/mV, -36.0 MHz/mA
   * - tail gate's pushing as the estimate applies it, gap (``tail_pushing``, at most 10 %)
     - 1.268 MHz/mV, 3.3 %
   * - oscillator phase noise at 1 and 10 MHz
     - -110.8, -137.8 dBc/Hz
   * - oscillator core power, figure of merit at 1 and 10 MHz
     - 5.37 mW, 171.1 and 178.1 dB
   * - oscillator's phase noise at 1 MHz by group: tail device, tail's mirror in the core, bias block
     - 76.0, 18.6, 1.1 %
   * - sensitivity rms
     - 0.402
   * - **jitter, 10 kHz to 20 MHz**
     - **0.476 ps** (stretch row 1.2 ps met)
   * - shares of the variance: pump, oscillator, replica by charge sharing, reference, varactor taps, filter
       resistor, divider, buffer
     - 37.4, 30.1, 14.3, 11.4, 4.5, 2.0, 0.36, 0.03 %
   * - bench CPU
     - 374 s

.. image:: noise_tt.png
   :alt: Phase noise by source at tt

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - drawn tank
     - 96,042 µm²
     - extracted layout (``signoff/tank.toml``)
   * - controller core
     - 64,813 µm², 2,897 cells
     - flow, routed on sky130hd
   * - bias, core, taps' reference and follower, buffer, dividers, phase detector, pump, filter, comparators
       (not drawn)
     - about 106,000 µm² (52,845 µm² of device footprints, doubled for wiring and spacing)
     - estimate from the schematics' devices (``make area``), not a layout
   * - coil
     - not counted
     - a pi model outside the drawn tank

The estimate's doubling is an assumption. The drawn tank covers 3.3 times its own device footprints
(28,320 µm²), because its bias columns, ladder and decoupling sit in a band beside the straps. The loop
filter's capacitors (42,600 µm² estimated) are the largest of the blocks not drawn, and the core's tail gate
filter takes 7,500 µm² of MIM for its 15 pF. The tank's area is from the CI of ff2f106, the controller's from
the CI of 41e6bbd, and the estimate from ``make area`` on 41e6bbd.

Not met or not built
--------------------

Every item below is also in ``signoff/pending`` with its figure and reason.

- The project's ``model_motion`` row is missed at tt and ff (73.8 and 71.4 %, 5.5 % at ss). The fitted
  oscillator's local gain and capacitance on vctrl match the transistors in motion within 2.6 and 1.3 %, but
  its bias network's pole and zero do not where they lie within about 15 % of each other, so the fit of each
  is ill-conditioned. Their difference, which sets the lag at the loop's crossover, differs by under 0.4°.
- The tank's carried series resistance costs 10.8, 14.3 and 8.02 % of the tank-and-coil Q at the locked code at
  tt, ss and ff (``vco_tune``), against the plan's 3 % for its buses. The straps and via stacks alone cost
  about 1.2 %, and the rest is the devices' own paths (the varactors' n-well return and gate poly, the bank
  switches' contacts). The start row holds with 20 % margin.
- 10 mV of reference-rate ripple on vdd gives -43.3 to -43.9 dBc at the oscillator but -32.5 to -38.3 dBc at the
  ADC clock, where the buffer's delay follows the supply. No row reads the spur at the ADC clock.
- The taps' reference, follower and ladder take 2.19 mW at ff, over the plan's 2 mW (1.74 mW at tt).
- The locked code's local gain is within the plan's band of 0.5 to 1.3 of the chord at every corner and
  temperature extreme, but misses its aim of 0.8 to 1.2 at ss (0.78 to 1.23).
- The phase detector's reset overlap is 296 to 315, 347 to 371 and 249 to 262 ps at tt, ss and ff, over the
  plan's aim of 150 to 250 ps. It is the shortest that holds the pump's gain near lock within 15 % of Icp at
  ss, and the crossings are not rerun on the retuned PFD and pump (design review T3).
- The crossings of the specification's ranges are to be rerun on the final blocks. The tuning bench was
  rerun on the drawn tank with the taps off the supply, with the largest oxide 1.909 V.
- There is no netlist of the joined top level, and no layout of any block but the tank.
- The model step's settling time and static offset follow the time points at the pump's 10 ps edges, so
  ``model_settling`` is read to about 7 % at ss and ff (model, development runs of the step at ss and ff).
