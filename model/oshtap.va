// Oshtap, behavioural model fitted from block runs at one corner

`include "disciplines.vams"

module oshtap(vdd, vss, code0, code1, code2, clk, rst_n, vref);
  inout vdd, vss, vref;
  input code0, code1, code2, clk, rst_n;
  electrical vdd, vss, code0, code1, code2, clk, rst_n, vref;

  // point of the fit
  (*type="instance"*) parameter real temperature_fit = 300.15 from (0:inf);
  (*type="instance"*) parameter real supply_fit = 1.8 from (0:inf);

  // OpenVAF has no event functions, so the model is static in clk. With chopper_running = 0 a held
  // clk picks the phase (low is A, high is B); set it to 1 for a running clock, which gives the mean.
  (*type="instance"*) parameter integer chopper_running = 0 from [0:1];

  // core, phase A (clk low) and phase B (clk high)
  (*type="instance"*) parameter real vbg_a = 1.0;
  (*type="instance"*) parameter real vbg_a_tc1 = 0.0;
  (*type="instance"*) parameter real vbg_a_tc2 = 0.0;
  (*type="instance"*) parameter real vbg_a_supply = 0.0;
  (*type="instance"*) parameter real vbg_b = 1.0;
  (*type="instance"*) parameter real vbg_b_tc1 = 0.0;
  (*type="instance"*) parameter real vbg_b_tc2 = 0.0;
  (*type="instance"*) parameter real vbg_b_supply = 0.0;

  // filter leakage
  (*type="instance"*) parameter real filter_drop = 0.0;
  (*type="instance"*) parameter real filter_leak = 0.0;
  (*type="instance"*) parameter real filter_leak_temperature = 398.15 from (0:inf);
  (*type="instance"*) parameter real filter_leak_scale = 13.0 from (0:inf);

  // gain stage closed by the ladder's feedback tap
  (*type="instance"*) parameter real gain = 1.2 from (0:inf);
  (*type="instance"*) parameter real gain_tc1 = 0.0;
  (*type="instance"*) parameter real gain_offset = 0.0;
  (*type="instance"*) parameter real gain_offset_tc1 = 0.0;
  (*type="instance"*) parameter real gain_offset_tc2 = 0.0;

  // ladder tap ratio of each code
  (*type="instance"*) parameter real tap_ratio0 = 8.0 / 24;
  (*type="instance"*) parameter real tap_ratio1 = 9.0 / 24;
  (*type="instance"*) parameter real tap_ratio2 = 10.0 / 24;
  (*type="instance"*) parameter real tap_ratio3 = 11.0 / 24;
  (*type="instance"*) parameter real tap_ratio4 = 12.0 / 24;
  (*type="instance"*) parameter real tap_ratio5 = 13.0 / 24;
  (*type="instance"*) parameter real tap_ratio6 = 14.0 / 24;
  (*type="instance"*) parameter real tap_ratio7 = 15.0 / 24;

  // buffer
  (*type="instance"*) parameter real buffer_offset = 0.0;
  (*type="instance"*) parameter real buffer_offset_tc1 = 0.0;
  (*type="instance"*) parameter real buffer_offset_tc2 = 0.0;
  (*type="instance"*) parameter real buffer_offset_input = 0.0;
  (*type="instance"*) parameter real buffer_input_fit = 0.75;
  (*type="instance"*) parameter real buffer_rout = 10.0 from (0:inf);

  // supply current
  (*type="instance"*) parameter real idd = 80e-6;
  (*type="instance"*) parameter real idd_tc1 = 0.0;
  (*type="instance"*) parameter real idd_tc2 = 0.0;
  (*type="instance"*) parameter real idd_supply = 0.0;

  analog function real quadratic;
    input value, tc1, tc2, delta;
    real value, tc1, tc2, delta;
    quadratic = value + tc1 * delta + tc2 * delta * delta;
  endfunction

  analog function real tap_ratio;
    input code, r0, r1, r2, r3, r4, r5, r6, r7;
    integer code;
    real r0, r1, r2, r3, r4, r5, r6, r7;
    case (code)
      0: tap_ratio = r0;
      1: tap_ratio = r1;
      2: tap_ratio = r2;
      3: tap_ratio = r3;
      4: tap_ratio = r4;
      5: tap_ratio = r5;
      6: tap_ratio = r6;
      default: tap_ratio = r7;
    endcase
  endfunction

  real supply, delta_t, delta_v, threshold, phase_b;
  real vbg_phase_a, vbg_phase_b, vbg, vbgf, vr12, vtap, vref_open;
  integer code;

  analog begin
    supply = V(vdd, vss);
    delta_t = $temperature - temperature_fit;
    delta_v = supply - supply_fit;
    threshold = supply / 2;

    // core
    vbg_phase_a = quadratic(vbg_a, vbg_a_tc1, vbg_a_tc2, delta_t) + vbg_a_supply * delta_v;
    vbg_phase_b = quadratic(vbg_b, vbg_b_tc1, vbg_b_tc2, delta_t) + vbg_b_supply * delta_v;
    if (chopper_running)
      phase_b = 0.5;
    else
      phase_b = V(clk, vss) > threshold ? 1.0 : 0.0;
    vbg = vbg_phase_a + phase_b * (vbg_phase_b - vbg_phase_a);

    // filter
    vbgf = vbg - filter_drop - filter_leak * exp(($temperature - filter_leak_temperature) / filter_leak_scale);

    // gain stage
    vr12 = (gain + gain_tc1 * delta_t) * (vbgf + quadratic(gain_offset, gain_offset_tc1, gain_offset_tc2, delta_t));

    // ladder
    code = (V(code0, vss) > threshold) + 2 * (V(code1, vss) > threshold) + 4 * (V(code2, vss) > threshold);
    vtap = tap_ratio(code, tap_ratio0, tap_ratio1, tap_ratio2, tap_ratio3,
                     tap_ratio4, tap_ratio5, tap_ratio6, tap_ratio7) * vr12;

    // buffer
    vref_open = vtap + quadratic(buffer_offset, buffer_offset_tc1, buffer_offset_tc2, delta_t)
                + buffer_offset_input * (vtap - buffer_input_fit);
    I(vref, vss) <+ (V(vref, vss) - vref_open) / buffer_rout;

    // supply
    I(vdd, vss) <+ quadratic(idd, idd_tc1, idd_tc2, delta_t) + idd_supply * delta_v;
  end
endmodule
