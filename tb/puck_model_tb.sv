// Residue printer for the real-number model
`timescale 1ns / 1ps

module puck_model_tb;

  localparam real TCLK = 285.7;

  logic clk = 1'b0, rst_n = 1'b1, sh_req = 1'b0;
  real vin = 0.0, vres;
  wire ph, in_sel, sh, first, dh, dl;

  puck_seq seq (.*);

  puck_adc adc (.*);

  // Print D1..D14 and R1..R13 of each conversion, aligned by first
  int conv = 0, slot = -1;
  string dline, rline;
  always @(negedge clk) begin
    if (first) begin
      slot = 0;
      dline = "";
      rline = "";
    end
    if (slot >= 0) begin
      if (dh && !dl) $fatal(1, "dh high with dl low");
      dline = {dline, $sformatf(" %0d", dh ? 1 : (dl ? 0 : -1))};
      if (slot < 13) rline = {rline, $sformatf(" %.17e", vres)};
      slot++;
      if (slot == 14) begin
        $display("D %0d%s", conv, dline);
        $display("R %0d%s", conv, rline);
        conv++;
        slot = -1;
      end
    end
  end

  initial begin
    string path, line;
    int fd, n, count;
    real level, slope, t_sample;
    int shifted;

    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "no +inputs=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);

    // Reset with the clock stopped: the first rising edge starts cycle 0
    #5 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    #10;

    count = 0;
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%f %d %f", level, shifted, slope);
      if (n != 3) $fatal(1, "unreadable input line: %s", line);
      sh_req = shifted[0];

      // Drive a ramp through the level at the end of cycle 0, updated before each edge
      t_sample = $realtime + TCLK;
      for (int half = 0; half < 28; half++) begin
        vin = level + slope * ($realtime - t_sample) * 1e-9;
        clk = ~clk;
        #(TCLK / 2);
      end
      count++;
    end
    $fclose(fd);

    // One more cycle 0 gives the last D14
    vin = 0.0;
    repeat (2) begin
      clk = ~clk;
      #(TCLK / 2);
    end
    #1;
    if (conv != count) $fatal(1, "%0d conversions printed for %0d inputs", conv, count);
    if (adc.seq_errors != 0) $fatal(1, "first out of step %0d times", adc.seq_errors);
    $display("done %0d", conv);
    $finish;
  end

endmodule
