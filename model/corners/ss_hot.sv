// written by benches/model_fit.py from the block runs at corner ss_hot
package orrery_tune_corner;
  localparam string CORNER = "ss_hot";
  localparam real I_PEDESTAL = 3.419220235e-06;
  localparam real I_STEP = 2.564833518e-08;
  localparam real R_GATE = 5.963232014e+05;
  localparam real K = 4.961183329e-05;
  localparam real V_T = 8.520354237e-01;
  localparam real SLOPE = 4.750000000e-02;
  localparam real THETA = -5.518068750e-02;
  localparam real C_IN = -1.151600000e-13;
  localparam real C_Q = -3.399200000e-14;
  localparam real C1 = 1.102764000e-11;
  localparam real C2 = 2.205528000e-11;
  localparam real W_T1 = 1.007150000e+08;
  localparam real W_T2 = 1.034590000e+08;
  localparam real GAIN = 9.956230000e-01;
  localparam real OFFSET = 9.679125532e-10;
endpackage
