// written by benches/model_fit.py from the block runs at corner ff_cold
package orrery_tune_corner;
  localparam string CORNER = "ff_cold";
  localparam real I_PEDESTAL = 1.380356085e-06;
  localparam real I_STEP = 1.253581316e-08;
  localparam real R_GATE = 1.453995655e+06;
  localparam real K = 7.794948047e-05;
  localparam real V_T = 9.019079661e-01;
  localparam real SLOPE = 4.600000000e-02;
  localparam real THETA = -2.408808588e-01;
  localparam real C_IN = -9.196830000e-14;
  localparam real C_Q = -2.972390000e-14;
  localparam real C1 = 6.766440000e-12;
  localparam real C2 = 1.353288000e-11;
  localparam real W_T1 = 1.970740000e+08;
  localparam real W_T2 = 1.999410000e+08;
  localparam real GAIN = 9.967180000e-01;
  localparam real OFFSET = 7.941774905e-10;
endpackage
