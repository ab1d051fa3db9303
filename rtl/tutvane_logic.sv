// Loop logic of the MDLL, clocked on the buffered reference clk_ref.
//
// After reset the sequencer enables the bias for 16 cycles, holds band and trim at their
// register values (band search and offset trim are not in this version), then enters lock:
// it restarts the divider for one reference cycle on falling edges, turns injection on and
// preloads the integrator from dac_preset. The filter acquires with the eight-tap error, and
// after 16 cycles at counts 4 and 5, both seen, it declares lock and drops to the bang-bang gear.
module tutvane_logic
  import tutvane_pkg::*;
(
    input  logic       rst_n,
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic [8:0] q,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [6:0] dac,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic       bias_en,
    output logic       inj_en,
    output logic       cal,
    output logic       div_rst_n,
    output logic       gate_en,
    output logic       locked,
    output logic [7:0] rdata
);

  logic [1:0] reset_sync;
  logic reset_n;
  state_t state;
  state_t state_next;
  logic [3:0] cycles;
  logic [3:0] cycles_next;
  logic hold;
  logic restart;
  logic gate_off;
  logic [6:0] dac_preset;
  logic [3:0] ki_acq;
  logic [3:0] ki_fine;
  logic [3:0] kp;
  logic [8:0] tdc_word;
  logic [3:0] count;
  logic rail;
  logic lock_found;
  logic run_start;
  logic preload;
  logic run;
  logic acquiring;
  logic in_lock;
  logic lock_lost;

  // clk_div is wired for the band counter and the loss-of-reference detector, which are not
  // in this version, so it has no load yet.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_clk_div;
  assign unused_clk_div = clk_div;
  /* verilator lint_on UNUSEDSIGNAL */

  // Reset synchroniser
  // Assertion is asynchronous, release is on a rising edge of clk_ref.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Register block
  tutvane_registers registers (
      .clk_ref,
      .rst_n(reset_n),
      .addr,
      .wdata,
      .we,
      .state,
      .locked,
      .rail,
      .tdc_word,
      .dac,
      .hold,
      .restart,
      .gate_off,
      .band,
      .dac_preset,
      .trim,
      .ki_acq,
      .ki_fine,
      .kp,
      .rdata
  );

  // Sequencer
  always_comb begin
    state_next = state;
    cycles_next = '0;
    case (state)
      STATE_OFF: state_next = STATE_BIAS;
      STATE_BIAS: begin
        cycles_next = cycles + 1'b1;
        if (cycles == 4'(BIAS_CYCLES - 1)) begin
          state_next = STATE_CALIBRATE;
          cycles_next = '0;
        end
      end
      STATE_CALIBRATE: state_next = STATE_ENTRY;
      STATE_ENTRY: state_next = STATE_SETTLE;
      STATE_SETTLE: begin
        cycles_next = cycles + 1'b1;
        if (cycles == 4'(SETTLE_CYCLES - 1)) begin
          state_next = STATE_ACQUIRE;
          cycles_next = '0;
        end
      end
      STATE_ACQUIRE: if (lock_found) state_next = STATE_LOCKED;
      STATE_LOCKED: if (lock_lost) state_next = STATE_ACQUIRE;
      default: state_next = STATE_OFF;
    endcase
    if (restart && state != STATE_OFF) begin
      state_next = STATE_BIAS;
      cycles_next = '0;
    end
  end

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      state <= STATE_OFF;
      cycles <= '0;
    end else begin
      state <= state_next;
      cycles <= cycles_next;
    end
  end

  // Outputs to the analog side
  // These come from flops so that the standard-cell buffers never see a decode glitch.
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      bias_en <= 1'b0;
      inj_en <= 1'b0;
      locked <= 1'b0;
      gate_en <= 1'b0;
    end else begin
      bias_en <= state_next != STATE_OFF;
      inj_en <= state_next == STATE_ENTRY || state_next == STATE_SETTLE
                || state_next == STATE_ACQUIRE || state_next == STATE_LOCKED;
      locked <= state_next == STATE_LOCKED;
      gate_en <= state_next == STATE_LOCKED && !gate_off;
    end
  end

  // Divider restart on falling edges
  // The divider is also held while the logic is in reset, so it starts from a known state.
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n) div_rst_n <= 1'b0;
    else div_rst_n <= state != STATE_OFF && state != STATE_ENTRY;
  end

  assign cal = 1'b0;

  // Filter and lock detection
  assign preload = state == STATE_OFF || state == STATE_BIAS || state == STATE_CALIBRATE
                   || state == STATE_ENTRY;
  assign acquiring = state == STATE_ACQUIRE;
  assign in_lock = state == STATE_LOCKED;
  assign run = acquiring || in_lock;

  // The updates of the settle step are skipped, because the codes of stops up to the ring's
  // restart on a reference edge, and of the restart edge itself, say nothing about its frequency.
  tutvane_filter filter (
      .clk_ref,
      .rst_n(reset_n),
      .q,
      .preload,
      .run_start,
      .lock_found,
      .run,
      .fine(in_lock),
      .hold,
      .dac_preset,
      .ki_acq,
      .ki_fine,
      .kp,
      .tdc_word,
      .count,
      .rail,
      .dac
  );

  tutvane_lock_detect lock_detect (
      .clk_ref,
      .rst_n(reset_n),
      .acquiring,
      .locked(in_lock),
      .count,
      .rail,
      .lock_found,
      .run_start,
      .lock_lost
  );

endmodule
