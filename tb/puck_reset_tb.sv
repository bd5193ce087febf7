// Reset test of the sequencer and the calibration engine
`timescale 1ns / 1ps

module puck_reset_tb;

  localparam real TCLK = 285.7;
  localparam int NOUT = 10;

  logic clk = 1'b0, rst_n = 1'b1, dh = 1'b0, dl = 1'b1;
  wire ph, in_sel, sh, first, code_valid, cal_done;
  wire [9:0] code;
  wire [15:0] eta1, eta3;

  puck_logic digital (.*);

  // Outputs found x or z, each counted once
  bit [NOUT-1:0] unknown = '0;
  int checks = 0;

  task automatic look(string when);
    bit [NOUT-1:0] now;
    now = {(^ph) === 1'bx, (^in_sel) === 1'bx, (^sh) === 1'bx, (^first) === 1'bx,
           (^digital.sh_req) === 1'bx, (^code) === 1'bx, (^code_valid) === 1'bx,
           (^cal_done) === 1'bx, (^eta1) === 1'bx, (^eta3) === 1'bx};
    checks++;
    if ((now & ~unknown) != 0)
      $display("FAIL unknown %s: ph in_sel sh first sh_req code code_valid cal_done eta1 eta3 = %b",
               when, now);
    unknown |= now;
  endtask

  // Decisions from a fixed pattern, never dh high with dl low
  logic [15:0] pattern = 16'hACE1;
  always @(posedge clk) begin
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    dh <= pattern[0] & pattern[3];
    dl <= pattern[0] | pattern[5];
  end

  initial begin
    int failed;

    // Reset with the clock stopped: every output defined at once
    #5 rst_n = 1'b0;
    #1 look("1 ns into reset");

    // Clock running in reset
    repeat (6) begin
      #(TCLK / 2) clk = ~clk;
      #1 look("in reset, clock running");
    end

    // Four conversions after release, looked at after every edge
    #(TCLK / 4) rst_n = 1'b1;
    #1 look("at release");
    repeat (4 * 28) begin
      #(TCLK / 2 - 1) clk = ~clk;
      #1 look("after release");
    end

    failed = $countones(unknown);
    $display("reset_unknown %0d of %0d outputs, %0d looks", failed, NOUT, checks);
    $display("%0d passed, %0d failed", NOUT - failed, failed);
    $finish;
  end

endmodule
