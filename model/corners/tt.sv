// written by benches/model_fit.py from the block runs at corner tt
package orrery_tune_corner;
  localparam string CORNER = "tt";
  localparam real I_PEDESTAL = 2.018330995e-06;
  localparam real I_STEP = 1.670971102e-08;
  localparam real R_GATE = 9.999797936e+05;
  localparam real K = 7.477962535e-05;
  localparam real V_T = 8.905018644e-01;
  localparam real SLOPE = 4.350000000e-02;
  localparam real THETA = -1.547402385e-01;
  localparam real C_IN = -1.161450000e-13;
  localparam real C_Q = -2.939650000e-14;
  localparam real C1 = 1.002376000e-11;
  localparam real C2 = 2.004752000e-11;
  localparam real W_T1 = 1.440160000e+08;
  localparam real W_T2 = 1.474440000e+08;
  localparam real GAIN = 9.967590000e-01;
  localparam real OFFSET = -7.316322200e-12;
endpackage
