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
come from the whole run of commit e45bb15 (``.ci/run`` on a clean clone, "CI of e45bb15"). The corners are tt
(1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high, coil Q 10) and ff (1.89 V, -40 °C,
resistors and capacitors low, coil Q 12).

Note that the drawn tank's extracted figures leave out the resistance of its output buses, which the
capacitance-only extraction does not see. Counted from the layout's geometry, those buses take the tank's Q
from about 8.5 to 1.4, and the oscillator would not start. The tank is to be redrawn around the coil's feed
before the IP can be used (see `Not met or not built`_).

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
    ref ─────────► pll_ctrl: icp[5:0], preset, preset_sel[1:0], pump_en, bank[4:0], pd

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
     - 7.34 mA, 13.21 mW
     - 6.66 mA, 11.40 mW
     - 8.43 mA, 15.93 mW
     - extracted tank, ``loop``
   * - ``vccd1`` of ``pll_ctrl``, power
     - 4.99 mW
     -
     -
     - flow, OpenROAD's estimate at the typical library with both clocks at 100 MHz, inputs held and every
       other net toggling once in ten cycles

Only the typical figure of the controller is estimated. The specification's power row (at most 36 mW at tt,
buffer included) is held on the analog macro alone, and the two together take 18.2 mW at tt.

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
     - 0.028, 0.048
     - 0.036, 0.067
   * - oscillator core with tank
     - 3.270, 5.887
     - 2.916, 4.986
     - 3.931, 7.430
   * - buffer with the ADC load
     - 2.465, 4.437
     - 2.292, 3.920
     - 2.632, 4.974
   * - dividers
     - 0.143, 0.257
     - 0.141, 0.242
     - 0.149, 0.281
   * - phase detector
     - 0.058, 0.105
     - 0.059, 0.100
     - 0.063, 0.120
   * - pump with replica buffer
     - 1.339, 2.409
     - 1.191, 2.037
     - 1.581, 2.988
   * - comparators
     - 0.033, 0.060
     - 0.037, 0.062
     - 0.037, 0.069
   * - total
     - 7.34, 13.21
     - 6.66, 11.40
     - 8.43, 15.93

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
     - 2.063
     - 1.974
     - 2.153
     - extracted tank, ``vco_tune``
   * - tune_high
     - ≥ 2.46 GHz
     - 2.697
     - 2.615
     - 2.765
     - extracted tank, ``vco_tune``
   * - code_overlap
     - ≥ 20 %
     - 88.2
     - 83.8
     - 89.8
     - extracted tank, ``vco_tune``
   * - start
     - ≥ 0.3 V
     - 0.704
     - 0.422
     - 1.030
     - extracted tank, ``vco_start``
   * - temp_vctrl_low, temp_vctrl_high
     - 0.4 to 1.4 V
     - 0.748, 0.998
     - 0.694, 0.978
     - 0.834, 1.047
     - extracted tank, ``vco_temp``
   * - ref_spur, 5 samples
     - ≤ -42 dBc
     - -71.5
     - -73.1
     - -71.2
     - extracted tank, ``pump`` (worst sample, code by the band search)
   * - duty, 10 samples
     - 45 to 55 %
     - 48.4 to 51.0
     - 48.4 to 53.7
     - 48.0 to 49.7
     - schematic, ``buffer`` (driven at the extracted tank's amplitudes)
   * - lock_typical, lock_corners
     - ≤ 5 ps
     - 0.855
     - 0.893
     - 0.900
     - extracted tank: whole loop at tt, settling run of the two-run form at ss and ff (``loop``)
   * - power
     - ≤ 36 mW
     - 13.2
     -
     -
     - extracted tank, ``loop``, last 200 ns in lock
   * - bandwidth_low
     - ≥ 1 MHz
     - **0.829**
     - **0.712**
     - **0.975**
     - model of the extracted tank, ``model`` (open)
   * - bandwidth_high
     - ≤ 4 MHz
     - 2.33
     - 2.44
     - 2.25
     - model, ``model``
   * - phase_margin
     - ≥ 50°
     - 53.7
     - 53.5
     - 52.2
     - model, ``model``
   * - temp_ramp
     - 0 slips
     - 0
     - 0
     - 0
     - model, ``model``
   * - model_settling
     - ≤ 20 %
     - 4.7
     - 12.0
     - 14.6
     - model against transistors, ``loop``
   * - model_overshoot
     - ≤ 20 %
     - 15.6
     - 0.4
     - 4.3
     - model against transistors, ``loop``
   * - jitter (stretch ≤ 1.2 ps)
     - ≤ 1.5 ps
     - 0.465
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
     - 0.91
     -
     -
     - routed controller, worst of its slow and fast corners, ``flow``
   * - flow_hold
     - ≥ 0 ns
     - 0.09
     -
     -
     - routed controller, ``flow``
   * - flow_violations
     - 0
     - 0
     -
     -
     - routed controller, ``flow``

The project holds four bounds of its own, three from the design review and the pump's mirror accuracy:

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
     - 1.848
     - 1.754
     - 1.933
     - extracted tank, ``vco_tune``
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

Loop dynamics
~~~~~~~~~~~~~

The rows define bandwidth as the open-loop unity-gain frequency. The closed-loop -3 dB bandwidth is larger,
and both are given here over the locked vctrl range 0.4 to 1.4 V after trim, from the model (CI of e45bb15).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - open-loop crossover, lowest and highest (rows ``bandwidth_low`` and ``bandwidth_high``)
     - 0.829, 2.33 MHz
     - 0.712, 2.44 MHz
     - 0.975, 2.25 MHz
   * - closed-loop -3 dB bandwidth, lowest and highest
     - 1.24, 3.93 MHz
     - 1.05, 4.24 MHz
     - 1.48, 3.77 MHz
   * - phase margin, lowest
     - 53.7°
     - 53.5°
     - 52.2°

At the trimmed point of tt's noise bench (code 12, icp 40, vctrl 0.919 V) the crossover is 2.03 MHz and the
closed-loop -3 dB bandwidth 3.38 MHz.

Jitter
~~~~~~

The random jitter is an estimate, not a noise transient, because ngspice's devices are silent in transient. The
bench ``noise`` takes the oscillator's impulse sensitivity from 36 charge kicks and each source's density from
``.noise``, shapes them by the loop at its own trimmed point, and integrates from 10 kHz to 20 MHz. The
reference is an assumed profile, -130 dBc/Hz at 10 kHz falling to a -150 dBc/Hz floor, and the divider and
buffer are edge-rate estimates. From the CI of e45bb15:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - tt
   * - locked code, icp and vctrl
     - 12, 40, 0.919 V
   * - oscillator gain and capacitance on vctrl
     - 155 MHz/V, 3.42 pF
   * - pump current, UP and DN
     - 389, 399 µA
   * - noise duty of the pump, UP and DN (phase detector overlap)
     - 3.08, 3.26 % (327 ps)
   * - steering nodes' capacitance, src_p and src_n
     - 0.39, 0.26 pF
   * - loop crossover and closed-loop -3 dB
     - 2.03, 3.38 MHz
   * - oscillator phase noise at 1 and 10 MHz
     - -114.0, -142.0 dBc/Hz
   * - sensitivity rms
     - 0.378
   * - **jitter, 10 kHz to 20 MHz**
     - **0.465 ps**
   * - shares of the variance: pump, replica by charge sharing, reference, oscillator, filter resistor, divider, buffer
     - 52.0, 21.1, 13.0, 9.9, 3.4, 0.5, 0.03 %
   * - bench CPU
     - 337 s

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
     - 105,352 µm² (about 650 by 163 µm)
     - extracted layout (``signoff/tank.toml``)
   * - controller core
     - 65,746 µm², 2,940 cells
     - flow, routed on sky130hd
   * - bias, core, buffer, dividers, phase detector, pump, filter, comparators (not drawn)
     - about 86,500 µm² (43,241 µm² of device footprints, doubled for wiring and spacing)
     - estimate from the schematics' devices (``make area``), not a layout
   * - coil
     - not counted
     - a pi model outside the drawn tank

The estimate's doubling is an assumption. The drawn tank covers 3.7 times its own device footprints
(28,474 µm²), because it is spread out along its buses, and the redrawn tank is to be more compact. The filter's capacitors
(32,539 µm² estimated) and the core's tail filter are the largest of the blocks not drawn.

Not met or not built
--------------------

Every item below is also in ``signoff/pending`` with its figure and reason.

- ``bandwidth_low`` is missed at every corner (0.829, 0.712 and 0.975 MHz against at least 1 MHz, model).
  The local gain of the tuning curve falls to about 0.4 of the chord near 1.4 V at 125 °C, because the top
  varactor tap was lowered to hold the oxide bound. No trim law closes it. The fix is a flat tuning curve with
  varactor taps from a supply-independent reference (design review T1 and T2).
- The drawn tank's output buses cost most of its Q once their resistance is counted, and the oscillator would
  then not start (design review T10). The tank is to be redrawn around the coil's feed, with the buses'
  resistance carried in every bench.
- The transistor oscillator in motion has not been compared with the model at ss and ff (design review T5).
- The varactor taps are fractions of vdd, so the supply pushes the frequency by -67, -52 and -68 MHz/V, and no bench
  applies reference-rate ripple on vdd (design review T8).
- The phase detector's reset overlap is to be retuned. With the tank on vctrl the pump's gain near lock is
  1.08 to 1.23 times Icp at the corners and up to 1.62 times at ss with low passives (design review T3).
- The crossings of the specification's ranges are to be rerun on the final tank and core.
- There is no netlist of the joined top level, and no layout of any block but the tank.
- The model step's settling time and static offset follow the time points at the pump's 10 ps edges, so
  ``model_settling`` is read to about 7 % at ss and ff (model, development runs of the step at ss and ff).

