// puck_seq: conversion sequencer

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
