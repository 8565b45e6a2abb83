Design failures
===============

We keep one note for each design failure we met, in the order we met it, with what failed, its cause and its
fix. A note that names no run takes its figures from development runs at tt of the bench it names. We made
those runs through ``signoff sim`` or, for the early notes, plain ngspice, on the block benches in
``benches/blocks/``, the tuning and preset benches, the swap decks in ``benches/swaps/`` and the loop deck. A
figure from a whole run names that run (for example "CI of 0ccea62").

Until the tank was drawn the benches simulated its schematic, and since then they simulate its extracted
netlist. The behavioural loop has no kit models at all.

Behavioural loop and measurement
--------------------------------

Edge times rounded to 10 ps
   The first behavioural lock showed a lock error of exactly 10 ps and offsets in steps of 10 ps. ngspice's
   ``echo`` writes a vector with six significant digits, which at 2.5 µs is 10 ps.

   We now write edge times with ``print``, which keeps seven (1 ps at 2.5 µs). The loop deck also measures
   each feedback edge's offset from its reference edge directly, so the lock figures do not rest on the digits
   of the edge times.

XSPICE node named ``null``
   The behavioural phase detector would not load, because ``null`` is reserved for an unconnected XSPICE port.
   The unused set input of the flip-flops now has a node of its own, held low.

Block swaps into the loop
-------------------------

We closed the loop on behavioural blocks and then swapped in the filter, phase detector, pump with bias, and
divider one at a time (``benches/swaps/``, tt, 1.5 µs each). The oscillator and buffer followed in the whole
transistor deck. The loop stayed locked through every swap, and we found two faults.

Stand-in pump read the wrong phase-detector outputs
   The first phase-detector step locked with a 245 ps offset. The behavioural pump followed ``up`` and ``dn``,
   while the switches of the transistor pump on vctrl are driven by ``upb`` (PMOS) and ``dn``. The stand-in
   now follows ``dn`` and vdd minus ``upb``, and the offset is -27 ps.

Pump stalls after enable
   With the transistor divider in the loop, the phase error stayed flat for 160 ns after ``pump_en`` rose and
   then drifted, so settling took 1130 ns against 880 ns.

   - Cause: with ``pump_en`` low each leg parked its mirror gates at the rail, and on enable the 10 µA unit
     diodes had to slew about 5 pF of mirror gate. The source reached 90 % of its current after 280 ns and the
     sink after 340 ns.
   - Fix: the mirror gates now stay on the reference diodes and each leg is switched at its drain. The current
     reaches 90 % in 0.3 to 1.1 ns over corners (``block_pump``, tt, ss, ff).

Preset read during start-up
   The first whole transistor loop settled at vctrl 0.84 V while its preset was 0.97 V, and its phase drifted
   by 2.4 ns before the pump came alive. The preset bench had loaded the oscillator with 25 fF per side, where
   the buffer presents about 5 fF. It also read the frequency 4 to 6 ns after start-up, while the frequency
   still rises by about 7 MHz over the first 20 ns.

   The preset bench now drives the loop's own bias block, buffer, divider and ADC load, and reads 10 periods
   from 14 ns. The preset at tt is now 0.87 V.

Oscillator
----------

Bank helpers slowed every bench
   The first tuning transient cost 0.45 ms a time step, and the four helper devices of each bank bit were
   about 40 % of it. Each bit now has one pull-down NMOS (the on switch carries it to the other node) and
   res_high_po pull-ups from vdd.

Balanced tank never started
   An ``.ic`` across the coil gave an operating point with 73 mA in the inductor, and a balanced deck never
   leaves its operating point. The benches now start the oscillator with a 200 µA, 200 ps current pulse into
   one side.

Tail crushed
   The PMOS pair was too weak, so the tail sat at 0.04 V and the core drew 1.1 mA. We made the NMOS pair
   nfet_01v8_lvt at 80 µm, the PMOS pair 200 µm and the tail 5 µA/µm, which leaves 0.21 V on the tail.

Tap resistance in the varactor bias pole
   Both gates of a section share one ladder tap, so at loop frequencies the bias resistance is the gate
   resistor plus twice the tap resistance. That broke the 1° lag budget.

   The ladder now draws 0.8 mA, which puts its taps near 0.5 kΩ, and the gate resistors are 670 Ω. This costs
   tank Q and 1.44 mW.

Weak gain at the low end
   With three equal sections the local gain at 0.4 V was 0.75 of the chord, because the tank capacitance is
   largest at low vctrl. The sections are now 46, 20 and 24 fingers, which holds code 16 within 0.93 to 1.07
   of its chord.

Capacitance on vctrl ripples at twice the carrier
   Integrating the vctrl current over a window of arbitrary length picked up the ripple at twice the carrier.
   The tuning bench now integrates between rising crossings of the differential output.

Last point past the end of the run
   At the lowest code the last three-period window ran past the end of the transient at ss and wrote 0. The
   transient now ends at 140 ns.

Divider and buffer
------------------

Buffer tail in triode
   A 400 µA tail from ``i_buf`` sat in triode, because the self-biased input pair draws only about 75 µA at
   its trip point. A smaller tail without a reservoir slowed the edges.

   The tail is now 100 µA with a 288 fF MIM reservoir, and it settles 0.2 V below vdd within 5 ns at every
   corner.

Duty moved with the taper
   Resizing the three-stage taper moved the duty cycle from 48.9 to 52.2 % at tt and 54.3 % at ss. An odd
   number of unequal stages after the last cross-coupled pair adds up their rise and fall differences. The
   taper is now four equal fanout-2 stages with one P/N ratio, so the differences cancel in pairs.

Mismatch spread of the duty cycle
   Minimum-size second-stage inverters turned threshold mismatch into edge offset, with σ of 1.3 % at ss. We
   doubled the second and third stages and the first taper stage, and raised the cross-coupled pairs to 0.7 of
   the driver. That brings σ to 0.4 to 0.66 %, from unseeded samples, so it is only a statistical picture.

Phase detector and pump
-----------------------

Reset delay spread
   An inverter-chain reset delay varied 1.9 to 2.1 times between ss and ff, while the 150 to 250 ps window
   allows 1.67. Most of the delay is now a res_high_po into an inverter gate, a ratio of about 1.5.

Reset delay depended on the last edge
   The series NOR in the reset path gave a different delay for each input order. Both stacking orders are now
   in parallel.

Unequal up and dn widths
   The detector drove 24 µm PMOS switch gates on up and 10 µm NMOS gates on dn. We widened the NMOS steering
   switches to 24 µm.

Replica buffer input in triode
   With both input pairs summed at one node, the NMOS pair left saturation at high vctrl, which gave a
   tracking error of 54 mV. The pfet_01v8_lvt pair is now folded through NMOS cascodes with lvt loads and
   output device.

Replica buffer offset
   Unequal current densities in the load and output devices gave a systematic offset. Matched W/L (load 12/1,
   output 8/1 × 8) brings the error to 2 mV or less.

Preset tap never selected
   The NAND output of the preset decoder was wired with the wrong polarity, so the vdd/2 tap was never
   selected.

Keepers beat the precharge at ff
   At ff and -40 °C the NMOS keepers at L = 0.5 µm beat the weak PMOS precharge, and the detector stopped. The
   keepers are now L = 2 µm.

Replica node kicked by each pulse
   The replica node dropped about 0.18 V on every pump pulse, because the buffer cannot follow a 400 µA step.
   A 5 pF MIM capacitor now holds the node.

Charge at zero phase error
   At zero phase error the pump put about -44 fC per cycle on vctrl, so the loop settled with a static phase
   offset of roughly 70 to 100 ps. Around the mid-swing crossing of up and upb both PMOS steering switches are
   off (about 0.9 V of threshold with body effect), so their source node charges and later empties into the
   replica. We tried three repairs before the one we kept:

   - lvt switches, a tied bulk, twice the width and shorter sources changed little.
   - Skewed final drivers cut the charge to -12 fC, but they break the aligned edges and the definition of the
     reset pulse, so we did not keep them.
   - Cross-coupled NOR pairs now drive the PMOS steering switches and NAND pairs the NMOS ones, so one switch
     of each pair is always on.

   The charge was then +1.7, -3.3 and +16.3 fC at tt, ss and ff (``block_pfd_pump_lpf``), and it is -12.9,
   -15.7 and -14.2 fC with the longer reset overlap below.

Bias and comparators
--------------------

Start-up leg held on
   The start-up pull-up (lvt 0.5/10) was stronger than the device that clears its node, so the injector stayed
   on and the outputs ran at 19.5 µA. The pull-up is now lvt 0.42/20 (about 1 µA), and the clearing device is
   four units of the core NMOS.

No headroom for standard PMOS
   pfet_01v8 at L = 2 µm needs about 1.2 V of VSG for 2.5 µA. That leaves no room for the mirrors or for a
   consumer that holds its pin at vdd - 0.7 V, so every analog PMOS of the bias is pfet_01v8_lvt.

Power-down current
   Power-down drew 105 µA because the follower's gate floated high. An extra switch now pulls it to vss in
   power-down.

Oscillator repairs
------------------

Oxide over the limit
   Off bank switch nodes pulled to vdd swung to 2.45 V against a grounded gate, and the top varactor gates
   reached 2.18 V. The causes were the pull-ups to vdd, the top ladder tap at 1.6 V and the PTAT tail current.
   We changed four things:

   - Off switch nodes are parked at vdd/2 through a select pair.
   - The top tap sits at 1.25 V.
   - ``i_vco`` is one PTAT unit plus three pump-reference units (8.6 to 12.2 µA over corners and temperature,
     against 7.2 to 14.9 µA).
   - The tail is 85 times its diode.

   The worst oxide voltage is now 1.94 V at ff (``vco_tune``).

Bank weights lost
   With ``m=`` on the bank instances, codes 15 and 30 came out about 20 MHz apart. An instance ``m=`` does not
   reach the kit's devices, which are subcircuits themselves. The weight is now a parameter passed to ``m`` of
   the MIMs and the switch. The pump and the buffer met the same trap and pass a declared ``m`` as well.

Amplitude rose with Q
   With 2 kΩ gate resistors (for Q) the ff amplitude at code 0 reached 1.57 V differential peak, and the top
   varactor gate 2.12 V. We brought the tail down to 85 times its diode and lowered the top tap. A tail of 70
   times left 0.28 V at code 30 at ss, so we did not keep it.

Operating point stalled between codes
   At ff the operating point of code 12 failed, because it started from the oscillating state of the last
   code. The tuning bench now resets before each code.

