Design failures
===============

Each note gives what failed, its cause and its fix, in the order met. The figures come from runs of the
schematics with the kit's models, at tt unless a corner is named, outside signoff: the block benches in
``benches/blocks/``, the tuning and preset benches, the swap decks in ``benches/swaps/`` and the loop deck.
The behavioural loop has no kit models at all.

Behavioural loop and measurement
--------------------------------

Edge times rounded to 10 ps
   The first behavioural lock showed a lock error of exactly 10 ps and offsets in steps of 10 ps. ngspice's
   ``echo`` writes a vector with six significant digits, which at 2.5 µs is 10 ps. The decks now write edge
   times with ``print``, which keeps ten digits.

XSPICE node named ``null``
   The behavioural phase detector would not load. ``null`` is reserved for an unconnected XSPICE port, so the
   flip-flops' unused set input now has a node of its own held low.

Block swaps into the loop
-------------------------

The loop was closed on behavioural blocks, then the filter, phase detector, pump with bias, and divider were
swapped in one at a time (``benches/swaps/``, tt, 1.5 µs each), then the oscillator and buffer in the whole
transistor deck. Every swap stayed locked. Two findings came out of it.

Stand-in pump read the wrong phase-detector outputs
   The first phase-detector step locked with a 245 ps offset. Its behavioural pump followed ``up`` and ``dn``,
   while the transistor pump's switches on vctrl are driven by ``upb`` (PMOS) and ``dn``. The stand-in now
   follows vdd minus ``upb`` and ``dn``, and the offset is -27 ps.

Pump stalls after enable
   With the transistor divider in the loop the phase error stayed flat for 160 ns after ``pump_en`` rose and
   then drifted, so settling took 1130 ns against 880 ns. With ``pump_en`` low each leg parks its mirror gates
   at the rail, and on enable the 10 µA unit diodes must slew about 5 pF of mirror gate. The source reaches
   90 % of its current after 280 ns and the sink after 340 ns. Not fixed yet: the legs should be switched in
   the current path with their mirror gates kept biased.

Preset read during start-up
   The first whole transistor loop settled at vctrl 0.84 V while its preset was 0.97 V, and its phase drifted
   by 2.4 ns before the pump came alive. The preset bench loaded the oscillator with 25 fF per side where the
   buffer presents about 5 fF, and it read the frequency 4 to 6 ns after start-up, while the frequency still
   rises by about 7 MHz over the first 20 ns. The preset bench now drives the loop's own bias block, buffer,
   divider and ADC load, and reads 10 periods from 14 ns. The preset at tt is now 0.87 V.

Oscillator
----------

Bank helpers slowed every bench
   The first tuning transient cost 0.45 ms a time step, and four helper devices per bank bit were about 40 %
   of it. Each bit now has one pull-down NMOS (the on switch carries it to the other node) and res_high_po
   pull-ups from vdd.

Balanced tank never started
   An ``.ic`` across the coil gave an operating point with 73 mA in the inductor, and a balanced deck never
   leaves its operating point. The benches start the oscillator with a 200 µA, 200 ps current pulse into one
   side.

Tail crushed
   The PMOS pair was too weak, so the tail sat at 0.04 V and the core drew 1.1 mA. The NMOS pair is now
   nfet_01v8_lvt at 80 µm, the PMOS pair 200 µm and the tail 5 µA/µm, which leaves 0.21 V on the tail.

Tap resistance in the varactor bias pole
   Both gates of a section share one ladder tap, so at loop frequencies the bias resistance is the gate
   resistor plus twice the tap resistance, which broke the 1° lag budget. The ladder now draws 0.8 mA so its
   taps sit near 0.5 kΩ, with 670 Ω gate resistors. This costs tank Q and 1.44 mW.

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
   its trip point. A smaller tail without a reservoir slowed the edges. The tail is now 100 µA with a 288 fF
   MIM reservoir, and settles 0.2 V below vdd within 5 ns at every corner.

Duty moved with the taper
   Resizing the three-stage taper moved the duty cycle from 48.9 to 52.2 % at tt and 54.3 % at ss, because an
   odd number of unequal stages after the last cross-coupled pair adds up their rise and fall differences.
   The taper is now four equal fanout-2 stages with one P/N ratio, so the differences cancel in pairs.

Mismatch spread of the duty cycle
   Minimum-size second-stage inverters turned threshold mismatch into edge offset, with σ of 1.3 % at ss.
   The second and third stages and the first taper stage were doubled and the cross-coupled pairs raised to
   0.7 of the driver, which brings σ to 0.4 to 0.66 % (unseeded samples, so only a statistical picture).

Phase detector and pump
-----------------------

Reset delay spread
   An inverter-chain reset delay varied 1.9 to 2.1 times between ss and ff, while the 150 to 250 ps window
   allows 1.67. Most of the delay is now a res_high_po into an inverter gate, a ratio of about 1.5.

Reset delay depended on the last edge
   The series NOR in the reset path gave a different delay for each input order. Both stacking orders are
   now in parallel.

Unequal up and dn widths
   The detector drove 24 µm PMOS switch gates on up and 10 µm NMOS gates on dn. The NMOS steering switches
   were widened to 24 µm.

Replica buffer input in triode
   With both input pairs summed at one node, the NMOS pair left saturation at high vctrl, a 54 mV tracking
   error. The pfet_01v8_lvt pair is now folded through NMOS cascodes with lvt loads and output device.

Replica buffer offset
   Unequal current densities in the load and output devices gave a systematic offset. Matched W/L (load 12/1,
   output 8/1 × 8) brings the error to 2 mV or less.

Preset tap never selected
   The preset decoder's NAND output was wired with the wrong polarity, so the vdd/2 tap was never selected.

Keepers beat the precharge at ff
   NMOS keepers at L = 0.5 µm beat the weak PMOS precharge at ff and -40 °C, and the detector stopped. The
   keepers are now L = 2 µm.

Replica node kicked by each pulse
   The replica node dropped about 0.18 V on every pump pulse, because the buffer cannot follow a 400 µA step.
   A 5 pF MIM capacitor now holds the node.

Charge at zero phase error (open)
   At zero phase error the pump puts about -44 fC per cycle on vctrl, so the loop settles with a static phase
   offset of roughly 70 to 100 ps. Around the mid-swing crossing of up and upb both PMOS steering switches are
   off (about 0.9 V of threshold with body effect), so their source node charges and later empties into the
   replica. lvt switches, a tied bulk, twice the width and shorter sources changed little. Skewed final
   drivers cut it to -12 fC but break the aligned edges and the reset-pulse definition, so they were not kept.
   A make-before-break or low-swing switch drive is the next step.

Bias and comparators
--------------------

Start-up leg held on
   The start-up pull-up (lvt 0.5/10) was stronger than the device clearing its node, so the injector stayed
   on and the outputs ran at 19.5 µA. The pull-up is now lvt 0.42/20 (about 1 µA) and the clearing device four
   units of the core NMOS.

No headroom for standard PMOS
   pfet_01v8 at L = 2 µm needs about 1.2 V of VSG for 2.5 µA, leaving no room for the mirrors or for a
   consumer holding its pin at vdd - 0.7 V. Every analog PMOS of the bias is pfet_01v8_lvt.

Power-down current
   Power-down drew 105 µA because the follower's gate floated high. An extra switch now pulls it to vss in
   power-down.
