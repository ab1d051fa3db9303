// Register presets and sequencer states shared by the logic
package tutvane_pkg;

  // Register addresses
  localparam logic [3:0] ADDR_CONTROL = 4'd0;
  localparam logic [3:0] ADDR_BAND = 4'd1;
  localparam logic [3:0] ADDR_DAC_PRESET = 4'd2;
  localparam logic [3:0] ADDR_TRIM = 4'd3;
  localparam logic [3:0] ADDR_KI_ACQ = 4'd4;
  localparam logic [3:0] ADDR_KI_FINE = 4'd5;
  localparam logic [3:0] ADDR_KP = 4'd6;
  localparam logic [3:0] ADDR_STATUS = 4'd7;
  localparam logic [3:0] ADDR_DAC = 4'd8;
  localparam logic [3:0] ADDR_TDC = 4'd9;

  // Presets
  localparam logic [2:0] BAND_PRESET = 3'd3;
  localparam logic [6:0] DAC_PRESET = 7'd64;
  // Typical-corner trim: it puts the centre flop's threshold where the ring's own edge and the
  // injected reference edge leave the multiplexer together, about 14 ps below mid code.
  localparam logic [3:0] TRIM_PRESET = 4'd6;
  localparam logic [3:0] KI_ACQ_PRESET = 4'd10;
  localparam logic [3:0] KI_FINE_PRESET = 4'd4;
  localparam logic [3:0] KP_PRESET = 4'd0;

  // Sequencer timing in reference cycles
  localparam int BIAS_CYCLES = 16;
  localparam int SETTLE_CYCLES = 3;
  localparam int LOCK_RUN = 16;
  localparam int UNLOCK_RUN = 4;

  typedef enum logic [2:0] {
    STATE_OFF = 3'd0,
    STATE_BIAS = 3'd1,
    STATE_CALIBRATE = 3'd2,
    STATE_ENTRY = 3'd3,
    STATE_SETTLE = 3'd4,
    STATE_ACQUIRE = 3'd5,
    STATE_LOCKED = 3'd6
  } state_t;

endpackage