Gain above 1.3 V at ss
   With the top tap at 1.19 V at ss, the local gain at 1.4 V falls to 0.40 of the chord (0.66 at tt). The loop
   bandwidth at a locked vctrl of 1.4 V then falls below 1 MHz in the model at tt and ss. The top tap had been
   lowered for the oxide limit at ff, which has 40 mV of margin left. This is the open cause of
   ``bandwidth_low``.

   We made three attempts that kept the tank and moved the trim and the filter instead. Each was judged as the
   row is, by ``model/loop.py`` over trim, operating temperature and vctrl 0.4 to 1.4 V, on the fitted blocks
   of the model bench in the whole run of commit 8b1fb91 (``make study``).

   #. A trim constant 1.45 times higher gives 1.14, 0.99 and 1.35 MHz at tt, ss and ff, but the margin falls
      to 47.6° at ss and icp reaches its top code 63 at ff.
   #. A larger C1 moves the zero down with the pole kept. With the trim constant 1.45 times higher and C1 1.5
      times larger, ss reaches 0.97 MHz at 49.4°. With 1.3 and twice C1 it reaches 0.86 MHz at 52.5°. A 1.45
      times larger R with C1 1.5 times larger gives 0.94 MHz at 43.6°.
   #. Half the tank's capacitance on vctrl, as a drawn varactor with smaller wells might give, with the trim
      constant 1.45 times higher and C1 1.5 times larger, gives 0.98 MHz at 56.1° at ss. Only with the trim
      constant 1.6 times higher and twice C1 as well does ss reach 1.06 MHz (56.1°), and then icp sits at 63
      at every corner.

   The trim and the filter can't close the row. The bandwidth at 1.4 V needs about 1.4 times the trimmed
   current, and the margin falls below 50° first at 0.4 V, where the local gain and the tank's capacitance on
   vctrl are both largest. The row needs a flatter tuning curve, with the top tap back near 1.45 V and the
   amplitude held by a regulated tail, and less capacitance on vctrl.

   We closed it with the taps moved off the supply and section c's diffusions on their own node, with no
   regulated tail (design review T1, T2 and Q4). ``bandwidth_low`` is 1.169, 1.132 and 1.262 MHz at tt, ss
   and ff in the CI of ff2f106 (model).

Band search read before the gate bias settled
   The first ``vco_temp`` read each searched code 5.5 to 9 ns after the kick, while the start-up still
   disturbs the varactor gates and their taps. The frequency stood 25 MHz below its settled value (ss, code
   10, -40 °C), more than a bank step, and the search took code 10 in place of 12.

   The bench now holds the sweep at 0.2 V for 40 ns first and reads ten periods from 41 ns, within 2 MHz of
   the settled value.

Search table looked full
   In ngspice ``vector(64)`` holds 0 to 63, not zeros, so every code looked measured and the search read only
   code 0. The tables are now cleared with ``*0``, and ``meas/temp.py`` replays the rule of the sequencer and
   fails when the swept code differs.

Slow start at ss cold
   At ss, 1.71 V and -40 °C the tail node sits at 28 mV at rest (0.245 V at ss hot), so the envelope grows at
   0.14/ns against 0.57/ns at ss. Code 31 at 0.2 V takes 67.6 ns to reach 90 %, which is past the 36 ns window
   of the start bench. We added a third window of 100 ns. The amplitude there is 0.47 V and ``clk_adc``
   clocks.

Frequency drift after start-up
   At tt the model's overshoot read 61 % against 36 % for the whole transistor loop, and the transistors
   locked at 0.857 V where the model's curve reaches 2.4 GHz at 0.872 V. The free-running oscillator at
   0.857 V rose from 2396.1 to 2398.5 MHz between 20 and 520 ns.

   - Cause: when the oscillator starts, the shift of the tail node couples through the gate capacitance of the
     tail device (about 1.4 pF) into the 4 pF of the tail's gate filter, which then took 500 ns to settle
     through its 50 kΩ. The transistor loop started before the oscillator had settled, while the model's curve
     is fitted to settled points.
   - Fix: the filter is now 10 kΩ and 20 pF, with the same corner, and the frequency settles within 70 ns. The
     loop bench also moves the start of the transistor run along the model's slope until its free-running
     feedback period gives the model's own frequency error (0.21 MHz apart at tt before the change, 0.48 MHz
     after).

   At tt the model and the whole transistor loop now agree within 1.1 % on settling (910 against 900 ns) and
   9.9 % on overshoot (62.6 against 57.0 %) (``loop``).

Tuning bench cost
   Driving the tuning bench from the bias block, with the buffer and divider as load, took 28 to 30 CPU
   minutes a corner, five times the plan. The divider alone was 40 % of each run, and it reaches the tank only
   through the divider branch of the buffer. Its clock input (5 fF) now stands in for it there.

Tuning bench over its limit
   On a loaded machine the full tuning bench at tt stopped at its 30-minute limit after 25 of 32 codes. Every
   code was swept over fifteen points at 4 ps steps.

   Now only codes 0, 1, 15, 16 and 31 and the chosen code with its neighbours get the full sweep. The others
   get 0.2, 0.3, 0.9, 1.5 and 1.6 V at 8 ps steps (50 a cycle, which reads the frequency about 0.1 % low,
   against margins of 6 to 12 % on the tuning rows). The bench has 27 to 32 % of the time points. On the same
   data cut to the same points, every printed figure stays as it was except the largest gain ratio (1.091
   against 1.096).

   The local gain is now printed over the fully swept codes. At ss the lowest ratio (0.36 in the CI of
   0ccea62) came from a code that now gets the ends sweep alone, and the cut reads 0.393 (development run).

Overlap read low by the ends sweep
   The first cut gave an overlap of 81.56 % at ss against 83.98 % for the full sweep. After the 0.6 V jump to
   1.5 V the ladder taps are still lifted, so 1.5 V reads up to 0.15 % low. Codes 15 and 16 hold the smallest
   overlap, and they now get the full sweep (83.85 %).

Supply step on a time point
   At 8 ps the stepped run of the pushing pair stopped at 30 ns (timestep too small), where the corner of the
   supply step fell on a time point. The pair keeps 4 ps steps.

Last point of the ends sweep past the end of the run
   The ends sweep first ended its transient at 49 ns, the end of its last point. At code 12 the three-period
   window at 1.6 V ran past it and wrote 0, which the measurement refused. The transient now runs 1 ns past
   the last point, as the full sweep does.

Oscillator benches repeating work
   In the CI of 56bac7d ``vco_tune``, ``vco_start`` and ``vco_temp`` took 3,401 CPU s over the three corners.
   Each of them repeated work:

   - The tuning bench swept the ends of every code before it knew the chosen one, so the chosen code and its
     neighbours were swept twice. At tt and ss the low reading of the ends at 0.9 V added a fourth full sweep.
   - The start-up bench ran a point again from rest for 36 ns when it had not settled at 16 ns (38 points at
     ss), and ran every other point to 16 ns.
   - The temperature bench ran every trial of the band search to 48 ns, although the first trials lie 40 to
     180 MHz from 2.4 GHz.

   The tuning bench now sweeps codes 0, 1, 15, 16 and 31 first and predicts the chosen code from them. The
   start-up bench pauses each point every nanosecond from 8 ns and reads it once settled. The temperature
   bench decides a trial more than 30 MHz from 2.4 GHz on ten periods from 14 ns, where the frequency is at
   most 6 MHz low.

   At tt the three benches took 655, 181 and 172 CPU s against 755, 252 and 208 s for the old decks
   (development runs). Every row figure holds. The start amplitude at ff reads 1.030 V against 1.025 V,
   because its weakest point is now read at 11 ns, while the amplitude is still sinking after its overshoot.

Settle test read a slow start early
   The first paused start-up bench read a point as soon as its amplitude moved by no more than 1 % between two
   2 ns windows. At ss, 1.71 V and -40 °C code 31 at 0.2 V grows so slowly near its top that this test passed
   at 112 ns at 0.300 V, 3.9 % below its reading at 200 ns. A point is now read no earlier than 1.5 times its
   start time, which gives 0.313 V at 157 ns against 0.3126 V at 200 ns (development runs of that point).

Supply pushing at 8 ps steps
   At 8 ps steps the pushing pair stopped at the corner of the supply step (timestep too small). With the
   corner moved to 30.004 ns it ran, but the fast window read -70.0 against -65.8 MHz/V at 4 ps at tt, so at
   first the pair kept 4 ps steps.

   The fast window depends on where it starts after the step. With the step at 30.1 ns and the windows left at
   31 and 62 ns it read -71.2 MHz/V. With both windows moved by the same 0.1 ns it reads -66.4 and -70.6 MHz/V
   against -65.8 and -70.8 at 4 ps, in 31 CPU s against 48 for the pair (development runs of the pair alone at
   tt). The pair now runs at 8 ps in that form.

Buffer
------

Buffer dead at small amplitude at ss cold
   At ss, 1.71 V and -40 °C the standard thresholds add up to nearly the supply. The self-biased input
   inverter carried about 5 µA with a gain of about 1 at 2.4 GHz, and the starved tail and the latches made it
   worse.

   The buffer now has two AC-coupled, self-biased low-Vt gain stages a side, a self-biased slicer, and latches
   only after full swing. It clocks from 0.10 V a side at tt, ss, ff, ss cold and ff hot at 1.71 V
   (``block_buffer``).

Duty moved from 45 to 56 % over corners
   The first latch sat directly after the low-Vt stages, whose outputs fed standard inverters with another
   trip point through slow edges. An AC-coupled slicer of standard devices and a second cross-coupled pair
   with both halves loaded alike brought the duty to 49.4 to 51.9 %.

Duty under mismatch at ss
   Sample 10 of the buffer bench at ss gave 42.6 %. The falling edge of the b half left the slicer 10.6 ps
   late, and the cross-coupled pairs held each node until the other half switched, so a5 rose to 57.8 % and
   ``clk_adc`` fell to 42.6 %.

   - Cause: the gates passed ``m`` to the kit's devices but not ``mult``. The kit divides the mismatch of each
     device by the square root of its area times ``mult``, so every multiplied device drew the mismatch of one
     small device.
   - Fix: the buffer and the pump now pass ``mult`` beside ``m``, and the same seeds give 48.4 to 53.6 % at ss
     (``buffer``, 10 samples).

Pump repairs
------------

Replica margin with DN on
   With DN on, the output device of the replica carries only the sink less the UP current. With 2 pF and
   0.5 kΩ of compensation the margin was 51° at tt and 0.9 V. With 3 pF and about 1.4 kΩ it is at least 76° at
   every corner (``pump_replica``).

Replica sink below code 63 at ff
   Seventy copies of the 10 µA ``i_amp`` unit gave 707 µA against 732 µA at code 63 at ff, and with DN on the
   loop did not start as negative feedback. The sink is now 76 copies of the pump's own unit, 1.2 times code
   63.

Figure lines split by ngspice notes
   Notes on stderr split a stdout line that was still buffered, so a figure was lost. The block benches now
   print their figures last.

Phase detector gain near lock
   The model settled 33 to 85 % slower than the transistors and overshot far less. With the filter free, the
   PFD and pump put 83 fC on it at 100 ps of error and 213 fC at 500 ps (code 40, tt), against 39 and 195 fC
   from the leg currents. Into a held vctrl the overlap alone carried 47 fC at 100 ps against 11 fC at zero
   error.

   - Cause: the lagging leg never reached its full current within the 200 ps reset overlap. The lagging pulse
     delivered less than the overlap of the earlier one, so near lock the pump gave twice Icp per unit of
     error.
   - Fix: the reset resistor is now 25 µm long, which gives 330, 400 and 265 ps of overlap at tt, ss and ff
     (``block_pfd``).

   We chose that length on ``block_pfd_pump_lpf`` while vctrl carried C2's 1.475 pF and 50 fF of wire but no
   tank. Once C2's MIM was cut to 0.2 pF for the drawn tank, the bench had 0.25 pF on vctrl against 3 to 4 pF
   in the loop. Each pulse then moved vctrl by over 100 mV, and the bench read 0.58 to 0.87 times Icp.

   The bench now places the drawn tank's extracted netlist on vctrl with its outputs held at vdd/2, and
   divides the gain by its own UP and DN currents at code 40 with vctrl held at vdd/2. The gain at 100 ps is
   1.08, 1.23 and 1.01 times Icp at tt, ss and ff, and the charge at zero error -7.6, -9.5 and -7.6 fC, a
   static offset of 18, 23 and 16 ps (development runs of ``block_pfd_pump_lpf``).

