// Register map, presets, sequencer states and timing of the loop logic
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
  localparam logic [3:0] ADDR_SCALE_01 = 4'd10;
  localparam logic [3:0] ADDR_SCALE_23 = 4'd11;
  localparam logic [3:0] ADDR_SCALE_45 = 4'd12;
  localparam logic [3:0] ADDR_SCALE_67 = 4'd13;
  localparam logic [3:0] ADDR_HOP_CODES = 4'd14;
  localparam logic [3:0] ADDR_COUNT = 4'd15;

  // Control bits
  localparam int CONTROL_HOLD = 0;
  localparam int CONTROL_RESTART = 1;
  localparam int CONTROL_GATE_OFF = 2;
  localparam int CONTROL_SKIP_CAL = 3;
  localparam int CONTROL_SKIP_ENTRY = 4;
  localparam int CONTROL_GAIN_COUNT = 7;

  // Presets
  localparam logic [2:0] BAND_PRESET = 3'd3;
  localparam logic [6:0] DAC_PRESET = 7'd64;
  // Typical-corner trim, for a start with skip_cal: it puts the centre flop's threshold where the
  // ring's own edge and the injected reference edge leave the multiplexer together.
  localparam logic [3:0] TRIM_PRESET = 4'd6;
  localparam logic [3:0] KI_ACQ_PRESET = 4'd10;
  localparam logic [3:0] KI_FINE_PRESET = 4'd15;
  localparam logic [3:0] KP_PRESET = 4'd0;
  localparam logic [3:0] KP_FINE_PRESET = 4'd0;
  // The gain presets are what the band search sets at the typical corner, for a start with skip_cal.
  // The tap follows the lock current, which is proportional to the band's capacitance at a given
  // frequency, so the acquisition mantissa rises by the band ratio of about 1.14 from band to band.
  // Packed with band 0 in the lowest nibble.
  localparam logic [31:0] SCALE_PRESETS = {4'd12, 4'd11, 4'd9, 4'd8, 4'd7, 4'd6, 4'd6, 4'd5};
  localparam logic [6:0] HOP_CODES_PRESET = 7'd64;

  // Sequencer timing in reference cycles
  // The DAC's bias settles within 110 ns of bias_en at every corner (ss_hot the slowest), and the
  // first lock-entry measurement starts two cycles after the bias step, 140 ns after bias_en at
  // 100 MHz.
  localparam int BIAS_CYCLES = 12;
  localparam int LOCK_RUN = 8;
  localparam int LOCK_CROSSINGS = 2;
  localparam int FINE_RUN = 16;
  localparam int UNLOCK_RUN = 4;
  localparam int LOCK_TIMEOUT = 256;
  localparam int REFERENCE_BACK = 8;
  localparam int HOP_HOLDOFF = 32;
  localparam int HOP_TIMEOUT = 256;
  localparam int RAIL_MARGIN = 16;
  // The DAC step grows toward code 0, where the ring's current is least, so a band is left well
  // before the bottom rail.
  localparam int RAIL_BOTTOM = 8;

  // Band search
  localparam int COUNT_WINDOW = 64;
  localparam int COUNT_SETTLE = 8;
  localparam int ALIVE_TIMEOUT = 64;
  localparam logic [7:0] COUNT_TARGET = 8'd64;
  localparam logic [6:0] CODE_MID = 7'd64;
  localparam logic [6:0] CODE_LOW = 7'd16;
  localparam logic [6:0] CODE_HIGH = 7'd112;

  // Slope of the kept band, counted 32 codes either side of its lock code over 128 cycles. The count
  // difference is about 8192 times the band's relative slope a code, and ki_fine and the kept band's
  // mantissa are each a numerator below over it. The presets above are their values at a
  // difference of about 12, the typical corner's.
  localparam int SLOPE_WINDOW = 128;
  localparam logic [7:0] SLOPE_TARGET = 8'd128;
  localparam logic [6:0] SLOPE_HALF_SPAN = 7'd32;
  localparam logic [6:0] SLOPE_LOW_LIMIT = 7'd63;
  localparam logic [9:0] FINE_NUMERATOR = 10'd212;
  // 212/Δc is a fine step of about 21 ps of eight-period error. A step above half a code can walk
  // over three codes, about two codes of error, so it is kept only from 13 up, where a code is below
  // about 27 ps. From 9 to 12 the search writes 8, half a code, and the dither stays on two codes.
  localparam logic [3:0] KI_FINE_HALF = 4'd8;
  localparam logic [3:0] KI_FINE_WIDE_MIN = 4'd13;
  localparam logic [7:0] SLOPE_DEFAULT = 8'd26;
  localparam logic [79:0] SCALE_NUMERATORS = {10'd145, 10'd127, 10'd112, 10'd98, 10'd86, 10'd75,
                                               10'd66, 10'd58};

  // Trim search
  localparam int TRIM_SAMPLES = 16;

  // Lock-entry update in acquisition steps. A frame measures the code in force with no latency,
  // so its loop gain is this factor times the acquisition gain (0.13 to 0.29), which stays below
  // one and never overshoots.
  localparam int ENTRY_GAIN = 3;

  typedef enum logic [3:0] {
    STATE_OFF = 4'd0,
    STATE_BIAS = 4'd1,
    STATE_BAND = 4'd2,
    STATE_TRIM = 4'd3,
    STATE_ENTRY = 4'd4,
    STATE_ACQUIRE = 4'd5,
    STATE_FINE = 4'd6,
    STATE_LOCKED = 4'd7,
    STATE_LOST = 4'd8,
    STATE_FAIL = 4'd9,
    STATE_HOP = 4'd10
  } state_t;

  // Lock-entry frame, one restart every three reference edges
  typedef enum logic [1:0] {
    FRAME_HOLD = 2'd0,
    FRAME_RELEASE = 2'd1,
    FRAME_WAIT = 2'd2
  } frame_t;

endpackage
