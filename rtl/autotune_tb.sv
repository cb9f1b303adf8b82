`timescale 1ns/1ps

module autotune_tb;
  import orrery_tune_corner::*;

  parameter real STEP = 5e-9;
  localparam real CLOCK = 1e3 / 3.6;
  localparam real UNIT = 0.8e-6;
  localparam int LOW_UNITS = 7;
  localparam int HIGH_UNITS = 9;
  localparam real COMPARATOR_OFFSET = 1e-3;
  localparam real COMPARATOR_DELAY = 20.0;
  localparam real TARGET = 300e3;
  localparam real ERROR_LIMIT = 3.5;
  localparam real TIME_LIMIT = 120e3;
  localparam real DONE_TIMEOUT = 400e3;
  localparam logic [5:0] FIRST_TRIAL = 6'd32;

  // The model warns above 0.5 V of differential input, which the tones' equivalent
  // voltage passes at low codes. The model is linear, so the tones drive it at a
  // quarter scale and the comparator scales the difference back.
  localparam real SCALE = 0.25;

  // The decision sits up to 0.14% below the -3 dB point in the model, and 1 mV of
  // comparator offset moves it by about 0.2%. Where 300 kHz falls near the middle of
  // two codes the chosen one may then be up to twice 0.34% farther than the nearest.
  localparam real NEAREST_MARGIN = 0.75;

  logic clk = 1'b0;
  logic rst_n, auto, cmp_out;
  logic [5:0] d_in, c;
  logic tone_en, tone_hp, tone_hn, tone_l, cmp_en, cmp_s, cmp_d, done;

  real vinp, vinn, voutp, voutn;
  logic [5:0] d, probe;
  bit measuring = 0;
  real offset = COMPARATOR_OFFSET;

  int checks = 0;
  int failures = 0;
  string failed = "";
  int protocol_errors = 0;
  int unknown_outputs = 0;
  bit watching = 0;

  autotune dut (
    .clk(clk), .rst_n(rst_n), .auto(auto), .d_in(d_in), .cmp_out(cmp_out), .c(c),
    .tone_en(tone_en), .tone_hp(tone_hp), .tone_hn(tone_hn), .tone_l(tone_l),
    .cmp_en(cmp_en), .cmp_s(cmp_s), .cmp_d(cmp_d), .done(done)
  );

  orrery_tune #(.STEP(STEP)) filter (.vinp(vinp), .vinn(vinn), .d(d), .voutp(voutp), .voutn(voutn));

  assign d = measuring ? probe : c;

  `include "model/tone_measure.svh"

  always #(CLOCK / 2.0) clk = ~clk;

  function automatic real percent(input real frequency);
    return (frequency / TARGET - 1.0) * 100.0;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input string name, input bit pass, input string detail);
    checks++;
    $display("check %-28s %s  %s", name, pass ? "pass" : "FAIL", detail);
    if (!pass) begin
      failures++;
      if (failed == "")
        failed = name;
      else
        failed = {failed, ", ", name};
    end
  endtask

  task automatic protocol(input string message);
    protocol_errors++;
    if (protocol_errors <= 10)
      $display("protocol: %s at %.1f ns", message, $realtime);
  endtask

  // tones as their equivalent input voltage
  always @(c, tone_en, tone_hp, tone_hn, tone_l, measuring)
    if (!measuring) begin
      real current, vin;
      current = 0.0;
      if (tone_en === 1'b1)
        current = UNIT * ((tone_l ? LOW_UNITS : -LOW_UNITS) + (tone_hp ? HIGH_UNITS : 0) - (tone_hn ? HIGH_UNITS : 0));
      vin = $isunknown(c) ? 0.0 : SCALE * current / filter.channel(c);
      vinp = COMMON_MODE + vin / 2.0;
      vinn = COMMON_MODE - vin / 2.0;
    end

  // comparator, its output unknown outside the valid window
  real first_sample;
  bit verdict;

  initial cmp_out = 1'bx;

  always @(negedge cmp_s)
    first_sample = voutp - voutn;

  // forced verdicts in the order of the comparisons, low after the last
  bit forced = 0;
  int compared = 0;
  string verdicts = "";

  always @(posedge cmp_d) begin
    if (forced)
      verdict = compared < verdicts.len() && verdicts[compared] == "1";
    else
      verdict = (voutp - voutn - first_sample) / SCALE + offset > 0.0;
    compared++;
    #(CLOCK + COMPARATOR_DELAY);
    if (cmp_d === 1'b1)
      cmp_out = verdict;
  end

  always @(negedge cmp_d)
    cmp_out = 1'bx;

  // comparator and tone timing
  real enabled_at = 0.0, auto_zero_at = 0.0, first_at = 0.0, second_at = 0.0;
  bit sampled = 0, first_since_enable = 0;
  logic [5:0] last_code;
  logic last_low, last_enable;

  always @(posedge cmp_en) begin
    enabled_at = $realtime;
    first_since_enable = 1;
  end

  always @(posedge cmp_s)
    auto_zero_at = $realtime;

  always @(negedge cmp_s)
    if (rst_n === 1'b1 && auto === 1'b1 && cmp_en === 1'b1) begin
      if (first_since_enable && $realtime - enabled_at < 8.0 * CLOCK - 1.0)
        protocol($sformatf("first sample %.1f ns after cmp_en", $realtime - enabled_at));
      if ($realtime - auto_zero_at < 3.0 * CLOCK - 1.0)
        protocol($sformatf("cmp_s high for only %.1f ns", $realtime - auto_zero_at));
      first_since_enable = 0;
      first_at = $realtime;
      sampled = 1;
    end

  always @(posedge cmp_d) begin
    if (cmp_en !== 1'b1 || !sampled)
      protocol("second sample without a first");
    else if ($realtime - first_at < 12.0 * CLOCK - 1.0)
      protocol($sformatf("second sample %.1f ns after the first", $realtime - first_at));
    sampled = 0;
    second_at = $realtime;
  end

  always @(negedge cmp_d)
    if (rst_n === 1'b1 && auto === 1'b1 && $realtime - second_at < 2.0 * CLOCK - 1.0)
      protocol($sformatf("cmp_d high for only %.1f ns", $realtime - second_at));

  always @(negedge cmp_en) begin
    #1;
    if (done !== 1'b1 && rst_n !== 1'b0 && auto !== 1'b0)
      protocol("cmp_en falls before done");
  end

  always @(negedge clk) begin
    if (tone_hp === 1'b1 && tone_hn === 1'b1)
      protocol("tone_hp and tone_hn both high");
    if ((cmp_s === 1'b1 || cmp_d === 1'b1) && cmp_en !== 1'b1)
      protocol("cmp_s or cmp_d high while the comparator is off");
    if (tone_en === 1'b1 && last_enable === 1'b1 && c !== last_code && tone_l === last_low
        && !(c == last_code + 6'd1 || c + 6'd1 == last_code))
      protocol($sformatf("code moved from %0d to %0d between low-tone edges", last_code, c));
    last_code = c;
    last_low = tone_l;
    last_enable = tone_en;
  end

  // unknown outputs
  always @(negedge clk, c, tone_en, tone_hp, tone_hn, tone_l, cmp_en, cmp_s, cmp_d, done)
    if (watching && $isunknown({c, tone_en, tone_hp, tone_hn, tone_l, cmp_en, cmp_s, cmp_d, done})) begin
      unknown_outputs++;
      if (unknown_outputs <= 5)
        $display("unknown output at %.1f ns: c %b, tones %b, comparator %b, done %b", $realtime, c,
                 {tone_en, tone_hp, tone_hn, tone_l}, {cmp_en, cmp_s, cmp_d}, done);
    end

  function automatic bit quiet();
    return {tone_en, tone_hp, tone_hn, tone_l, cmp_en, cmp_s, cmp_d} === 7'b0;
  endfunction

  // a point between clock edges, so that inputs never race the logic
  task automatic between_edges(input real ns);
    @(posedge clk);
    #(ns * 1ns);
  endtask

  task automatic wait_done(input real start, output real took);
    took = -1.0;
    while ($realtime - start < DONE_TIMEOUT) begin
      @(posedge clk);
      #1;
      if (done === 1'b1) begin
        took = $realtime - 1.0 - start;
        return;
      end
    end
  endtask

  // the code must hold with tones and comparator off
  task automatic watch_hold(input int clocks, output bit held);
    logic [5:0] code;
    code = c;
    held = done === 1'b1 && quiet();
    repeat (clocks) begin
      @(negedge clk);
      held &= c === code && done === 1'b1 && quiet();
    end
  endtask

  // completed searches, judged on the model after the sequences
  string run_name[$];
  int run_code[$];
  real run_time[$];

  task automatic finish_search(input string name, input real start);
    real took;
    bit held;
    string detail;
    wait_done(start, took);
    if (took < 0.0)
      detail = $sformatf("no done within %.0f us", DONE_TIMEOUT / 1e3);
    else
      detail = $sformatf("%.1f us, at most %.0f us", took / 1e3, TIME_LIMIT / 1e3);
    check({"done in time, ", name}, took >= 0.0 && took <= TIME_LIMIT, detail);
    if (took < 0.0)
      return;
    watch_hold(120, held);
    check({"code held, ", name}, held, $sformatf("code %0d, tones and comparator off", c));
    run_name.push_back(name);
    run_code.push_back(c);
    run_time.push_back(took);
  endtask

  // A search on forced verdicts must take exactly one comparison for each decision,
  // plus the early one where either of the first two says low.
  task automatic forced_search(input string name, input string readings, input int comparisons,
                               input logic [5:0] expected);
    real start, took;
    between_edges(20.0);
    rst_n = 1'b0;
    verdicts = readings;
    forced = 1;
    between_edges(50.0);
    rst_n = 1'b1;
    start = $realtime;
    compared = 0;
    wait_done(start, took);
    check({name, " in time"}, took >= 0.0 && took <= TIME_LIMIT && compared == comparisons,
          $sformatf("%0d comparisons, %0d expected, done after %.1f us", compared, comparisons, took / 1e3));
    check({name, " code"}, done === 1'b1 && c === expected, $sformatf("code %0d, %0d expected", c, expected));
    forced = 0;
  endtask

  // -3 dB frequency of a code from tones, as the model's own bench finds it
  real corner_of[64];
  bit corner_known[64];

  task automatic measure(input int code);
    real r, corner;
    if (corner_known[code])
      return;
    probe = code;
    if (!measuring) begin
      measuring = 1;
      r = $realtime - STEP * 1e9 * $floor($realtime / (STEP * 1e9));
      #((1.5 * STEP * 1e9 - r) * 1ns);
    end
    corner_frequency(TARGET, corner);
    corner_of[code] = corner;
    corner_known[code] = 1;
  endtask

  task automatic nearest_code(input int chosen, output int nearest);
    int n;
    n = chosen;
    measure(n);
    if (corner_of[n] < TARGET) begin
      while (n < 63 && corner_of[n] < TARGET) begin
        n++;
        measure(n);
      end
    end else begin
      while (n > 0 && corner_of[n] >= TARGET) begin
        n--;
        measure(n);
      end
    end
    nearest = n;
    if (n > 0 && corner_known[n - 1] && absolute(percent(corner_of[n - 1])) < absolute(percent(corner_of[n])))
      nearest = n - 1;
    if (n < 63 && corner_known[n + 1] && absolute(percent(corner_of[n + 1])) < absolute(percent(corner_of[nearest])))
      nearest = n + 1;
  endtask

  initial begin
    #(100e6 * 1ns);
    $display("time-out after 100 ms of simulated time");
    $fatal(1, "autotune_tb: time-out");
  end

  initial begin
    real start;
    bit pass;
    int nearest;
    real chosen_error, nearest_error;
    static logic [5:0] values[5] = '{6'd0, 6'd63, 6'd21, 6'd42, 6'd37};
    static string signs[2] = '{"+", "-"};

    $display("corner %s, comparator offset +-%.1f mV, margin against the nearest code %.2f %%",
             CORNER, COMPARATOR_OFFSET * 1e3, NEAREST_MARGIN);
    rst_n = 1'b0;
    auto = 1'b0;
    d_in = 6'd37;
    vinp = COMMON_MODE;
    vinn = COMMON_MODE;
    #1 watching = 1;

    // static code with auto low
    between_edges(50.0);
    rst_n = 1'b1;
    pass = 1;
    foreach (values[i]) begin
      between_edges(90.0);
      d_in = values[i];
      #1 pass &= c === d_in;
      repeat (40) begin
        @(negedge clk);
        pass &= c === d_in && quiet() && done === 1'b0;
      end
    end
    check("auto low passes d_in", pass, "c follows d_in, tones, comparator and done low");

    // auto rising after reset release
    offset = -COMPARATOR_OFFSET;
    between_edges(37.0);
    auto = 1'b1;
    start = $realtime;
    #1 check("auto rising starts", c === FIRST_TRIAL && done === 1'b0, $sformatf("c %0d", c));
    finish_search("auto rising, -1 mV", start);

    // from reset, both offsets
    foreach (signs[i]) begin
      offset = signs[i] == "+" ? COMPARATOR_OFFSET : -COMPARATOR_OFFSET;
      between_edges(20.0);
      rst_n = 1'b0;
      #1 pass = c === FIRST_TRIAL && done === 1'b0 && quiet();
      between_edges(110.0);
      rst_n = 1'b1;
      start = $realtime;
      check({"reset, ", signs[i], "1 mV"}, pass, "c at the first trial, tones, comparator and done low");
      finish_search({"reset, ", signs[i], "1 mV"}, start);
    end

    // reset during the search
    offset = COMPARATOR_OFFSET;
    between_edges(20.0);
    rst_n = 1'b0;
    between_edges(60.0);
    rst_n = 1'b1;
    #(60e3 * 1ns);
    between_edges(70.0);
    pass = tone_en === 1'b1 && done === 1'b0;
    rst_n = 1'b0;
    #1 pass &= c === FIRST_TRIAL && done === 1'b0 && quiet();
    between_edges(130.0);
    rst_n = 1'b1;
    start = $realtime;
    @(posedge tone_en);
    #1 pass &= c === FIRST_TRIAL;
    check("reset restarts the search", pass, "search under way, outputs reset at once, first trial again after release");
    finish_search("reset mid-search, +1 mV", start);

    // auto falling during the search, then rising again
    offset = -COMPARATOR_OFFSET;
    d_in = 6'd11;
    between_edges(20.0);
    auto = 1'b0;
    between_edges(80.0);
    auto = 1'b1;
    #(50e3 * 1ns);
    between_edges(100.0);
    pass = tone_en === 1'b1 && done === 1'b0;
    auto = 1'b0;
    #1 pass &= c === d_in && quiet() && done === 1'b0;
    between_edges(60.0);
    d_in = 6'd50;
    #1 pass &= c === d_in;
    repeat (100) begin
      @(negedge clk);
      pass &= c === d_in && quiet() && done === 1'b0;
    end
    check("auto falling abandons", pass, "search under way, c follows d_in at once, tones, comparator and done low");
    between_edges(45.0);
    auto = 1'b1;
    start = $realtime;
    finish_search("auto falling and rising, -1 mV", start);

    // forced searches
    forced_search("longest search", "000000101", 9, 6'd61);
    forced_search("single verdicts", "1110100", 7, 6'd6);
    forced_search("all high", "1111111", 7, 6'd0);
    forced_search("all low", "00000000", 8, 6'd63);

    check("comparator and tone timing", protocol_errors == 0, $sformatf("%0d violations", protocol_errors));
    check("no unknown output", unknown_outputs == 0, $sformatf("%0d unknown", unknown_outputs));
    watching = 0;

    // each search against the model's -3 dB frequencies
    foreach (run_name[i]) begin
      nearest_code(run_code[i], nearest);
      chosen_error = percent(corner_of[run_code[i]]);
      nearest_error = percent(corner_of[nearest]);
      $display("run %s %s: code %0d, nearest %0d, errors %+.3f %% and %+.3f %%, done after %.1f us",
               CORNER, run_name[i], run_code[i], nearest, chosen_error, nearest_error, run_time[i] / 1e3);
      check({"tuned, ", run_name[i]},
            absolute(chosen_error) <= ERROR_LIMIT && absolute(chosen_error) - absolute(nearest_error) <= NEAREST_MARGIN,
            $sformatf("%.3f %% off, %.3f %% more than code %0d", absolute(chosen_error),
                      absolute(chosen_error) - absolute(nearest_error), nearest));
    end

    $display("checks = %0d", checks);
    $display("failed = %0d", failures);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL: %s", failed);
    $finish(0);
  end

endmodule