Mirror gates kicked at enable
   With the longer overlap the model still settled 72 % slower than the settling run at ff and overshot less
   at ss. In the settling run at ss the first DN pulse put 397 fC on the filter against 209 fC in the model,
   and the DN legs carried 450 to 660 µA against 313 µA with vctrl held (code 37, 125 °C).

   - Cause: enable switched each leg at its drain. The sink drains rose from 0 V to about 0.7 V and pulled the
     shared nmos mirror gate up by 56 mV through their gate-drain capacitance. With about 2 pF on that gate
     and a 9 µA diode, it needed tens of ns to come back. ``block_pump`` now prints the largest departure of
     the current from its final value from 2 ns after enable on, and it was 67 % for UP and 102 % for DN at
     tt.
   - Fix: the legs now follow their icp bits alone and run into the replica node while the pump is held, and
     enable acts in the first gate of each switch pair (an OAI and an AOI). The departure is now under 1 %.
     The gain at 100 ps was 1.0, 1.19 and 0.99 times Icp at tt, ss and ff on the bench of the time, which had
     no tank on vctrl (see above).
   - A first version gated UP and DN through a NAND and a NOR ahead of the pairs. It raised the gain at 100 ps
     to 1.14, 1.38 and 1.03 times Icp, because the UP switch then turned on behind a stacked pull-up, so we
     did not keep it.

   The model and the settling run now agree within 10 % at ss and 12 % at ff on settling, and within 1.4 % and
   5.2 % on overshoot (``loop``).

Bank code typed into the spur bench
   The spur bench took its bank code from a table (12, 8 and 17 at tt, ss and ff) read off the tuning curves,
   where the loop chose 7 at ss. It now runs the band search of the sequencer at vdd/2 on the extracted tank
   in each sample, each code from its own operating point.

   The start-up kick moves the varactor gates and taps, so a code read 12 ns after it lies 4.1 to 5.4 MHz
   below its reading at 41 to 46 ns. The bench raises the short reading by 4.75 MHz and runs a code for 48 ns
   only when a decision lies within 1.5 MHz of the target. Over five samples the search gives 12 at tt and 17
   at ff. At ss it gives 7 in three samples and 8 in two, because vdd/2 lies almost halfway between the two
   codes there (development runs of ``pump``).

Replica node forced in the spur bench
   An ``.ic`` on ``rep`` stepped vctrl down by 10 mV at the start, and its recovery read as 0.88 mV a cycle of
   drift. We removed the ``.ic``.

Phase detector started with both outputs high
   With the clocks low the only operating point had UP and DN both high, and about 18 fC landed on vctrl.
   Forcing the dynamic nodes cost about 6 CPU s an analysis, and skipping gmin stepping left UP on with vctrl
   at 1.8 V in one tt sample. The spur bench now starts the clocks high, picks the reset state with nodesets,
   holds vctrl through 1 GΩ, and checks the start state of each run.

Last gain point lost at ff
   The oscillator run of the spur bench stopped at the end of its last step, so 2 of 5 ff samples had no
   frequency at 1.26 V. The run now goes 1 ns past the last step.

Pump fault caught only through the loop model
   The planted fault ``pump_unit_mirror`` was caught by ``phase_margin``, so it reran the model bench at every
   corner (35 CPU minutes in the CI of 56bac7d), and no bench held the pump's outputs to their setting.

   ``pump_mirror`` now measures each UP and DN output at DC, with the pump on its own bias block, at every bit
   alone and at code 63 with vctrl at 0.4, 0.9 and 1.4 V, against the code times the current of the reference
   diode. The pump reads 3.97, 5.58 and 4.26 % worst at tt, ss and ff, always at code 63 at an end of the
   vctrl range, and the fault 93.9, 95.5 and 93.4 %. Every DC point needs gmin stepping because of the gain of
   the replica buffer, so a corner takes 10 to 18 CPU s (development runs).

Spur bench repeated other benches' work
   A sample of ``pump`` took 81 to 98 CPU s at tt in the CI of 56bac7d, 55 to 70 s of it in the locked deck.
   That deck also ran the replica's AC margin, which ``replica_margin`` holds at every corner, and the held UP
   and DN currents, which ``pump_mirror`` now covers, each after about 1.7 CPU s of gmin stepping.

   The deck now drops both, reads each charge run over one cycle after one to settle, and judges two cycles of
   the locked run instead of four. It takes 21 to 30 CPU s a sample. The spur of the worst sample reads
   -71.54, -73.08 and -71.21 dBc at tt, ss and ff against -71.61, -72.95 and -71.76. The pump gain reads up to
   1.3 % lower, because vctrl rises while it is held and the gain is now read a cycle earlier (development
   runs of the same samples).

Locked run at coarse steps left the lock
   With the locked run at steps of up to 50 ps and the charge runs at 20 ps, nominal tt moved by only 0.04 dB.
   Over five samples, though, the run kept -2.7 to -10.6 ps of phase error a cycle, failed the drift check in
   one sample and moved the spur by up to 3.8 dB. The offset that zeroes the charge at 20 ps steps does not
   zero it at 50 ps, so the locked run takes 20 ps steps like the charge runs.

Loop filter
-----------

Filter pole too close to its zero
   The first-cut filter (R 5.33 kΩ, C1 56.7 pF, 2.28 pF of MIM in C2) put the pole only 12 times above the
   zero at the locked point at tt, and 10 times at 0.4 V, because the tank adds 2.8 pF on vctrl there and
   3.9 pF at 0.4 V. On hand-made block data ``model/loop.py`` gave 49.8° at ff and 47.2° at ss with the gain
   1.33 times nominal.

   We first cut the MIM part of C2 to 0.93 pF for the first-cut tank. The repaired tank puts only 2.26 pF on
   vctrl at the locked 0.87 V at tt, which left the pole 18.5 times the zero, so the MIM is now 1.475 pF and
   the factor 16 again. R and C1 are unchanged. The model gives a worst margin of 50.4° at ff for this filter
   (``model/loop.py`` on the fitted blocks of the loop bench runs).

Controller
----------

RTL bench stalled at time zero
   The oscillator of the bench read a frequency of 0 before the first case set its code table, waited an
   infinite delay and spun without advancing time. It now treats any frequency below 100 MHz as a stopped
   clock.

Register writes lost after reset
   Writes in the first cycle after ``rst_n`` rose were dropped, because the reset synchroniser holds the
   register block for two more cycles. The RTL keeps this rule, and the bench waits three cycles.

Lock lost for good after a stopped reference
   With the reference stopped while the feedback counter armed or drained a window, ``locked`` never came
   back. The stall cleared ``locked`` but not the run of good windows, which saturates at 4 while ``locked``
   is set at 3.

   The stall now clears the run, and RTL cases stop the reference in each counter phase. With the clear
   removed, the cases ``ref_stopped_arm`` and ``ref_stopped_drain`` fail.

Model
-----

Reference from a pulse source
   The XSPICE bridge reads only at time points, so the edges of a pulse source came up to 116 ps late and the
   step offsets jumped. The reference is now built from the oscillator model, with a time point just after
   each edge.

Start phase ignored
   OpenVAF dropped the initial condition of ``idt()``, so the start phase of the reference did nothing. The
   start phase is now added outside the integral.

Event-driven blocks stopped on a second run
   A second ``tran`` after ``destroy all`` left the XSPICE divider dead, and ``reset`` restarts it but drops
   ``alter``. The first-edge search is now a separate ngspice run in the model, and the two-run form resets
   before its ``alter`` commands.

Too many Newton iterations
   A steep output limiter took 13 iterations a time point through the bridge. The limiter is now soft, and a
   time point is placed just after each crossing (``$bound_step``). The output of the oscillator stands for
   the third /2 stage, so a cold start costs about a minute.

Models not loaded under signoff
   ``osdi`` lines in ``.spiceinit`` were not read under signoff. Every deck now loads its models with
   ``pre_osdi``.

vctrl ran away in the model
   With the planted pump fault (twice the unit current), the cold start at 125 °C at tt never locked, and
   vctrl ended at 15.7 V. The model's pump was an ideal current, so nothing stopped it once acquisition
   overshot the fitted range of the oscillator. The legs now lose their current within 0.15 V of either rail,
   as the transistor legs do.

Comparator hysteresis from a DC sweep
   The DC solver landed on either branch inside the hysteresis band. The block measurement now ramps each
   comparator slowly up and down in a transient.

Per-step fits of the tuning staircase
   The varactor keeps settling past each 10 ns step, so single-step fits extrapolated off the curve. We now
   fit one bias pole and zero to the whole staircase, with the same time constant for the charge on vctrl.

Short code runs read low
   The 8 ns runs of every code read 7.6 to 11 MHz below the settled frequency. The bank weights are now taken
   relative to the measured code, and the absolute level comes from the staircase.

Reference time points made the model reject a quarter of its steps
   A model cold start took 110 to 122 CPU s (CI of 56bac7d), with 784,000 time points of which 212,000 were
   rejected, and five Newton iterations a point, although the bound of the oscillator needs about six time
   points a reference cycle.

   - Cause: the reference was the oscillator model itself, with its own ``$bound_step``. ngspice rejects a
     step whenever the bound at the new point is below 0.9 of the step just taken. A step that landed on the
     crossing of one oscillator was rejected whenever the next crossing of the other lay closer, and the step
     then grew back by doubling from a fraction of a picosecond.
   - Fix: the cold start and the ramp now take an ideal clock in the event domain with the same rising edges
     (7.503 ns and every 10 ns after), high from time zero as the crystal was. Reset is released 1 ps before
     the tenth edge, which the deck of the crystal reached by an exact tie.
   - A first version started the clock low. The reset outputs of the controller then came 7.5 ns later, the
     feedback edges moved by 0.5 ns and icp at tt went from 40 to 41, because the count difference lies within
     one count of the rounding boundary.

   On the fitted blocks of 56bac7d a cold start now takes 19 to 26 CPU s, with the same code, icp and times at
   every corner, vctrl within 0.06 mV and the vctrl of the ramps within 0.6 mV.

Model step's settling rides on the time points at the pump edges
   With the event-domain clock in the step run, the settling time moved from 1590 to 1700 ns at ss and from
   540 to 490 ns at ff, and the static offset by 3 ps, while the reference edges in lock stayed within 1 fs. A
   run with a time point every 20 ps settles in 1580 and 550 ns, with static offsets of 29.5 and 12.6 ps
   against 24.8 and 11.2 ps in production. With 1 ps pump edges in place of 10 ps the production and fine runs
   agree within 0.2 ps. The error therefore lies in the integration around the pump's 10 ps edges, which the
   time points of the crystal just before each pulse happen to refine.

   The step run keeps the crystal and its figures. From this alone the model's static offset is uncertain by
   up to about 5 ps and its settling time at ss and ff by about 7 % (open, ``model_step_numerics`` in the
   pending list).

