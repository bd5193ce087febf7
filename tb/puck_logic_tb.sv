// Calibration engine testbench around the real-number model
`timescale 1ns / 1ps

module puck_logic_tb #(
    parameter int LOG_BLOCK = 12
);

  localparam real TCLK = 285.7;
  localparam real LSB = 1.0 / 1024;
  localparam real PI = 3.14159265358979323846;
  localparam real FS = 1.0e9 / (14 * TCLK);
  localparam real FULL = 0.446;       // -1 dBFS peak
  localparam real C1_PEAK = 0.050;    // reaches no decision point
  localparam int MAX_ERROR_LSB = 2;
  localparam real MAX_RMS_LSB = 0.6;

  logic clk = 1'b0, rst_n = 1'b1, seq_rst_n = 1'b1;
  real vin = 0.0, vres;
  wire ph, in_sel, sh, first, dh, dl, sh_req, code_valid, cal_done;
  wire [9:0] code;

  // Engine inputs: the model and sequencer, or a recorded stream
  logic replay = 1'b0, r_dh = 1'b0, r_dl = 1'b1, r_first = 1'b0, r_sh = 1'b0;
  wire e_dh = replay ? r_dh : dh;
  wire e_dl = replay ? r_dl : dl;
  wire e_first = replay ? r_first : first;
  wire e_sh = replay ? r_sh : sh;

  puck_seq seq (
      .rst_n(seq_rst_n),
      .*
  );

  puck_adc adc (.*);

  puck_cal #(
      .LOG_BLOCK(LOG_BLOCK)
  ) cal (
      .dh(e_dh),
      .dl(e_dl),
      .first(e_first),
      .sh(e_sh),
      .eta1(),
      .eta3(),
      .*
  );

  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t = %0.1f us)", what, $realtime / 1000.0);
    end
  endtask

  // Stimulus, set before each clock edge
  typedef enum {SINE, NOISE, RAMP, HOLD} shape_t;
  shape_t shape = HOLD;
  real peak = 0.0, freq = 0.0, t_start = 0.0, ramp_time = 1.0, level = 0.0;
  longint unsigned noise_state = 64'd1;
  int noise_conv = -1;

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
    real u1, u2, seconds;
    int conv;
    seconds = (t - t_start) * 1e-9;
    case (shape)
      SINE: return peak * $sin(2.0 * PI * freq * seconds);
      RAMP: return -peak + 2.0 * peak * seconds / ramp_time;
      NOISE: begin
        // one value a conversion, changed half a cycle before cycle 0, clipped to full scale
        conv = int'($floor((t - t_start + TCLK / 2) / (14 * TCLK)));
        if (conv != noise_conv) begin
          noise_conv = conv;
          u1 = uniform();
          u2 = uniform();
          level = peak * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
          if (level > 0.499) level = 0.499;
          if (level < -0.499) level = -0.499;
        end
        return level;
      end
      default: return 0.0;
    endcase
  endfunction

  // Clock with the input updated ahead of each edge
  bit running = 1'b0;
  always begin
    #(TCLK / 2);
    if (running) begin
      if (!replay) vin = stimulus($realtime);
      clk = ~clk;
    end
  end

  int stream = 0, slot = -1, conversions = 0;
  bit recording = 1'b0, bound = 1'b1;

  // Ideal code of each vin sample, matched with the engine's codes in order
  localparam int DEPTH = 64;
  int ideal[DEPTH];
  int head = 0, tail = 0;
  logic cycle0 = 1'b0;
  bit checking = 1'b0;
  int compared = 0, worst = 0, code_count = 0;
  real square_sum = 0.0;

  function automatic int ideal_code(real v);
    real c;
    c = $floor(v / LSB + 0.5) + 512;
    if (c < 0) c = 0;
    if (c > 1023) c = 1023;
    return int'(c);
  endfunction

  always @(posedge clk) begin
    if (cycle0 && !replay) begin
      ideal[head % DEPTH] = checking ? ideal_code(vin) : -1;
      head++;
    end
    cycle0 <= in_sel;
  end

  always @(negedge clk) begin
    int error;
    if (code_valid) begin
      code_count++;
      if (stream != 0) $fwrite(stream, "# code %0d\n", code);
      if (head == tail) begin
        if (!replay && rst_n && seq_rst_n) check(0, "code_valid with no conversion sampled");
      end else begin
        if (ideal[tail % DEPTH] >= 0) begin
          error = int'(code) - ideal[tail % DEPTH];
          compared++;
          square_sum += real'(error * error);
          if (error < 0) error = -error;
          if (error > worst) worst = error;
        end
        tail++;
      end
    end
  end

  // Stream record: the engine's inputs before each falling edge, conversions counted by first
  always @(negedge clk) begin
    if (recording && stream != 0) $fwrite(stream, "%0d %0d %0d %0d\n", e_dh, e_dl, e_first, e_sh);
    if (e_first) slot = 0;
    else if (slot >= 0) slot++;
    if (slot == 13) begin
      conversions++;
      slot = -1;
    end
    if (e_dh && !e_dl) check(0, "dh high with dl low");
  end

  // Wait for n whole conversions (counted at their D14 edge)
  task automatic convert(int n);
    int target;
    target = conversions + n;
    wait (conversions >= target);
  endtask

  task automatic start(string name);
    string prefix, path;
    rst_n = 1'b0;
    seq_rst_n = 1'b0;
    running = 1'b1;
    repeat (4) @(negedge clk);
    #(TCLK / 4);
    head = 0;
    tail = 0;
    checking = 1'b0;
    conversions = 0;
    slot = -1;
    code_count = 0;
    noise_conv = -1;
    if ($value$plusargs("stream=%s", prefix)) begin
      path = {prefix, ".", name, ".txt"};
      stream = $fopen(path, "w");
      if (stream == 0) $fatal(1, "cannot write %s", path);
      $fwrite(stream, "# stream v1\n# puck_logic_tb %s, engine inputs at each falling clk edge\n",
              name);
      $fwrite(stream, "# log_block %0d\n", LOG_BLOCK);
    end
    rst_n = 1'b1;
    seq_rst_n = 1'b1;
    cycle0 = 1'b0;
    recording = 1'b1;
    t_start = $realtime + TCLK / 4;  // the rising edge that starts cycle 0
    $display("%s: reset released at %0.2f us", name, $realtime / 1000.0);
  endtask

  // Hold the sequencer from the last D14 edge on, so that the engine sees no conversion that
  // the record lacks; the reset lands after the engine has taken that edge.
  task automatic finish(string name);
    recording = 1'b0;
    seq_rst_n <= 1'b0;
    repeat (64) @(negedge clk);
    if (stream != 0) begin
      $fwrite(stream, "# engine eta1 %0d eta3 %0d cal_done %0d\n", cal.eta1,
              $signed(cal.eta3), cal_done);
      $fclose(stream);
      stream = 0;
    end
    $display("%s: eta1 %0d eta3 %0d cal_done %0d", name, cal.eta1, $signed(cal.eta3),
             cal_done);
  endtask

  // Run until cal_done rises or the limit is reached; returns the conversions it took
  task automatic calibrate(string name, int limit, output int took);
    took = 0;
    while (!cal_done && took < limit) begin
      convert(1);
      took++;
    end
    $display("%s: cal_done %0d after %0d conversions", name, cal_done, took);
  endtask

  task automatic compare_codes(string name, int n);
    real rms;
    compared = 0;
    worst = 0;
    square_sum = 0.0;
    checking = 1'b1;
    convert(n);
    checking = 1'b0;
    convert(2);  // drain the codes still in flight
    rms = compared ? $sqrt(square_sum / compared) : 0.0;
    $display("%s: %0d codes against ideal, worst %0d LSB, rms %0.3f LSB", name, compared, worst,
             rms);
    check(compared >= n - 2, $sformatf("%s: %0d codes compared of %0d", name, compared, n));
    if (bound) begin
      check(worst <= MAX_ERROR_LSB, $sformatf("%s: worst code error %0d LSB", name, worst));
      check(rms <= MAX_RMS_LSB, $sformatf("%s: rms code error %0.3f LSB", name, rms));
    end else
      $display("%s: codes not held to %0d LSB worst, %0.1f LSB rms (+bound=0)", name,
               MAX_ERROR_LSB, MAX_RMS_LSB);
  endtask

  // Calibrate on one shape, then check codes of a coherent sine or a slow ramp
  task automatic scenario(string name, shape_t cal_shape, shape_t check_shape, int limit,
                          int n_check);
    int took;
    start(name);
    shape = cal_shape;
    peak = cal_shape == NOISE ? 0.18 : FULL;
    freq = FS * 1013.0 / 4096.0;
    calibrate(name, limit, took);
    check(cal_done === 1'b1, $sformatf("%s: cal_done within %0d conversions", name, limit));
    if (cal_done === 1'b1) begin
      convert(2);  // the conversion in flight used the old coefficients
      shape = check_shape;
      t_start = $realtime;
      peak = check_shape == RAMP ? 0.49 : FULL;
      freq = FS * 1999.0 / 4096.0;  // coherent, near fs/2
      ramp_time = n_check * 14 * TCLK * 1e-9;
      compare_codes(name, n_check);
      check(cal_done === 1'b1, $sformatf("%s: cal_done stays high", name));
    end
    check(code_count >= conversions - 1,
          $sformatf("%s: %0d codes for %0d conversions", name, code_count, conversions));
    finish(name);
  endtask

  // Design review C1: a small input reaches no decision point, so no coefficients are loaded
  task automatic small_input(int n);
    int rises = 0;
    logic [63:0] eta1_reset, eta3_reset;
    start("small");
    shape = SINE;
    peak = C1_PEAK;
    freq = FS * 1013.0 / 4096.0;
    @(negedge clk);
    eta1_reset = 64'(cal.eta1);
    eta3_reset = 64'(cal.eta3);
    for (int i = 0; i < n; i++) begin
      convert(1);
      if (cal_done !== 1'b0) rises++;
    end
    $display("small: cal_done high after %0d of %0d conversions", rises, n);
    check(rises == 0, $sformatf("small: cal_done high after %0d conversions", rises));
    check(64'(cal.eta1) === eta1_reset && 64'(cal.eta3) === eta3_reset,
          "small: coefficients stay at their defaults");
    finish("small");
  endtask

  // Drive the engine from a recorded stream
  task automatic replay_stream(string path);
    string line;
    int fd, n, lineno, value_dh, value_dl, value_first, value_sh;
    bit header = 0;
    replay = 1'b1;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open stream %s", path);
    start("replay");
    lineno = 0;
    while ($fgets(line, fd) != 0) begin
      lineno++;
      if (lineno == 1) begin
        header = line.substr(0, 10) == "# stream v1";
        continue;
      end
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%d %d %d %d", value_dh, value_dl, value_first, value_sh);
      if (n != 4 || value_dh > 1 || value_dl > 1 || value_first > 1 || value_sh > 1
          || value_dh < 0 || value_dl < 0 || value_first < 0 || value_sh < 0)
        $fatal(1, "stream %s line %0d unreadable: %s", path, lineno, line);
      r_dh = value_dh[0];
      r_dl = value_dl[0];
      r_first = value_first[0];
      r_sh = value_sh[0];
      @(negedge clk);
      #(TCLK / 4);
    end
    $fclose(fd);
    check(header, "replay: stream begins with '# stream v1'");
    check(slot < 0, "replay: stream ends at a conversion's D14");
    r_first = 1'b0;
    r_sh = 1'b0;
    finish("replay");
  endtask

  initial begin
    int limit, n_check, n_small, value;
    string path;

    // The engine's schedule takes 32 blocks and six compute stages of 96 conversions. A short
    // schedule (LOG_BLOCK below 12) estimates from too few conversions to hold the codes to the
    // bound, so its runs set +bound=0 and are held to the estimator code for code instead.
    if (!$value$plusargs("limit=%d", limit)) limit = 33 * (1 << LOG_BLOCK) + 2048;
    if ($value$plusargs("bound=%d", value)) bound = value != 0;
    if (!$value$plusargs("check=%d", n_check)) n_check = 1024;
    if (!$value$plusargs("small=%d", n_small)) n_small = limit;

    if ($value$plusargs("replay=%s", path)) replay_stream(path);
    else begin
      scenario("sine", SINE, SINE, limit, n_check);
      scenario("noise", NOISE, RAMP, limit, n_check);
      small_input(n_small);
      check(adc.seq_errors == 0, "first is high in cycle 1 alone");
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
