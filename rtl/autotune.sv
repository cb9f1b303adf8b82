`timescale 1ns/1ps

module autotune (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       auto,
  input  logic [5:0] d_in,
  input  logic       cmp_out,
  output logic [5:0] c,
  output logic       tone_en,
  output logic       tone_hp,
  output logic       tone_hn,
  output logic       tone_l,
  output logic       cmp_en,
  output logic       cmp_s,
  output logic       cmp_d,
  output logic       done
);

  // decisions 0 to 5 set bits 5 to 0, decision 6 is the half code
  localparam int HALF = 6;
  localparam int EARLY_DECISIONS = 2;
  localparam logic [5:0] FIRST_TRIAL = 6'd32;

  // The sampling edges were chosen with the real-number model at the -3 dB code
  // of every corner. There the high tone's output peaks 5 clocks after its
  // positive step begins (90 degrees of lag), so the first sample takes the
  // trough in the low tone's positive half (slot 23) and the second the crest in
  // its negative half (slot 41). The early comparison takes both two clocks sooner.
  localparam int FIRST_SAMPLE = 23;
  localparam int SECOND_SAMPLE = 41;
  localparam int EARLY_SHIFT = 2;
  localparam int PROCESS = SECOND_SAMPLE + 2;

  typedef enum logic [1:0] {IDLE, SEARCH, HOLD} state_t;

  state_t     state;
  logic [1:0] armed;
  logic [3:0] step;
  logic [1:0] quarter;
  logic [3:0] step_next;
  logic [1:0] quarter_next;
  logic [5:0] slot, slot_next;
  logic [2:0] decision;
  logic [5:0] trial;
  logic [5:0] code;
  logic       early;
  logic       high;

  logic       dither;
  logic       ask_early, finished;
  logic [5:0] final_code;
  logic [5:0] trial_next;
  logic [5:0] first_slot, second_slot;

  // Reset or auto low clears every register at once. Their release is not
  // synchronous, so the search waits in IDLE, where no register moves, until
  // the release has passed through two stages.
  wire run_clear_n = rst_n & auto;

  always_ff @(posedge clk or negedge run_clear_n)
    if (!run_clear_n)
      armed <= 2'b00;
    else
      armed <= {armed[0], 1'b1};

  // position in the low-tone period
  always_comb begin
    step_next = (step == 4'd11) ? 4'd0 : step + 4'd1;
    quarter_next = (step == 4'd11) ? quarter + 2'd1 : quarter;
    slot = 6'd12 * quarter + 6'(step);
    slot_next = 6'd12 * quarter_next + 6'(step_next);
    first_slot = early ? 6'(FIRST_SAMPLE - EARLY_SHIFT) : 6'(FIRST_SAMPLE);
    second_slot = early ? 6'(SECOND_SAMPLE - EARLY_SHIFT) : 6'(SECOND_SAMPLE);
  end

  // next trial
  always_comb begin
    ask_early = !high && !early && decision < 3'(EARLY_DECISIONS);

    trial_next = trial;
    if (decision != 3'(HALF)) begin
      if (high)
        trial_next[3'd5 - decision] = 1'b0;
      if (decision != 3'd5)
        trial_next[3'd4 - decision] = 1'b1;
    end

    finished = !ask_early && (decision == 3'(HALF) || (decision == 3'd5 && trial_next == 6'd63));
    final_code = (decision == 3'(HALF) && !high) ? trial + 6'd1 : trial_next;
  end

  always_ff @(posedge clk or negedge run_clear_n)
    if (!run_clear_n) begin
      state <= IDLE;
      step <= '0;
      quarter <= '0;
      decision <= '0;
      trial <= FIRST_TRIAL;
      code <= FIRST_TRIAL;
      early <= 1'b0;
      dither <= 1'b0;
      high <= 1'b0;
      tone_en <= 1'b0;
      tone_hp <= 1'b0;
      tone_hn <= 1'b0;
      tone_l <= 1'b0;
      cmp_en <= 1'b0;
      cmp_s <= 1'b0;
      cmp_d <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (armed[1]) begin
            state <= SEARCH;
            tone_en <= 1'b1;
            tone_hp <= 1'b1;
            tone_l <= 1'b1;
            cmp_en <= 1'b1;
            cmp_s <= 1'b1;
          end

        SEARCH: begin
          step <= step_next;
          quarter <= quarter_next;

          // tones
          tone_hp <= step_next < 4'd4;
          tone_hn <= step_next >= 4'd6 && step_next < 4'd10;
          tone_l <= !quarter_next[1];

          // comparator
          cmp_s <= !(slot_next >= first_slot && slot_next < second_slot + 6'd3);
          cmp_d <= slot_next >= second_slot && slot_next < second_slot + 6'd3;
          // cmp_out is read two edges after cmp_d rises, a clock after it is valid
          if (slot == second_slot + 6'd1)
            high <= cmp_out;

          // decision
          if (slot == 6'(PROCESS)) begin
            early <= ask_early;
            if (!ask_early) begin
              trial <= trial_next;
              decision <= decision + 3'd1;
            end
          end

          // code at low-tone edges, dithered between k and k + 1 for the half code
          if (slot == 6'(PROCESS) && finished) begin
            state <= HOLD;
            code <= final_code;
            tone_en <= 1'b0;
            tone_hp <= 1'b0;
            tone_hn <= 1'b0;
            tone_l <= 1'b0;
            cmp_en <= 1'b0;
            cmp_s <= 1'b0;
            cmp_d <= 1'b0;
            done <= 1'b1;
          end else if (slot_next == 6'd0) begin
            code <= trial;
            dither <= decision == 3'(HALF);
          end else if (dither) begin
            code <= step_next[0] ? trial + 6'd1 : trial;
          end
        end

        default: ;
      endcase
    end

  assign c = auto ? code : d_in;

endmodule