Divider in the oscillator's fit runs
   The code runs and the tuning staircase of the model's block fit took 3,900 of the whole run's 18,700 CPU
   seconds (CI of 56bac7d). Both carried the divider, although only its delay is read, and its devices took
   more than half of every transient. Its operating point also needed about 1,900 iterations of gmin stepping
   in every code run. We made three changes:

   - Both decks now run without the divider, which moves the frequency of a code by at most 2 kHz and the
     fitted curve by at most 25 kHz.
   - The divider delay comes from a deck of its own, 32 ns of the chosen code at vctrl 0.9 V at each
     temperature, with the feedback edges read from 10 ns. It lies within 0.3 % of the staircase's mean over
     the locked window.
   - Without the divider, plain Newton still fails in most code runs at ff (-40 °C), where gmin stepping
     failed as well before source stepping found the point. The two decks go straight to source stepping,
     which takes a quarter of the iterations or fewer and lands within 11 µV.

   In development runs of the model bench the three decks took 273, 255 and 280 CPU seconds at tt, ss and ff,
   against 452, 414 and 483 for the two decks before.

Two-run form
------------

Loop bench repeated the model bench's work
   At each corner the loop bench measured every block at three temperatures, built the controller and ran a
   model cold start, only to obtain the code and icp at its own temperature (679 CPU s at tt in a development
   run on a loaded machine). It now measures at the corner's own temperature alone and takes the code and icp
   from the controller's rules on the fitted oscillator (279 CPU s). The rules picked the cold start's choices
   at all three corners.

Model settling moved with unused coefficients
   With the fit at the corner's own temperature, the model's settling at tt read 1090 ns against 1070 ns,
   although the room parameters were unchanged. At 27 °C the cold and hot curves enter only through the
   derivative with respect to the temperature node, which changes the Newton path. Feedback offsets moved by
   up to 1.9 ps, enough to move the last crossing of the 5 ps band by two reference cycles. No fix is needed,
   but ``model_settling`` at tt is read to about 2 %.

Transistor vctrl reported from the model
   The README gave 0.922 V as the locked vctrl of the transistor loop at tt, which was the model cold start's
   figure. The loop bench now prints ``transistor_vctrl_v`` (0.918 V at tt) and ``model_vctrl_v`` at every
   corner.

Loop bench silent for most of its run
   The loop at tt printed nothing for about 47 minutes in CI. The whole-loop and settling decks now pause
   every 100 and 200 ns of simulated time, note their progress and resume, and the bench shows it on stderr.
   Over 150 ns at tt with one pause, feedback offsets moved by at most 0.013 ps and vctrl by 2 µV.

Lock figure read nearer the settling
   Ending the transistor runs 25 % past the model's settling instead of 50 % moved the judged window of 20
   reference cycles closer to the settling. The lock figure rose from 0.116, 0.206 and 0.185 ps to 0.510,
   0.632 and 0.476 ps at tt, ss and ff (CI of 56bac7d against CI of 9d2b006), still a tenth of the 5 ps row.

   We took a transistor settling more than 25 % later than the model's to fail the bench, but it did not.
   ``model_settling`` divides by the transistor figure, so its 20 % already allows 1.25 times the model's
   settling, and each run is read against its own last offset. A slower transistor loop was read on a
   truncated tail: a 5 ps tail with a 330 ns time constant that truly settles at 1610 ns, against the model's
   1110 ns, read 1370 ns (19 %) with a lock figure of 4.4 ps and no error (design review, U1). Ending the runs
   at the judged cycles, without ten spare cycles and the 15 to 25 ns that a fixed 45 ns start left, gives
   0.855, 0.893 and 0.900 ps (CI of e45bb15).

Loop at 10 ps against a fit at 8.333 ps
   With the transistor loop at 10 ps steps and the oscillator decks of the fit still at 8.333 ps, the
   free-running start lay 1.57 MHz off the model's frequency instead of 0.10 MHz. The overshoot mismatch at tt
   rose from 15.4 to 17.3 % (development run at tt against the CI of 72244aa). Trapezoidal integration takes
   about 0.19 % off an LC period at 42 points a cycle and 0.11 % at 50, so the fitted and the simulated
   oscillator no longer matched.

   The code, curve and divider decks of the fit now run at 10 ps as well. The start then lies 0.15 MHz off,
   the overshoot mismatch is 15.6 %, and the ten cycles at ss correct vctrl by -7.85 mV against -7.96 mV at
   8.333 ps (development runs at tt, ss and ff). Over the same run at tt the 10 ps loop takes 14 % fewer
   Newton iterations (702,118 against 812,656).

Transistor operating point lost its start voltage
   In the first ten-cycle check at ff, gmin and source stepping failed and vctrl started at 0.386 V instead of
   0.928 V, because the dynamic nodes of the TSPC divider float at DC. The check deck carries ``.option
   rshunt=1e8``, which converges at every corner and leaks about 40 µV from vctrl over the run.

Single-run sign check
   Judging the sign from one run gave a false failure at ss, because vctrl was still recovering from earlier
   pulses and the loop rings through zero error within ten cycles. The check now runs the reference 50 ps late
   and 50 ps early from the same start and compares the two.

Corner crossings
----------------

Tuning bench read the start-up at ss cold
   ``vco_tune`` at ss, 1.71 V and -40 °C printed a smallest amplitude of 0.028 V. Its 4 ns start at 0.1 V is
   far shorter than the 67.6 ns the core needs there, so its first points read a core still starting.
   ``vco_start`` at the same crossing gives 0.47 V once started, and every point clocks ``clk_adc``. The start
   row holds, and the amplitude of the tuning bench at that crossing is not a figure to read.

