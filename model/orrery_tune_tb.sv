`timescale 1ns/1ps

module orrery_tune_tb;
  import orrery_tune_corner::*;

  parameter real STEP = 5e-9;
  localparam real CORNER_TOLERANCE = 0.3;
  localparam real DC_TOLERANCE = 1e-6;
  localparam real DC_SETTLE = 100e-6;
  localparam real DC_INPUT = 0.25;
  localparam real TIME_LIMIT = 50e-3;

  real vinp, vinn, voutp, voutn;
  logic [5:0] d;
  string failures = "";
  int codes[7] = '{0, 1, 16, 32, 47, 62, 63};

  orrery_tune #(.STEP(STEP)) dut (.vinp(vinp), .vinn(vinn), .d(d), .voutp(voutp), .voutn(voutn));

  `include "model/tone_measure.svh"

  // expected values, from the corner's parameters alone

  function automatic real channel(input int n);
    real v_c, overdrive;
    v_c = (I_PEDESTAL + n * I_STEP) * R_GATE / 2.0;
    overdrive = 2.0 * SLOPE * $ln(1.0 + $exp((v_c - V_T) / (2.0 * SLOPE)));
    return K * overdrive / (1.0 + THETA * overdrive);
  endfunction

  // four-state system with the summing nodes eliminated:
  // H = GAIN Y_in Y_q / (Y_in Y_q + P1 P2),
  // P1 = Y_q + s C1 + (s/W_T1) (2 Y_in + Y_q + s C1), P2 = s C2 + (s/W_T2) (Y_q + s C2)
  function automatic real magnitude(input real g, input real frequency);
    real w, g_q, in_re, in_im, q_re, q_im, t_re, t_im, p1_re, p1_im, p2_re, p2_im;
    real n_re, n_im, d_re, d_im;
    w = TWO_PI * frequency;
    g_q = g + 0.5 / R_GATE;
    in_re = g;
    in_im = w * C_IN;
    q_re = g_q;
    q_im = w * C_Q;
    t_re = 2.0 * in_re + q_re;
    t_im = 2.0 * in_im + q_im + w * C1;
    p1_re = q_re - w / W_T1 * t_im;
    p1_im = q_im + w * C1 + w / W_T1 * t_re;
    p2_re = -w / W_T2 * (q_im + w * C2);
    p2_im = w * C2 + w / W_T2 * q_re;
    n_re = in_re * q_re - in_im * q_im;
    n_im = in_re * q_im + in_im * q_re;
    d_re = n_re + p1_re * p2_re - p1_im * p2_im;
    d_im = n_im + p1_re * p2_im + p1_im * p2_re;
    return GAIN * $sqrt((n_re * n_re + n_im * n_im) / (d_re * d_re + d_im * d_im));
  endfunction

  function automatic real expected_corner(input int n);
    real g, reference, low, high, middle;
    g = channel(n);
    reference = magnitude(g, REFERENCE_FREQUENCY);
    low = REFERENCE_FREQUENCY;
    high = 1e9;
    repeat (100) begin
      middle = $sqrt(low * high);
      if (magnitude(g, middle) / reference > CORNER_RATIO)
        low = middle;
      else
        high = middle;
    end
    return low;
  endfunction

  task automatic check(input string name, input bit pass, input string detail);
    $display("%-20s %s  %s", name, detail, pass ? "pass" : "FAIL");
    if (!pass && failures == "")
      failures = name;
    else if (!pass)
      failures = {failures, ", ", name};
  endtask

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_number(input real value);
    return value == value;
  endfunction

  initial begin
    #(TIME_LIMIT * 1s);
    $display("FAIL: time-out after %g s of simulated time", TIME_LIMIT);
    $fatal(1, "orrery_tune_tb: time-out");
  end

  initial begin
    real offset, positive, negative, gain, common_mode, measured, expected, error, tone;
    real gains[64];
    real least;
    int bad;
    string detail;

    $display("corner %s, step %g s", CORNER, STEP);
    d = 32;
    vinp = COMMON_MODE;
    vinn = COMMON_MODE;
    #(STEP / 2.0 * 1s);

    // dc gain, offset and output common mode at the middle code
    hold(0.0, COMMON_MODE, DC_SETTLE);
    offset = voutp - voutn;
    hold(DC_INPUT, 0.98, DC_SETTLE);
    positive = voutp - voutn;
    common_mode = (voutp + voutn) / 2.0;
    hold(-DC_INPUT, 1.02, DC_SETTLE);
    negative = voutp - voutn;
    gain = (positive - negative) / (2.0 * DC_INPUT);
    check("dc gain", absolute(gain / GAIN - 1.0) <= DC_TOLERANCE,
          $sformatf("%.7f, expected %.7f", gain, GAIN));
    check("output offset", absolute(offset - GAIN * OFFSET) <= DC_TOLERANCE * absolute(GAIN * OFFSET) + 1e-12,
          $sformatf("%.4f uV, expected %.4f uV", offset * 1e6, GAIN * OFFSET * 1e6));
    check("output common mode", absolute(common_mode - 0.98) <= 1e-9 && absolute((voutp + voutn) / 2.0 - 1.02) <= 1e-9,
          $sformatf("%.6f V and %.6f V at inputs of 0.98 V and 1.02 V", common_mode, (voutp + voutn) / 2.0));

    // corner frequency from tones against the transfer function
    foreach (codes[i]) begin
      d = codes[i];
      expected = expected_corner(codes[i]);
      corner_frequency(expected, measured);
      error = (measured / expected - 1.0) * 100.0;
      check($sformatf("fc code %0d", codes[i]), absolute(error) <= CORNER_TOLERANCE,
            $sformatf("%.1f Hz, expected %.1f Hz, error %.4f %%", measured, expected, error));
    end

    // one tone above every code's corner, its gain rising with the code
    tone = 1.5 * expected_corner(63);
    for (int n = 0; n < 64; n++) begin
      d = n;
      tone_gain(tone, 12.0, 2, gains[n]);
    end
    bad = -1;
    least = 1e9;
    for (int n = 1; n < 64; n++) begin
      if (!(gains[n] > gains[n - 1]) && bad < 0)
        bad = n;
      if ((gains[n] / gains[n - 1] - 1.0) * 100.0 < least)
        least = (gains[n] / gains[n - 1] - 1.0) * 100.0;
    end
    if (bad < 0)
      detail = $sformatf("gain at %.1f kHz rises by at least %.3f %% a code", tone / 1e3, least);
    else
      detail = $sformatf("gain at %.1f kHz falls from code %0d to %0d", tone / 1e3, bad - 1, bad);
    check("monotonic", bad < 0 && is_number(least), detail);

    // unknown code bits, each reported by the model as an error
    $display("codes 10x101 and 0z0110 follow, with an error report from the model for each");
    d = 6'b10x101;
    hold(0.0, COMMON_MODE, 2 * STEP);
    check("x bit", !is_number(voutp) && !is_number(voutn), $sformatf("outputs %g and %g", voutp, voutn));
    d = 32;
    hold(0.0, COMMON_MODE, 2 * STEP);
    check("known after x", is_number(voutp) && is_number(voutn) && absolute(voutp - voutn) < 1.0,
          $sformatf("outputs %.6f V and %.6f V", voutp, voutn));
    d = 6'b0z0110;
    hold(0.0, COMMON_MODE, 2 * STEP);
    check("z bit", !is_number(voutp) && !is_number(voutn), $sformatf("outputs %g and %g", voutp, voutn));
    d = 33;
    hold(0.0, COMMON_MODE, 2 * STEP);
    check("known after z", is_number(voutp) && is_number(voutn) && absolute(voutp - voutn) < 1.0,
          $sformatf("outputs %.6f V and %.6f V", voutp, voutn));

    if (failures == "") begin
      $display("PASS");
      $finish(0);
    end
    $display("FAIL: %s", failures);
    $fatal(1, "orrery_tune_tb failed");
  end

endmodule
