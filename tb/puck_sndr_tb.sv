// Calibration and coherent sine record on the real-number model
`timescale 1ns / 1ps

module puck_sndr_tb #(
    parameter int LOG_BLOCK = 12
);

  localparam real TCLK = 285.7;
  localparam real PI = 3.14159265358979323846;
  localparam real FS = 1.0e9 / (14 * TCLK);
  localparam real FULL = 0.446;       // -1 dBFS peak
  localparam real NOISE_SIGMA = 0.18;

  logic clk = 1'b0, rst_n = 1'b0;
  real vin = 0.0, vres;
  wire ph, in_sel, sh, first, dh, dl, code_valid, cal_done;
  wire [9:0] code;
  wire [15:0] eta1, eta3;

  puck_logic #(
      .LOG_BLOCK(LOG_BLOCK)
  ) digital (.*);

  puck_adc adc (.*);

  // Stimulus, set before each clock edge
  bit noise = 1'b0;
  real peak = FULL, freq = 0.0, t_start = 0.0, level = 0.0;
  longint unsigned noise_state = 64'd1;

  function automatic real uniform();
    longint unsigned z;
    noise_state = noise_state + 64'h9E3779B97F4A7C15;
    z = noise_state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real stimulus(real t);
    if (noise) return level;
    return peak * $sin(2.0 * PI * freq * (t - t_start) * 1e-9);
  endfunction

  // Draw the next noise value when in_sel rises, so that it is steady from the start of cycle 0:
  // a step closer to the sample would meet the model's sampling lag
  always @(posedge in_sel) begin
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    level = peak * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    if (level > 0.499) level = 0.499;
    if (level < -0.499) level = -0.499;
  end

  always begin
    #(TCLK / 2);
    vin = stimulus($realtime);
    clk = ~clk;
  end

  // Decisions of each conversion, counted by first; recorded while asked
  int slot = -1, conversions = 0, recorded = 0, out = 0;
  bit recording = 1'b0, armed = 1'b0;
  int d[14];
  logic shifted;

  always @(negedge clk) begin
    if (first) begin
      slot = 0;
      shifted = sh;
      if (armed) recording = 1'b1;
    end else if (slot >= 0) slot++;
    if (slot >= 0) d[slot] = dh ? 1 : (dl ? 0 : -1);
    if (slot == 13) begin
      conversions++;
      slot = -1;
      if (recording) begin
        $fwrite(out, "%0d", shifted);
        foreach (d[i]) $fwrite(out, " %0d", d[i]);
        $fwrite(out, "\n");
        recorded++;
      end
    end
  end

  task automatic convert(int n);
    int target;
    target = conversions + n;
    wait (conversions >= target);
  endtask

  initial begin
    string path, shape;
    int limit, count, cycles, took;

    if (!$value$plusargs("out=%s", path)) $fatal(1, "puck_sndr_tb: +out=FILE is required");
    if (!$value$plusargs("shape=%s", shape)) shape = "sine";
    if (shape != "sine" && shape != "noise") $fatal(1, "puck_sndr_tb: shape %s unknown", shape);
    if (!$value$plusargs("record=%d", count)) count = 4096;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1999;
    if (!$value$plusargs("limit=%d", limit)) limit = 33 * (1 << LOG_BLOCK) + 2048;
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "puck_sndr_tb: cannot write %s", path);

    // Calibrate on a sine near fs/4 or on Gaussian noise
    noise = shape == "noise";
    peak = noise ? NOISE_SIGMA : FULL;
    freq = FS * 1013.0 / 4096.0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    t_start = $realtime;
    took = 0;
    while (!cal_done && took < limit) begin
      convert(1);
      took++;
    end
    $display("%s: cal_done %0d after %0d conversions, eta1 %0d eta3 %0d", shape, cal_done, took,
             eta1, $signed(eta3));

    // Record a coherent -1 dBFS sine once no conversion in flight holds the old input; without
    // cal_done the engine's codes stay at radix 2 and the record shows it
    noise = 1'b0;
    peak = FULL;
    freq = FS * cycles / count;
    t_start = $realtime;
    convert(2);
    $fwrite(out, "# record %0d cycles %0d log_block %0d calibrated on %s\n", count, cycles,
            LOG_BLOCK, shape);
    $fwrite(out, "# engine eta1 %0d eta3 %0d cal_done %0d after %0d conversions\n", eta1,
            $signed(eta3), cal_done, took);
    armed = 1'b1;
    wait (recorded >= count);
    $fclose(out);
    $display("%s: %0d conversions recorded in %s", shape, recorded, path);
    $display("done");
    $finish;
  end

endmodule
