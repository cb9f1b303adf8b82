// test input of the model testbench, typical values in place of a bench's corner file
package orrery_tune_corner;
  localparam string CORNER = "tt";
  localparam real I_PEDESTAL = 2.1e-6;
  localparam real I_STEP = 16.7e-9;
  localparam real R_GATE = 1e6;
  localparam real K = 6.0e-5;
  localparam real V_T = 0.9;
  localparam real SLOPE = 0.05;
  localparam real THETA = -0.1;
  localparam real C_IN = -90e-15;
  localparam real C_Q = -35e-15;
  localparam real C1 = 7.5e-12;
  localparam real C2 = 15e-12;
  localparam real W_T1 = 2.0 * 3.141592653589793 * 23e6;
  localparam real W_T2 = 2.0 * 3.141592653589793 * 23e6;
  localparam real GAIN = 0.997;
  localparam real OFFSET = 0.4e-3;
endpackage
