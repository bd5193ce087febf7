// puck_seq: conversion sequencer of the cyclic ADC (doc/phases.md, "Cycles").
//
// One conversion is 14 cycles of clk; cycle k starts at a rising clk edge.
//   ph     rising edge:  1 in odd cycles (set A amplifies), 0 in even cycles.
//   first  rising edge:  1 throughout cycle 1 (dh/dl settle to and hold D1).
//   in_sel falling edge: 1 from the falling edge of cycle 13 to the falling edge of cycle 0.
//   sh     falling edge: 1 from the falling edge of cycle 0 to the falling edge of cycle 1
//                        when sh_req is high at the falling edge of cycle 0. That edge is the
//                        only one at which sh_req is sampled, once per conversion, so sh
//                        shifts the thresholds for D1 only.
// Every output comes straight from a flip-flop, so none glitches.
//
// Reset (rst_n low, asynchronous) puts the sequencer in the second half of cycle 13:
// ph = 1, in_sel = 1, sh = 0, first = 0. The first rising clk edge after rst_n rises
// starts cycle 0 of a whole conversion; clkgen holds the amplifier reset meanwhile.

module puck_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic sh_req,
    output logic ph,
    output logic in_sel,
    output logic sh,
    output logic first
);

  localparam logic [3:0] LAST = 4'd13;

  logic [3:0] cnt;  // the current cycle, 0..13

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt   <= LAST;
      first <= 1'b0;
    end else begin
      cnt   <= (cnt == LAST) ? 4'd0 : cnt + 4'd1;
      first <= (cnt == 4'd0);  // the next cycle is cycle 1
    end
  end

  assign ph = cnt[0];  // odd cycles

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_sel <= 1'b1;
      sh     <= 1'b0;
    end else begin
      in_sel <= (cnt == LAST);
      sh     <= (cnt == 4'd0) && sh_req;
    end
  end

endmodule
