// The including module declares vinp, vinn, voutp, voutn and STEP, and waits
// STEP / 2 once before the first task, so that its inputs change half a step
// away from the model's updates and never race them.

localparam real COMMON_MODE = 1.0;
localparam real AMPLITUDE = 0.4;
localparam real REFERENCE_FREQUENCY = 10e3;
localparam real CORNER_RATIO = 10.0 ** (-3.0103 / 20.0);
localparam real BISECTION_WIDTH = 1e-4;
localparam real BRACKET_STEP = 1.25;
localparam real LOWEST_FREQUENCY = 4.0 * REFERENCE_FREQUENCY;
localparam real HIGHEST_FREQUENCY = 100e6;
localparam real TWO_PI = 6.283185307179586;

real phase = 0.0;

task automatic hold(input real vin, input real common_mode, input real seconds);
  vinp = common_mode + vin / 2.0;
  vinn = common_mode - vin / 2.0;
  repeat ($rtoi(seconds / STEP + 0.5))
    #(STEP * 1s);
endtask

// one step of the tone, phase kept continuous from tone to tone
task automatic tone_step(input real advance);
  real vin;
  vin = AMPLITUDE * $sin(phase);
  vinp = COMMON_MODE + vin / 2.0;
  vinn = COMMON_MODE - vin / 2.0;
  phase = phase + advance;
  if (phase > TWO_PI)
    phase = phase - TWO_PI;
  #(STEP * 1s);
endtask

// settle and periods count periods of the tone
task automatic tone_gain(input real frequency, input real settle, input int periods, output real gain);
  real advance, out, s, c, out_sin, out_cos, sin_sin, cos_cos, sin_cos, determinant, a, b;
  int samples;

  advance = TWO_PI * frequency * STEP;
  repeat ($rtoi(settle / (frequency * STEP) + 0.5))
    tone_step(advance);

  // correlation with the input's sine and cosine over whole periods
  out_sin = 0.0;
  out_cos = 0.0;
  sin_sin = 0.0;
  cos_cos = 0.0;
  sin_cos = 0.0;
  samples = $rtoi(periods / (frequency * STEP) + 0.5);
  repeat (samples) begin
    out = voutp - voutn;
    s = $sin(phase);
    c = $cos(phase);
    out_sin = out_sin + out * s;
    out_cos = out_cos + out * c;
    sin_sin = sin_sin + s * s;
    cos_cos = cos_cos + c * c;
    sin_cos = sin_cos + s * c;
    tone_step(advance);
  end

  // the window ends up to half a step off whole periods, so the sums are
  // normalized by the sampled basis itself rather than by samples / 2
  determinant = sin_sin * cos_cos - sin_cos * sin_cos;
  a = (out_sin * cos_cos - out_cos * sin_cos) / determinant;
  b = (out_cos * sin_sin - out_sin * sin_cos) / determinant;
  gain = $sqrt(a * a + b * b) / AMPLITUDE;
endtask

task automatic tone_ratio(input real frequency, input real reference, output real ratio);
  real gain;
  tone_gain(frequency, 4.0, 1, gain);
  ratio = gain / reference;
endtask

// -3 dB frequency of the current code, NaN when no crossing is found
task automatic corner_frequency(input real guess, output real corner);
  real reference, low, high, middle, ratio, ratio_low, ratio_high;

  tone_gain(REFERENCE_FREQUENCY, 0.5, 1, reference);

  // bracket
  low = guess;
  tone_ratio(low, reference, ratio_low);
  high = low;
  ratio_high = ratio_low;
  while (ratio_low <= CORNER_RATIO && low > LOWEST_FREQUENCY) begin
    high = low;
    ratio_high = ratio_low;
    low = low / BRACKET_STEP;
    tone_ratio(low, reference, ratio_low);
  end
  while (ratio_high >= CORNER_RATIO && high < HIGHEST_FREQUENCY) begin
    low = high;
    ratio_low = ratio_high;
    high = high * BRACKET_STEP;
    tone_ratio(high, reference, ratio_high);
  end
  if (!(ratio_low > CORNER_RATIO && ratio_high < CORNER_RATIO)) begin
    corner = $bitstoreal(64'h7ff8_0000_0000_0000);
    return;
  end

  // bisection on a log scale
  while (high / low > 1.0 + BISECTION_WIDTH) begin
    middle = $sqrt(low * high);
    tone_ratio(middle, reference, ratio);
    if (ratio != ratio) begin
      corner = ratio;
      return;
    end
    if (ratio > CORNER_RATIO) begin
      low = middle;
      ratio_low = ratio;
    end else begin
      high = middle;
      ratio_high = ratio;
    end
  end

  // log-linear interpolation inside the last bracket
  corner = low * (high / low) ** ($ln(ratio_low / CORNER_RATIO) / $ln(ratio_low / ratio_high));
endtask
