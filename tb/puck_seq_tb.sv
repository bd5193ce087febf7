// Self-checking testbench of puck_seq
`timescale 1ns / 10ps

module puck_seq_tb;

  localparam real TCLK = 285.7;  // 3.5 MHz

  logic clk = 1'b0, rst_n = 1'b1, sh_req = 1'b0;
  wire ph, in_sel, sh, first;

  puck_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .sh_req(sh_req),
      .ph(ph),
      .in_sel(in_sel),
      .sh(sh),
      .first(first)
  );

  int passed = 0, failed = 0;

  task automatic check(input string what, input logic got, input logic want, input string where);
    if (got === want) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s = %b, expected %b (t = %0.1f ns)", where, what, got, want, $realtime);
    end
  endtask

  initial begin
    string path, line, conv, cyc, half, where;
    int fd, n, row, r_rst, r_req, e_ph, e_in, e_sh, e_first;
    logic level;

    if (!$value$plusargs("table=%s", path)) path = "tb/puck_seq_table.txt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("FAIL cannot open %s", path);
      $display("0 passed, 1 failed");
      $fatal(1);
    end

    // Reset with the clock stopped low: every output known at once.
    #5 rst_n = 1'b0;
    #1;
    check("ph", ph, 1'b1, "reset");
    check("in_sel", in_sel, 1'b1, "reset");
    check("sh", sh, 1'b0, "reset");
    check("first", first, 1'b0, "reset");
    #(TCLK / 4 - 6);  // now a quarter period into the first (L) half

    level = 1'b0;
    row = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %s %s %d %d %d %d %d %d",
                  conv, cyc, half, r_rst, r_req, e_ph, e_in, e_sh, e_first);
      if (n == 1 && conv.substr(0, 0) == "#") continue;
      if (n != 9) begin
        failed++;
        $display("FAIL table row %0d unreadable: %s", row, line);
        continue;
      end
      where = $sformatf("row %0d (conv %s cycle %s %s)", row, conv, cyc, half);
      if ((half == "H") !== (level == 1'b1)) begin
        failed++;
        $display("FAIL %s: clock half %s out of step", where, half);
      end
      // a quarter period into the half: apply the row's inputs
      if (row > 0) #(TCLK / 4);
      rst_n  = r_rst[0];
      sh_req = r_req[0];
      // 1 ns before the edge that ends the half: sample
      #(TCLK / 4 - 1.0);
      check("ph", ph, e_ph[0], where);
      check("in_sel", in_sel, e_in[0], where);
      check("sh", sh, e_sh[0], where);
      check("first", first, e_first[0], where);
      #1.0;
      clk   = ~clk;
      level = clk;
      row++;
    end
    $fclose(fd);
    if (row < 3 * 28) begin
      failed++;
      $display("FAIL table has %0d rows, fewer than three conversions", row);
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
