// Band search with the ring running free. A binary search at mid-code finds the fastest band that
// is not fast, then that band and its neighbour are counted at codes 16 and 112, and the one whose
// two counts bracket 64 most evenly is kept, unless its lock code falls on the flat top of the band.
// The kept band is then counted 32 codes either side of its lock code, which refines the lock-entry
// preset and gives the relative slope that both gears' gains are set from.
module tutvane_band_search
  import tutvane_pkg::*;
(
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       clear,
    input  logic       slope_only,
    input  logic [2:0] preset_band,
    input  logic [6:0] preset_code,
    input  logic [7:0] divided_count,
    input  logic       hop_count,
    output logic       hop_counted,
    output logic signed [7:0] hop_shift,
    output logic [2:0] band_code,
    output logic [6:0] dac_code,
    output logic       done,
    output logic       fail,
    output logic [2:0] other_band,
    output logic       other_ok,
    output logic [6:0] other_preset,
    output logic [6:0] hop_codes,
    output logic       hop_valid,
    output logic       gain_write,
    output logic [3:0] fine_gain,
    output logic [3:0] scale_gain,
    output logic [7:0] kept_low,
    output logic [7:0] kept_high,
    output logic [7:0] other_low,
    output logic [7:0] other_high
);

  typedef enum logic [2:0] {
    PHASE_IDLE,
    PHASE_ALIVE,
    PHASE_SETTLE,
    PHASE_WINDOW,
    PHASE_SELECT,
    PHASE_DIVIDE,
    PHASE_DONE,
    PHASE_FAIL
  } phase_t;

  // Divisions, in the order they run
  localparam logic [2:0] DIVIDE_KEPT = 3'd0;
  localparam logic [2:0] DIVIDE_OTHER = 3'd1;
  localparam logic [2:0] DIVIDE_HOP = 3'd2;
  localparam logic [2:0] DIVIDE_PRESET = 3'd3;
  localparam logic [2:0] DIVIDE_FINE = 3'd4;
  localparam logic [2:0] DIVIDE_SCALE = 3'd5;
  localparam logic [2:0] DIVIDE_SHIFT = 3'd6;

  // Counts: 0 to 2 the binary search, 3 and 4 the search's band at 16 and 112, 5 and 6 its
  // neighbour, 7 and 8 the kept band either side of its lock code
  localparam logic [3:0] STEP_KEPT_LOW = 4'd3;
  localparam logic [3:0] STEP_OTHER_HIGH = 4'd6;
  localparam logic [3:0] STEP_SLOPE_LOW = 4'd7;
  localparam logic [3:0] STEP_SLOPE_HIGH = 4'd8;

  typedef logic signed [9:0] code_t;

  phase_t phase;
  logic [3:0] step;
  logic [6:0] cycles;
  logic [7:0] start_count;
  logic [7:0] window_count;
  logic window_end;
  logic low_code;
  logic [6:0] kept_clamped;
  logic [6:0] slope_from;
  logic [2:0] search_band;
  logic [2:0] kept_band;
  logic [2:0] trial_band;
  logic [2:0] neighbour;
  code_t kept_code;
  code_t other_code;
  logic kept_slope;
  logic other_slope;
  logic [7:0] slope_low;
  logic [7:0] slope_high;

  // Divider state
  logic [2:0] division;
  logic [4:0] iteration;
  logic [15:0] dividend;
  logic [7:0] divisor;
  logic [7:0] remainder;
  logic [14:0] quotient;
  logic negative;
  logic [8:0] remainder_shifted;
  logic [7:0] remainder_next;
  logic [15:0] quotient_next;
  logic [7:0] quotient_clamped;
  code_t base;
  code_t base_held;
  code_t interpolated;
  code_t distance;
  code_t hop_target;
  logic hop_measured;

  // Candidate checks
  logic kept_brackets;
  logic other_brackets;
  logic kept_flat;
  logic other_flat;
  logic take_other;
  logic take_other_held;
  logic bracket_held;
  logic select_ready;
  logic [8:0] kept_balance;
  logic [8:0] other_balance;
  logic [7:0] lower_low;
  logic [7:0] lower_high;
  logic [7:0] upper_low;
  logic [7:0] upper_high;
  logic signed [9:0] divider_input;
  logic signed [9:0] lower_slope;
  logic signed [9:0] difference;
  logic signed [9:0] difference_held;
  logic signed [9:0] chord_held;
  logic [7:0] divisor_held;
  logic flat;
  logic signed [17:0] difference_scaled;
  logic signed [17:0] chord_scaled;
  logic signed [17:0] numerator;
  logic numerator_carry;
  logic [15:0] numerator_size;
  logic dividing;
  logic divided;

  // Count during a hop
  typedef enum logic [1:0] {
    HOP_IDLE,
    HOP_SETTLE,
    HOP_WINDOW,
    HOP_DIVIDE
  } hop_phase_t;

  hop_phase_t hop_phase;
  logic [6:0] hop_cycles;
  logic [7:0] hop_start;
  logic [7:0] hop_window;

  assign window_count = divided_count - start_count;
  assign window_end = cycles == (step >= STEP_SLOPE_LOW ? 7'(SLOPE_WINDOW - 1) : 7'(COUNT_WINDOW - 1));
  assign low_code = step[0];
  assign kept_clamped = kept_code < 0 ? 7'd0 : kept_code > 10'sd127 ? 7'd127 : kept_code[6:0];
  assign neighbour = search_band == 3'd7 ? 3'd6 : search_band + 3'd1;

  // Slope span, 64 codes wide and kept inside 0 to 127
  assign slope_from = kept_clamped <= SLOPE_HALF_SPAN ? 7'd0
                      : kept_clamped - SLOPE_HALF_SPAN > SLOPE_LOW_LIMIT ? SLOPE_LOW_LIMIT
                      : kept_clamped - SLOPE_HALF_SPAN;

  // Band and code of each count
  always_comb begin
    trial_band = search_band | (3'b100 >> step);
    band_code = trial_band;
    dac_code = CODE_MID;
    if (step >= STEP_KEPT_LOW) begin
      band_code = step >= 4'd5 ? neighbour : search_band;
      dac_code = low_code ? CODE_LOW : CODE_HIGH;
    end
    if (phase == PHASE_IDLE && slope_only) begin
      band_code = preset_band;
      dac_code = preset_code;
    end else if (step >= STEP_SLOPE_LOW || slope_only || phase == PHASE_DIVIDE || phase == PHASE_DONE) begin
      band_code = kept_band;
      dac_code = kept_clamped;
      if (step == STEP_SLOPE_LOW && phase != PHASE_DIVIDE && phase != PHASE_DONE) dac_code = slope_from;
      if (step == STEP_SLOPE_HIGH && phase != PHASE_DIVIDE && phase != PHASE_DONE)
        dac_code = slope_from + 7'd64;
    end
  end

  // Choice between the two candidates
  function automatic logic [8:0] balance(input logic [7:0] low, input logic [7:0] high);
    logic signed [9:0] sum;
    sum = signed'({2'b00, low}) + signed'({2'b00, high}) - 10'sd128;
    return sum < 0 ? 9'(-sum) : 9'(sum);
  endfunction

  // A lock code above 96 sits where one code moves the ring least: 16 + 96 (64 - c16) / (c112 - c16)
  // > 96 is 6 (64 - c16) > 5 (c112 - c16).
  function automatic logic on_top(input logic [7:0] low, input logic [7:0] high);
    logic signed [11:0] below;
    logic signed [11:0] rise;
    below = signed'({4'b0000, COUNT_TARGET}) - signed'({4'b0000, low});
    rise = signed'({4'b0000, high}) - signed'({4'b0000, low});
    return 12'sd6 * below > 12'sd5 * rise;
  endfunction

  assign kept_brackets = kept_low <= COUNT_TARGET && kept_high >= COUNT_TARGET;
  assign other_brackets = other_low <= COUNT_TARGET && other_high >= COUNT_TARGET;
  assign kept_balance = balance(kept_low, kept_high);
  assign other_balance = balance(other_low, other_high);
  assign kept_flat = on_top(kept_low, kept_high);
  assign other_flat = on_top(other_low, other_high);
  assign take_other = !kept_brackets
                      || (other_brackets && ((kept_flat && !other_flat)
                          || (kept_flat == other_flat && other_balance < kept_balance)));

  // Divisions
  // 0 and 1 give the code at which the kept and the other band count 64,
  // x = 16 + 96 (64 - c16) / (c112 - c16). 2 gives the code y of the upper band that matches the
  // lower band's chord at the top rail, y = 16 + (96 (c16L - c16U) + 107 (c112L - c16L)) /
  // (c112U - c16U), and the hop step is 123 - y. 3 refines the kept code from the slope counts,
  // x = from + 64 (128 - c_from) / (c_to - c_from). 4 and 5 give the fine gain and the kept band's
  // mantissa, each a constant over c_to - c_from, rounded.
  assign {lower_low, lower_high, upper_low, upper_high} = kept_band < other_band ?
      {kept_low, kept_high, other_low, other_high} : {other_low, other_high, kept_low, kept_high};
  assign lower_slope = signed'({2'b00, lower_high}) - signed'({2'b00, lower_low});

  always_comb begin
    case (division)
      DIVIDE_KEPT: begin
        divider_input = signed'({2'b00, kept_high}) - signed'({2'b00, kept_low});
        difference = signed'({2'b00, COUNT_TARGET}) - signed'({2'b00, kept_low});
        base = 10'sd16;
      end
      DIVIDE_OTHER: begin
        divider_input = signed'({2'b00, other_high}) - signed'({2'b00, other_low});
        difference = signed'({2'b00, COUNT_TARGET}) - signed'({2'b00, other_low});
        base = 10'sd16;
      end
      DIVIDE_HOP: begin
        divider_input = signed'({2'b00, upper_high}) - signed'({2'b00, upper_low});
        difference = signed'({2'b00, lower_low}) - signed'({2'b00, upper_low});
        base = 10'sd16;
      end
      DIVIDE_PRESET: begin
        divider_input = signed'({2'b00, slope_high}) - signed'({2'b00, slope_low});
        difference = signed'({2'b00, SLOPE_TARGET}) - signed'({2'b00, slope_low});
        base = signed'({3'b000, slope_from});
      end
      DIVIDE_FINE: begin
        divider_input = signed'({2'b00, slope_high}) - signed'({2'b00, slope_low});
        difference = signed'(FINE_NUMERATOR);
        base = '0;
      end
      DIVIDE_SCALE: begin
        divider_input = signed'({2'b00, slope_high}) - signed'({2'b00, slope_low});
        difference = signed'(SCALE_NUMERATORS[10*kept_band+:10]);
        base = '0;
      end
      default: begin
        divider_input = slope_high > slope_low ? signed'({2'b00, slope_high}) - signed'({2'b00, slope_low})
                                               : signed'({2'b00, SLOPE_DEFAULT});
        difference = signed'({2'b00, COUNT_TARGET}) - signed'({2'b00, hop_window});
        base = '0;
      end
    endcase
  end

  assign numerator_size = numerator < 0 ? 16'(-numerator) : 16'(numerator);

  assign remainder_shifted = {remainder, dividend[15]};
  assign remainder_next = remainder_shifted >= {1'b0, divisor} ? 8'(remainder_shifted - {1'b0, divisor})
                                                                : remainder_shifted[7:0];
  assign quotient_next = {quotient, remainder_shifted >= {1'b0, divisor}};
  assign quotient_clamped = quotient_next > 16'd255 ? 8'd255 : quotient_next[7:0];
  assign interpolated = negative ? base_held - code_t'({2'b00, quotient_clamped})
                                 : base_held + code_t'({2'b00, quotient_clamped});

  // Divider
  // Restoring division, one quotient bit a cycle, numerator rounded by half the divisor. The
  // numerator is built over six cycles, because the constant products, their sum in two halves, its
  // magnitude and the rounding do not fit in one cycle at the slow corner. A divisor that is not positive
  // ends the division at once with flat set.
  assign dividing = (enable && !clear && phase == PHASE_DIVIDE) || hop_phase == HOP_DIVIDE;
  assign divided = dividing && ((iteration == 5'd1 && flat) || iteration == 5'd21);

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      iteration <= '0;
      dividend <= '0;
      divisor <= '0;
      remainder <= '0;
      quotient <= '0;
      negative <= 1'b0;
      base_held <= '0;
      difference_held <= '0;
      chord_held <= '0;
      divisor_held <= '0;
      flat <= 1'b0;
      difference_scaled <= '0;
      chord_scaled <= '0;
      numerator <= '0;
      numerator_carry <= 1'b0;
    end else if (!dividing || divided) begin
      if (iteration != '0) iteration <= '0;
    end else begin
      iteration <= iteration + 5'd1;
      case (iteration)
        5'd0: begin
          difference_held <= difference;
          chord_held <= division == DIVIDE_HOP ? lower_slope : '0;
          divisor_held <= divider_input[7:0];
          base_held <= base;
          flat <= divider_input <= 0 || divider_input > 10'sd255
                  || (division == DIVIDE_HOP && lower_slope <= 0);
        end
        5'd1: begin
          case (division)
            DIVIDE_PRESET: difference_scaled <= 18'sd64 * 18'(difference_held);
            DIVIDE_FINE, DIVIDE_SCALE: difference_scaled <= 18'(difference_held);
            default: difference_scaled <= 18'sd96 * 18'(difference_held);
          endcase
          chord_scaled <= 18'sd107 * 18'(chord_held);
        end
        5'd2: {numerator_carry, numerator[8:0]} <= {1'b0, difference_scaled[8:0]} + {1'b0, chord_scaled[8:0]};
        5'd3: numerator[17:9] <= difference_scaled[17:9] + chord_scaled[17:9] + 9'(numerator_carry);
        5'd4: begin
          dividend <= numerator_size;
          negative <= numerator < 0;
        end
        5'd5: begin
          dividend <= dividend + 16'(divisor_held[7:1]);
          divisor <= divisor_held;
          remainder <= '0;
          quotient <= '0;
        end
        default: begin
          dividend <= dividend << 1;
          remainder <= remainder_next;
          quotient <= quotient_next[14:0];
        end
      endcase
    end
  end

  // Search
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      phase <= PHASE_IDLE;
      step <= '0;
      cycles <= '0;
      start_count <= '0;
      search_band <= '0;
      kept_band <= '0;
      other_band <= '0;
      kept_low <= '0;
      kept_high <= '0;
      other_low <= '0;
      other_high <= '0;
      slope_low <= '0;
      slope_high <= '0;
      kept_code <= 10'sd64;
      other_code <= 10'sd64;
      kept_slope <= 1'b0;
      other_slope <= 1'b0;
      hop_target <= 10'sd123;
      hop_measured <= 1'b0;
      gain_write <= 1'b0;
      fine_gain <= KI_FINE_PRESET;
      scale_gain <= SCALE_PRESETS[3:0];
      division <= '0;
      hop_phase <= HOP_IDLE;
      hop_cycles <= '0;
      hop_start <= '0;
      hop_window <= '0;
      hop_counted <= 1'b0;
      hop_shift <= '0;
      take_other_held <= 1'b0;
      bracket_held <= 1'b0;
      select_ready <= 1'b0;
    end else begin
      gain_write <= 1'b0;
      hop_counted <= 1'b0;
      take_other_held <= take_other;
      bracket_held <= kept_brackets || other_brackets;
      if (phase != PHASE_SELECT) select_ready <= 1'b0;

      // Count during a hop, 64 cycles after two to settle, and a code shift of three quarters of
      // what would bring the count to 64 on the kept band's slope, 96 (64 - c) / (c_to - c_from)
      // codes. The slope of the band hopped to can be a third steeper, and a shift too far would
      // swing the ring's period the other way.
      case (hop_phase)
        HOP_IDLE: begin
          if (hop_cycles != '0) hop_cycles <= '0;
          if (hop_count) hop_phase <= HOP_SETTLE;
        end
        HOP_SETTLE: begin
          hop_cycles <= hop_cycles + 7'd1;
          if (hop_cycles == 7'd1) begin
            hop_cycles <= '0;
            hop_start <= divided_count;
            hop_phase <= HOP_WINDOW;
          end
        end
        HOP_WINDOW: begin
          hop_cycles <= hop_cycles + 7'd1;
          if (hop_cycles == 7'(COUNT_WINDOW - 1)) begin
            hop_window <= divided_count - hop_start;
            division <= DIVIDE_SHIFT;
            hop_phase <= HOP_DIVIDE;
          end
        end
        default: begin
          if (divided) begin
            hop_shift <= flat ? 8'sd0 : interpolated > 10'sd127 ? 8'sd127
                         : interpolated < -10'sd127 ? -8'sd127 : 8'(interpolated);
            hop_counted <= 1'b1;
            hop_phase <= HOP_IDLE;
          end
        end
      endcase
      if (clear) hop_phase <= HOP_IDLE;

      if (clear || !enable) begin
        // Cleared only while not already clear, so that synthesis can gate the clock in lock
        phase <= PHASE_IDLE;
        if (step != '0) step <= '0;
        if (cycles != '0) cycles <= '0;
        if (search_band != '0) search_band <= '0;
        if (clear) begin
          kept_band <= '0;
          other_band <= '0;
          kept_low <= '0;
          kept_high <= '0;
          other_low <= '0;
          other_high <= '0;
          slope_low <= '0;
          slope_high <= '0;
          kept_code <= 10'sd64;
          other_code <= 10'sd64;
          kept_slope <= 1'b0;
          other_slope <= 1'b0;
          hop_measured <= 1'b0;
        end
      end else begin
        case (phase)
          PHASE_IDLE: begin
            step <= slope_only ? STEP_SLOPE_LOW : '0;
            search_band <= '0;
            cycles <= '0;
            start_count <= divided_count;
            if (slope_only) begin
              kept_band <= preset_band;
              kept_code <= code_t'({3'b000, preset_code});
            end else begin
              kept_low <= '0;
              kept_high <= '0;
              other_low <= '0;
              other_high <= '0;
              kept_slope <= 1'b0;
              other_slope <= 1'b0;
            end
            slope_low <= '0;
            slope_high <= '0;
            hop_measured <= 1'b0;
            phase <= PHASE_ALIVE;
          end

          // The divided count must move before anything is counted
          PHASE_ALIVE: begin
            cycles <= cycles + 7'd1;
            if (divided_count != start_count) begin
              cycles <= '0;
              phase <= PHASE_SETTLE;
            end else if (cycles == 7'(ALIVE_TIMEOUT - 1)) begin
              phase <= PHASE_FAIL;
            end
          end

          PHASE_SETTLE: begin
            cycles <= cycles + 7'd1;
            if (cycles == 7'(COUNT_SETTLE - 1)) begin
              cycles <= '0;
              start_count <= divided_count;
              phase <= PHASE_WINDOW;
            end
          end

          PHASE_WINDOW: begin
            cycles <= cycles + 7'd1;
            if (window_end) begin
              cycles <= '0;
              step <= step + 4'd1;
              phase <= PHASE_SETTLE;
              case (step)
                4'd0, 4'd1, 4'd2: if (window_count <= COUNT_TARGET) search_band <= trial_band;
                4'd3: kept_low <= window_count;
                4'd4: kept_high <= window_count;
                4'd5: other_low <= window_count;
                STEP_OTHER_HIGH: begin
                  other_high <= window_count;
                  step <= step;
                  phase <= PHASE_SELECT;
                end
                STEP_SLOPE_LOW: slope_low <= window_count;
                default: begin
                  slope_high <= window_count;
                  division <= slope_only ? DIVIDE_FINE : DIVIDE_PRESET;
                  phase <= PHASE_DIVIDE;
                end
              endcase
            end
          end

          // Keep the band whose counts bracket 64 most evenly, and not on its flat top. The
          // choice is made a cycle after the last count, from registered comparisons.
          PHASE_SELECT: begin
            select_ready <= 1'b1;
            if (select_ready && !bracket_held) begin
              phase <= PHASE_FAIL;
            end else if (select_ready) begin
              kept_band <= search_band;
              other_band <= neighbour;
              if (take_other_held) begin
                kept_band <= neighbour;
                other_band <= search_band;
                {kept_low, kept_high} <= {other_low, other_high};
                {other_low, other_high} <= {kept_low, kept_high};
              end
              division <= DIVIDE_KEPT;
              phase <= PHASE_DIVIDE;
            end
          end

          // A count that does not rise with the code leaves the value it would set as it was.
          // The fine gain is held to half a code from 9 to 12 while the mantissa is divided, from its
          // register, so that the comparison stays off the divider's last step. A rounded quotient
          // is at least 1, since the divisor is below 256.
          PHASE_DIVIDE: begin
            if (division == DIVIDE_SCALE && fine_gain > KI_FINE_HALF && fine_gain < KI_FINE_WIDE_MIN)
              fine_gain <= KI_FINE_HALF;
            if (divided) begin
              division <= division + 3'd1;
              case (division)
                DIVIDE_KEPT: begin
                  kept_code <= flat ? 10'sd64 : interpolated;
                  kept_slope <= !flat;
                end
                DIVIDE_OTHER: begin
                  other_code <= flat ? 10'sd64 : interpolated;
                  other_slope <= !flat;
                end
                DIVIDE_HOP: begin
                  if (!flat) hop_target <= interpolated;
                  hop_measured <= !flat && kept_slope && other_slope;
                  step <= STEP_SLOPE_LOW;
                  cycles <= '0;
                  phase <= PHASE_SETTLE;
                end
                DIVIDE_PRESET: if (!flat) kept_code <= interpolated;
                DIVIDE_FINE: begin
                  fine_gain <= quotient_clamped > 8'd15 ? 4'd15 : quotient_clamped[3:0];
                  if (flat) fine_gain <= KI_FINE_PRESET;
                end
                default: begin
                  scale_gain <= quotient_clamped == '0 ? 4'd1 : quotient_clamped > 8'd15 ? 4'd15
                                : quotient_clamped[3:0];
                  gain_write <= !flat;
                  phase <= PHASE_DONE;
                end
              endcase
            end
          end

          default: ;
        endcase
      end
    end
  end

  assign done = phase == PHASE_DONE;
  assign fail = phase == PHASE_FAIL;
  assign other_ok = other_brackets;
  assign other_preset = other_code < 0 ? 7'd0 : other_code > 10'sd127 ? 7'd127 : other_code[6:0];

  // Hop step
  assign distance = 10'sd123 - hop_target;
  assign hop_valid = done && hop_measured;
  assign hop_codes = distance < 0 ? 7'd0 : distance > 10'sd127 ? 7'd127 : distance[6:0];

endmodule
