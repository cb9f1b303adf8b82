// test input of the model testbench, typical values in place of a bench's corner file
package orrery_tune_corner;
  localparam string CORNER = "tt";
  localparam real I_PEDESTAL = 1.9e-6;
  localparam real I_STEP = 33e-9;
  localparam real R_GATE = 1e6;
  localparam real K = 2.4e-5;
  localparam real V_T = 0.65;
  localparam real THETA = 0.1;
  localparam real C1 = 7.5e-12;
  localparam real C2 = 15e-12;
  localparam real W_T1 = 2.0 * 3.141592653589793 * 40e6;
  localparam real W_T2 = 2.0 * 3.141592653589793 * 40e6;
  localparam real GAIN = 0.999;
  localparam real OFFSET = 0.4e-3;
endpackage
