// Band search with the ring running free. A binary search at mid-code finds the fastest band that
// is not fast, then that band and its neighbour are counted at codes 16 and 112, and the one whose
// two counts bracket 64 most evenly is kept. The code at which each candidate would count 64 is
// interpolated from its two counts, which gives the lock-entry preset and the band hop's code step.
module tutvane_band_search
  import tutvane_pkg::*;
(
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       clear,
    input  logic [7:0] divided_count,
    output logic [2:0] band_code,
    output logic [6:0] dac_code,
    output logic       done,
    output logic       fail,
    output logic [2:0] other_band,
    output logic       other_ok,
    output logic [6:0] other_preset,
    output logic [6:0] hop_codes,
    output logic       hop_valid,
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

  typedef logic signed [9:0] code_t;

  phase_t phase;
  logic [2:0] step;
  logic [6:0] cycles;
  logic [7:0] start_count;
  logic [7:0] window_count;
  logic low_code;
  logic [6:0] kept_clamped;
  logic [2:0] search_band;
  logic [2:0] kept_band;
  logic [2:0] trial_band;
  logic [2:0] neighbour;
  code_t kept_code;
  code_t other_code;
  logic kept_slope;
  logic other_slope;

  // Divider state
  logic [1:0] division;
  logic [4:0] iteration;
  logic [15:0] dividend;
  logic [7:0] divisor;
  logic [7:0] remainder;
  logic [14:0] quotient;
  logic negative;
  logic [8:0] remainder_shifted;
  logic [7:0] remainder_next;
  logic [15:0] quotient_next;
  code_t interpolated;
  code_t distance;
  code_t hop_target;
  logic hop_measured;

  // Candidate checks
  logic kept_brackets;
  logic other_brackets;
  logic [8:0] kept_balance;
  logic [8:0] other_balance;
  logic [7:0] lower_low;
  logic [7:0] lower_high;
  logic [7:0] upper_low;
  logic [7:0] upper_high;
  logic [7:0] divide_low;
  logic [7:0] divide_high;
  logic signed [9:0] slope;
  logic signed [9:0] lower_slope;
  logic signed [9:0] difference;
  logic signed [9:0] difference_held;
  logic signed [9:0] chord_held;
  logic [7:0] slope_held;
  logic flat;
  logic signed [17:0] difference_scaled;
  logic signed [17:0] chord_scaled;
  logic signed [17:0] numerator;
  logic [15:0] numerator_size;

  assign window_count = divided_count - start_count;
  assign low_code = step[0];
  assign kept_clamped = kept_code < 0 ? 7'd0 : kept_code > 10'sd127 ? 7'd127 : kept_code[6:0];
  assign neighbour = search_band == 3'd7 ? 3'd6 : search_band + 3'd1;

  // Band and code of each count
  // Steps 0 to 2 are the binary search at mid-code, 3 and 4 count the search's band at codes
  // 16 and 112, and 5 and 6 count its neighbour.
  always_comb begin
    trial_band = search_band | (3'b100 >> step);
    band_code = trial_band;
    dac_code = CODE_MID;
    if (step >= 3'd3) begin
      band_code = step >= 3'd5 ? neighbour : search_band;
      dac_code = low_code ? CODE_LOW : CODE_HIGH;
    end
    if (phase == PHASE_DIVIDE || phase == PHASE_DONE) begin
      band_code = kept_band;
      dac_code = kept_clamped;
    end
  end

  // Choice between the two candidates
  function automatic logic [8:0] balance(input logic [7:0] low, input logic [7:0] high);
    logic signed [9:0] sum;
    sum = signed'({2'b00, low}) + signed'({2'b00, high}) - 10'sd128;
    return sum < 0 ? 9'(-sum) : 9'(sum);
  endfunction

  assign kept_brackets = kept_low <= COUNT_TARGET && kept_high >= COUNT_TARGET;
  assign other_brackets = other_low <= COUNT_TARGET && other_high >= COUNT_TARGET;
  assign kept_balance = balance(kept_low, kept_high);
  assign other_balance = balance(other_low, other_high);

  // Interpolations
  // Division 0 and 1 give the code at which the kept and the other band count 64,
  // x = 16 + 96 (64 - c16) / (c112 - c16). Division 2 gives the code y of the upper band that
  // matches the lower band's chord at the top rail, y = 16 + (96 (c16L - c16U) + 107 (c112L - c16L))
  // / (c112U - c16U), and the hop step is 123 - y.
  assign {lower_low, lower_high, upper_low, upper_high} = kept_band < other_band ?
      {kept_low, kept_high, other_low, other_high} : {other_low, other_high, kept_low, kept_high};
  assign divide_low = division == 2'd0 ? kept_low : division == 2'd1 ? other_low : upper_low;
  assign divide_high = division == 2'd0 ? kept_high : division == 2'd1 ? other_high : upper_high;
  assign slope = signed'({2'b00, divide_high}) - signed'({2'b00, divide_low});
  assign lower_slope = signed'({2'b00, lower_high}) - signed'({2'b00, lower_low});

  // The numerator is built over five cycles, because the constant products, their sum, its
  // magnitude and the rounding do not fit in one cycle at the slow corner.
  assign difference = division == 2'd2 ? signed'({2'b00, lower_low}) - signed'({2'b00, upper_low})
                                       : signed'({2'b00, COUNT_TARGET}) - signed'({2'b00, divide_low});
  assign numerator_size = numerator < 0 ? 16'(-numerator) : 16'(numerator);

  assign remainder_shifted = {remainder, dividend[15]};
  assign remainder_next = remainder_shifted >= {1'b0, divisor} ? 8'(remainder_shifted - {1'b0, divisor})
                                                                : remainder_shifted[7:0];
  assign quotient_next = {quotient, remainder_shifted >= {1'b0, divisor}};
  assign interpolated = negative ? 10'sd16 - code_t'(quotient_next > 16'd255 ? 16'd255 : quotient_next)
                                 : 10'sd16 + code_t'(quotient_next > 16'd255 ? 16'd255 : quotient_next);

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
      kept_code <= 10'sd64;
      other_code <= 10'sd64;
      kept_slope <= 1'b0;
      other_slope <= 1'b0;
      hop_target <= 10'sd123;
      hop_measured <= 1'b0;
      division <= '0;
      iteration <= '0;
      dividend <= '0;
      divisor <= '0;
      remainder <= '0;
      quotient <= '0;
      negative <= 1'b0;
      difference_held <= '0;
      chord_held <= '0;
      slope_held <= '0;
      flat <= 1'b0;
      difference_scaled <= '0;
      chord_scaled <= '0;
      numerator <= '0;
    end else if (clear || !enable) begin
      phase <= PHASE_IDLE;
      step <= '0;
      cycles <= '0;
      search_band <= '0;
      if (clear) begin
        kept_band <= '0;
        other_band <= '0;
        kept_low <= '0;
        kept_high <= '0;
        other_low <= '0;
        other_high <= '0;
        kept_code <= 10'sd64;
        other_code <= 10'sd64;
        kept_slope <= 1'b0;
        other_slope <= 1'b0;
        hop_measured <= 1'b0;
      end
    end else begin
      case (phase)
        PHASE_IDLE: begin
          step <= '0;
          search_band <= '0;
          cycles <= '0;
          start_count <= divided_count;
          kept_low <= '0;
          kept_high <= '0;
          other_low <= '0;
          other_high <= '0;
          kept_slope <= 1'b0;
          other_slope <= 1'b0;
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
          if (cycles == 7'(COUNT_WINDOW - 1)) begin
            cycles <= '0;
            step <= step + 3'd1;
            if (step == 3'd6) phase <= PHASE_SELECT;
            else phase <= PHASE_SETTLE;
            case (step)
              3'd0, 3'd1, 3'd2: if (window_count <= COUNT_TARGET) search_band <= trial_band;
              3'd3: kept_low <= window_count;
              3'd4: kept_high <= window_count;
              3'd5: other_low <= window_count;
              default: other_high <= window_count;
            endcase
          end
        end

        // Keep the band whose counts bracket 64 most evenly
        PHASE_SELECT: begin
          if (!kept_brackets && !other_brackets) begin
            phase <= PHASE_FAIL;
          end else begin
            kept_band <= search_band;
            other_band <= neighbour;
            if (!kept_brackets || (other_brackets && other_balance < kept_balance)) begin
              kept_band <= neighbour;
              other_band <= search_band;
              {kept_low, kept_high} <= {other_low, other_high};
              {other_low, other_high} <= {kept_low, kept_high};
            end
            division <= '0;
            iteration <= '0;
            phase <= PHASE_DIVIDE;
          end
        end

        // Restoring division, one quotient bit a cycle, numerator rounded by half the divisor.
        // A band whose count does not rise with the code gets mid-code and no hop step.
        PHASE_DIVIDE: begin
          iteration <= iteration + 5'd1;
          case (iteration)
            5'd0: begin
              difference_held <= difference;
              chord_held <= division == 2'd2 ? lower_slope : '0;
              slope_held <= slope[7:0];
              flat <= slope <= 0 || (division == 2'd2 && lower_slope <= 0);
            end
            5'd1: begin
              difference_scaled <= 18'sd96 * 18'(difference_held);
              chord_scaled <= 18'sd107 * 18'(chord_held);
            end
            5'd2: numerator <= difference_scaled + chord_scaled;
            5'd3: begin
              dividend <= numerator_size;
              negative <= numerator < 0;
            end
            5'd4: begin
              dividend <= dividend + 16'(slope_held[7:1]);
              divisor <= slope_held;
              remainder <= '0;
              quotient <= '0;
            end
            default: begin
              dividend <= dividend << 1;
              remainder <= remainder_next;
              quotient <= quotient_next[14:0];
            end
          endcase

          if (iteration == 5'd1 && flat) begin
            iteration <= '0;
            division <= division + 2'd1;
            case (division)
              2'd0: begin
                kept_code <= 10'sd64;
                kept_slope <= 1'b0;
              end
              2'd1: begin
                other_code <= 10'sd64;
                other_slope <= 1'b0;
              end
              default: begin
                hop_measured <= 1'b0;
                phase <= PHASE_DONE;
              end
            endcase
          end else if (iteration == 5'd20) begin
            iteration <= '0;
            division <= division + 2'd1;
            case (division)
              2'd0: begin
                kept_code <= interpolated;
                kept_slope <= 1'b1;
              end
              2'd1: begin
                other_code <= interpolated;
                other_slope <= 1'b1;
              end
              default: begin
                hop_target <= interpolated;
                hop_measured <= kept_slope && other_slope;
                phase <= PHASE_DONE;
              end
            endcase
          end
        end

        default: ;
      endcase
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
