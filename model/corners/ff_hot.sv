// written by benches/model_fit.py from the block runs at corner ff_hot
package orrery_tune_corner;
  localparam string CORNER = "ff_hot";
  localparam real I_PEDESTAL = 1.885386368e-06;
  localparam real I_STEP = 1.888499399e-08;
  localparam real R_GATE = 9.931851550e+05;
  localparam real K = 4.373408230e-05;
  localparam real V_T = 7.640236949e-01;
  localparam real SLOPE = 5.150000000e-02;
  localparam real THETA = -3.554477828e-02;
  localparam real C_IN = -9.137220000e-14;
  localparam real C_Q = -3.427440000e-14;
  localparam real C1 = 6.770520000e-12;
  localparam real C2 = 1.354104000e-11;
  localparam real W_T1 = 1.309700000e+08;
  localparam real W_T2 = 1.322450000e+08;
  localparam real GAIN = 9.922080000e-01;
  localparam real OFFSET = 1.656033815e-12;
endpackage
