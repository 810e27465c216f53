`timescale 1ns/1ps
// tokbiq_cal_wrap: tokbiq_cal with one input vector and one output vector, for d_cosim.
// vlnggen reorders the ports of a top module; two vectors keep the pin order fixed. d_cosim lists
// each vector MSB first, so an instance reads
//   [cmp bias_ok start rst_n clk] [range_err done busy cmp_clk rep_run rep_rst rep_code4..0 core_code4..0]
// The outputs reach dout through signals of their own: an output port tied to a part of dout
// becomes a Verilator temporary that starts at 0, whatever the random-reset mode; a signal of the
// design starts from the random draw like the other flops (mk/cosim.mk, the library's start state).
// The benches' one reset pin is the host's power-on reset: it drives both por_n and rst_n (a
// power-up, not a reset after a calibration; the logic bench drives the two apart).
//
// boot (simulation only; this wrapper is the co-simulation's, not the product's): the model starts
// every flop from a random draw and, as any event-driven simulator, applies an asynchronous reset
// on its falling edge only. The benches hold the reset pin low from t = 0, where it has no edge:
// the flops clocked by clk took their reset at the first clk edge all the same (their always block
// runs and sees the level), but the start pin's toggle flop, clocked by the pin alone, kept its
// draw and, drawn 1, started a search with no start edge (doc/failures.md 77), where silicon, on
// the reset's level, holds it at 0. boot keeps the resets released until the first rising clk
// edge, so that a reset pin low from t = 0 reaches the logic as a falling edge there.

module tokbiq_cal_wrap (
    input  logic [4:0]  din,   // {cmp, bias_ok, start, rst_n, clk}
    output logic [15:0] dout   // {range_err, done, busy, cmp_clk, rep_run, rep_rst, rep_code, core_code}
);

  logic [4:0] core_code, rep_code;
  logic       rep_rst, rep_run, cmp_clk, busy, done, range_err;
  logic       boot;
  logic       rst_pin_n;

  initial boot = 1'b1;
  always @(posedge din[0]) boot <= 1'b0;
  assign rst_pin_n = din[1] | boot;

  tokbiq_cal u_cal (
      .clk      (din[0]),
      .por_n    (rst_pin_n),
      .rst_n    (rst_pin_n),
      .start    (din[2]),
      .bias_ok  (din[3]),
      .cmp      (din[4]),
      .core_code(core_code),
      .rep_code (rep_code),
      .rep_rst  (rep_rst),
      .rep_run  (rep_run),
      .cmp_clk  (cmp_clk),
      .busy     (busy),
      .done     (done),
      .range_err(range_err)
  );

  assign dout = {range_err, done, busy, cmp_clk, rep_run, rep_rst, rep_code, core_code};

endmodule
