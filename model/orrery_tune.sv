`timescale 1ns/1ps

module orrery_tune
  import orrery_tune_corner::*;
#(
  parameter real STEP = 5e-9
) (
  input  real        vinp,
  input  real        vinn,
  input  logic [5:0] d,
  output real        voutp,
  output real        voutn
);

  localparam int Q1 = 0, Y1 = 1, Q2 = 2, Y2 = 3;
  localparam bit [63:0] QUIET_NAN = 64'h7ff8_0000_0000_0000;

  real x[4];
  real next[4];
  real transition[4][4];
  real drive[4];
  real u, u_last;
  real vin, vcm_in;
  logic [5:0] code;
  bit unknown, common_mode_out, swing_out;

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real conductance(input int n);
    real i_cell, v_c, channel;
    i_cell = I_PEDESTAL + n * I_STEP;
    v_c = i_cell * R_GATE / 2.0;
    channel = v_c > V_T ? K * (v_c - V_T) / (1.0 + THETA * (v_c - V_T)) : 0.0;
    return channel + 1.0 / (2.0 * R_GATE);
  endfunction

  // differential half-circuit, e1 and e2 at the summing nodes
  task automatic slope(input real g, q1, y1, q2, y2, u, output real dq1, dy1, dq2, dy2);
    real e1, e2;
    e1 = y1 - q1;
    e2 = y2 - q2;
    dq1 = -(g * (u - e1) + g * (y1 - e1) + g * (-y2 - e1)) / C1;
    dy1 = -W_T1 * e1;
    dq2 = -(g * (y1 - e2)) / C2;
    dy2 = -W_T2 * e2;
  endtask

  // trapezoidal step: (I - hA/2) x' = (I + hA/2) x + (hB/2) (u + u')
  task automatic discretize(input int n);
    real g, half, pivot, factor, swap, dq1, dy1, dq2, dy2;
    real a[4][5];
    real m[4][9];
    int best;

    g = conductance(n);
    half = STEP / 2.0;

    // columns of A from unit states, B from a unit input. The slopes go
    // through scalars because Icarus drops task outputs bound to array
    // elements of a variable index.
    for (int j = 0; j < 5; j++) begin
      slope(g, j == Q1, j == Y1, j == Q2, j == Y2, j == 4, dq1, dy1, dq2, dy2);
      a[Q1][j] = dq1;
      a[Y1][j] = dy1;
      a[Q2][j] = dq2;
      a[Y2][j] = dy2;
    end

    for (int i = 0; i < 4; i++) begin
      for (int j = 0; j < 4; j++) begin
        m[i][j] = (i == j) - half * a[i][j];
        m[i][j + 4] = (i == j) + half * a[i][j];
      end
      m[i][8] = half * a[i][4];
    end

    // gauss-jordan with partial pivoting
    for (int col = 0; col < 4; col++) begin
      best = col;
      for (int i = col + 1; i < 4; i++)
        if (absolute(m[i][col]) > absolute(m[best][col]))
          best = i;
      for (int j = 0; j < 9; j++) begin
        swap = m[col][j];
        m[col][j] = m[best][j];
        m[best][j] = swap;
      end
      pivot = m[col][col];
      for (int j = 0; j < 9; j++)
        m[col][j] = m[col][j] / pivot;
      for (int i = 0; i < 4; i++)
        if (i != col) begin
          factor = m[i][col];
          for (int j = 0; j < 9; j++)
            m[i][j] = m[i][j] - factor * m[col][j];
        end
    end

    for (int i = 0; i < 4; i++) begin
      for (int j = 0; j < 4; j++)
        transition[i][j] = m[i][j + 4];
      drive[i] = m[i][8];
    end
  endtask

  initial begin
    for (int i = 0; i < 4; i++)
      x[i] = 0.0;
    u_last = 0.0;
    code = 'x;
  end

  // the delay is rounded to the 1 ps precision, so STEP must be a whole number of picoseconds
  always #(STEP * 1s) begin
    vin = vinp - vinn;
    vcm_in = (vinp + vinn) / 2.0;

    // characterized input range
    if (vcm_in < 0.975 || vcm_in > 1.025) begin
      if (!common_mode_out)
        $warning("orrery_tune: input common mode %.4f V is outside 0.975 to 1.025 V", vcm_in);
      common_mode_out = 1;
    end else
      common_mode_out = 0;
    if (vin > 0.5 || vin < -0.5) begin
      if (!swing_out)
        $warning("orrery_tune: differential input %.4f V is beyond 0.5 V peak", vin);
      swing_out = 1;
    end else
      swing_out = 0;

    u = GAIN * (vin + OFFSET);

    // the state is held while the code is unknown
    if ($isunknown(d)) begin
      if (!unknown)
        $error("orrery_tune: code d = %b has unknown bits, outputs are NaN", d);
      unknown = 1;
      voutp = $bitstoreal(QUIET_NAN);
      voutn = $bitstoreal(QUIET_NAN);
    end else begin
      unknown = 0;
      if (d !== code) begin
        code = d;
        discretize(code);
      end

      // loops are slow in the simulator, so the product is written out
      next[0] = transition[0][0] * x[0] + transition[0][1] * x[1] + transition[0][2] * x[2] + transition[0][3] * x[3];
      next[1] = transition[1][0] * x[0] + transition[1][1] * x[1] + transition[1][2] * x[2] + transition[1][3] * x[3];
      next[2] = transition[2][0] * x[0] + transition[2][1] * x[1] + transition[2][2] * x[2] + transition[2][3] * x[3];
      next[3] = transition[3][0] * x[0] + transition[3][1] * x[1] + transition[3][2] * x[2] + transition[3][3] * x[3];
      x[0] = next[0] + drive[0] * (u + u_last);
      x[1] = next[1] + drive[1] * (u + u_last);
      x[2] = next[2] + drive[2] * (u + u_last);
      x[3] = next[3] + drive[3] * (u + u_last);

      voutp = vcm_in + x[Y2] / 2.0;
      voutn = vcm_in - x[Y2] / 2.0;
    end

    u_last = u;
  end

endmodule
