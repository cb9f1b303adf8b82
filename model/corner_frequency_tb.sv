`timescale 1ns/1ps

module corner_frequency_tb;

  parameter real STEP = 5e-9;

  real vinp, vinn, voutp, voutn;
  logic [5:0] d;
  int first, last;
  real guess, corner;

  orrery_tune #(.STEP(STEP)) dut (.vinp(vinp), .vinn(vinn), .d(d), .voutp(voutp), .voutn(voutn));

  `include "model/tone_measure.svh"

  initial begin
    if (!$value$plusargs("first=%d", first))
      first = 0;
    if (!$value$plusargs("last=%d", last))
      last = 63;
    if (first < 0 || last > 63 || first > last)
      $fatal(1, "corner_frequency_tb: +first=%0d +last=%0d is no range of codes", first, last);

    d = first;
    vinp = COMMON_MODE;
    vinn = COMMON_MODE;
    #(STEP / 2.0 * 1s);

    guess = 300e3;
    for (int n = first; n <= last; n++) begin
      d = n;
      corner_frequency(guess, corner);
      if (corner != corner)
        $fatal(1, "corner_frequency_tb: no -3 dB crossing at code %0d", n);
      $display("fc code %0d = %.3f", n, corner);
      guess = corner;
    end
    $finish(0);
  end

endmodule
