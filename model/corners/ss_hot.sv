// written by benches/model_fit.py from the block runs at corner ss_hot
package orrery_tune_corner;
  localparam string CORNER = "ss_hot";
  localparam real I_PEDESTAL = 3.527184169e-06;
  localparam real I_STEP = 2.563548642e-08;
  localparam real R_GATE = 5.963226183e+05;
  localparam real K = 3.857551460e-05;
  localparam real V_T = 8.619345763e-01;
  localparam real SLOPE = 5.150000000e-02;
  localparam real THETA = -2.271587074e-02;
  localparam real C_IN = -8.860520000e-14;
  localparam real C_Q = -3.838490000e-14;
  localparam real C1 = 8.270730000e-12;
  localparam real C2 = 1.654146000e-11;
  localparam real W_T1 = 1.026550000e+08;
  localparam real W_T2 = 1.047320000e+08;
  localparam real GAIN = 9.956300000e-01;
  localparam real OFFSET = -7.342908510e-13;
endpackage
