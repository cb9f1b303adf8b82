// written by benches/model_fit.py from the block runs at corner ff_hot
package orrery_tune_corner;
  localparam string CORNER = "ff_hot";
  localparam real I_PEDESTAL = 1.827898647e-06;
  localparam real I_STEP = 1.888731675e-08;
  localparam real R_GATE = 9.931872931e+05;
  localparam real K = 5.927555749e-05;
  localparam real V_T = 7.674442712e-01;
  localparam real SLOPE = 5.150000000e-02;
  localparam real THETA = -1.890092997e-02;
  localparam real C_IN = -1.190800000e-13;
  localparam real C_Q = -2.906120000e-14;
  localparam real C1 = 9.027360000e-12;
  localparam real C2 = 1.805472000e-11;
  localparam real W_T1 = 1.287870000e+08;
  localparam real W_T2 = 1.305240000e+08;
  localparam real GAIN = 9.921350000e-01;
  localparam real OFFSET = 1.516839946e-09;
endpackage
