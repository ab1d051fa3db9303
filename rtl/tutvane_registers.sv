// Register block on clk_ref
module tutvane_registers
  import tutvane_pkg::*;
(
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  state_t     state,
    input  logic       locked,
    input  logic       rail,
    input  logic [8:0] tdc_word,
    input  logic [6:0] dac,
    output logic       hold,
    output logic       restart,
    output logic       gate_off,
    output logic [2:0] band,
    output logic [6:0] dac_preset,
    output logic [3:0] trim,
    output logic [3:0] ki_acq,
    output logic [3:0] ki_fine,
    output logic [3:0] kp,
    output logic [7:0] rdata
);

  logic [7:0] status;
  logic [7:0] taps;

  // No register is eight bits wide
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_wdata;
  assign unused_wdata = wdata[7];
  /* verilator lint_on UNUSEDSIGNAL */

  // Writable registers
  // Control bit 1 is a strobe that restarts the sequence; it is never stored and reads as 0.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      hold <= 1'b0;
      restart <= 1'b0;
      gate_off <= 1'b0;
      band <= BAND_PRESET;
      dac_preset <= DAC_PRESET;
      trim <= TRIM_PRESET;
      ki_acq <= KI_ACQ_PRESET;
      ki_fine <= KI_FINE_PRESET;
      kp <= KP_PRESET;
    end else begin
      restart <= we && (addr == ADDR_CONTROL) && wdata[1];
      if (we) begin
        case (addr)
          ADDR_CONTROL: {gate_off, hold} <= {wdata[2], wdata[0]};
          ADDR_BAND: band <= wdata[2:0];
          ADDR_DAC_PRESET: dac_preset <= wdata[6:0];
          ADDR_TRIM: trim <= wdata[3:0];
          ADDR_KI_ACQ: ki_acq <= wdata[3:0];
          ADDR_KI_FINE: ki_fine <= wdata[3:0];
          ADDR_KP: kp <= wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  // Read back
  assign status = {2'b00, rail, tdc_word[8], locked, state};
  assign taps = tdc_word[7:0];

  always_comb begin
    case (addr)
      ADDR_CONTROL: rdata = {5'd0, gate_off, 1'b0, hold};
      ADDR_BAND: rdata = {5'd0, band};
      ADDR_DAC_PRESET: rdata = {1'b0, dac_preset};
      ADDR_TRIM: rdata = {4'd0, trim};
      ADDR_KI_ACQ: rdata = {4'd0, ki_acq};
      ADDR_KI_FINE: rdata = {4'd0, ki_fine};
      ADDR_KP: rdata = {4'd0, kp};
      ADDR_STATUS: rdata = status;
      ADDR_DAC: rdata = {1'b0, dac};
      ADDR_TDC: rdata = taps;
      default: rdata = 8'd0;
    endcase
  end

endmodule
