`timescale 1ns/1ps

module autotune_reset_tb;

  localparam real CLOCK = 1e3 / 3.6;
  localparam int OUTPUTS = 14;

  logic clk = 1'b0;
  bit running = 0;
  logic rst_n, auto, cmp_out;
  logic [5:0] d_in, c;
  logic tone_en, tone_hp, tone_hn, tone_l, cmp_en, cmp_s, cmp_d, done;
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] seen_unknown = '0;
  logic [15:0] pattern = 16'hace1;
  int samples = 0;
  string names[OUTPUTS] = '{"done", "cmp_d", "cmp_s", "cmp_en", "tone_l", "tone_hn", "tone_hp", "tone_en",
                            "c[0]", "c[1]", "c[2]", "c[3]", "c[4]", "c[5]"};

  autotune dut (
    .clk(clk), .rst_n(rst_n), .auto(auto), .d_in(d_in), .cmp_out(cmp_out), .c(c),
    .tone_en(tone_en), .tone_hp(tone_hp), .tone_hn(tone_hn), .tone_l(tone_l),
    .cmp_en(cmp_en), .cmp_s(cmp_s), .cmp_d(cmp_d), .done(done)
  );

  assign outputs = {c, tone_en, tone_hp, tone_hn, tone_l, cmp_en, cmp_s, cmp_d, done};

  always #(CLOCK / 2.0)
    if (running)
      clk = ~clk;

  task automatic sample();
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        $display("unknown output %s (%b) at %.1f ns", names[i], outputs[i], $realtime);
      end
  endtask

  always @(outputs)
    if ($realtime > 0.0)
      sample();

  always @(negedge clk)
    sample();

  // the comparator's decision, known only while the logic may read it
  always @(posedge clk) begin
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    cmp_out <= cmp_d === 1'b1 ? pattern[0] : 1'bx;
  end

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  initial begin
    rst_n = 1'b0;
    auto = 1'b1;
    d_in = 6'd19;
    cmp_out = 1'bx;

    // reset with no clock
    #1 sample();
    #200 sample();
    auto = 1'b0;
    #1 sample();
    auto = 1'b1;
    #1 sample();

    // reset held with the clock running, then released
    running = 1;
    clocks(10);
    #40 rst_n = 1'b1;
    clocks(900);

    // reset during the search, and with auto low
    #70 rst_n = 1'b0;
    #1 sample();
    clocks(5);
    #30 rst_n = 1'b1;
    clocks(300);
    #90 auto = 1'b0;
    #1 sample();
    clocks(20);
    #10 rst_n = 1'b0;
    clocks(5);
    #60 rst_n = 1'b1;
    clocks(20);
    #100 auto = 1'b1;
    clocks(900);

    $display("samples = %0d", samples);
    $display("unknown outputs = %0d", $countones(seen_unknown));
    $finish(0);
  end

endmodule
