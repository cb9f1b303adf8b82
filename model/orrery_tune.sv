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

  localparam int E1 = 0, Y1 = 1, E2 = 2, Y2 = 3;
  localparam bit [63:0] QUIET_NAN = 64'h7ff8_0000_0000_0000;

  real x[4];
  real next[4];
  real transition[4][4];
  real drive[4];
  real kick[4];
  real u, u_last;
  real vin, vcm_in;
  logic [5:0] code;
  bit unknown, common_mode_out, swing_out;

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // channel conductance of one cell; the overdrive passes smoothly from weak to
  // strong inversion, and THETA bends it (negative where it grows faster than linear)
  function automatic real channel(input int n);
    real v_c, overdrive;
    v_c = (I_PEDESTAL + n * I_STEP) * R_GATE / 2.0;
    if ((v_c - V_T) / (2.0 * SLOPE) > 30.0)
      overdrive = v_c - V_T;
    else
      overdrive = 2.0 * SLOPE * $ln(1.0 + $exp((v_c - V_T) / (2.0 * SLOPE)));
    return K * overdrive / (1.0 + THETA * overdrive);
  endfunction

  // Differential half-circuit, node voltages e1 and e2 at the summing nodes.
  // Input and feedback cells: Y_in = G + s C_IN. Their rhigh legs share gate
  // nodes with the other side's cells, and their currents cancel there.
  // Damping and second-input cells: Y_q = G + 1/(2 R_GATE) + s C_Q.
  //   x1: Y_in (u - e1) + Y_q (y1 - e1) + Y_in (-y2 - e1) + s C1 (y1 - e1) = 0
  //   x2: Y_q (y1 - e2) + s C2 (y2 - e2) = 0
  //   s y1 = -W_T1 e1, s y2 = -W_T2 e2
  // written as E x' = A x + B u + F u' and stepped by the trapezoidal rule:
  //   (E - hA/2) x' = (E + hA/2) x + (hB/2) (u + u') + F (u' - u)
  task automatic discretize(input int n);
    real g, g_q, half, pivot, factor, swap;
    real e[4][4];
    real a[4][4];
    real b[4];
    real f[4];
    real m[4][10];
    int best;

    g = channel(n);
    g_q = g + 1.0 / (2.0 * R_GATE);
    half = STEP / 2.0;

    e = '{'{-(2.0 * C_IN + C_Q + C1), C_Q + C1, 0.0, -C_IN},
          '{0.0, 1.0, 0.0, 0.0},
          '{0.0, C_Q, -(C_Q + C2), C2},
          '{0.0, 0.0, 0.0, 1.0}};
    a = '{'{2.0 * g + g_q, -g_q, 0.0, g},
          '{-W_T1, 0.0, 0.0, 0.0},
          '{0.0, -g_q, g_q, 0.0},
          '{0.0, 0.0, -W_T2, 0.0}};
    b = '{-g, 0.0, 0.0, 0.0};
    f = '{-C_IN, 0.0, 0.0, 0.0};

    for (int i = 0; i < 4; i++) begin
      for (int j = 0; j < 4; j++) begin
        m[i][j] = e[i][j] - half * a[i][j];
        m[i][j + 4] = e[i][j] + half * a[i][j];
      end
      m[i][8] = half * b[i];
      m[i][9] = f[i];
    end

    // gauss-jordan with partial pivoting
    for (int col = 0; col < 4; col++) begin
      best = col;
      for (int i = col + 1; i < 4; i++)
        if (absolute(m[i][col]) > absolute(m[best][col]))
          best = i;
      for (int j = 0; j < 10; j++) begin
        swap = m[col][j];
        m[col][j] = m[best][j];
        m[best][j] = swap;
      end
      pivot = m[col][col];
      for (int j = 0; j < 10; j++)
        m[col][j] = m[col][j] / pivot;
      for (int i = 0; i < 4; i++)
        if (i != col) begin
          factor = m[i][col];
          for (int j = 0; j < 10; j++)
            m[i][j] = m[i][j] - factor * m[col][j];
        end
    end

    for (int i = 0; i < 4; i++) begin
      for (int j = 0; j < 4; j++)
        transition[i][j] = m[i][j + 4];
      drive[i] = m[i][8];
      kick[i] = m[i][9];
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
      x[0] = next[0] + drive[0] * (u + u_last) + kick[0] * (u - u_last);
      x[1] = next[1] + drive[1] * (u + u_last) + kick[1] * (u - u_last);
      x[2] = next[2] + drive[2] * (u + u_last) + kick[2] * (u - u_last);
      x[3] = next[3] + drive[3] * (u + u_last) + kick[3] * (u - u_last);

      voutp = vcm_in + x[Y2] / 2.0;
      voutn = vcm_in - x[Y2] / 2.0;
    end

    u_last = u;
  end

endmodule
