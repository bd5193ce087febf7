// puck-loop real-number model
`timescale 1ns / 1ps

module puck_adc #(
    parameter string PARAMS = "tests/cases/model_tt.txt"
) (
    input  logic clk,
    input  real  vin,
    input  logic ph,
    input  logic in_sel,
    input  logic sh,
    input  logic first,
    output logic dh,
    output logic dl,
    output real  vres
);

  localparam int NKEYS = 25;
  localparam real PI = 3.14159265358979323846;

  // Parameters from the corner's file
  real vref, beta1_a, beta1_b, beta3, eps, c_a, c_b, cycle1_gain, cycle1_offset;
  real mu, mu_in, lag0, lag1, lag2;
  real zero_a = 0.0, zero_b = 0.0;      // optional keys: 0 where a file lacks them
  real offset_h, offset_l, offset_sigma, comp_noise, amp_noise, ktc_noise;
  real cap_match, cap_side, cap_units;
  longint seed_mismatch, seed_noise;
  bit [NKEYS-1:0] seen;

  // Values drawn once from the mismatch seed
  real gain_a, gain_b, eps_a, eps_b, trip_h, trip_l;

  // Converter state
  real residue = 0.0;                   // output of the amplifying set
  real held_a = 0.0, held_b = 0.0;      // voltage each set holds at the end of its last phase
  real prior_a = 0.0, prior_b = 0.0;    // what it held when it started its last sample
  real vin_half = 0.0, t_half = 0.0;
  logic sampling_vin = 1'b0, cycle_one = 1'b0;
  int seq_errors = 0;

  // Random sources: 0 mismatch, 1 comparator H, 2 comparator L, 3 amplifier, 4 kT/C
  longint unsigned state[5];

  initial begin
    dh = 1'b0;
    dl = 1'b1;
    vres = 0.0;
    read_params();
    draw_mismatch();
  end

  // Read the parameter file
  function automatic void set_param(string key, real value);
    if      (key == "vref"          ) begin vref = value;                    seen[0] = 1; end
    else if (key == "beta1_a"       ) begin beta1_a = value;                 seen[1] = 1; end
    else if (key == "beta1_b"       ) begin beta1_b = value;                 seen[2] = 1; end
    else if (key == "beta3"         ) begin beta3 = value;                   seen[3] = 1; end
    else if (key == "eps"           ) begin eps = value;                     seen[4] = 1; end
    else if (key == "c_a"           ) begin c_a = value;                     seen[5] = 1; end
    else if (key == "c_b"           ) begin c_b = value;                     seen[6] = 1; end
    else if (key == "cycle1_gain"   ) begin cycle1_gain = value;             seen[7] = 1; end
    else if (key == "cycle1_offset" ) begin cycle1_offset = value;           seen[8] = 1; end
    else if (key == "mu"            ) begin mu = value;                      seen[9] = 1; end
    else if (key == "mu_in"         ) begin mu_in = value;                   seen[10] = 1; end
    else if (key == "lag0"          ) begin lag0 = value;                    seen[11] = 1; end
    else if (key == "lag1"          ) begin lag1 = value;                    seen[12] = 1; end
    else if (key == "lag2"          ) begin lag2 = value;                    seen[13] = 1; end
    else if (key == "offset_h"      ) begin offset_h = value;                seen[14] = 1; end
    else if (key == "offset_l"      ) begin offset_l = value;                seen[15] = 1; end
    else if (key == "offset_sigma"  ) begin offset_sigma = value;            seen[16] = 1; end
    else if (key == "comp_noise"    ) begin comp_noise = value;              seen[17] = 1; end
    else if (key == "amp_noise"     ) begin amp_noise = value;               seen[18] = 1; end
    else if (key == "ktc_noise"     ) begin ktc_noise = value;               seen[19] = 1; end
    else if (key == "cap_match"     ) begin cap_match = value;               seen[20] = 1; end
    else if (key == "cap_side"      ) begin cap_side = value;                seen[21] = 1; end
    else if (key == "cap_units"     ) begin cap_units = value;               seen[22] = 1; end
    else if (key == "seed_mismatch" ) begin seed_mismatch = longint'(value); seen[23] = 1; end
    else if (key == "seed_noise"    ) begin seed_noise = longint'(value);    seen[24] = 1; end
    else if (key == "dac_zero_a"    ) zero_a = value;
    else if (key == "dac_zero_b"    ) zero_b = value;
    else $fatal(1, "puck_adc: unknown parameter '%s'", key);
  endfunction

  function automatic int count_words(string line);
    int n = 0;
    bit in_word = 0;
    byte ch;
    for (int i = 0; i < line.len(); i++) begin
      ch = line[i];
      if (ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13) in_word = 0;
      else if (!in_word) begin
        in_word = 1;
        n++;
      end
    end
    return n;
  endfunction

  function automatic bit is_number(string word);
    byte ch;
    for (int i = 0; i < word.len(); i++) begin
      ch = word[i];
      if (!((ch >= "0" && ch <= "9") || ch == "+" || ch == "-" || ch == "." || ch == "e"
            || ch == "E"))
        return 0;
    end
    return word.len() > 0;
  endfunction

  task automatic read_params();
    string path, line, key, word;
    int fd, n, lineno;
    real value;

    if (!$value$plusargs("params=%s", path)) path = PARAMS;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "puck_adc: cannot open parameter file %s", path);
    seen = '0;
    lineno = 0;
    while ($fgets(line, fd) != 0) begin
      lineno++;
      n = $sscanf(line, "%s", key);
      if (n != 1 || key.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %s", key, word);
      if (n != 2 || count_words(line) != 2 || !is_number(word) || $sscanf(word, "%f", value) != 1)
        $fatal(1, "puck_adc: %s line %0d unreadable: %s", path, lineno, line);
      set_param(key, value);
    end
    $fclose(fd);
    if (seen != '1)
      $fatal(1, "puck_adc: %s lacks parameters (found mask %b)", path, seen);
    $display("puck_adc: parameters from %s", path);
  endtask

  // Draw a uniform number in (0, 1] from source s (splitmix64)
  function automatic real uniform(int s);
    longint unsigned z;
    state[s] = state[s] + 64'h9E3779B97F4A7C15;
    z = state[s];
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Draw a standard normal number from source s (Box-Muller)
  function automatic real gauss(int s);
    real u1, u2;
    u1 = uniform(s);
    u2 = uniform(s);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Draw capacitor mismatch and comparator offsets
  task automatic draw_mismatch();
    real sigma_cap, delta_a, delta_b;
    state[0] = 64'(seed_mismatch);
    for (int s = 1; s < 5; s++) state[s] = 64'(seed_noise) * 5 + 64'(s);

    // Cs/Cf of each set: differential, so the mean of the two sides' ratios
    sigma_cap = 0.01 * cap_match / $sqrt(cap_units * cap_side * cap_side);
    delta_a = sigma_cap * (gauss(0) - gauss(0) + gauss(0) - gauss(0)) / 2.0;
    delta_b = sigma_cap * (gauss(0) - gauss(0) + gauss(0) - gauss(0)) / 2.0;

    // Cs = (1 + delta) Cf scales the gain by 1 + delta/2 and moves the DAC weight
    gain_a = beta1_a * (1.0 + delta_a / 2.0);
    gain_b = beta1_b * (1.0 + delta_b / 2.0);
    eps_a = eps - beta1_a * delta_a / 2.0;
    eps_b = eps - beta1_b * delta_b / 2.0;

    trip_h = offset_h + offset_sigma * gauss(0);
    trip_l = offset_l + offset_sigma * gauss(0);
  endtask

  // Stage equation of the amplifying set
  function automatic real stage(bit set_b, int k, real v, real prior, bit cycle1);
    real x, g, c, e;
    x = v - k * vref / 2.0;
    g = set_b ? gain_b : gain_a;
    c = set_b ? c_b : c_a;
    if (k == 0) c = c + (set_b ? zero_b : zero_a);
    e = set_b ? eps_b : eps_a;
    if (cycle1) begin
      g = g * (1.0 + cycle1_gain);
      c = c + cycle1_offset;
    end
    return g * x + beta3 * x * x * x + e * k * vref / 2.0 + c + mu * prior
           + amp_noise * gauss(3);
  endfunction

  // Input sample of set A: lag, memory of its last charge, kT/C
  function automatic real vin_sample(real prior);
    real slope, tau;
    slope = (vin - vin_half) / (($realtime - t_half) * 1e-9);
    tau = lag0 + lag1 * vin + lag2 * vin * vin;
    return vin - tau * slope + mu_in * prior + ktc_noise * gauss(4);
  endfunction

  // Charge a set holds after amplifying: residue on Cf, DAC level on Cs
  function automatic real charge(int k, real r);
    return (r + k * vref) / 2.0;
  endfunction

  // Decide on the comparator bus
  task automatic decide(real v, logic shifted, output int k);
    real shift;
    logic h, l;
    shift = shifted ? vref / 8.0 : 0.0;
    h = v + comp_noise * gauss(1) > vref / 4.0 + shift + trip_h;
    l = !(v + comp_noise * gauss(2) < -vref / 4.0 + shift + trip_l);
    dh <= h;
    dl <= l;
    k = h ? 1 : (l ? 0 : -1);
  endtask

  // Take the input half a period before the sample, for its slope
  always @(negedge clk) begin
    vin_half <= vin;
    t_half <= $realtime;
    if (first !== cycle_one) begin
      seq_errors++;
      $display("puck_adc: first = %b in a cycle the model counts as %s (t = %0.1f ns)", first,
               cycle_one ? "cycle 1" : "not cycle 1", $realtime);
    end
  end

  // One cycle starts at each rising edge
  always @(posedge clk) begin
    int k;
    real sample;
    cycle_one <= 1'b0;

    if (in_sel) begin
      // cycle 0: D14 on R13, amplifier reset, set A samples vin
      decide(residue, 1'b0, k);
      sampling_vin <= 1'b1;

    end else if (sampling_vin) begin
      // cycle 1: D1 on vin, set A amplifies its sample, set B samples the output
      sample = vin_sample(held_a);
      decide(vin, sh, k);
      residue = stage(1'b0, k, sample, 0.0, 1'b1);
      held_a = charge(k, residue);
      prior_b = held_b;
      held_b = residue;
      sampling_vin <= 1'b0;
      cycle_one <= 1'b1;

    end else begin
      // cycles 2 to 13: ph still shows the cycle that ends, so B amplifies when it is high
      decide(residue, 1'b0, k);
      if (ph) begin
        residue = stage(1'b1, k, held_b, prior_b, 1'b0);
        held_b = charge(k, residue);
        prior_a = held_a;
        held_a = residue;
      end else begin
        residue = stage(1'b0, k, held_a, prior_a, 1'b0);
        held_a = charge(k, residue);
        prior_b = held_b;
        held_b = residue;
      end
    end
    vres <= residue;
  end

endmodule
