// Self-checking testbench of tutvane_logic around a cycle-level behavioural plant
`timescale 1ns / 1ps

module tutvane_logic_tb;
  import tutvane_pkg::*;

  // Plant modes
  localparam int PLANT_FORCED = 0;
  localparam int PLANT_FREQUENCY = 1;
  localparam int PLANT_LINEAR = 2;

  logic rst_n = 1'b0;
  logic clk_ref = 1'b0;
  logic clk_div = 1'b0;
  logic [8:0] q = '0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic we = 1'b0;
  logic [6:0] dac;
  logic [2:0] band;
  logic [3:0] trim;
  logic bias_en;
  logic inj_en;
  logic cal;
  logic div_rst_n;
  logic gate_en;
  logic locked;
  logic [7:0] rdata;

  tutvane_logic dut (.*);

  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Reference
  real period_ns = 10.0;
  bit ref_running = 1'b1;
  real last_ref_rise = 0.0;

  always begin
    #(period_ns / 2.0);
    if (ref_running) clk_ref = ~clk_ref;
  end

  always @(posedge clk_ref) last_ref_rise = $realtime;

  // Plant
  // The frequency plant sets the divided frequency against the reference as
  // ratio = ratio_mid * 1.14^(band - 3) * (1 + 0.14 x - 0.02 x^2) with x = (code - 64) / 64,
  // which is concave in the code like the line. The linear plant gives the eight-period error
  // directly as delta (code - centre) + static_error, for the fine gear.
  int plant_mode = PLANT_FORCED;
  real ratio_mid = 1.0;
  int broken_band = -1;
  real delta_ps = 22.0;
  real centre_code = 64.0;
  real static_error_ps = 0.0;
  real tap_ps = 100.0;
  real window_ps = 330.0;
  real trim_step_ps = 7.0;
  real cal_offset_ps = 45.0;
  real cal_noise_ps = 0.0;
  int forced_count = 4;
  bit ring_dead = 1'b0;
  bit forced_garbage = 1'b1;

  real phase_ps = 0.0;
  bit injected_before = 1'b1;
  bit held_before = 1'b0;
  int stop_index = 0;
  real div_shift_ns = 0.0;

  function automatic real ratio_of(input int band_code, input int code);
    real x;
    x = (code - 64) / 64.0;
    return ratio_mid * (1.14 ** (band_code - 3)) * (1.0 + 0.14 * x - 0.02 * x * x);
  endfunction

  function automatic real error_of(input int band_code, input int code);
    if (plant_mode == PLANT_LINEAR) return delta_ps * (code - centre_code) + static_error_ps;
    if (band_code == broken_band) return 2000.0;
    return 1000.0 * period_ns * (1.0 - 1.0 / ratio_of(band_code, code));
  endfunction

  function automatic real centre_threshold_ps(input int trim_code);
    return trim_code * trim_step_ps - cal_offset_ps;
  endfunction

  function automatic logic [8:0] word_of(input real phase, input int trim_code);
    logic [8:0] word;
    for (int tap = 0; tap < 8; tap++)
      word[tap] = tap == 4 ? phase > centre_threshold_ps(trim_code) : phase > (tap - 4) * tap_ps;
    word[8] = word[0];
    return word;
  endfunction

  function automatic logic [8:0] forced_word(input int ones);
    logic [8:0] word;
    word[7:0] = 8'((1 << ones) - 1);
    word[8] = ones > 0;
    return word;
  endfunction

  // TDC, 1 ns after every stop. At the rising edge the band, code, trim and controls still
  // hold the values of the cycle that this stop ends.
  always @(posedge clk_ref) begin
    logic [8:0] word;
    bit held;
    bit restart_edge;
    bit injected;
    real error;
    stop_index++;
    held = div_rst_n === 1'b0;
    restart_edge = held_before && !held;
    error = error_of(int'(band), int'(dac));
    injected = 1'b0;
    if (cal === 1'b1) begin
      word = word_of(cal_noise_ps * ((stop_index % 2) ? 1.0 : -1.0), int'(trim));
      injected = 1'b1;
    end else if (held || restart_edge) begin
      word = '1;
      phase_ps = 0.0;
      injected = 1'b1;
    end else if (inj_en !== 1'b1) begin
      phase_ps = phase_ps + error;
      while (phase_ps > 500.0 * period_ns) phase_ps -= 1000.0 * period_ns;
      while (phase_ps < -500.0 * period_ns) phase_ps += 1000.0 * period_ns;
      word = word_of(phase_ps, int'(trim));
    end else begin
      phase_ps = (injected_before ? 0.0 : phase_ps) + error;
      injected = phase_ps < window_ps && phase_ps > -window_ps;
      word = word_of(phase_ps, int'(trim));
    end
    if (plant_mode == PLANT_FORCED) word = (held || restart_edge) && forced_garbage ? '1 : forced_word(forced_count);
    injected_before = injected;
    held_before = held;
    q <= #1 word;
  end

  // Divided clock
  // It runs while the line is biased and the divider is not held, phase-locked to the
  // reference while injection runs, and at the ring's own rate otherwise.
  function automatic real divided_period();
    if (inj_en === 1'b1 && ref_running) return period_ns;
    return period_ns - error_of(int'(band), int'(dac)) / 1000.0;
  endfunction

  always begin
    wait (bias_en === 1'b1 && div_rst_n === 1'b1 && !ring_dead);
    #(divided_period() / 2.0);
    if (bias_en === 1'b1 && div_rst_n === 1'b1) clk_div = 1'b1;
    #(divided_period() / 2.0);
    clk_div = 1'b0;
    if (div_shift_ns > 0.0) begin
      #(div_shift_ns);
      div_shift_ns = 0.0;
    end
  end

  // Register access
  task automatic write_register(input logic [3:0] where, input logic [7:0] value);
    @(negedge clk_ref);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge clk_ref);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [7:0] value);
    addr = where;
    #1 value = rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #2;
  endtask

  // Returns 2 ns after the edge that enters the wanted state, with the number of edges waited
  task automatic wait_state(input state_t wanted, input int limit, output int taken);
    taken = 0;
    while (dut.state != wanted && taken < limit) begin
      @(posedge clk_ref);
      #1;
      taken++;
    end
    #1;
  endtask

  task automatic start(input real period, input logic [7:0] control);
    rst_n = 1'b0;
    ref_running = 1'b1;
    period_ns = period;
    phase_ps = 0.0;
    injected_before = 1'b1;
    held_before = 1'b0;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;

    // The write lands in the first cycle out of the reset synchroniser, inside the bias step
    @(negedge clk_ref);
    if (control != 8'h00) write_register(ADDR_CONTROL, control);
  endtask

  // Watchers
  // Each records what a case then checks: the DAC codes in lock, the divider restarts in lock
  // entry and any code update that comes at the wrong edge.
  int codes_low = 999;
  int codes_high = -1;
  int locked_cycles = 0;
  bit gate_before_lock = 1'b0;
  bit lor_seen = 1'b0;

  always @(posedge clk_ref) begin
    if (locked === 1'b1) begin
      locked_cycles++;
      if (int'(dac) < codes_low) codes_low = int'(dac);
      if (int'(dac) > codes_high) codes_high = int'(dac);
    end
    if (gate_en === 1'b1 && dut.state != STATE_LOCKED) gate_before_lock = 1'b1;
  end

  always @(posedge dut.lor) lor_seen = 1'b1;

  task automatic clear_watch();
    codes_low = 999;
    codes_high = -1;
    locked_cycles = 0;
    gate_before_lock = 1'b0;
    lor_seen = 1'b0;
  endtask

  // Locked spread of the linear plant, from the code of every locked cycle: the injected period
  // carries 7/8 of the eight-period error and each of the other seven -1/8 of it.
  real spread_high = -1.0e9;
  real spread_low = 1.0e9;
  real locked_error_low = 1.0e9;
  real locked_error_high = -1.0e9;

  always @(posedge clk_ref) begin
    real error;
    if (locked === 1'b1 && plant_mode == PLANT_LINEAR) begin
      error = error_of(int'(band), int'(dac));
      if (7.0 * error / 8.0 > spread_high) spread_high = 7.0 * error / 8.0;
      if (-error / 8.0 > spread_high) spread_high = -error / 8.0;
      if (7.0 * error / 8.0 < spread_low) spread_low = 7.0 * error / 8.0;
      if (-error / 8.0 < spread_low) spread_low = -error / 8.0;
      if (error < locked_error_low) locked_error_low = error;
      if (error > locked_error_high) locked_error_high = error;
    end
  end

  task automatic clear_spread();
    spread_high = -1.0e9;
    spread_low = 1.0e9;
    locked_error_low = 1.0e9;
    locked_error_high = -1.0e9;
  endtask

  // Cases
  int taken;
  logic [7:0] value;
  int expected_band;
  int lock_at;
  int dac_before;
  int integrator_before;
  real lor_periods;
  real lor_worst = 0.0;
  real parked_at;

  // Gains written by the search: each is a constant over the slope count, rounded and clamped to
  // 1..15, and the slope count must match the plant's own within two, since each of its two counts
  // can be off by one.
  task automatic check_gains(input string where);
    int from;
    int counted;
    int fine_expected;
    int scale_expected;
    real plant_counts;
    real step_ps;
    real gain;
    from = int'(dut.band_search.slope_from);
    counted = int'(dut.band_search.slope_high) - int'(dut.band_search.slope_low);
    plant_counts = 128.0 * (ratio_of(int'(band), from + 64) - ratio_of(int'(band), from));
    fine_expected = (int'(FINE_NUMERATOR) + counted / 2) / counted;
    scale_expected = (int'(SCALE_NUMERATORS[10*band+:10]) + counted / 2) / counted;
    if (fine_expected > 15) fine_expected = 15;
    if (fine_expected < int'(KI_FINE_WIDE_MIN) && fine_expected > int'(KI_FINE_HALF))
      fine_expected = int'(KI_FINE_HALF);
    if (fine_expected < 1) fine_expected = 1;
    if (scale_expected > 15) scale_expected = 15;
    step_ps = error_of(int'(band), int'(dut.dac_preset)) - error_of(int'(band), int'(dut.dac_preset) + 1);
    if (step_ps < 0.0) step_ps = -step_ps;
    gain = 2.0 * int'(dut.ki_acq) * int'(dut.scale) / 128.0 * step_ps / tap_ps;
    $display("%s: slope from code %0d, counts %0d (plant %0.1f), ki_fine %0d, scale %0d, ", where, from,
             counted, plant_counts, dut.ki_fine, dut.scale, "acquisition gain %0.3f", gain);
    check(counted > plant_counts - 2.0 && counted < plant_counts + 2.0, "slope count matches the plant");
    check(int'(dut.ki_fine) == fine_expected, "ki_fine from the slope count");
    check(int'(dut.scale) == scale_expected, "kept band's mantissa from the slope count");
  endtask

  task automatic case_registers();
    logic [7:0] patterns[16];
    $display("case registers");
    start(10.0, 8'h00);
    read_register(ADDR_BAND, value);
    check(value[2:0] == BAND_PRESET, "band preset");
    read_register(ADDR_DAC_PRESET, value);
    check(value == 8'(DAC_PRESET), "dac_preset preset");
    read_register(ADDR_TRIM, value);
    check(value == 8'(TRIM_PRESET), "trim preset");
    read_register(ADDR_KI_ACQ, value);
    check(value == 8'(KI_ACQ_PRESET), "ki_acq preset");
    read_register(ADDR_KI_FINE, value);
    check(value == 8'(KI_FINE_PRESET), "ki_fine preset");
    read_register(ADDR_KP, value);
    check(value == {KP_FINE_PRESET, KP_PRESET}, "kp preset");
    read_register(ADDR_SCALE_45, value);
    check(value == SCALE_PRESETS[23:16], "scale preset");
    read_register(ADDR_HOP_CODES, value);
    check(value == 8'(HOP_CODES_PRESET), "hop_codes preset");

    // Every writable register takes a pattern and reads it back, with skip_cal set so that
    // no search writes over them
    patterns[ADDR_CONTROL] = 8'h78;
    patterns[ADDR_BAND] = 8'h05;
    patterns[ADDR_DAC_PRESET] = 8'h5a;
    patterns[ADDR_TRIM] = 8'h09;
    patterns[ADDR_KI_ACQ] = 8'h0c;
    patterns[ADDR_KI_FINE] = 8'h03;
    patterns[ADDR_KP] = 8'h21;
    patterns[ADDR_SCALE_01] = 8'h9a;
    patterns[ADDR_SCALE_23] = 8'h7b;
    patterns[ADDR_SCALE_45] = 8'h6c;
    patterns[ADDR_SCALE_67] = 8'h5d;
    patterns[ADDR_HOP_CODES] = 8'h3e;
    foreach (patterns[index]) begin
      if (index == ADDR_CONTROL || index == ADDR_BAND || index == ADDR_DAC_PRESET
          || index == ADDR_TRIM || index == ADDR_KI_ACQ || index == ADDR_KI_FINE
          || index == ADDR_KP || (index >= ADDR_SCALE_01 && index <= ADDR_HOP_CODES))
        write_register(4'(index), patterns[index]);
    end
    foreach (patterns[index]) begin
      if (index == ADDR_CONTROL || index == ADDR_BAND || index == ADDR_DAC_PRESET
          || index == ADDR_TRIM || index == ADDR_KI_ACQ || index == ADDR_KI_FINE
          || index == ADDR_KP || (index >= ADDR_SCALE_01 && index <= ADDR_HOP_CODES)) begin
        read_register(4'(index), value);
        check(value == patterns[index], $sformatf("register %0d reads back %02h", index, value));
      end
    end
    check(band == 3'd5 && trim == 4'd9, "band and trim outputs follow their registers");
    check(dut.scale == 4'h6, "band 5 takes its own gain mantissa");

    // Writes to the read-only registers change nothing
    write_register(ADDR_STATUS, 8'hff);
    write_register(ADDR_DAC, 8'h11);
    write_register(ADDR_TDC, 8'h22);
    write_register(ADDR_COUNT, 8'h33);
    read_register(ADDR_STATUS, value);
    check(value[5] == 1'b0, "status is read-only");
    foreach (patterns[index]) begin
      if (index == ADDR_CONTROL || index == ADDR_BAND || index == ADDR_DAC_PRESET
          || index == ADDR_TRIM || index == ADDR_KI_ACQ || index == ADDR_KI_FINE
          || index == ADDR_KP || (index >= ADDR_SCALE_01 && index <= ADDR_HOP_CODES)) begin
        read_register(4'(index), value);
        check(value == patterns[index], $sformatf("register %0d kept after read-only writes", index));
      end
    end

    // Restart strobe reads 0 and returns to the bias step
    write_register(ADDR_CONTROL, 8'h0a);
    read_register(ADDR_CONTROL, value);
    check(value == 8'h08, "restart bit reads 0");
    cycles(1);
    check(dut.state == STATE_BIAS, "restart strobe returns to bias");
  endtask

  task automatic case_cold_start(input real period, input real ratio, input int band_wanted,
                                 input string name);
    int bias_cycles;
    int band_cycles;
    int trim_cycles;
    logic [7:0] kept_low;
    logic [7:0] kept_high;
    $display("case cold start, %s", name);
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = ratio;
    broken_band = -1;
    cal_offset_ps = 45.0;
    cal_noise_ps = 0.0;
    clear_watch();
    start(period, 8'h00);

    wait_state(STATE_BIAS, 10, taken);
    wait_state(STATE_BAND, 40, bias_cycles);
    check(bias_cycles == BIAS_CYCLES, $sformatf("bias step of %0d cycles", bias_cycles));
    check(!inj_en && !cal && bias_en, "injection off in band search");
    wait_state(STATE_TRIM, 1200, band_cycles);
    $display("band_search_cycles = %0d", band_cycles);
    check(band_cycles < 1000, "band search ends");
    check(int'(band) == band_wanted, $sformatf("band %0d kept, %0d wanted", band, band_wanted));
    write_register(ADDR_CONTROL, 8'h00);
    read_register(ADDR_COUNT, kept_low);
    write_register(ADDR_CONTROL, 8'h20);
    read_register(ADDR_COUNT, kept_high);
    $display("kept_counts = %0d %0d, dac_preset = %0d", kept_low, kept_high, dut.dac_preset);
    check(kept_low <= 8'd64 && kept_high >= 8'd64, "kept counts bracket 64");
    check(error_of(int'(band), int'(dut.dac_preset)) < 250.0
          && error_of(int'(band), int'(dut.dac_preset)) > -250.0,
          "interpolated preset within 250 ps of the target");

    check_gains("cold start");

    wait_state(STATE_ENTRY, 100, trim_cycles);
    $display("trim_cycles = %0d, trim = %0d", trim_cycles, trim);
    check(int'(trim) == 6, "trim at the largest code with the centre flop early");
    check(centre_threshold_ps(int'(trim)) <= 0.0
          && centre_threshold_ps(int'(trim)) > -trim_step_ps, "trimmed threshold within a step");

    wait_state(STATE_LOCKED, 300, lock_at);
    $display("lock_cycles_from_entry = %0d", lock_at);
    check(locked === 1'b1 && gate_en === 1'b1, "cold start locks");
    check(!gate_before_lock, "gate opens only in lock");
    cycles(100);
    check(codes_high - codes_low <= 1, $sformatf("locked codes %0d to %0d", codes_low, codes_high));
    check(locked === 1'b1 && !lor_seen, "lock held, no false loss of reference");
  endtask

  task automatic case_entry_cadence();
    int restarts;
    int dac_moves;
    int cycle;
    int integrator_then;
    bit wrong_move;
    bit wrong_step;
    $display("case lock-entry cadence");
    plant_mode = PLANT_FORCED;
    forced_count = 3;
    forced_garbage = 1'b1;
    start(10.0, 8'h08);
    wait_state(STATE_ENTRY, 40, taken);

    // Count 3 (ring slow) at every measurement and all ones at held and restart edges. Only
    // the measurements may move the code, so it must only rise, once a frame, by ENTRY_GAIN
    // acquisition steps for e = -3. Nine of them stay clear of the top rail.
    restarts = 0;
    dac_moves = 0;
    wrong_move = 1'b0;
    wrong_step = 1'b0;
    dac_before = int'(dut.code);
    integrator_then = int'(dut.filter.integrator);
    for (cycle = 0; cycle < 30; cycle++) begin
      @(negedge clk_ref);
      #1 if (div_rst_n === 1'b0) restarts++;
      @(posedge clk_ref);
      #2;
      if (int'(dut.code) != dac_before) begin
        dac_moves++;
        if (int'(dut.code) < dac_before) wrong_move = 1'b1;
        if (dut.frame != FRAME_RELEASE) wrong_move = 1'b1;
        if (int'(dut.filter.integrator) - integrator_then != ENTRY_GAIN * int'(dut.filter.integral_size[1]))
          wrong_step = 1'b1;
      end
      dac_before = int'(dut.code);
      integrator_then = int'(dut.filter.integrator);
    end
    $display("entry_restarts = %0d in 30 cycles, dac_moves = %0d, entry_step_sixteenths = %0d", restarts,
             dac_moves, ENTRY_GAIN * int'(dut.filter.integral_size[1]));
    check(restarts == 10, "one divider hold every three cycles");
    check(dac_moves == 9, "one update a frame, none in the first");
    check(!wrong_move, "restart codes never move the DAC, updates only after a hold");
    check(!wrong_step, "each entry update is ENTRY_GAIN acquisition steps");
    check(dut.state == STATE_ENTRY, "no exit on count 3");

    // A measured count of 5 ends the entry after the restart in progress
    forced_count = 5;
    wait_state(STATE_ACQUIRE, 10, taken);
    check(dut.state == STATE_ACQUIRE && taken <= 6, $sformatf("acquire %0d cycles after count 5", taken));
    check(div_rst_n === 1'b1, "divider released in acquisition");
  endtask

  task automatic case_acquisition_gear();
    int step_before;
    int step_at_next;
    int step_after;
    $display("case acquisition sign and latency");
    plant_mode = PLANT_FORCED;
    forced_count = 5;
    start(10.0, 8'h18);
    write_register(ADDR_KI_ACQ, 8'd10);
    write_register(ADDR_SCALE_23, 8'h88);
    wait_state(STATE_ACQUIRE, 40, taken);
    check(dut.state == STATE_ACQUIRE, "skip_entry reaches acquisition");

    // Ring fast moves the code down
    forced_count = 7;
    dac_before = int'(dac);
    cycles(3);
    check(int'(dac) < dac_before, "count 7 moves the DAC down");

    // Latency, the count switched after stop k acts at rising edge k+1
    @(posedge clk_ref);
    #2 integrator_before = int'(dut.filter.integrator);
    forced_count = 2;
    @(posedge clk_ref);
    #2 step_before = int'(dut.filter.integrator) - integrator_before;
    integrator_before = int'(dut.filter.integrator);
    @(posedge clk_ref);
    #2 step_at_next = int'(dut.filter.integrator) - integrator_before;
    integrator_before = int'(dut.filter.integrator);
    @(posedge clk_ref);
    #2 step_after = int'(dut.filter.integrator) - integrator_before;
    $display("steps_sixteenths = %0d %0d %0d", step_before, step_at_next, step_after);
    check(step_before == -10 * 5, "step for count 7");
    check(step_at_next == 10 * 5, "count from stop k acts at rising edge k+1");
    check(step_after == 10 * 5, "step for count 2");

    // Band 3's mantissa of 15 scales the step by 15/8, three cycles after the write
    write_register(ADDR_SCALE_23, {4'd15, 4'd8});
    cycles(3);
    integrator_before = int'(dut.filter.integrator);
    cycles(1);
    check(int'(dut.filter.integrator) - integrator_before == (10 * 15 * 5 + 4) / 8,
          "band 3 mantissa scales the acquisition step");
    write_register(ADDR_SCALE_23, 8'h88);

    // Saturation at both rails, with counts short of full scale so the entry does not restart
    // and well inside the lock time-out
    forced_count = 1;
    cycles(45);
    check(dac == 7'd127 && dut.filter.integrator == 11'h7ff, "high rail");
    forced_count = 7;
    cycles(50);
    check(dac == 7'd0 && dut.filter.integrator == 11'h000, "low rail");

    // Hold freezes the code
    forced_count = 1;
    write_register(ADDR_CONTROL, 8'h19);
    dac_before = int'(dac);
    cycles(10);
    check(int'(dac) == dac_before, "hold freezes the DAC");
    write_register(ADDR_CONTROL, 8'h18);

    // Four codes at full scale send the logic back to lock entry
    forced_count = 8;
    cycles(6);
    check(dut.state == STATE_ENTRY, "saturated acquisition returns to lock entry");
  endtask

  task automatic case_dither(input real delta, input real centre, input real error, input real period);
    real bound;
    real spread;
    int early_moves;
    int port_code;
    bit early_wrong;
    $display("case fine-gear dither, delta %0.0f ps, centre %0.2f, static error %0.1f ps", delta,
             centre, error);
    plant_mode = PLANT_LINEAR;
    delta_ps = delta;
    centre_code = centre;
    static_error_ps = error;
    cal_offset_ps = 0.0;
    trim_step_ps = 7.0;
    clear_watch();
    clear_spread();
    start(period, 8'h08);
    write_register(ADDR_TRIM, 8'd0);
    write_register(ADDR_DAC_PRESET, 8'(int'(centre) - 12));
    wait_state(STATE_LOCKED, 400, taken);
    check(locked === 1'b1, "linear plant locks");
    check(!gate_before_lock, "gate opens only in lock");
    cycles(200);
    spread = spread_high - spread_low;
    bound = 7.0 * delta / 8.0;
    if ((locked_error_low + locked_error_high) / 2.0 + delta / 2.0 > bound)
      bound = (locked_error_low + locked_error_high) / 2.0 + delta / 2.0;
    if (-(locked_error_low + locked_error_high) / 2.0 + delta / 2.0 > bound)
      bound = -(locked_error_low + locked_error_high) / 2.0 + delta / 2.0;
    $display("locked_codes = %0d to %0d over %0d cycles, spread_ps = %0.1f, bound_ps = %0.1f",
             codes_low, codes_high, locked_cycles, spread, bound);
    check(codes_high - codes_low == 1, "two-code dither from the first locked cycle");
    check(spread <= bound + 0.01, "locked spread within max(7 delta / 8, |e| + delta / 2)");

    // Each fine decision reaches the DAC port at the falling edge before the code register
    early_moves = 0;
    early_wrong = 1'b0;
    for (int cycle = 0; cycle < 24; cycle++) begin
      @(negedge clk_ref);
      #1 port_code = int'(dac);
      if (port_code != int'(dut.code)) early_moves++;
      @(posedge clk_ref);
      #2 if (int'(dut.code) != port_code) early_wrong = 1'b1;
    end
    check(early_moves > 0 && !early_wrong, "fine decisions reach the DAC port half a cycle early");
  endtask

  // Every ki_fine with kp_fine at 0 and 1 keeps the dither on two codes
  task automatic case_fine_gains();
    int widest;
    $display("case fine gains, ki_fine 1 to 15 with kp_fine 0 and 1");
    plant_mode = PLANT_LINEAR;
    delta_ps = 31.0;
    static_error_ps = 3.0;
    cal_offset_ps = 0.0;
    widest = 0;
    for (int proportional = 0; proportional < 2; proportional++) begin
      for (int integral = 1; integral < 16; integral++) begin
        centre_code = 50.13 + 0.053 * integral + 0.31 * proportional;
        clear_watch();
        start(10.0, 8'h18);
        write_register(ADDR_TRIM, 8'd0);
        write_register(ADDR_DAC_PRESET, 8'd48);
        write_register(ADDR_KI_FINE, 8'(integral));
        write_register(ADDR_KP, 8'(proportional << 4));
        wait_state(STATE_LOCKED, 300, taken);
        cycles(64);
        check(locked === 1'b1, $sformatf("lock with ki_fine %0d, kp_fine %0d", integral, proportional));
        if (codes_high - codes_low > widest) widest = codes_high - codes_low;
        check(codes_high - codes_low == 1,
              $sformatf("two codes with ki_fine %0d, kp_fine %0d", integral, proportional));
      end
    end
    $display("widest_locked_swing = %0d", widest);
  endtask

  task automatic case_preset_error(input real error, input real delta, input logic [7:0] control);
    int preset;
    $display("case preset %0.0f ps from lock, delta %0.0f ps, control %02h", error, delta, control);
    plant_mode = PLANT_LINEAR;
    delta_ps = delta;
    centre_code = 60.4;
    static_error_ps = 0.0;
    cal_offset_ps = 0.0;
    clear_watch();
    start(10.0, control);
    write_register(ADDR_TRIM, 8'd0);
    preset = int'(centre_code + error / delta);
    write_register(ADDR_DAC_PRESET, 8'(preset));
    wait_state(STATE_ENTRY, 40, taken);
    $display("start_error_ps = %0.0f", error_of(int'(band), preset));
    wait_state(STATE_LOCKED, LOCK_TIMEOUT, lock_at);
    $display("lock_cycles_from_entry = %0d", lock_at);
    check(locked === 1'b1 && !gate_before_lock, "locks from the preset");
    cycles(40);
    check(codes_high - codes_low == 1, "two-code dither");
  endtask

  // skip_cal with gain_count: the preset band is counted for its slope, and band, dac_preset and
  // trim stay as written
  task automatic case_gain_count();
    int band_cycles;
    $display("case skip_cal with gain_count");
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = 0.985;
    broken_band = -1;
    cal_offset_ps = 45.0;
    clear_watch();
    start(10.0, 8'h88);
    write_register(ADDR_BAND, 8'd3);
    write_register(ADDR_DAC_PRESET, 8'(int'(code_at(3, 1.0)) - 10));
    write_register(ADDR_TRIM, 8'd6);
    wait_state(STATE_BAND, 40, taken);
    check(dut.state == STATE_BAND, "gain count runs in the band state");
    wait_state(STATE_ENTRY, 400, band_cycles);
    $display("gain_count_cycles = %0d", band_cycles);
    check(dut.state == STATE_ENTRY && band_cycles < 360, "gain count ends in lock entry, with no trim search");
    check(int'(band) == 3 && int'(dut.dac_preset) == int'(code_at(3, 1.0)) - 10 && int'(trim) == 6,
          "band, dac_preset and trim kept as written");
    check_gains("gain count");
    wait_state(STATE_LOCKED, 300, taken);
    check(locked === 1'b1 && !gate_before_lock, "locks after the gain count");
  endtask

  task automatic case_dead_ring();
    $display("case ring that does not start");
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = 0.985;
    ring_dead = 1'b1;
    start(10.0, 8'h00);
    wait_state(STATE_BAND, 40, taken);
    wait_state(STATE_FAIL, ALIVE_TIMEOUT + 10, taken);
    $display("dead_ring_cycles = %0d", taken);
    check(dut.state == STATE_FAIL && taken <= ALIVE_TIMEOUT + 2, "band search times out with no divided edges");
    ring_dead = 1'b0;
  endtask

  task automatic case_cal_fail_band();
    $display("case band that cannot reach the target");
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = 0.45;
    clear_watch();
    start(10.0, 8'h00);
    wait_state(STATE_FAIL, 1400, taken);
    read_register(ADDR_STATUS, value);
    check(dut.state == STATE_FAIL && value[5] && value[3:0] == 4'(STATE_FAIL), "cal_fail after band search");
    check(!inj_en && !gate_en, "output closed on cal_fail");

    // A ring 2.4 times the reference, free-running in fail, must not look like a lost reference
    ratio_mid = 2.4 / (1.14 ** (int'(band) - 3)) / (1.0 + 0.14 * (int'(dac) - 64) / 64.0
                - 0.02 * ((int'(dac) - 64) / 64.0) ** 2);
    cycles(100);
    check(!lor_seen, "no loss of reference with clk_div at 2.4 times the reference");

    // Restart clears cal_fail
    write_register(ADDR_CONTROL, 8'h02);
    cycles(1);
    check(dut.state == STATE_BIAS && !dut.cal_fail, "restart clears cal_fail");
  endtask

  task automatic case_cal_fail_trim();
    $display("case trim that cannot centre");
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = 0.985;
    cal_offset_ps = 130.0;
    start(10.0, 8'h00);
    wait_state(STATE_FAIL, 1400, taken);
    check(dut.state == STATE_FAIL && dut.cal_fail && int'(trim) == 15, "cal_fail at trim 15");
    cal_offset_ps = 45.0;
  endtask

  task automatic case_trim_half();
    $display("case trim search stops at half ones");
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = 0.985;
    cal_offset_ps = 35.0;
    cal_noise_ps = 2.0;
    start(10.0, 8'h00);
    wait_state(STATE_ENTRY, 1400, taken);
    check(int'(trim) == 5, $sformatf("trim stops at 5 with 8 ones of 16, got %0d", trim));
    cal_noise_ps = 0.0;
    cal_offset_ps = 45.0;
  endtask

  task automatic case_fallback();
    $display("case lock time-out and fallback to the other band");
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = 0.985;
    broken_band = -1;
    clear_watch();
    start(10.0, 8'h00);
    wait_state(STATE_ENTRY, 1400, taken);
    check(int'(band) == 3 && dut.other_ok, "both candidates bracket");

    // Band 3 turns 2 ns fast whatever its code, so its lock entry never fits the window
    broken_band = 3;
    wait_state(STATE_TRIM, LOCK_TIMEOUT + 10, taken);
    $display("timeout_cycles = %0d", taken);
    check(taken == LOCK_TIMEOUT, "time-out after 256 cycles");
    check(int'(band) == 4, "fallback to band 4");
    wait_state(STATE_LOCKED, 400, taken);
    check(locked === 1'b1 && int'(band) == 4, "locks in the other band");

    // With both bands broken the second time-out is cal_fail
    broken_band = -1;
    write_register(ADDR_CONTROL, 8'h02);
    wait_state(STATE_ENTRY, 1400, taken);
    broken_band = 3;
    wait_state(STATE_TRIM, LOCK_TIMEOUT + 10, taken);
    broken_band = 4;
    wait_state(STATE_FAIL, LOCK_TIMEOUT + 200, taken);
    check(dut.state == STATE_FAIL && dut.cal_fail, "cal_fail after both candidates time out");
    broken_band = -1;
  endtask

  // Code of the band at which the plant's ratio equals a given ratio, by bisection
  function automatic real code_at(input int band_code, input real ratio);
    real low;
    real high;
    real middle;
    real x;
    low = -200.0;
    high = 400.0;
    repeat (60) begin
      middle = (low + high) / 2.0;
      x = (middle - 64.0) / 64.0;
      if (ratio_mid * (1.14 ** (band_code - 3)) * (1.0 + 0.14 * x - 0.02 * x * x) < ratio) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  // Watch one hop: injection off from the band change, the gate open throughout, injection back
  // within the hop time-out
  task automatic watch_hop(input int limit, output int free_cycles, output bit gate_dropped);
    free_cycles = 0;
    gate_dropped = 1'b0;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge clk_ref);
      #2;
      if (gate_en !== 1'b1 || locked !== 1'b1) gate_dropped = 1'b1;
      if (inj_en !== 1'b1) free_cycles++;
      if (dut.state == STATE_LOCKED && free_cycles > 0) break;
    end
  endtask

  task automatic case_hop();
    int band_before;
    bit gate_dropped;
    int hops;
    int free_cycles;
    $display("case band hop in lock");
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = 0.985;
    clear_watch();
    start(10.0, 8'h00);
    wait_state(STATE_LOCKED, 1800, taken);
    check(locked === 1'b1, "locked before the drift");
    read_register(ADDR_HOP_CODES, value);
    $display("hop_codes = %0d", value);
    $display("plant_hop_up_from_123 = %0.1f, plant_hop_down_from_4 = %0.1f, plant_target_distance = %0.1f",
             123.0 - code_at(4, ratio_of(3, 123)), code_at(2, ratio_of(3, 4)) - 4.0,
             code_at(3, 1.0) - code_at(4, 1.0));
    band_before = int'(band);
    gate_dropped = 1'b0;
    hops = 0;

    // The ring slows by 0.02 % a cycle, as a hot lock cooling down would
    for (int cycle = 0; cycle < 900 && hops == 0; cycle++) begin
      @(posedge clk_ref);
      ratio_mid = ratio_mid * 0.9998;
      #2;
      if (gate_en !== 1'b1) gate_dropped = 1'b1;
      if (int'(band) != band_before) hops++;
    end
    check(hops == 1 && int'(band) == band_before + 1, "one hop to the next band up");
    check(dut.state == STATE_HOP && inj_en === 1'b0, "the ring runs free from the band change");
    watch_hop(HOP_TIMEOUT, free_cycles, gate_dropped);
    $display("hop_free_cycles = %0d", free_cycles);
    check(dut.state == STATE_LOCKED && inj_en === 1'b1, "injection back after the hop");
    check(!gate_dropped, "output kept through the hop");
    check(int'(dac) < 100, "code moved away from the rail");
    cycles(60);
    check(locked === 1'b1 && gate_en === 1'b1, "lock held after the hop");

    // A hop step far off lands beyond the TDC's range, so the hop counts the divided clock
    write_register(ADDR_HOP_CODES, 8'd20);
    band_before = int'(band);
    hops = 0;
    for (int cycle = 0; cycle < 1500 && hops == 0; cycle++) begin
      @(posedge clk_ref);
      ratio_mid = ratio_mid * 0.9998;
      #2 if (int'(band) != band_before) hops++;
    end
    check(hops == 1 && dut.state == STATE_HOP, "second hop up");
    watch_hop(HOP_TIMEOUT, free_cycles, gate_dropped);
    $display("counted_hop_free_cycles = %0d", free_cycles);
    check(free_cycles > COUNT_WINDOW, "a hop beyond the TDC's range counts the divided clock");
    check(dut.state == STATE_LOCKED && inj_en === 1'b1 && !gate_dropped,
          "counted hop resumes injection with the output kept");

    // A sudden jump out of range is a loss of lock and restarts the band search
    ratio_mid = ratio_mid * 0.7;
    wait_state(STATE_BAND, 20, taken);
    check(dut.state == STATE_BAND && !gate_en, $sformatf("loss of lock after %0d cycles", taken));
    ratio_mid = 0.985;
  endtask

  task automatic stop_reference(input bit high, input real shift_ns, output real periods);
    real free_period;
    // Move the divided clock against the reference, then stop the reference on the wanted level
    @(posedge clk_div);
    div_shift_ns = shift_ns;
    cycles(3);
    if (high) @(posedge clk_ref);
    else @(negedge clk_ref);
    #0.1 ref_running = 1'b0;
    dac_before = int'(dut.code);
    free_period = divided_period();
    wait (gate_en === 1'b0);
    parked_at = $realtime;
    periods = (parked_at - last_ref_rise) / free_period;
  endtask

  task automatic restart_reference();
    @(negedge clk_div);
    #0.3 ref_running = 1'b1;
  endtask

  task automatic case_loss_of_reference(input real period);
    $display("case loss of reference at 16 phases of clk_div, %0.1f ns", period);
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = 0.985;
    clear_watch();
    start(period, 8'h00);
    wait_state(STATE_LOCKED, 1800, taken);
    for (int phase = 0; phase < 32; phase++) begin
      wait_state(STATE_LOCKED, 400, taken);
      check(locked === 1'b1, "locked before the stop");
      cycles(4);
      stop_reference(phase % 2, (phase / 2) * period / 16.0, lor_periods);
      if (lor_periods > lor_worst) lor_worst = lor_periods;
      check(lor_periods >= 2.0 && lor_periods <= 3.51,
            $sformatf("gate_en low %0.2f divided periods after the last edge", lor_periods));
      #(3.0 * period);
      check(gate_en === 1'b0 && locked === 1'b0, "output parked while the reference is away");
      read_register(ADDR_STATUS, value);
      check(value[6] === 1'b1, "lor in status while the reference is away");
      restart_reference();
      wait_state(STATE_LOST, 10, taken);
      read_register(ADDR_STATUS, value);
      check(value[6] && value[3:0] == 4'(STATE_LOST), "lor in status");
      wait_state(STATE_ENTRY, 40, taken);
      check(dut.state == STATE_ENTRY, "a loss in lock resumes at lock entry");
      check(int'(dut.filter.integrator) == dac_before * 16 + 8, "integrator preloaded from the held code");
      check(gate_en === 1'b0, "gate stays closed until relock");
    end
    wait_state(STATE_LOCKED, 400, taken);
    check(locked === 1'b1 && gate_en === 1'b1, "relock after the last loss");
  endtask

  task automatic case_loss_in_calibration();
    $display("case loss of reference during band search");
    plant_mode = PLANT_FREQUENCY;
    ratio_mid = 0.985;
    start(10.0, 8'h00);
    wait_state(STATE_BAND, 40, taken);
    cycles(150);
    @(negedge clk_ref);
    ref_running = 1'b0;
    #(60.0);
    restart_reference();
    wait_state(STATE_LOST, 10, taken);
    check(dut.state == STATE_LOST, "loss seen in band search");
    wait_state(STATE_BIAS, 40, taken);
    check(dut.state == STATE_BIAS && dut.kept_low == 8'd0, "restart from bias with the counts cleared");
    wait_state(STATE_LOCKED, 1800, taken);
    check(locked === 1'b1 && int'(band) == 3, "locks after the restart");
  endtask

  task automatic case_gate_off();
    $display("case gate_off");
    write_register(ADDR_CONTROL, 8'h04);
    cycles(2);
    check(locked === 1'b1 && gate_en === 1'b0, "gate_off closes the gate in lock");
    write_register(ADDR_CONTROL, 8'h00);
    cycles(2);
    check(gate_en === 1'b1, "gate reopens");
  endtask

`ifdef POWER_VCD
  // Activity in lock for the routed logic's power: a cold start at 100 MHz on the frequency plant,
  // then a dump of the locked cycles that follow. The dump starts 2 ns after a rising edge and
  // spans whole reference periods.
  string vcd_file;
  int power_cycles;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "tutvane_logic_tb: no +vcd=FILE");
    if (!$value$plusargs("cycles=%d", power_cycles)) power_cycles = 1000;
    case_cold_start(10.0, 0.985, 3, "100 MHz, both candidates bracket");
    clear_watch();
    $dumpfile(vcd_file);
    $dumpvars(0, dut);

    // Icarus dumps an unpacked array only word by word
    for (int word = 0; word < 9; word++)
      $dumpvars(0, dut.filter.acquire_integrator[word], dut.filter.acquire_dac[word],
                dut.filter.entry_integrator[word], dut.filter.entry_dac[word],
                dut.filter.deadbeat_integrator[word], dut.filter.deadbeat_dac[word],
                dut.filter.walk_integrator[word], dut.filter.walk_dac[word],
                dut.filter.gear_integrator[word], dut.filter.gear_dac[word],
                dut.filter.integrator_at[word], dut.filter.code_at[word]);
    for (int word = 0; word < 8; word++) $dumpvars(0, dut.registers.scales[word]);
    for (int word = 0; word < 5; word++)
      $dumpvars(0, dut.filter.integral_size[word], dut.filter.proportional_size[word],
                dut.filter.total_size[word], dut.filter.entry_size[word], dut.filter.deadbeat_size[word],
                dut.filter.walk_size[word], dut.filter.walk_total[word]);
    for (int word = 0; word < 3; word++) $dumpvars(0, dut.held_code[word]);
    for (int word = 0; word < 2; word++)
      $dumpvars(0, dut.filter.walk_far[word], dut.filter.fine_integrator[word], dut.filter.fine_dac[word],
                dut.filter.integrator_fine[word], dut.filter.code_fine[word], dut.filter.fine_held[word]);
    cycles(power_cycles);
    check(locked_cycles == power_cycles && gate_en === 1'b1 && !lor_seen,
          $sformatf("locked in all %0d dumped cycles", power_cycles));
    $display("vcd_cycles = %0d", power_cycles);
    $display("locked_codes = %0d to %0d", codes_low, codes_high);
    $display("fails = %0d", failures);
    if (failures != 0) $fatal(1, "tutvane_logic_tb: %0d failures", failures);
    $finish;
  end
