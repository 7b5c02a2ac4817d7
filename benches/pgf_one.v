// One PG filter (rtl/napreg_pgf.sv) for a co-simulation in a bench with one
// regulator (func): ngspice's vlnggen (Verilator) wants one input and one
// output vector. din, from its top bit down: clk, en, pg_raw; dout: pg.
// Nothing here but wiring.
`timescale 1ns/1ps
module pgf_one (input logic [2:0] din, output logic [0:0] dout);
  napreg_pgf f (.clk(din[2]), .en(din[1]), .pg_raw(din[0]), .pg(dout[0]));
endmodule
