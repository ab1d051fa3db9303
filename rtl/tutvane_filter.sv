// TDC decode and proportional-integral filter driving the DAC code.
//
// We capture the TDC word on the falling edge of clk_ref and update the integrator and the DAC
// register on the next rising edge, so the code measured at stop k sets the DAC at rising edge k+1
// and stop k+2 is the first to see it. Acquisition integrates the odd error 2*count - 9 with a
// per-band gain. The fine gear decides on the sign of the trimmed centre flop q[4] on every second
// edge only, so each decision judges the code in force and the code dithers between two values.
module tutvane_filter
  import tutvane_pkg::*;
(
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [8:0] q,
    input  logic       preload,
    input  logic [6:0] preload_code,
    input  logic       run_start,
    input  logic       lock_found,
    input  logic       acquire_update,
    input  logic       fine,
    input  logic       hop_up,
    input  logic       hop_down,
    input  logic [6:0] hop_codes,
    input  logic       hold,
    input  logic [3:0] ki_acq,
    input  logic [3:0] kp_acq,
    input  logic [3:0] scale,
    input  logic [3:0] ki_fine,
    input  logic [3:0] kp_fine,
    output logic [8:0] tdc_word,
    output logic [3:0] count,
    output logic       decide,
    output logic       near_top,
    output logic       near_bottom,
    output logic       at_rail,
    output logic [6:0] dac
);

  // Integrator is 7.4 fixed point, steps are in 1/16 LSB
  localparam int FRACTION = 4;
  localparam int WIDTH = 14;
  localparam logic [10:0] INTEGRATOR_TOP = '1;

  typedef logic signed [WIDTH-1:0] word_t;

  logic [10:0] integrator;
  logic decide_phase;
  logic signed [5:0] error_acquire;
  logic signed [5:0] error_sign;
  logic [7:0] ki_scaled;
  logic [7:0] kp_scaled;
  word_t integral_step;
  word_t proportional_term;
  word_t integral_sum;
  word_t output_sum;
  word_t output_code;
  word_t hop_sum;
  logic [10:0] integral_low;
  logic [6:0] output_low;
  logic [10:0] hop_low;
  logic [10:0] integrator_next;
  logic [10:0] integrator_hop;
  logic [6:0] dac_next;
  logic [10:0] run_sum;

  // Capture on the falling edge
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) tdc_word <= '0;
    else tdc_word <= q;
  end

  // Ones count, so a bubble costs one step at most
  always_comb begin
    count = '0;
    for (int tap = 0; tap < 8; tap++) count = count + 4'(tdc_word[tap]);
  end

  // Errors of the two gears
  assign error_acquire = signed'({2'b00, count}) * 6'sd2 - 6'sd9;
  assign error_sign = tdc_word[4] ? 6'sd1 : -6'sd1;

  // Step sizes
  // The acquisition gains carry the band's mantissa (8 is unity) and are rounded to 1/16 LSB.
  assign ki_scaled = ki_acq * scale;
  assign kp_scaled = kp_acq * scale;

  always_comb begin
    if (fine) begin
      integral_step = word_t'(signed'({1'b0, ki_fine})) * word_t'(error_sign);
      proportional_term = word_t'(signed'({1'b0, kp_fine})) * word_t'(error_sign);
    end else begin
      integral_step = (word_t'(signed'({1'b0, ki_scaled})) * word_t'(error_acquire) + 4) >>> 3;
      proportional_term = (word_t'(signed'({1'b0, kp_scaled})) * word_t'(error_acquire) + 4) >>> 3;
    end
  end

  // Integral path, saturating at both rails
  assign integral_sum = word_t'({3'b000, integrator}) - integral_step;

  assign integral_low = integral_sum[10:0];

  always_comb begin
    if (integral_sum < 0) integrator_next = '0;
    else if (integral_sum > word_t'({3'b000, INTEGRATOR_TOP})) integrator_next = INTEGRATOR_TOP;
    else integrator_next = integral_low;
  end

  // Proportional path on the output only
  assign output_sum = word_t'({3'b000, integrator_next}) - proportional_term;
  assign output_code = output_sum >>> FRACTION;

  assign output_low = output_code[6:0];

  always_comb begin
    if (output_code < 0) dac_next = '0;
    else if (output_code > word_t'(127)) dac_next = 7'd127;
    else dac_next = output_low;
  end

  // Band hop
  // A hop down moves the code by 7/8 of hop_codes, because the bands are about 1.14 apart and
  // hop_codes is the step of a hop up.
  assign hop_sum = hop_up ? word_t'({3'b000, integrator}) - word_t'({hop_codes, 4'b0000})
                          : word_t'({3'b000, integrator}) + word_t'({hop_codes, 4'b0000})
                            - word_t'({hop_codes, 1'b0});

  assign hop_low = hop_sum[10:0];

  always_comb begin
    if (hop_sum < 0) integrator_hop = '0;
    else if (hop_sum > word_t'({3'b000, INTEGRATOR_TOP})) integrator_hop = INTEGRATOR_TOP;
    else integrator_hop = hop_low;
  end

  // Rails
  assign near_top = integrator[10:FRACTION] >= 7'(127 - RAIL_MARGIN);
  assign near_bottom = integrator[10:FRACTION] <= 7'(RAIL_MARGIN);
  assign at_rail = (integrator == '0) || (integrator == INTEGRATOR_TOP);

  // Fine decisions on every second edge, the first one on the second edge of the fine gear
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) decide_phase <= 1'b0;
    else decide_phase <= fine && !decide_phase;
  end

  assign decide = fine && decide_phase;

  // DAC codes of the current lock run; sixteen of them are the mean in 7.4 fixed point
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) run_sum <= '0;
    else if (run_start) run_sum <= 11'(dac);
    else run_sum <= run_sum + 11'(dac);
  end

  // Integrator and DAC register
  // The preload sets the fraction to one half so that the first steps either way are equal.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= {DAC_PRESET, 4'b1000};
      dac <= DAC_PRESET;
    end else if (preload) begin
      integrator <= {preload_code, 4'b1000};
      dac <= preload_code;
    end else if (!hold) begin
      if (lock_found) begin
        integrator <= run_sum + 11'(dac);
        dac <= 7'((run_sum + 11'(dac) + 11'd8) >> FRACTION);
      end else if (hop_up || hop_down) begin
        integrator <= integrator_hop;
        dac <= integrator_hop[10:FRACTION];
      end else if (acquire_update || decide) begin
        integrator <= integrator_next;
        dac <= dac_next;
      end
    end
  end

endmodule
