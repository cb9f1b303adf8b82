// written by benches/model_fit.py from the block runs at corner tt
package orrery_tune_corner;
  localparam string CORNER = "tt";
  localparam real I_PEDESTAL = 2.066055288e-06;
  localparam real I_STEP = 1.670766132e-08;
  localparam real R_GATE = 9.999797642e+05;
  localparam real K = 5.783711330e-05;
  localparam real V_T = 8.984511864e-01;
  localparam real SLOPE = 4.650000000e-02;
  localparam real THETA = -1.278138030e-01;
  localparam real C_IN = -8.980190000e-14;
  localparam real C_Q = -3.426230000e-14;
  localparam real C1 = 7.517820000e-12;
  localparam real C2 = 1.503564000e-11;
  localparam real W_T1 = 1.460160000e+08;
  localparam real W_T2 = 1.486230000e+08;
  localparam real GAIN = 9.967650000e-01;
  localparam real OFFSET = -3.582358931e-10;
endpackage
