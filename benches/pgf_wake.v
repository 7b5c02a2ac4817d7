// Eight copies of the PG filter (rtl/napreg_pgf.sv) in one co-simulation for
// the wake bench, one for each regulator A, B, C, D, E, F, G, I: one d_cosim
// instance carries them all (Verilator, built by `make pgf` with ngspice's
// vlnggen, which wants one input and one output vector). They share the
// bench's clock, as the macros would share the link's reference clock;
// case G's copy sees it only while the bench's run_g is high (CLK stopped at
// G's pin otherwise). din, from its top bit down (d_cosim's input order):
// clk, run_g, then en and pg_raw of A, B, C, D, E, F, G, I; dout, from its
// top bit down: pg of A to I. Nothing here but wiring and G's clock stop.
`timescale 1ns/1ps
module pgf_wake (input logic [17:0] din, output logic [7:0] dout);
  logic clk, run_g, clk_g;
  assign clk = din[17];
  assign run_g = din[16];
  assign clk_g = clk & run_g;
  napreg_pgf fa (.clk(clk),   .en(din[15]), .pg_raw(din[14]), .pg(dout[7]));
  napreg_pgf fb (.clk(clk),   .en(din[13]), .pg_raw(din[12]), .pg(dout[6]));
  napreg_pgf fc (.clk(clk),   .en(din[11]), .pg_raw(din[10]), .pg(dout[5]));
  napreg_pgf fd (.clk(clk),   .en(din[9]),  .pg_raw(din[8]),  .pg(dout[4]));
  napreg_pgf fe (.clk(clk),   .en(din[7]),  .pg_raw(din[6]),  .pg(dout[3]));
  napreg_pgf ff (.clk(clk),   .en(din[5]),  .pg_raw(din[4]),  .pg(dout[2]));
  napreg_pgf fg (.clk(clk_g), .en(din[3]),  .pg_raw(din[2]),  .pg(dout[1]));
  napreg_pgf fi (.clk(clk),   .en(din[1]),  .pg_raw(din[0]),  .pg(dout[0]));
endmodule
