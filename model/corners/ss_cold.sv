// written by benches/model_fit.py from the block runs at corner ss_cold
package orrery_tune_corner;
  localparam string CORNER = "ss_cold";
  localparam real I_PEDESTAL = 2.555430787e-06;
  localparam real I_STEP = 1.702299561e-08;
  localparam real R_GATE = 8.730018137e+05;
  localparam real K = 6.626397433e-05;
  localparam real V_T = 9.971708475e-01;
  localparam real SLOPE = 4.450000000e-02;
  localparam real THETA = -2.434776550e-01;
  localparam real C_IN = -8.839230000e-14;
  localparam real C_Q = -3.543650000e-14;
  localparam real C1 = 8.265720000e-12;
  localparam real C2 = 1.653144000e-11;
  localparam real W_T1 = 1.535420000e+08;
  localparam real W_T2 = 1.563770000e+08;
  localparam real GAIN = 9.972990000e-01;
  localparam real OFFSET = -9.693522203e-10;
endpackage
