// written by benches/model_fit.py from the block runs at corner ff_cold
package orrery_tune_corner;
  localparam string CORNER = "ff_cold";
  localparam real I_PEDESTAL = 1.353656023e-06;
  localparam real I_STEP = 1.253657019e-08;
  localparam real R_GATE = 1.453994375e+06;
  localparam real K = 1.003399955e-04;
  localparam real V_T = 8.928746102e-01;
  localparam real SLOPE = 4.300000000e-02;
  localparam real THETA = -2.676969634e-01;
  localparam real C_IN = -1.189310000e-13;
  localparam real C_Q = -2.452770000e-14;
  localparam real C1 = 9.021920000e-12;
  localparam real C2 = 1.804384000e-11;
  localparam real W_T1 = 1.949230000e+08;
  localparam real W_T2 = 1.986780000e+08;
  localparam real GAIN = 9.966990000e-01;
  localparam real OFFSET = 5.898099627e-12;
endpackage
