// TDC decode and proportional-integral filter driving the DAC code.
//
// We capture the TDC word on the falling edge of clk_ref, half a period after its stop edge,
// and update the integrator and the DAC register on the next rising edge. The latency is exactly
// two reference cycles: the code measured at stop k sets the DAC at rising edge k+1, the ring
// runs on it during cycle k+1, and stop k+2 is the first to see the result.
// Acquisition works on the odd error 2*count - 9 of the eight taps, fine lock on the sign of the
// trimmed centre flop q[4] alone, so the loop dithers across the trimmed threshold. When lock
// is found the integrator is loaded with the mean DAC code of the 16-code lock run, because the
// acquisition gear leaves a limit cycle of a few LSB and the fine gear is too slow to centre it.
module tutvane_filter
  import tutvane_pkg::*;
(
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [8:0] q,
    input  logic       preload,
    input  logic       run_start,
    input  logic       lock_found,
    input  logic       run,
    input  logic       fine,
    input  logic       hold,
    input  logic [6:0] dac_preset,
    input  logic [3:0] ki_acq,
    input  logic [3:0] ki_fine,
    input  logic [3:0] kp,
    output logic [8:0] tdc_word,
    output logic [3:0] count,
    output logic       rail,
    output logic [6:0] dac
);

  // Integrator is 7.4 fixed point, the gains are in 1/16 LSB
  localparam int FRACTION = 4;
  localparam int WIDTH = 13;
  localparam logic [10:0] INTEGRATOR_TOP = '1;

  typedef logic signed [WIDTH-1:0] word_t;

  logic [10:0] integrator;
  logic signed [5:0] error_acquire;
  logic signed [5:0] error;
  logic [3:0] gain;
  word_t integral_sum;
  word_t output_sum;
  word_t output_code;
  logic [10:0] integral_low;
  logic [6:0] output_low;
  logic [10:0] integrator_next;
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

  // Error of the active gear
  assign error_acquire = signed'({1'b0, count, 1'b0}) - 6'sd9;
  assign error = fine ? (tdc_word[4] ? 6'sd1 : -6'sd1) : error_acquire;
  assign gain = fine ? ki_fine : ki_acq;

  // Integral path, saturating at both rails
  assign integral_sum = word_t'({2'b00, integrator}) - word_t'({1'b0, gain}) * word_t'(error);

  assign integral_low = integral_sum[10:0];

  always_comb begin
    if (integral_sum < 0) integrator_next = '0;
    else if (integral_sum > word_t'({2'b00, INTEGRATOR_TOP})) integrator_next = INTEGRATOR_TOP;
    else integrator_next = integral_low;
  end

  // Proportional path on the output only
  assign output_sum = word_t'({2'b00, integrator_next}) - word_t'({1'b0, kp}) * word_t'(error);
  assign output_code = output_sum >>> FRACTION;
  assign output_low = output_code[6:0];

  always_comb begin
    if (output_code < 0) dac_next = '0;
    else if (output_code > word_t'(127)) dac_next = 7'd127;
    else dac_next = output_low;
  end

  assign rail = (integrator == '0) || (integrator == INTEGRATOR_TOP);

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
      integrator <= {dac_preset, 4'b1000};
      dac <= dac_preset;
    end else if (lock_found && !hold) begin
      integrator <= run_sum + 11'(dac);
      dac <= 7'((run_sum + 11'(dac) + 11'd8) >> FRACTION);
    end else if (run && !hold) begin
      integrator <= integrator_next;
      dac <= dac_next;
    end
  end

endmodule