Start amplitude at ss cold on the extracted tank
   With the extracted tank, ``vco_start`` at ss, 1.71 V and -40 °C first failed, because code 31 at 0.2 V
   still grew by 3 % at the end of the 100 ns window. That window is now 200 ns. The point then takes 103 ns
   to reach 90 % and reads 0.313 V at 200 ns, 13 mV above the start row's 0.3 V (0.415 V on the schematic
   tank), and ``clk_adc`` clocks at every point.

   The drawn tank's extra 1.3 pF on vctrl and its wiring lower the impedance of the tank at the top codes, and
   the tail sits at 28 mV at rest there. The row holds at the crossing with little margin. The fix is a
   regulated tail, which would also flatten the amplitude over corners.

   The low-Vt pair and the redrawn tank gave the margin back without a regulated tail. ``vco_start`` now runs
   both temperature extremes of its corner, and at ss it gives 0.483 V at -40 °C and 0.360 V at 125 °C in
   the CI of ff2f106 (extracted tank with its buses' resistance).

Comparator input in triode at ff hot (open)
   At ff, 1.71 V and 125 °C one PMOS input of the low comparator sits 20 mV inside triode at its trip point
   (``block_wincmp``). The trip points are unchanged (0.334 and 0.314 V), so the comparator works, but it has
   no margin left there.

Pump gain near lock with low passives at ss (open)
   At ss with res and cap low, the reset overlap of the phase detector is 336 ps while the legs turn on as
   slowly as at ss, so the lagging pulse delivers less than its share. With the tank on vctrl,
   ``block_pfd_pump_lpf`` gives 738 µA per unit of error at 100 ps against its own code-40 currents of 451 µA
   (UP) and 458 µA (DN), which is 1.62 times Icp. The pump is steeper still near zero error (850 µA from 0 to
   50 ps, 628 µA from 50 to 100 ps, 485 µA from 100 to 200 ps). At ff hot the gain is 1.21 times Icp, at ss
   cold 1.08 and at ff with high passives 0.94, against the ±15 % that the design review asks (T3).

   The 1.57 times listed before divided the gain of this crossing, measured with 0.25 pF on vctrl, by the
   current of another crossing. The same bench gave 0.57 times at ff with high passives from the missing
   capacitance alone. The model takes the pump's gain as Icp, so its bandwidth there reads low near lock. The
   overlap's resistor and the legs' turn-on do not track each other across the passives, and the overlap is to
   be retuned on this bench (``make crossings_bench``, runs on 938e4e7-dirty in ``doc/crossings.rst``).

Tank layout
-----------

Metal1 pads under their minimum area
   The first DRC of the drawn tank gave 15 metal1 area markers in Magic and 5 in the kit's KLayout deck. The
   kit's transistor cell puts a 0.23 by 0.29 µm metal1 pad on each gate contact, and the pads left unconnected
   (one side of each select transistor and the far side of each bit's last switch) are below 0.083 µm². They
   are now extended to 0.6 µm.

Layout rebuilt over the previous one
   After the bias resistors were moved, the rebuilt GDS gave thousands of DRC markers and failed LVS, while a
   fresh folder gave a clean layout. Magic's ``load`` reads a cell of the same name from the working folder,
   so the script painted over the cells of the last run. The script now empties ``build/layout`` first.

Tap capacitor plates against the outn bus
   With the tap capacitors under the bank, each bottom-plate strip on metal4 was 0.26 µm from the outn bus
   (met4.2, and met4.5b beside the wide plate). We moved the capacitors 0.5 µm lower.

Junction on vctrl from the guard rings
   At 0.9 V at tt the extracted tank first put 4.79 pF on vctrl against 2.20 pF for the schematic. The
   extraction gave every p+ tap on vss to the source of one varactor (1475 µm² against 1.45 µm²), which stands
   for a p+ to n-well junction between vss and vctrl.

   The resistors are now drawn without guard rings, and the figure is 3.49 pF. The rest of the excess (about
   0.73 pF of n-well to substrate and a smaller share of the same source area, now 656 µm²) is still there
   (``vctrl_capacitance`` in ``signoff/pending``).

Benches three times slower on the extracted tank
   With the tank's layout key in the PLL's configuration, ``vco_tune`` took about 46 CPU minutes a corner
   against 15 on the schematic (7 codes in 10 minutes at tt, development runs). Magic writes each finger of
   the drawn arrays as a transistor of its own, which gives 221 BSIM4 instances in the tank where the
   schematic has 21 lines with ``m``.

   ``layout/merge_parallel.tcl`` now merges transistors with the same model, nodes and parameters into one
   line with ``m`` and ``mult``, which ngspice simulates exactly as the separate fingers, and ``make pex``
   gives that netlist to signoff as the tank's ``extracted`` netlist. Every extracted capacitor stays. The 221
   transistors of the tank become 22 lines, and ``vco_tune`` takes about 18 CPU minutes a corner again (1,111
   / 1,109 / 1,127 s at tt / ss / ff, development runs with all eight cores busy).

Oxide probes lost on the extracted tank
   The first tuning run on the extracted tank printed every oxide figure of the tank as not measured, and
   ``meas.tune`` failed the bench. The probes named the schematic's hierarchy (``xsec_a.gate_p``), and the
   flat extracted netlist calls that node ``xsec_a_gate_p``. The probes now use the flat names.

Margin lost to the extracted tank's capacitance on vctrl
   With the extracted tank the model bench gave a phase margin of 49.4 / 48.8 / 48.0° at tt / ss / ff against
   53.0 / 53.1 / 50.6° on the schematic tank (development runs). The drawn tank puts about 1.3 pF more on
   vctrl at every vctrl (3.64 pF at 0.9 V at tt against 2.35 pF), so C2 grew and the pole of the filter fell
   to 9 to 10 times its zero.

   We cut C2's MIM from 1.475 to 0.2 pF, which gives back the same total C2, and raised C1 by a tenth to
   62.4 pF, which lowers the zero for the ff case trimmed at -40 °C and run at 125 °C. The model bench then
   gives 53.9 / 53.5 / 52.1°, and bandwidth_low stays where it was (0.831 / 0.696 / 0.974 MHz against 0.827 /
   0.692 / 0.973 MHz before the change).

Tank bench at a finer step than the loop's
   The tank configuration's own bench ran its two oscillators at 3 ps steps, 169 CPU s at tt in the CI of
   56bac7d, while every PLL bench reads the oscillator at about 8 ps. At 8.333 ps it takes 87 CPU s and gives
   2.696 GHz against 2.700 GHz at the top of the range, the 0.15 % that trapezoidal integration takes off an
   LC period at 50 points, and the extraction shift moves from -6.98 to -6.95 % (development run at tt).

Tank redrawn around its feed
----------------------------

The first drawing ran outp and outn as 1.6 µm metal4 strips 570 µm long, fed at one end, and once their
resistance was counted they took most of the tank's Q (design review T10). We redrew the tank around the
coil's feed. The buses' resistance is now computed from the script's geometry and carried in every bench
(``circuits/tank_buses.spice``). The notes below come from development runs of the redrawn tank.

MIM contact under via4
   Magic's DRC gave "MiM cap contact width < 0.32um" on every coupling capacitor. via4 had been painted over
   the top-plate contacts of the MIM, and Magic does not stack via4 on that contact. The straps' via4 now runs
   in rows and blocks clear of every plate.

Bottom-plate column under the strap
   A metal4 strap over the MIMs would have shorted the bottom-plate via3 column of each MIM to its top plate,
   because the kit's MIM cell draws that column even with ``bconnect 0``. Every MIM is turned so that the
   column faces the mirror axis, under the inner edge of the strap.

MIM against foreign metal3 and the vss bus
   capm.11 flagged the varactor rails next to bank plates and another coupling capacitor (under 1.34 µm).
   capm.8 and met3.3c flagged a via2 under the plate of a tap capacitor and narrow gaps between tap-capacitor
   plates on the vss bus. The rails now keep 1.4 µm from any plate they do not belong to, and the tap
   capacitors moved 1 µm up to a 75 µm pitch.

Last bit's select tied through the substrate
   LVS found the select transistor of bit 0 reaching its net only through the substrate, because the service
   buses ended before the vss stack of the last bias column. The buses now run to the end of that column.

Wider straps, lower top code
   ``tank_tune_high`` fell by about 2 % at every corner on the redrawn tank with the old fixed MIM (2.642 /
   2.561 / 2.709 GHz at tt / ss / ff against 2.696 / 2.615 / 2.764). The wide straps add about 22 fF between
   outp and outn and 14 to 28 fF from each bus to the varactor gates. The fixed MIM was resized after the core
   changed (below).

Start lost to the buses' resistance
   With 0.1 Ω a side of bus resistance in the deck, the old core gave 0.195 V at ss, 1.71 V, -40 °C, code 31
   and vctrl 0.2 V, and 0.375 V at ss and 125 °C. The regular PMOS pair left the tail at 28 mV at ss cold, so
   the core had no headroom. The start bench ran ss only at 125 °C, where it could not see this.

   The bench now runs both temperature extremes, and the PMOS pair is low-Vt, which leaves the tail 0.19 V at
   rest at ss cold.

Low-Vt pair at the old width lost the hot start
   ``pfet_01v8_lvt`` at its minimum length of 0.35 µm and the old 200 µm gave 0.400 V at ss cold but 0.281 V
   at ss hot, where gm and current set the amplitude. The pair is now 250 µm wide and the tail 100 times the
   diode (3.0 mA), which gave 0.392 V at ss hot with the 0.1 Ω placeholder buses.

Codes pushed to the bottom of the bank
   The capacitance of the low-Vt pair lowered the top of the range by 5 to 6 % and the wider straps by 2 %.
   The band search at 0.9 V chose code 3 at tt and code 0 at ss, where 2.4 GHz lay just below the reach of
   code 0, and ``tune_high`` read 2.444 GHz against 2.46.

   We took the fixed MIM halves from 14.8 to 11.7 µm a side (0.90 to 0.58 pF in all), which moved the codes by
   about 12 (28.6 fF a code at tt). The search now chooses 15 / 12 / 17 at tt / ss / ff, and the top of the
   range is 2.746 / 2.690 / 2.770 GHz.

Bus resistance over its aim
   The calculation gave 0.156 Ω differential at tt and 27 °C for the redrawn tank, above the aim of about
   0.13 Ω (3 % of Q). Half of it is the licon cuts of each bank unit onto the drain and source of its switch
   (26 cuts at the kit's 182 Ω, 7 Ω a unit). The kit's transistor cell gives one contact column a side, and a
   second finger would leave fewer cuts on the shared source, so the contacts stay as drawn.

Magic's resistance extraction ten times the calculation
   At tt, code 12 and 0.9 V the tank alone read 0.956 Ω and a Q of 34.6 capacitance-only, 1.112 Ω with the
   calculated buses, and 2.53 Ω with a Q of 13.2 in Magic's resistance extraction (``make bus_rc``). Making
   one group of nets ideal at a time put 0.05 Ω on outp and outn, 0.78 Ω on the bank's switch nodes, 0.30 Ω on
   the varactor gates and 0.45 Ω on vctrl.

   - Most of the switch nodes' share is an artefact. Magic ties each drain to one point of the gate edge, so
     the current runs 4.5 µm along the diffusion (91 Ω a unit side against 8.3 Ω with the current spread along
     the gate).
   - Magic also joins the gate of each varactor finger to one of its end contacts only, and it models no
     n-well resistance.
   - The vctrl share was real. The differential current of the two rows returned through 0.23 µm metal1 strips
     and a 0.5 µm metal2 wire.

Varactor gates and returns
   The gate of each varactor finger was contacted at one end through one poly contact (145 Ω), and the vctrl
   return between the rows cost 0.45 Ω differential. The gates are now contacted at both ends with three
   contacts each, and the vctrl strips are 2.9 µm wide with metal2 return plates across the axis (0.04 Ω in
   Magic's extraction).

   The calculation now carries the device paths that neither the kit's models nor the extraction hold. These
   are the switches' drain diffusion, the gate poly of each finger fed from both ends, and the n-well return
   from under each gate to its ring (the kit's 1700 Ω/sq over the cell's 0.63 µm gap, which overlaps the pfet
   model's own 50 Ω body network and may read about 15 % high). Along the way we made four layout repairs:

   - The metal1 strips were kept under 3 µm (wide-metal spacing).
   - Ring contacts cover 90 % of a side.
   - via1 is drawn at Magic's 0.26 µm.
   - The vctrl strip stops 0.6 µm short of the gate resistor contact of row c, which it shorted in LVS.

   With the fixed MIM at 11.7 µm the carried resistance is 0.586 Ω differential at typical metal and 27 °C
   (0.884 Ω at high metal and 125 °C). The n-well return is 35 % of it, the switches' contacts 19 %, the gate
   poly 15 % and the straps 9 %. It costs 10.7 % of the tank-and-coil Q at tt and 14 % at ss (``vco_tune``,
   development runs), against the aim of 3 %, which the straps alone would meet.

Start margin with the device paths
   Carrying the device paths took the smallest start at ss and 125 °C from 0.433 to 0.363 V (``vco_start``,
   development run) with the low-Vt core, still 21 % over the start row. The old core had fallen from 0.368 to
   0.304 V with the same change.

Loop overshoot against the model at tt
   With the low-Vt core the transistor loop at tt gave an overshoot of 46.5 % against the model's 59.9 %
   (``model_overshoot`` 28.8 %, development run), though vctrl followed the model within 1 to 4 mV.

   - Cause: the start of the oscillator kicks the tail's gate filter by about 1 mV, which relaxes over about
     260 ns and pulls the carrier up by 1.24 MHz at tt (0.6 MHz on the old core, whose amplitude moves the
     frequency less). The start calibration read the free-running period during that drift, so the transistor
     loop locked 8 mV lower relative to its start than the model.
   - A 100 pF filter capacitor in a development deck cut the drift to about 0.1 MHz, but its time constant
     would outlast the controller's bias settling.
   - Fix: the core's filter is now 60 pF with 2 kΩ, which cuts the kick to a third (0.36 MHz) and keeps the
     gate's settling near 270 ns with the diode's own resistance. The loop bench also lets the oscillator
     settle for 800 ns before its calibration and run, as it has in the product after calibration.

Phase margin at ff with the wider vctrl returns
   The wider vctrl strips and return plates of the varactor rows raised the capacitance on vctrl from 3.75 to
   4.21 pF at 0.9 V at tt. That lowered the pole of the filter, and ``phase_margin`` at ff fell to 49.9°
   (trimmed at -40 °C, run at 125 °C, 1.4 V, ``model`` at ff, development run). We raised C1 by a tenth to
   68.6 pF, which lowers the zero, and the margin there is 51.9°.

Oscillator phase noise up 8 dB
   In the CI of b7e760d the free-running phase noise at 1 MHz is -106.0 dBc/Hz against -114.0 in the CI of
   e45bb15, and the oscillator's share of the jitter variance went from 9.9 to 41.5 % (jitter 0.570 against
   0.465 ps). The carried series resistance lowers the tank-and-coil Q at the locked code from 7.8 to 6.9. The
   low-Vt pair also converts the slow noise of the tail current into frequency about three times as strongly
   (the start-up drift above).

   We took no fix here. The jitter holds both its row and the stretch row, and the slow noise is still summed
   over devices before the sensitivity (design review U3), which is to be redone first.

Gate-bias fit undetermined at tt and -40 °C
   With the low-Vt core the model bench failed at tt with "the staircase has no settling time constant inside
   the search". At -40 °C each 10 ns step of the fit's staircase rose almost linearly, and the least-squares
   cost fell monotonically up to the search's 100 ns end. A 1 µF tail filter and a 150 ns start-up before the
   staircase left it so, and a drift term in the fit gave unphysical jump ratios above 1. With steps of 20 ns
   the fit finds 10.5 ns and jump ratios of 0.75 to 0.93 at the same point, so the staircase's steps are now
   20 ns.

Controller through the stock flow
---------------------------------

Setup at the slow corner
   ``make flow`` gave -6.81 ns of setup slack at the slow corner (the kit's ss library at -40 °C and 1.60 V,
   with the 5 % derate). Too much logic shared one cycle:

   - The sequencer decoded each target from its exponent, computed two distances, compared them and muxed the
     state in the cycle that read the count, and the lock window did likewise.
   - The divider's 19-bit trial subtraction and its select shared one cycle.

   The targets are now registers. A finished count is only captured with its comparisons, the next two cycles
   reduce them to flags and the third acts. The divider takes two cycles a quotient bit on 2·TRIM_K over the
   difference, so no adder lies ahead of it. A cold start takes 43 more cycles (24,150 to ``cal_done``). After
   the clock tree the worst path still had only +0.04 ns over the flow's 0.05 ns margin (next note).

Full adder chains at the slow corner
   With the RTL pipelined, single 15 to 18-bit additions (the lock offset, the divider's trial subtraction,
   three times the code gap) still filled the cycle. The platform maps every adder to the kit's full adder,
   whose carry takes 0.92 ns at the slow corner, and ABC mapped for 8 ns at the typical library, about 2.5
   times faster than the slow corner. The flow now leaves adders to ABC as Yosys's Brent-Kung logic with
   3.5 ns, and the routed block has +0.91 ns at the slow corner (development run of the ``flow`` bench).

Router on global routing's access points
   Detailed routing with ``-no_pin_access`` stopped with DRT-0218 once the antenna repair after routing had
   added a diode, which had no access points. The router now computes its own access points again.

Drivers without a net
   The new check that every driver carries parasitics counted 52 drivers, the dummy loads of the clock tree
   and the unused outputs of the tie cells, which drive no net. The check now counts only drivers of a net.

Clock groups removed the crossing bounds
   With ``set_clock_groups -asynchronous``, OpenSTA found no path into any synchroniser, although each had a
   ``set_max_delay``. OpenSTA drops every path between asynchronous groups, exceptions included. The groups
   now carry ``-allow_paths``, and each crossing has its own bound and a hold false path, so a crossing left
   without a bound is timed as synchronous and shows up.

Bounds at ports counted the port delay
   The first 4 ns bounds from ``fb_clk`` to the ``locked`` port and from ``rst_n`` into the feedback reset
   synchroniser failed, with a required time of 0 ns for ``locked``. A max delay to or from a port includes
   the port's external delay, so both bounds are now 8 ns.

Status bit 0 from the feedback domain
   Bit 0 of the STATUS register read ``locked``, which the watchdog clears straight from the feedback domain,
   so a feedback-domain signal reached a reference-domain flop with no synchroniser. The register now reads
   ``locked_ref && !stalled_ref``, the synchronised flag of the watchdog. The ``locked`` port still clears
   from the feedback side, because a stopped reference can no longer clock it.

Flow CPU
   One flow run took 21 to 25 CPU minutes. Pin access ran at 7 CPU minutes in both global and detailed
   routing, and the first pass of the router left about 1,600 markers, nearly all on met1, with met3 and met4
   at 5 % use.

   - A free site beside every cell brought pin access to about 3 CPU minutes.
   - Less of met1 and met2 for global routing brought the first pass to 668 markers, cleared in three passes.
     The flow then took 945 CPU seconds (development run), of which the two pin access runs are 364 s. Reusing
     the access points of global routing fails (see above).
   - About half of pin access went to malloc and free of the C library, so the flow now runs with jemalloc
     loaded ahead of it. That took one pin access run from 191 to 115 CPU s and the whole flow to 776 CPU s on
     a loaded machine, with the same slack, area and cell count (development runs).

Jitter estimate
---------------

Kick phases left a 100° gap
   The kicks for the impulse sensitivity were timed for 2.4 GHz while the oscillator ran at 2.402 GHz, and the
   error built up over the ten cycles between kicks. A kick-free run now measures the settled frequency, and
   the kicks are timed at it.

ISF points scattered
   The first sensitivities scattered by ±0.07, and doubling the kick looked 8.8 % nonlinear. The frequency was
   still settling at 30 ns (a time constant of about 15 ns), and the crossing fit was linear. The run now
   settles for 60 ns and the fit has a drift term, which brings the linearity to 1.4 to 2.8 %.

Crossing next to a kick
   A zero crossing within two time steps of a kick was read wrong, because its cubic interpolation reached the
   kicked samples (a 3 % error on the synthetic case). Crossings within 12 ps of a kick are now left out.

No spectrum from .noise
   ``lin 1 f f`` returns no spectral point, and an input source without an AC value aborts the analysis. The
   decks use ``lin 2`` and ``ac 1`` on the input source. Each point's values are cleared before every
   analysis, so a failed analysis never reuses the value of the last point.

Flicker fit gave a 5 MHz corner
   A K/f fit through 10 and 100 kHz does not hold here. The slow noise is bias noise through the tail's gate
   filter, and it falls faster than 1/f above about 300 kHz. The estimate uses the baseband spectrum itself.

Jitter bench outside the whole run
   The noise bench took the loop's code, trim and fitted blocks from the model bench of the same run. signoff
   runs benches side by side and empties the run folder first, so inside a whole run the files of the model
   bench may not exist yet. The bench now measures them itself at tt on the extracted tank:

   - the band search of the sequencer at vdd/2,
   - the searched code's curve from 0.4 to 1.4 V with its bias pole and capacitance on vctrl,
   - icp from the counts at vdd/3 and 2vdd/3,
   - the pump's currents and the filter at the locked vctrl.

   The kick-free run is gone, because the curve puts the lock at 2.4 GHz. The kicked oscillator runs at
   2.4016 GHz, and the largest phase gap of the kicks is 14°.

Code frequencies read before the oscillator settles
   The first search of the noise bench kept code 11, where the loop keeps 12. Each code ran 8 ns from its
   operating point and was read from 4 ns, as in the code table of the model bench, but the frequency keeps
   rising for about 60 ns after start-up. Code 11 read 2402.6 MHz from 4 to 8 ns and 2413.4 MHz at 80 ns.

   The bench now runs each code 40 ns and reads it from 30 ns (2412.5 MHz, within about 1 MHz of its end and
   under one count of the search), and keeps code 12. The code table of the model bench still reads early
   (``signoff/pending``).

Pump noise duty and the replica's charge
   The pump's noise was gated by the reset overlap of the phase detector, and the noise of the replica buffer
   was left out. A transient of the phase detector, pump, filter and the tank's capacitance in lock now gives
   the current pulse of each steering switch. The pulse is 3.08 % of the cycle for UP and 3.26 % for DN, with
   a mean square of 3.85 %, against 3.27 % for the 327 ps overlap.

   Each steering node carries C (v_rep - v_ctrl) to vctrl at every reference edge, so the replica's noise
   enters as a current of C f_ref times its voltage, folded at every harmonic. It takes about a fifth of the
   variance.

Steering capacitance read at 10 MHz
   At 10 MHz the steering nodes read 1.31 pF at 0.92 V and 1.45 pF at 0.81 V, and up to 2.7 pF at 1 MHz. Above
   100 MHz they settle to 0.26 to 0.40 pF each. Only charge that moves within an edge of about 300 ps reaches
   vctrl, so the bench reads the susceptance at 1 GHz (0.65 pF in all at tt). With the 10 MHz reading a
   development run gave 0.59 ps.

Second .noise stopped ngspice
   A second .noise on a new output node stopped ngspice with an internal error. The deck now resets the
   circuit before it and alters its sources again, because the reset undoes every alter. The replica node is a
   port of the pump core, so it is named by the pump (xpump.rep). A source on xpump.xcore.rep made a new
   floating node.

Varactor taps off the supply
----------------------------

The taps now come from the bias block's pump reference current times a poly resistor, low-pass filtered and
buffered by a follower into the tank's ladder. The top section's diffusions sit on their own tap (design
review T1, T8, Q1 to Q4). The notes below come from development runs, on the schematic tank unless they say
otherwise.

Reference at the top tap out of saturation
   A 50 µA mirror into 29 kΩ was to give the 1.45 V top tap directly. At 1.71 V the mirror kept only 0.26 V
   across it, and the reference followed the supply at 0.37 V/V (1.36 to 1.43 V at tt, -40 °C).

   The reference is now taken at 0.9 V, where the mirror stays saturated, and the follower holds the middle
   tap (tap_b) at it by driving the top of the ladder. The top tap is the reference times the ratio of the
   ladder, which the poly holds over corners.

Follower noise above the review's figure
   With a 25 µA tail the follower gave 20 nV/√Hz at 1 MHz on tap_b and took 0.157 ps (7.4 % of the variance)
   in the noise bench, against about 0.1 ps in design review Q2. The oscillator and the taps together came to
   0.409 ps against the plan's 0.4 ps.

   The first stage of the follower now runs at 100 µA with input devices twice as large, which halves its
   thermal noise (10 nV/√Hz at 1 MHz on tap_b). Its compensation was doubled to 5 pF for the higher gain.

Filter resistor noiseless in .noise
   The kit writes the res_xhigh_po body as a voltage-dependent expression, which ngspice treats as noiseless,
   so only the filter's two heads showed in the noise bench. The bench adds the body's thermal noise as the
   heads' noise times the body-to-heads resistance ratio, read by forcing 10 nA through the resistor. It fails
   on any other res_xhigh_po whose body is missing.

Filter resistor above its nominal value
   The filter's res_xhigh_po at 0.35 µm reads 2.57 MΩ at tt where its length gave 2.1 MΩ, because of the kit's
   narrow-line correction. The pole was 7.7 kHz, not 9 kHz. The comments give the measured value.

Precharge too short at ss
   With an 8 pF filter, 128 cycles of ``tap_pre`` from power-up left the taps 1.47 % short at 3.28 µs and
   1.0 % at 13.5 µs at ss (``block_tapref``). The precharge runs through the reference's own 31 kΩ and the
   switch, and the bias takes about 0.3 µs to start.

   The filter is now 3 pF with 6.9 MΩ (the same pole), with a switch twice as wide. The taps are then within
   0.012, 0.019 and 0.019 % at 3.28 µs at tt, ss and ff.

Tap gain read before the follower settled
   The first tap-gain run of the noise bench used 30 ns windows, and the follower takes about 20 ns to settle
   after a step. The windows are now 70 ns, read over their last 20 ns, each step against the windows on
   either side.

Temperature sweeps at the corner's temperature
   The sweeps of the locked code at -40 and 125 °C in ``vco_tune`` gave the corner's own curve. The deck set
   the temperature option before ``reset``, which takes the netlist's ``.temp`` back. The option is now set
   after the reset.

Tank Q deck on the old ports
   ``vco_tune`` failed on ``tank_g_s =`` with no number, because its AC deck still instantiated the tank with
   the ports it had before the ladder moved to vtap. The deck now holds the top of the ladder at the
   follower's level from the sweeps.

Phase margin at ss on the flat curve
   The flatter curve raised the local gain at 0.4 V on the code trimmed at 125 °C and run at -40 °C, and the
   margin at ss fell to 50.75° at 2.49 MHz (model, extracted tank). We brought the filter's R down 3 % and C1
   up 20 %, which the loop equations on the fitted blocks put at 52.6° with 1.11 MHz of lowest bandwidth at
   ss.

Supply ripple deck held vctrl low
   The supply-ripple deck held vctrl through 1 GΩ, and the leakage of the varactor wells pulled it 0.24 V low.
   It now holds vctrl through 1 MΩ, which leaves 0.3 mV of offset beside about 650 Ω on vctrl at 100 MHz.

ADC clock cycle missing in the supply measurement
   Some mismatch samples lost an ADC clock cycle, because the buffer passes its first cycles only as the
   amplitude grows after the kick. Edges are now read only within 0.8 ns of the judged window.

Supply still pushes through the core
   With the taps off vdd the pushing at tt is -68 MHz/V within 1 ns of a step and -33 MHz/V static (extracted
   tank, development run), against -78 MHz/V before. At 100 MHz the common mode of the core, which follows vdd
   through its PMOS pair, couples onto vctrl. There vctrl is a high-impedance node with 0.2 pF of MIM, and the
   coupling gives 0.79 MHz of FM for 10 mV at tt. The tap follower passes half the ripple to vtap but gives
   only 77 kHz.

   The spur from 10 mV of reference-rate ripple is -44.6 dBc at the oscillator and -32 to -37 dBc at the ADC
   clock, where the delay modulation of the buffer adds about 2.7 ps peak for 10 mV (``signoff/pending``).

Ten-cycle check started out of lock
   At ss the ten transistor cycles began with a -116.5 ps error for a -50 ps placement, and vctrl fell 114 mV
   in both runs. The 100 MΩ node shunt of the check deck loaded the filter node of the taps, so the reference
   sat 2 % low at ss and 8 % low at ff, and the oscillator ran 15.4 MHz fast at ss.

   The precharge switch now holds the filter at the reference through the operating point and opens at 1 ns.
   The shunt is 1 GΩ, where the operating point converges at ff with the floating nodes of the dividers (1e7
   moved the reference 7 %, 3e8 failed). The first error is then -51.3 ps, and the correction is within 5.6 %
   of the model's at ss.

Motion run at ff without a shunt
   The first motion run at ff read 43 % of gain mismatch and 57 % of capacitance mismatch. Its operating point
   had failed with the divider in the deck, and the transient fallback left the filter of the taps at 0.58 V
   against a 0.91 V reference, so the oscillator ran at 2479 MHz. The motion deck now takes the shunt and
   precharge of the check deck.

Model's pole and zero against the oscillator in motion
   The fitted pole and zero of the varactors' bias network missed those of the transistor oscillator by 16.2 %
   at ss and 18.7 % at ff (loop bench, schematic tank). Each 100 mV step of vctrl kicked the top tap by 1 to
   2 mV, and the follower, with a loop bandwidth of 7 MHz at ss, pulled it back over 15 to 20 ns. The step of
   the transistors was therefore not one pole-zero pair, and its fitted pole moved with the hold (6.06 ns over
   20 ns and 7.37 ns over 50 ns at ss), while the model's comes from 20 ns steps.

   We brought the follower's compensation down from 5 to 2.5 pF, which doubles its loop bandwidth (11 to
   35 MHz, at least 58°), and the mismatch at ss fell to 4.5 % (loop bench, extracted tank, development run).

Duty sample outside the row at ss
   The whole run of ff2f106 gave 55.55 % at ss sample 6 of the buffer bench, where the run of b7e760d had
   53.7 % at worst. The buffer and its drive did not change. The new sink in the bias block for the taps'
   reference changed the order of the mismatch draws, so the ten samples are other parts. Design review U5 had
   found the ss spread behind it (mean 51.7 %, σ 1.6). The row stays open in ``signoff/pending`` until the
   trip point of the buffer is centred and its input mismatch cut.

Motion check's pole and zero ill-conditioned at tt and ff
   With the faster follower the motion run at ss agreed within 5.1 %, but tt and ff gave 71.5 and 79.1 %, with
   the fitted pole and zero of the model at 11.2 and 9.8 ns against 6.6 and 5.7 ns for the transistors at tt
   (CI of ff2f106). Where pole and zero lie within about 15 % of each other the pair nearly cancels, and the
   model's fit from its staircase places the pair anywhere along a line of equal difference. Their difference
   (1.44 against 0.93 ns at tt) sets the lag at the crossover of the loop, under 0.4° apart. The row stays
   open.

Summed slow noise cancelled across devices
   The oscillator's slow noise was taken as one baseband density summed over every device at each bias point
   of the cycle, with one square root and one sensitivity. Two devices of opposite effective sensitivity,
   each noisy in its own half of the cycle, would then read as the sum of their densities rather than their
   own squares, and a pair whose sensitivities cancel in the mean would read as noisy (design review U3).

   We now take the noise per group of one effective sensitivity, average each group's sensitivity over the
   cycle on its own, square it and add the squares. A test holds the known answer of two such devices.

Tail's noise read 6 dB low on the differential projection
   Our first per-group deck projected every held node's noise current on the differential sensitivity of the
   pair. The tail's current enters the tank through whichever side conducts, so that projection read the
   tail's share about 6 dB low. The deck now weighs each held node's current by that node's own sensitivity,
   with the sign of the tail's path taken from an AC probe at the pair, the PMOS loads and the tail.

Oscillator noise set by the tail's mirror
   With the noise taken per group the oscillator's share of the jitter estimate is 0.958 ps at tt (0.963 ps
   with the taps) against the plan's 0.4 ps. At 1 MHz the tail's mirror gives 52.6 % of the oscillator's
   phase noise, the bias block 44.7 % and the tail device 2.5 %. The jitter row (1.5 ps) and its stretch
   (1.2 ps) are still met at 1.043 ps (noise bench, tt, schematic), an estimate that took the tail's pushing
   too low (Held nodes missed the tail's pushing, below). The tail gate's filter (2 kΩ and the diode with
   60 pF, about 0.6 MHz) passes that noise. A corner far lower would take most of it out, but the tail then
   settles slowly at power-up and the controller's bias wait has to carry it. That fix came later (Tail
   gate's filter passed the bias noise above the loop, below).

Buffer's duty spread from narrow devices
   The slicer's first inverters were drawn on narrow fingers, where the kit's mismatch of the threshold grows
   about 3.6 times over that of wide devices. The ss samples spread with σ 1.6 % around 51.7 %. We moved the
   inverters to 2 µm NMOS and 4.4 µm PMOS fingers, which also centres the trip point. The ten samples now give
   σ 0.34, 0.49 and 0.23 % at tt, ss and ff around 50.05, 50.83 and 49.82 % (whole run of f43de6a,
   schematic), and 48.86 % with σ 0.72 at ss and -40 °C (``make duty``, development run), for 0.25 mW more in
   the buffer.

Duty bench driven at the earlier tank's amplitudes
   The buffer bench still drove the buffer at the start amplitudes of the tank before its redraw, which are
   larger than those of the drawn tank at ss. The bench now takes its smallest and largest amplitudes from the
   drawn tank's ``vco_start`` figures (0.180 V a side at ss).

Tuning bench read the bank unsettled
   Design review U4 found that ``vco_tune`` read bits 2 to 4 of the bank before their switch nodes settled,
   and the ends sweep read the bank 15 to 40 mV low. The oscillator's start lifts the common mode of outp
   and outn by 20 to 45 mV, the switch nodes follow it through their capacitors, and they return only
   through 200 kΩ, the bias select and park, over several hundred ns.

   The bench now pulls each bit's common mode to its operating point through the start and the first point
   and lets go with the 0.3 V step. The largest departure over the read windows is 13.6, 11.8 and 12.5 mV at
   tt, ss and ff, after the ends sweep's 0.6 V jumps (development runs). The row ``bank_settled`` holds it
   under 20 mV.

Bank let go before the start was over
   A first cut let go of the bank at 4.2 ns. At tt the common mode of outp was still falling from its start
   overshoot (1.251 V at 3 ns, 1.234 V at 6 ns), and the switch nodes settled 15 mV under their operating
   point. Letting go at 13.2 ns leaves 3 to 5 mV.

Bank nodes averaged over part periods
   Averaged over the 1.6 ns read window, the two switch nodes of a bit read up to 14 mV apart, with a sign
   that flipped from point to point, because the window holds 3.8 periods of the carrier. The nodes are now
   averaged over the three whole periods of the frequency reading.

Frequency reading past its step
   Below 2.5 GHz the first rising crossing and three periods can outlast the 1.6 ns window, and the reading
   ran into the next step's ramp. Code 28 at tt read 7 MHz high at 0.3 V, ahead of a 0.6 V jump. Such a
   reading is now taken one period earlier. A first cut started 10 ps ahead of that crossing and missed it
   at ss (code 25, 0.3 V, no frequency), so it now starts half a period ahead.

Ten-cycle check hung at ff in its operating point
   The ``.ci/run`` of f43de6a did not finish within the CI's 120 minutes. The loop bench's ten-cycle check at
   ff and -40 °C found no operating point with its 10 GΩ shunt at the locked vctrl of 0.9033 V. Gmin and
   source stepping failed, and ngspice fell through to its transient operating point, which runs 10 µs of an
   oscillator that starts in it, at picosecond steps. The bench's 130-minute limit was longer than the CI's.
   Cutting that fallback short gave wrong starts (vctrl 0.66 V, or the tank latched to one side), and node
   sets on the tank and 1 or 100 GΩ behaved the same. 100 MΩ converged by source stepping.

   The check and the motion run now hold the transient fallback to 20 ps, quit with their own exit code
   where the start is off the locked vctrl by more than 2 mV or the tank is unbalanced by more than 5 mV,
   and the bench tries 10 GΩ, 1 GΩ and 100 MΩ in turn. The shunt used is printed (``check_shunt_ohm``,
   ``motion_shunt_ohm``). The check at ff then ran in 341 CPU s with 100 MΩ (development run on the
   operating point of that whole run).

Phase detector outputs that depended on their own width
   With a 14 µm reset resistor (234 ps) and stronger pump drive, the gain near lock was 1.48 times Icp
   (feedback 50 ps early to 50 ps late, hand deck, tt). At 50 ps of error the lagging pulse was 10 ps
   shorter than at zero and the earlier one 55 ps longer.

   - Cause: the output inverters took about 250 ps from qb to ``up``, so a pulse ended before its rising
     edge had settled. The reset NOR is also about 7 ps slower when both inputs fall together.
   - Fix: the first inverter doubled, the output pair 1.6 times wider, the clocked discharge and the NOR's
     pull-ups doubled. The second inverter keeps its size, because doubling it moved ``up`` from ``dnb``
     and turned the static offset from +18 to -38 ps.

DN switch gate creeping at ss
   At ss the held DN current overshot Icp by 40 % for about 300 ps after turn-on, and the gain near lock
   was 1.44 with 311 ps of overlap (hand deck).

   - Cause: each drive gate was loaded by its twin's input as much as by its switch, so the DN switch gate
     took 400 ps to reach vdd. With the switch's small overdrive at ss the source node sagged 90 mV, and
     the legs' drains then recharged from vctrl.
   - Fix: drive gates of 16 units with the twin's input at 4. Twice wider switches made it worse (1.41),
     and low-Vt DN switches helped little (1.09 against 1.12).

Hand deck at nominal resistors
   Our hand deck read 360 ps and 1.12 at ss for a 20 µm resistor, but the corner takes the kit's high
   resistor and capacitor parameters. With them we got 385 ps and 1.05, and the resistor is now 18 µm.
   The pump bench gives 296 to 315, 347 to 371 and 249 to 262 ps at tt, ss and ff with the gain near lock
   at 1.00 to 1.02, 1.08 to 1.10 and 0.91 to 0.97 (five samples, development runs). The plan's aim of 150
   to 250 ps is not reached, because a shorter overlap lifts the gain at ss over 1.15.

Lock window judged before it settled
   The fix of design review U1. We now see a slower transistor loop and fail a window that still moves:

   - the transistor run ends the 20 judged cycles after 1.5 times the model's settling, in both forms,
   - a judged window whose first five and last five offsets differ by more than 1 ps drifts, and the bench
     then prints ``window_settled = 0`` and no lock figure, so the lock rows fail,
   - the tail above reads 1490 ns on the longer run (26 %), so ``model_settling`` fails, and its window
     drifts by 1.43 ps.

   The whole transistor loop paid for the longer run. It simulated the free-running oscillator three
   times, in two calibration runs and again in the run itself, about 2500 ns of 4590 at tt. It is now one
   run that pauses after 700 ns to measure the free-running period, moves the held start along the model's
   slope and places the reference after 800 ns. At tt the lock figure is 0.294 ps with
   0.33 ps of drift and the settling mismatch 5.4 %. The loop bench took 3233 CPU s at tt, 2947 of them in
   the transistor run of 3334 ns (CI of da5fdb3).

Slip count read on the free-running oscillator
   The whole transistor deck listed its feedback edges counted from time zero, so the 80 edges of free
   running came first and the list stopped about 800 ns short of the run's end. The slip count of the judged
   window then found no feedback edge in it. No row reads that figure. Feedback edges are now counted from
   half a period ahead of the first reference edge, in the settling run too, and slips are counted over the
   whole run from there.

Motion run without an operating point at ff
   In a development run at ff (vlock 0.9034 V, code 16) ``loop_motion.sp`` failed gmin and source stepping
   with its 10 GΩ shunt and stalled in its transient operating point for over 20 CPU minutes. It is the same
   failure as the ten-cycle check's above, and the motion run now takes the same fix: the transient fallback
   held to 20 ps, a balance check of the tank at the start, and the shunts tried from 10 GΩ down to 100 MΩ.

Oscillator's tail path
----------------------

Held nodes missed the tail's pushing
   The jitter estimate took the slow noise of the tail's mirror, the bias block and the tail device through
   the held tank nodes, weighed by each node's sensitivity. On the tail gate that came to 0.834 MHz/mV, where
   a 1 mV step of the gate moves the running carrier by 1.314 MHz/mV. The row ``tail_pushing`` read a gap of
   36.5 % (``signoff sim`` noise at tt on cecb6fa), and the estimate gave 1.036 ps.

   - Cause: holding outp and outn fixes the outputs' common mode and amplitude, which follow a slow change of
     the tail current and move the devices' capacitance with them. The held nodes carry only the part of the
     pushing that enters as current into the tank.
   - Fix: the noise bench measures the carrier's pushing by a 1 mV step of the held tail gate and by 30 µA
     drawn from the tail node, in one transient at the locked point. The tail path's slow noise is its
     short-circuit noise current at the tail node times the current pushing, and its white part stays with
     the held nodes. The same noise through the gate's pushing stays as the row ``tail_pushing``, which the
     estimate now meets at 3.3 %.
   - The corrected estimate was 1.510 ps against the 1.5 ps row, with the oscillator at 1.458 ps and
     -95.1 dBc/Hz at 1 MHz (``signoff sim`` noise at tt on 7d62e7c).

Tail gate's filter passed the bias noise above the loop
   With 2 kΩ and the diode against 60 pF the tail gate's filter had its corner near 0.6 MHz, so the gate
   carried 19.3 nV/√Hz at 1 MHz from the bias block and the tail's mirror (7d62e7c). That is the jitter row
   missed above. The filter now has 800 kΩ and 15 pF, a corner near 12 kHz, and the gate carries 1.4 nV/√Hz
   at 1 MHz, most of it the resistor's own. The estimate came to 0.477 ps, with the oscillator at 0.261 ps
   and -110.8 dBc/Hz at 1 MHz (``signoff sim`` noise at tt on 21d8b6a). The tail device's own noise is now
   most of the oscillator's share.

   The filter would take about 14 µs to settle from power-up. tap_pre, which the controller asserts through
   its 128 cycles of bias settling, now also closes a low-Vt switch across the resistor, so the gate settles
   through the diode as before.

Precharge slewed by the mirror
   The first cut kept 60 pF with 200 kΩ. The mirror's 30 µA takes about 1.6 µs to slew 60 pF to the gate's
   0.78 V, so at ff the gate was still 65 mV short when tap_pre fell at 1.28 µs and 53 mV short at the first
   count (``block_tail_gate``, development run). 30 pF with 400 kΩ left 17 mV at ss. With 15 pF the gate is
   within 0.04 mV at the release and 0.2 mV at the first count at tt, ss, ff and the four crossings, where
   the switch's charge lands on the gate (development runs and ``make crossings_bench``).

Start-up kick held by the slower filter
   The oscillator's start kicks the tail gate through the tail's gate-drain capacitance. The old filter let
   it go within about 260 ns, and the new one holds it over 14 µs, so a bench that starts the oscillator
   after the precharge has opened runs slightly low. The noise bench's code 13 read 2.3998 GHz against 2.4016 GHz
   before (21d8b6a against 7d62e7c), and its locked vctrl rose from 0.883 to 0.899 V. The transistor loop
   at tt now holds tap_pre over its first 300 ns, as the controller holds it while the oscillator starts, and
   the motion run and the modulation bench already take a held run's drift off their own. The fitted
   oscillator comes from decks that keep the kick, so the model settles about 15 mV above the transistor loop
   in vctrl (0.908 against 0.893 V at tt, CI of 41e6bbd). The loop bench starts both the same step from their
   own lock, so the comparison rows do not see the offset.

Tail gate left low by the transient operating point
   The first whole run with the new filter (CI of 11fd059) stopped at ff in the model and loop benches,
   where the divider's delay run found no feedback edge. That deck's operating point fails Newton at ff,
   because the dividers' dynamic nodes float, and ngspice's transient fallback ramps the supply over 10 µs.
   That left the tail gate at 0.658 V against the diode's 0.778 V, and the oscillator did not start at
   -40 °C. Every transient deck that starts the oscillator from its operating point now holds tap_pre for
   the operating point and the first nanosecond, as the ten-cycle check and the motion run already did. The
   ``.noise`` decks keep it low, because there the switch would short the resistor's noise, and their
   operating points converge directly.

Ten-cycle check without an operating point at ff, again
   The same run's ten-cycle check at ff found no operating point at its locked vctrl of 0.924 V with any of
   the 10 GΩ, 1 GΩ and 100 MΩ shunts. Its locked vctrl had moved up from 0.910 V with the held start-up kick,
   and whether a shunt converges does not follow its value: at 0.924 V the old core failed with 10 and 1 GΩ
   and converged with 100 MΩ, and the new core converged with 3 GΩ, 300 and 200 MΩ but not with 10 GΩ,
   1 GΩ, 500 or 100 MΩ (development runs under the run's own ngspice settings). The bench now tries 10 GΩ, 3 GΩ, 1 GΩ, 300 MΩ
   and 100 MΩ in turn, for the motion run too.

Run time
--------

We hold the whole sign-off run, faults included, to 200 CPU minutes. The notes below follow that budget from
the first whole run that missed it.

Whole run over its CPU budget
   With the flow and noise benches in it, the whole ``.ci/run`` of 56bac7d took 317 CPU minutes (311 in its
   timed tool runs) against the project's 200. The largest items were these:

   - the loop (81),
   - the model bench (46),
   - the planted pump fault, which reran the model bench at every corner (35),
   - the fit's oscillator decks, which ran in eleven places (65 in all).

   The second attempt (9d2b006) took 209.5 CPU minutes by the same count, and 54 minutes wall. It brought the
   model's reference in the event domain, the fit's decks without the divider, the logic bench fitted at its
   own temperature, the pump fault caught by the pump's own mirror row, lighter spur, tuning, start-up,
   temperature and tank benches, jemalloc under the flow, and the transistor runs ended 25 % past the model's
   settling instead of 50 %. The same benches took 198.5 CPU minutes in the run of 72244aa, so the budget was
   met in one run and missed in the other.

   The third attempt (e45bb15) cut what was left in the loop. Its oscillator decks and those of the fit run at
   10 ps. The transistor runs end the 20 judged cycles after 1.25 times the model's settling, counted from the
   first reference edge, and the runs before them pause just past the feedback edges they need. The pushing
   pair runs at 8 ps. The two runs of ``signoff run`` took 167.2 CPU minutes (168.8 for the whole ``.ci/run``,
   40 minutes wall), and 170.4 with the same figures in the run of b28d74b.

   Benches whose work did not change took 9 to 13 % less CPU in the run of e45bb15 than in the two earlier
   runs, so that commit would have taken about 185 and 193 CPU minutes in those machine states. ``make test``
   has since failed a run over 200 unless ``signoff/pending`` lists it.

Raw CPU minutes followed the machine
   The two ``signoff run``\ s of the ``.ci/run`` of commit ff2f106 took 125.8 CPU minutes (2.1 for the tank's
   configuration and 123.7 for the PLL's with its faults, by GNU time in ``make test``) against the budget of
   200 minutes. The whole ``.ci/run`` took 42 minutes of wall time on 8 cores. The longest bench is ``loop``
   at tt (32.3 CPU minutes, with 800 ns of free running before each of its runs), then ``vco_tune`` (18.1 over
   three corners, with the locked code swept at both temperature extremes), ``model`` (11.7) and ``pump``
   (with its supply ripple run).

   These minutes move with the machine as much as with the benches. signoff runs the benches side by side, so
   the same deck's CPU seconds differ between runs. The run of e45bb15 took 167.2 CPU minutes where unchanged
   benches took about 2.5 times their CPU in the run of b7e760d (``flow`` 745 against 281 s).

   The budget is now held on the run's minutes scaled by a calibration deck (``benches/calibration.sp``) that
   the same ``make test`` times on the machine at hand.

Whole run timed out in CI
   The ``.ci/run`` of f43de6a did not finish within the CI's 120 minutes. The loop bench's ten-cycle check at
   ff fell into ngspice's transient operating point (see "Ten-cycle check hung at ff in its operating point"),
   and nothing ended it before the CI did. With the shunt tries the ``.ci/run`` of da5fdb3 took 83.0 minutes
   of wall time, against the plan's 45 (``ci_wall_time`` in ``signoff/pending``).

   Its two runs took 258.9 CPU minutes here and 144.2 scaled to the budget's machine, because the
   calibration deck took 54.0 CPU s against 30.1. By the benches' own time records (257 minutes in all), the
   shares were these:

   - ``loop`` 32 % (3233 CPU s at tt, 876 at ss and 870 at ff),
   - ``vco_tune`` 14 %, ``pump`` 11 % (fifteen runs for its five samples at three corners) and ``model`` 9 %,
   - ``flow`` 7 % and the model fault ``pump_unit_mirror_margin`` 7 % (three model runs),
   - ``vco_start`` 6 %, ``vco_temp`` 4 %, ``noise`` 4 %,
   - ``logic``, ``buffer`` (thirty runs), ``block_buffer`` and the other faults 5 % together.

   The loop's single transistor run took out the free running that the deck simulated three times, which
   paid for the run to 1.5 times the model's settling: at the calibration's scale the loop at tt took about
   1800 CPU s of the budget's machine, against 1941 in the CI of ff2f106.
