// written by benches/model_fit.py from the block runs at corner ss_cold
package orrery_tune_corner;
  localparam string CORNER = "ss_cold";
  localparam real I_PEDESTAL = 2.504650404e-06;
  localparam real I_STEP = 1.702755641e-08;
  localparam real R_GATE = 8.730024563e+05;
  localparam real K = 8.383855364e-05;
  localparam real V_T = 9.849830508e-01;
  localparam real SLOPE = 4.050000000e-02;
  localparam real THETA = -2.879257425e-01;
  localparam real C_IN = -1.150690000e-13;
  localparam real C_Q = -3.039250000e-14;
  localparam real C1 = 1.102096000e-11;
  localparam real C2 = 2.204192000e-11;
  localparam real W_T1 = 1.514970000e+08;
  localparam real W_T2 = 1.552060000e+08;
  localparam real GAIN = 9.972910000e-01;
  localparam real OFFSET = 1.794441141e-11;
endpackage
