// puck_cal: calibration engine of the cyclic ADC

module puck_cal #(
    parameter int W1 = 16,
    parameter int W3 = 16,
    parameter int LOG_BLOCK = 12
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          dh,
    input  logic          dl,
    input  logic          first,
    input  logic          sh,
    output logic          sh_req,
    output logic [9:0]    code,
    output logic          code_valid,
    output logic          cal_done,
    output logic [W1-1:0] eta1,
    output logic [W3-1:0] eta3
);

  // Formats and schedule (model/estimator.py holds the same numbers)
  localparam int LW = LOG_BLOCK + 5;
  localparam logic [15:0] E1_HALF = 16'd32768;
  localparam logic [15:0] E1_START = 16'd34816;
  localparam int COMPUTE = 64;
  localparam int NMIN = (LOG_BLOCK >= 7) ? (1 << (LOG_BLOCK - 7)) : 1;
  localparam int LAST = 4;

  // ring at rest for the starting eta1 (17/32): slot 0 holds u3, slot k u(16 - k)
  function automatic logic [15:0] start_weight(input int k);
    case (k)
      0:       return 16'd34816;
      1:       return 16'd18;
      2:       return 16'd33;
      3:       return 16'd62;
      4:       return 16'd117;
      5:       return 16'd221;
      6:       return 16'd416;
      7:       return 16'd783;
      8:       return 16'd1473;
      9:       return 16'd2773;
      10:      return 16'd5220;
      11:      return 16'd9826;
      12:      return 16'd18496;
      default: return 16'd0;
    endcase
  endfunction

  typedef enum logic [1:0] {MEASURE, COMPUTING, DONE} kind_t;

  // phase table: shifted, blocks, half window, log2 reference width
  function automatic logic phase_shifted(input logic [2:0] p);
    return p == 3'd3;
  endfunction

  function automatic logic [LW-1:0] phase_length(input logic [2:0] p);
    case (p)
      3'd0:    return LW'(1) << LOG_BLOCK;
      3'd1:    return LW'(2) << LOG_BLOCK;
      3'd2:    return LW'(3) << LOG_BLOCK;
      3'd3:    return LW'(2) << LOG_BLOCK;
      default: return LW'(24) << LOG_BLOCK;
    endcase
  endfunction

  function automatic logic [13:0] phase_half(input logic [2:0] p);
    case (p)
      3'd0:    return 14'd8192;
      3'd1:    return 14'd2048;
      3'd2:    return 14'd1024;
      3'd3:    return 14'd2048;
      default: return 14'd512;
    endcase
  endfunction

  function automatic logic wide_reference(input logic [2:0] p);
    return p == 3'd0 || p == 3'd1 || p == 3'd3;
  endfunction

  // cube of |R1| in units of 2^-12 V^3
  function automatic logic [8:0] cube(input logic [5:0] r);
    case (r)
      6'd0:     return 9'd0;
      6'd1:     return 9'd0;
      6'd2:     return 9'd0;
      6'd3:     return 9'd0;
      6'd4:     return 9'd0;
      6'd5:     return 9'd0;
      6'd6:     return 9'd0;
      6'd7:     return 9'd0;
      6'd8:     return 9'd1;
      6'd9:     return 9'd1;
      6'd10:    return 9'd1;
      6'd11:    return 9'd2;
      6'd12:    return 9'd3;
      6'd13:    return 9'd4;
      6'd14:    return 9'd5;
      6'd15:    return 9'd6;
      6'd16:    return 9'd8;
      6'd17:    return 9'd9;
      6'd18:    return 9'd11;
      6'd19:    return 9'd13;
      6'd20:    return 9'd15;
      6'd21:    return 9'd18;
      6'd22:    return 9'd20;
      6'd23:    return 9'd23;
      6'd24:    return 9'd27;
      6'd25:    return 9'd30;
      6'd26:    return 9'd34;
      6'd27:    return 9'd38;
      6'd28:    return 9'd42;
      6'd29:    return 9'd47;
      6'd30:    return 9'd52;
      6'd31:    return 9'd58;
      6'd32:    return 9'd64;
      6'd33:    return 9'd70;
      6'd34:    return 9'd76;
      6'd35:    return 9'd83;
      6'd36:    return 9'd91;
      6'd37:    return 9'd98;
      6'd38:    return 9'd107;
      6'd39:    return 9'd115;
      6'd40:    return 9'd125;
      6'd41:    return 9'd134;
      6'd42:    return 9'd144;
      6'd43:    return 9'd155;
      6'd44:    return 9'd166;
      6'd45:    return 9'd177;
      6'd46:    return 9'd190;
      6'd47:    return 9'd202;
      6'd48:    return 9'd216;
      6'd49:    return 9'd229;
      6'd50:    return 9'd244;
      6'd51:    return 9'd259;
      6'd52:    return 9'd274;
      6'd53:    return 9'd290;
      6'd54:    return 9'd307;
      6'd55:    return 9'd324;
      6'd56:    return 9'd343;
      6'd57:    return 9'd361;
      6'd58:    return 9'd381;
      6'd59:    return 9'd401;
      6'd60:    return 9'd421;
      6'd61:    return 9'd443;
      6'd62:    return 9'd465;
      6'd63:    return 9'd488;
      default: return 9'd0;
    endcase
  endfunction

  // ---------------------------------------------------------------- capture

  logic [3:0] idx;            // decision captured at the last edge, 0 when idle
  logic [3:0] cur;            // decision captured at this edge
  logic signed [1:0] dnow;
  logic bad_now;

  assign bad_now = dh && !dl;
  assign dnow = dh ? 2'sd1 : (!dl ? -2'sd1 : 2'sd0);
  assign cur = first ? 4'd1 : ((idx != 4'd0 && idx != 4'd14) ? idx + 4'd1 : 4'd0);

  // Weight ring u3..u15; u2 (Vref/2) is a constant. It turns at decisions D2..D14, so at
  // decision i slot 0 holds u(i+1) and slot 1 u(i), and it is home from D14 to D2.
  logic [15:0] ring[13];
  logic        ring_write;
  logic [15:0] ring_data;

  logic signed [20:0] acc_x;
  logic signed [12:0] acc_r1;
  logic signed [14:0] acc_r;
  logic signed [1:0]  acc_d1;
  logic               acc_sh, acc_bad;

  logic [16:0] weight_x;
  logic [12:0] weight_r1;
  logic signed [20:0] next_x;
  logic signed [12:0] next_r1;
  logic signed [14:0] next_r;

  assign weight_x = (cur == 4'd1) ? 17'd65536 : 17'(ring[0]);
  assign weight_r1 = (cur == 4'd2) ? 13'd1024 : 13'(ring[1] >> 6);

  logic        d_zero, d_minus;
  logic [20:0] add_x;
  logic [12:0] add_r1;

  assign d_zero = dnow == 2'sd0;
  assign d_minus = dnow == -2'sd1;
  assign add_x = d_zero ? 21'd0 : (21'(weight_x) ^ {21{d_minus}});
  assign add_r1 = (d_zero || cur <= 4'd1) ? 13'd0 : (weight_r1 ^ {13{d_minus}});
  assign next_x = ((cur == 4'd1) ? 21'sd0 : acc_x) + add_x + 21'(d_minus);
  assign next_r1 = ((cur <= 4'd1) ? 13'sd0 : acc_r1) + add_r1
                 + 13'(d_minus && cur >= 4'd2);
  assign next_r = ((cur == 4'd1) ? 15'sd0 : 15'(acc_r <<< 1)) + 15'(dnow);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idx <= 4'd0;
      acc_x <= '0;
      acc_r1 <= '0;
      acc_r <= '0;
      acc_d1 <= '0;
      acc_sh <= 1'b0;
      acc_bad <= 1'b0;
      for (int k = 0; k < 13; k++) ring[k] <= start_weight(k);
    end else begin
      idx <= cur;
      if (cur != 4'd0) begin
        acc_x <= next_x;
        acc_r1 <= next_r1;
        acc_r <= next_r;
        if (cur == 4'd1) begin
          acc_d1 <= dnow;
          acc_sh <= sh;
          acc_bad <= bad_now;
        end else begin
          acc_bad <= acc_bad || bad_now;
        end
        if (cur >= 4'd2) begin
          ring[0] <= ring_write ? ring_data : ring[12];
          for (int k = 1; k < 13; k++) ring[k] <= ring[k-1];
        end
      end
    end
  end

  // ---------------------------------------------------------------- cubic term and code

  logic [15:0]        e1_work;
  logic [11:0]        e3_work;
  logic               loaded;

  // held copy of the last whole conversion
  logic signed [20:0] hold_x;
  logic [5:0]         hold_r;         // |R1| in units of 2^-7 V
  logic               hold_r_neg;
  logic signed [1:0]  hold_d1;
  logic               hold_sh, hold_bad;
  logic [9:0]         hold_code_r;
  logic [3:0]         step;
  logic [8:0]         cube_bits;
  logic [12:0]        term_acc;
  logic [12:0]        term_sum;

  logic signed [12:0] r_rounded;
  logic signed [14:0] r2_rounded;
  logic [9:0]         code_r, code_x;
  logic signed [20:0] x_rounded;

  assign r_rounded = (next_r1 + 13'sd16) >>> 5;
  assign r2_rounded = (next_r + 15'sd16) >>> 5;
  assign code_r = (r2_rounded < -15'sd512) ? 10'd0 : (r2_rounded > 15'sd511) ? 10'd1023
                : 10'(r2_rounded + 15'sd512);
  assign x_rounded = (hold_x + 21'sd128) >>> 8;
  assign code_x = (x_rounded < -21'sd512) ? 10'd0 : (x_rounded > 21'sd511) ? 10'd1023
                : 10'(x_rounded + 21'sd512);

  assign term_sum = term_acc + (cube_bits[0] ? 13'(e3_work) : 13'd0);

  logic event_now;            // the held conversion is rebuilt: histogram, schedule, code
  assign event_now = (step == 4'd12);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_x <= '0;
      hold_r <= '0;
      hold_r_neg <= 1'b0;
      hold_d1 <= '0;
      hold_sh <= 1'b0;
      hold_bad <= 1'b0;
      hold_code_r <= 10'd512;
      step <= 4'd0;
      cube_bits <= '0;
      term_acc <= '0;
      code <= 10'd512;
      code_valid <= 1'b0;
    end else begin
      code_valid <= 1'b0;

      // hold a whole conversion at D14
      if (cur == 4'd14) begin
        hold_x <= next_x;
        hold_r <= (r_rounded > 13'sd63) ? 6'd63 : (r_rounded < -13'sd63) ? 6'd63
                : r_rounded[12] ? 6'(-r_rounded) : 6'(r_rounded);
        hold_r_neg <= r_rounded[12];
        hold_d1 <= acc_d1;
        hold_sh <= acc_sh;
        hold_bad <= acc_bad || bad_now;
        hold_code_r <= code_r;
        step <= 4'd1;
      end else if (step != 4'd0) begin
        step <= (step == 4'd12) ? 4'd0 : step + 4'd1;
      end

      // E3 times the cube of R1, least significant bit first; the bits shifted out are
      // dropped, which floors the product exactly because both factors are positive
      case (step)
        4'd1: begin
          cube_bits <= cube(hold_r);
          term_acc <= '0;
        end
        4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10: begin
          term_acc <= term_sum >> 1;
          cube_bits <= cube_bits >> 1;
        end
        4'd11: hold_x <= hold_x + (21'(term_acc >> 4) ^ {21{hold_r_neg}}) + 21'(hold_r_neg);
        default: ;
      endcase

      // emit the code
      if (event_now && !hold_bad) begin
        code <= loaded ? code_x : hold_code_r;
        code_valid <= 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------- windows and schedule

  kind_t             kind;
  logic [2:0]        phase;
  logic [LW-1:0]     left;
  logic              turn;            // the stage has ended: change it at the next edge
  logic              repeat_phase;    // a reference count was below its minimum
  logic signed [14:0] offset[2];      // window centres from the nominal decision points
  logic [15:0]       n_below[2], n_above[2], n_ref[2];
  logic              job_go;

  logic              shifted;
  logic [13:0]       half;
  logic              point;           // 0 lower, 1 upper decision point
  logic              upper_side;
  logic signed [21:0] limit, beyond;
  logic              reference_near, accepted, counted, count_low;

  assign shifted = phase_shifted(phase);
  assign half = phase_half(phase);
  assign point = (hold_d1 == 2'sd1)
              || (hold_d1 == 2'sd0 && hold_x >= (shifted ? 21'sd16384 : 21'sd0));
  assign upper_side = point ? (hold_d1 == 2'sd1) : (hold_d1 == 2'sd0);

  // The window limit of a side is its point's centre, less the half window on the lower
  // side and plus it on the upper side; the reference bin lies beyond the limit.
  assign limit = (point ? (shifted ? 22'sd49152 : 22'sd32768)
                        : (shifted ? -22'sd16384 : -22'sd32768))
               + (upper_side ? 22'(half) : -22'(half)) + 22'(offset[point]);
  assign beyond = 22'(hold_x) - limit;
  assign reference_near = wide_reference(phase)
                        ? (beyond[21:13] == (upper_side ? 9'h000 : 9'h1ff))
                        : (beyond[21:12] == (upper_side ? 10'h000 : 10'h3ff));

  assign accepted = kind == MEASURE && !hold_bad && (hold_sh == shifted);
  assign counted = kind == COMPUTING || accepted;
  assign count_low = n_ref[0] < 16'(NMIN) || n_ref[1] < 16'(NMIN);

  // one saturating increment, shared by the six counters
  logic hit_below, hit_above, hit_reference;
  logic [15:0] count_now, count_next;

  assign hit_below = !upper_side && !beyond[21];
  assign hit_above = upper_side && beyond[21];
  assign hit_reference = !hit_below && !hit_above && reference_near;
  assign count_now = hit_below ? n_below[point] : hit_above ? n_above[point] : n_ref[point];
  assign count_next = (count_now == 16'hffff) ? count_now : count_now + 16'd1;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kind <= MEASURE;
      phase <= 3'd0;
      left <= phase_length(3'd0);
      turn <= 1'b0;
      repeat_phase <= 1'b0;
      loaded <= 1'b0;
      job_go <= 1'b0;
      for (int k = 0; k < 2; k++) begin
        n_below[k] <= '0;
        n_above[k] <= '0;
        n_ref[k] <= '0;
      end
    end else begin
      job_go <= 1'b0;

      // one conversion: window counts and the stage's count
      if (event_now && kind != DONE) begin
        if (accepted && hit_below) n_below[point] <= count_next;
        if (accepted && hit_above) n_above[point] <= count_next;
        if (accepted && hit_reference) n_ref[point] <= count_next;
        if (counted) begin
          left <= left - LW'(1);
          if (left == LW'(1)) turn <= 1'b1;
        end
      end

      // the stage has ended
      if (turn) begin
        turn <= 1'b0;
        case (kind)
          MEASURE: begin
            kind <= COMPUTING;
            left <= LW'(COMPUTE);
            repeat_phase <= count_low;
            job_go <= !count_low;
          end
          COMPUTING: begin
            for (int k = 0; k < 2; k++) begin
              n_below[k] <= '0;
              n_above[k] <= '0;
              n_ref[k] <= '0;
            end
            if (repeat_phase) begin
              kind <= MEASURE;
              left <= phase_length(phase);
            end else if (phase == 3'(LAST)) begin
              kind <= DONE;
              loaded <= 1'b1;
            end else begin
              kind <= MEASURE;
              phase <= phase + 3'd1;
              left <= phase_length(phase + 3'd1);
            end
          end
          default: ;
        endcase
      end
    end
  end

  assign sh_req = (kind == DONE) ? 1'b0
                : (kind == COMPUTING) ? (repeat_phase ? shifted : phase_shifted(phase + 3'd1))
                : shifted;

  // ---------------------------------------------------------------- coefficient unit

  // Serial unit: restoring divider and shift-add multiplier on one register pair
  typedef enum logic [3:0] {
    C_IDLE, C_DIVIDE, C_DIVIDE_RUN, C_EDGE, C_UPDATE, C_WEIGHT, C_MULTIPLY, C_ROUND, C_WRITE
  } coef_t;

  coef_t coef;
  logic [1:0]  which;                 // divisions: below L, above L, below H, above H
  logic [15:0] rem, low;
  logic [4:0]  count;
  logic signed [16:0] m_sum;
  logic [15:0] weight;
  logic [3:0]  weight_k;

  logic [15:0] divisor;
  logic [15:0] numerator, dividend_high, dividend_low;
  logic [16:0] trial, operand_a, operand_b;
  logic [17:0] sum;
  logic        multiply;

  assign divisor = n_ref[which[1]];

  // the count times 2^(log2 width + 1), as the dividend's upper and lower halves
  assign numerator = which[0] ? n_above[which[1]] : n_below[which[1]];
  assign dividend_high = wide_reference(phase) ? numerator >> 2 : numerator >> 3;
  assign dividend_low = wide_reference(phase) ? {numerator[1:0], 14'd0}
                                              : {numerator[2:0], 13'd0};
  assign trial = {rem, low[15]};

  // One adder serves the product's partial sum and the divider's trial subtraction; in a
  // subtraction sum[17] is the borrow.
  assign multiply = coef == C_MULTIPLY;
  assign operand_a = multiply ? 17'(rem) : (coef == C_DIVIDE) ? 17'(dividend_high) : trial;
  assign operand_b = multiply ? (low[0] ? 17'(weight) : 17'd0) : ~17'(divisor);
  assign sum = 18'(operand_a) + {!multiply, operand_b} + 18'(!multiply);

  // a quotient is the distance from a window limit to the 50 % point, held to the window
  logic [15:0]        twice_half, distance;
  logic signed [15:0] offset_step;
  assign twice_half = {1'b0, half, 1'b0};
  assign distance = (low > twice_half) ? twice_half : low;
  assign offset_step = which[0] ? -16'(distance >> 1) : 16'(distance >> 1);

  // coefficient update on one adder: E1 - m/2, then + m/8; or E3 - 64 m
  logic               update_second, update_negate;
  logic signed [23:0] update_base, update_term, update_sum;
  assign update_base = shifted ? 24'(e3_work) : 24'(e1_work);
  assign update_term = shifted ? (24'(m_sum) <<< 6)
                     : update_second ? (24'(m_sum) >>> 3) : (24'(m_sum) >>> 1);
  assign update_negate = !update_second;
  assign update_sum = update_base + (update_term ^ {24{update_negate}}) + 24'(update_negate);

  // the weight of index k enters slot 0 at the capture of decision k - 2 (u3 at D14)
  assign ring_write = (coef == C_WRITE)
                   && (cur == ((weight_k == 4'd3) ? 4'd14 : weight_k - 4'd2));
  assign ring_data = weight;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coef <= C_IDLE;
      which <= '0;
      rem <= '0;
      low <= '0;
      count <= '0;
      update_second <= 1'b0;
      m_sum <= '0;
      weight <= '0;
      weight_k <= '0;
      e1_work <= E1_START;
      e3_work <= '0;
      offset[0] <= '0;
      offset[1] <= '0;
    end else begin
      case (coef)
        C_IDLE:
          if (job_go) begin
            which <= 2'd0;
            m_sum <= -(17'(half) <<< 2);
            update_second <= 1'b0;
            coef <= C_DIVIDE;
          end

        // quotient of a count over the point's reference count, saturated to 16 bits
        C_DIVIDE: begin
          if (!sum[17]) begin
            low <= 16'hffff;
            coef <= C_EDGE;
          end else begin
            rem <= dividend_high;
            low <= dividend_low;
            count <= 5'd16;
            coef <= C_DIVIDE_RUN;
          end
        end
        C_DIVIDE_RUN: begin
          if (!sum[17]) begin
            rem <= sum[15:0];
            low <= {low[14:0], 1'b1};
          end else begin
            rem <= trial[15:0];
            low <= {low[14:0], 1'b0};
          end
          count <= count - 5'd1;
          if (count == 5'd1) coef <= C_EDGE;
        end
        C_EDGE: begin
          m_sum <= m_sum + 17'(distance);
          if (!shifted) offset[which[1]] <= offset[which[1]] + 15'(offset_step);
          which <= which + 2'd1;
          if (which == 2'd3) coef <= C_UPDATE;
          else coef <= C_DIVIDE;
        end

        // new coefficients (the first phase only places the windows)
        C_UPDATE: begin
          if (shifted) begin
            e3_work <= (update_sum < 24'sd0) ? 12'd0
                     : (update_sum > 24'sd2560) ? 12'd2560 : 12'(update_sum);
            coef <= C_WEIGHT;
          end else if (phase != 3'd0) begin
            e1_work <= 16'(update_sum);
            update_second <= 1'b1;
            if (update_second) coef <= C_WEIGHT;
          end else begin
            coef <= C_WEIGHT;
          end
        end

        // weights u3 = E1, then u(k+1) = u(k) E1 / 2^16 rounded, each written into the ring
        C_WEIGHT: begin
          weight <= e1_work;
          weight_k <= 4'd3;
          coef <= C_WRITE;
        end
        C_MULTIPLY: begin
          rem <= sum[16:1];
          low <= {sum[0], low[15:1]};
          count <= count - 5'd1;
          if (count == 5'd1) coef <= C_ROUND;
        end
        C_ROUND: begin
          weight <= rem + 16'(low[15]);
          coef <= C_WRITE;
        end
        C_WRITE:
          if (ring_write) begin
            if (weight_k == 4'd15) begin
              coef <= C_IDLE;
            end else begin
              weight_k <= weight_k + 4'd1;
              rem <= '0;
              low <= e1_work;
              count <= 5'd16;
              coef <= C_MULTIPLY;
            end
          end
        default: coef <= C_IDLE;
      endcase
    end
  end

  // ---------------------------------------------------------------- ports

  assign cal_done = loaded;
  assign eta1 = loaded ? W1'(e1_work) : W1'(E1_HALF);
  assign eta3 = loaded ? W3'(e3_work) : '0;

endmodule
