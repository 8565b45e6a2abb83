`include "disciplines.vams"
`include "constants.vams"

module osc(out, fout, vctrl, temp, b4, b3, b2, b1, b0);
  inout out, fout, vctrl, temp, b4, b3, b2, b1, b0;
  electrical out, fout, vctrl, temp, b4, b3, b2, b1, b0;
  electrical gate;

  // FITTED CURVE
  parameter real osc_cold_0 = 1.736e-19;
  parameter real osc_cold_1 = 0;
  parameter real osc_cold_2 = 0;
  parameter real osc_cold_3 = 0;
  parameter real osc_cold_4 = 0;
  parameter real osc_cold_5 = 0;
  parameter real osc_cold_6 = 0;
  parameter real osc_room_0 = 1.736e-19;
  parameter real osc_room_1 = 0;
  parameter real osc_room_2 = 0;
  parameter real osc_room_3 = 0;
  parameter real osc_room_4 = 0;
  parameter real osc_room_5 = 0;
  parameter real osc_room_6 = 0;
  parameter real osc_hot_0 = 1.736e-19;
  parameter real osc_hot_1 = 0;
  parameter real osc_hot_2 = 0;
  parameter real osc_hot_3 = 0;
  parameter real osc_hot_4 = 0;
  parameter real osc_hot_5 = 0;
  parameter real osc_hot_6 = 0;
  parameter real osc_kb0 = 0;
  parameter real osc_kb1 = 0;
  parameter real osc_kb2 = 0;
  parameter real osc_kb3 = 0;
  parameter real osc_kb4 = 0;
  parameter real osc_code_ref = 16;

  // VARACTOR GATE BIAS AND LOAD ON VCTRL
  parameter real osc_tau_pole = 0;
  parameter real osc_tau_zero = 0;
  parameter real osc_cv0 = 0;
  parameter real osc_cv1 = 0;
  parameter real osc_cv2 = 0;
  parameter real osc_cv3 = 0;
  parameter real osc_cv4 = 0;

  // RESOLUTION AND OUTPUT
  parameter real vdd = 1.8;
  parameter real fscale = 1.0;            // 1 in normal use; below 1 shifts the whole range down
  (* type="instance" *) parameter real prescale = 1 from [1:inf); // output at the carrier divided by this
  parameter real steps = 2 from [1:inf);  // time points a cycle of the output, on its crossings
  parameter real lead = 0.5e-12;          // a time point lands this long after each crossing
  parameter real sharpness = 10;
  (* type="instance" *) parameter real phase0 = 0.25; // cycles at time zero

  real t, lcold, lroom, lhot, c0, c1, c2, c3, c4, c5, c6;
  real share, u, bits, invf2, f, phase, slot, delay;
  real r0, r1, r2, r3, r4;

  analog begin
    // temperature weights through -40, 27 and 125 C
    t = V(temp);
    lcold = (t - 27) * (t - 125) / ((-40 - 27) * (-40 - 125));
    lroom = (t + 40) * (t - 125) / ((27 + 40) * (27 - 125));
    lhot = (t + 40) * (t - 27) / ((125 + 40) * (125 - 27));
    c0 = lcold * osc_cold_0 + lroom * osc_room_0 + lhot * osc_hot_0;
    c1 = lcold * osc_cold_1 + lroom * osc_room_1 + lhot * osc_hot_1;
    c2 = lcold * osc_cold_2 + lroom * osc_room_2 + lhot * osc_hot_2;
    c3 = lcold * osc_cold_3 + lroom * osc_room_3 + lhot * osc_hot_3;
    c4 = lcold * osc_cold_4 + lroom * osc_room_4 + lhot * osc_hot_4;
    c5 = lcold * osc_cold_5 + lroom * osc_room_5 + lhot * osc_hot_5;
    c6 = lcold * osc_cold_6 + lroom * osc_room_6 + lhot * osc_hot_6;

    // lead-lag from vctrl to the varactor gates
    if (osc_tau_pole > 0) begin
      I(gate) <+ V(gate) - V(vctrl) + ddt(osc_tau_pole * V(gate));
      share = osc_tau_zero / osc_tau_pole;
    end else begin
      I(gate) <+ V(gate) - V(vctrl);
      share = 1;
    end
    // held inside the fitted span of 0.2 to 1.6 V, where the polynomial is valid
    u = min(max(share * V(vctrl) + (1 - share) * V(gate) - 0.9, -0.7), 0.7);

    // tank capacitance on vctrl, integrated to a charge
    I(vctrl) <+ ddt(osc_cv0 * (V(vctrl) - 0.9) + osc_cv1 * pow(V(vctrl) - 0.9, 2) / 2
                    + osc_cv2 * pow(V(vctrl) - 0.9, 3) / 3 + osc_cv3 * pow(V(vctrl) - 0.9, 4) / 4
                    + osc_cv4 * pow(V(vctrl) - 0.9, 5) / 5);

    // bank bits against the measured code
    r0 = floor(osc_code_ref + 0.5) - 2 * floor((osc_code_ref + 0.5) / 2);
    r1 = floor((osc_code_ref + 0.5) / 2) - 2 * floor((osc_code_ref + 0.5) / 4);
    r2 = floor((osc_code_ref + 0.5) / 4) - 2 * floor((osc_code_ref + 0.5) / 8);
    r3 = floor((osc_code_ref + 0.5) / 8) - 2 * floor((osc_code_ref + 0.5) / 16);
    r4 = floor((osc_code_ref + 0.5) / 16) - 2 * floor((osc_code_ref + 0.5) / 32);
    bits = osc_kb0 * (min(max(V(b0) / vdd, 0), 1) - r0) + osc_kb1 * (min(max(V(b1) / vdd, 0), 1) - r1)
         + osc_kb2 * (min(max(V(b2) / vdd, 0), 1) - r2) + osc_kb3 * (min(max(V(b3) / vdd, 0), 1) - r3)
         + osc_kb4 * (min(max(V(b4) / vdd, 0), 1) - r4);

    invf2 = c0 + u * (c1 + u * (c2 + u * (c3 + u * (c4 + u * (c5 + u * c6))))) + bits;
    f = fscale / sqrt(max(invf2, 1e-22));

    // PHASE
    // The next time point is placed just past the next crossing, so that the bridge behind the
    // output sees every edge within `lead` whatever the step between crossings.
    phase = phase0 + idt(f, 0);
    slot = steps * phase / prescale;
    delay = (1 - (slot - floor(slot))) * prescale / (steps * f);
    $bound_step(delay + lead);

    V(out) <+ vdd / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * phase / prescale)));
    V(fout) <+ f * 1e-9;
  end
endmodule