`else
  initial begin
    case_registers();
    case_cold_start(10.0, 0.985, 3, "100 MHz, both candidates bracket");
    case_gate_off();
    case_cold_start(13.333, 0.90, 4, "75 MHz, the neighbour brackets");
    case_entry_cadence();
    case_acquisition_gear();
    case_dither(22.0, 50.37, 6.0, 10.0);
    case_dither(22.0, 70.81, -9.0, 10.0);
    case_dither(31.0, 50.62, 4.0, 10.0);
    case_dither(31.0, 41.15, -12.0, 13.333);
    case_fine_gains();
    case_preset_error(300.0, 22.0, 8'h08);
    case_preset_error(-300.0, 22.0, 8'h08);
    case_preset_error(1000.0, 22.0, 8'h08);
    case_preset_error(-1000.0, 31.0, 8'h08);
    case_preset_error(250.0, 22.0, 8'h18);
    case_preset_error(-250.0, 31.0, 8'h18);
    case_gain_count();
    case_cal_fail_band();
    case_dead_ring();
    case_cal_fail_trim();
    case_trim_half();
    case_fallback();
    case_hop();
    case_loss_of_reference(10.0);
    case_loss_of_reference(13.333);
    case_loss_in_calibration();

    $display("lor_periods = %0.2f", lor_worst);
    $display("fails = %0d", failures);
    if (failures != 0) $fatal(1, "tutvane_logic_tb: %0d failures", failures);
    $finish;
  end
`endif

  // Watchdog by cycle count
  initial begin
    repeat (400000) @(posedge clk_div or posedge clk_ref);
    $display("fails = %0d", failures + 1);
    $fatal(1, "tutvane_logic_tb: watchdog");
  end

endmodule
