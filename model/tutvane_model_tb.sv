`timescale 1ps / 1fs

// Testbench of the real-number model around the loop logic: one case a run, chosen by +case=.
// Every failed check prints a FAIL line and counts in `fails`, which ends the run's output.
module tutvane_model_tb;

  logic rst_n = 1'b0;
  logic we = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic [7:0] rdata;
  logic [6:0] dac;
  logic [2:0] band;
  logic [3:0] trim;
  logic bias_en;
  logic inj_en;
  logic cal;
  logic div_rst_n;
  logic gate_en;
  logic locked;
  logic clk_ref;
  logic clk_div;
  logic clk_out;
  logic [8:0] q;

  tutvane_logic logic_core (
      .rst_n,
      .clk_ref,
      .clk_div,
      .q,
      .addr,
      .wdata,
      .we,
      .dac,
      .band,
      .trim,
      .bias_en,
      .inj_en,
      .cal,
      .div_rst_n,
      .gate_en,
      .locked,
      .rdata
  );

  tutvane_analog model (
      .dac,
      .band,
      .trim,
      .bias_en,
      .inj_en,
      .cal,
      .div_rst_n,
      .gate_en,
      .clk_ref,
      .clk_div,
      .q,
      .clk_out
  );

  int fails = 0;
  string case_name;
  string parameter_file;
  string log_name;
  int log_file = 0;
  real ref_mhz = 100.0;
  real output_period_ps;

  // Checks
  task automatic check(input logic condition, input string message);
    if (!condition) begin
      fails++;
      $display("FAIL %0.3f us: %s", $realtime * 1.0e-6, message);
      $display("  state %0d band %0d dac %0d inj %0b gate %0b locked %0b ref %0b stopped %0b", rdata[3:0],
               band, dac, inj_en, gate_en, locked, model.reference, model.ref_stopped);
    end
  endtask

  // Output pulses
  // A reset stops the ring with the gate's flops as they were, so clk_out can hold its level and
  // show a short first pulse when the ring restarts. Pulses are judged from lock entry on, and the
  // leftover ones are counted apart.
  real min_pulse_pct = 45.0;
  real out_edge_ps = 0.0;
  real narrowest_pct = 100.0;
  int narrow_pulses = 0;
  logic pulse_check = 1'b1;
  int leftover_pulses = 0;
  always @(posedge inj_en) pulse_check = 1'b1;
  always @(clk_out) begin
    real width_pct;
    width_pct = 100.0 * ($realtime - out_edge_ps) / output_period_ps;
    if (out_edge_ps > 0.0 && width_pct < min_pulse_pct) begin
      if (!pulse_check) leftover_pulses++;
      else begin
        narrow_pulses++;
        if (narrow_pulses <= 5) check(1'b0, $sformatf("clk_out pulse of %.1f %% of the period", width_pct));
      end
    end
    if (pulse_check && out_edge_ps > 0.0 && width_pct < narrowest_pct) narrowest_pct = width_pct;
    out_edge_ps = $realtime;
  end

  // Per-cycle log for the measurements in sim/model.py
  // A cycle belongs to the segment in force when its stop came, not when it is logged.
  int segment = 0;
  int segment_before = 0;
  real segment_from_ps = 0.0;
  task automatic start_segment(input int index);
    segment_before = segment;
    segment = index;
    segment_from_ps = $realtime;
  endtask

  always @(model.cycle_count) begin
    if (log_file != 0)
      $fdisplay(log_file, "%0d %0d %.3f %.3f %.3f %0d %0d %0d %0d %0d", model.cycle_count,
                model.cycle_stop_ps > segment_from_ps ? segment : segment_before,
                model.cycle_stop_ps, model.cycle_period_ps, model.cycle_error_ps, dac, band, trim,
                locked, gate_en);
  end

  // Register port
  // Writes go out on clk_ref's falling edge, and the status register sits on the read port between them.
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk_ref);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge clk_ref);
    we = 1'b0;
    addr = tutvane_pkg::ADDR_STATUS;
  endtask

  function automatic logic cal_fail();
    return addr == tutvane_pkg::ADDR_STATUS && rdata[5];
  endfunction

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk_ref);
  endtask

  // Waits for lock; returns the time in us, or a negative number after timeout_us
  task automatic wait_lock(input real timeout_us, output real lock_at_us);
    real limit;
    limit = $realtime + timeout_us * 1.0e6;
    lock_at_us = -1.0;
    while ($realtime < limit && !locked) #(1000.0);
    if (locked) lock_at_us = $realtime * 1.0e-6;
  endtask

  // Presets from the command line; a preset band starts with skip_cal, and gain_count sets the gains
  // from the band's own slope as a cold start would
  int preset_band = -1;
  int preset_code = -1;
  int preset_trim = -1;
  int skip_entry = 0;
  int expect_trim = -1;

  // Gain registers from the command line (+ki_acq, +ki_fine, +kp, +scale_01 to +scale_67)
  task automatic write_gains();
    int value;
    if ($value$plusargs("ki_acq=%d", value)) write_register(tutvane_pkg::ADDR_KI_ACQ, 8'(value));
    if ($value$plusargs("ki_fine=%d", value)) write_register(tutvane_pkg::ADDR_KI_FINE, 8'(value));
    if ($value$plusargs("kp=%d", value)) write_register(tutvane_pkg::ADDR_KP, 8'(value));
    if ($value$plusargs("scale_01=%d", value)) write_register(tutvane_pkg::ADDR_SCALE_01, 8'(value));
    if ($value$plusargs("scale_23=%d", value)) write_register(tutvane_pkg::ADDR_SCALE_23, 8'(value));
    if ($value$plusargs("scale_45=%d", value)) write_register(tutvane_pkg::ADDR_SCALE_45, 8'(value));
    if ($value$plusargs("scale_67=%d", value)) write_register(tutvane_pkg::ADDR_SCALE_67, 8'(value));
  endtask

  task automatic start_logic(input logic presets);
    pulse_check = 1'b0;
    rst_n = 1'b0;
    addr = tutvane_pkg::ADDR_STATUS;
    #(3.0 * model.ref_period_ps);
    rst_n = 1'b1;
    wait_cycles(3);
    write_gains();
    if (presets) begin
      write_register(tutvane_pkg::ADDR_CONTROL, 8'(skip_entry ? 8'h98 : 8'h88));
      write_register(tutvane_pkg::ADDR_BAND, 8'(preset_band));
      write_register(tutvane_pkg::ADDR_DAC_PRESET, 8'(preset_code));
      write_register(tutvane_pkg::ADDR_TRIM, 8'(preset_trim));
    end
  endtask

  // Lock, checked for 64 cycles: the eight-period error stays inside a few DAC steps and the
  // gate opens only with lock.
  real lock_error_ps = 60.0;
  task automatic check_locked(input string where);
    real worst;
    worst = 0.0;
    repeat (64) begin
      @(model.cycle_count);
      if (model.cycle_error_ps > worst) worst = model.cycle_error_ps;
      if (-model.cycle_error_ps > worst) worst = -model.cycle_error_ps;
      check(locked && gate_en, $sformatf("%s: lock or gate lost", where));
    end
    check(worst <= lock_error_ps, $sformatf("%s: eight-period error up to %.1f ps in lock", where, worst));
  endtask

  always @(posedge gate_en) check(locked, "gate_en rose without lock");

  task automatic lock_from_preset(output real lock_us);
    real entry_us;
    real lock_at_us;
    start_logic(1'b1);
    wait (inj_en);
    entry_us = $realtime * 1.0e-6;
    wait_lock(20.0, lock_at_us);
    lock_us = lock_at_us < 0.0 ? -1.0 : lock_at_us - entry_us;
    check(lock_us >= 0.0, "no lock within 20 us of lock entry");
  endtask

  // Cold start: bias, band search, trim search, lock entry and lock
  task automatic cold_start(output real lock_at_us);
    real start_us;
    real target_mhz;
    int kept;
    start_logic(1'b0);
    start_us = $realtime * 1.0e-6;
    wait_lock(40.0, lock_at_us);
    check(lock_at_us >= 0.0, "cold start: no lock within 40 us");
    check(!cal_fail(), "cold start: cal_fail");
    if (lock_at_us < 0.0) return;
    lock_at_us -= start_us;
    kept = int'(band);
    target_mhz = 8.0 * ref_mhz;
    show_gains();
    check(model.line_mhz[kept*128] < target_mhz && target_mhz < model.line_mhz[kept*128+127],
          $sformatf("cold start: band %0d does not reach %.1f MHz", kept, target_mhz));
    if (expect_trim >= 0)
      check(int'(trim) >= expect_trim - 1 && int'(trim) <= expect_trim,
            $sformatf("cold start: trim %0d, the centre flop turns at %0d", trim, expect_trim));
    check_locked("cold start");
  endtask

  task automatic case_cold();
    real lock_at_us;
    cold_start(lock_at_us);
    if (lock_at_us >= 0.0) $display("cold_us = %.3f", lock_at_us);
    $display("cold_band = %0d", band);
    $display("cold_trim = %0d", trim);
  endtask

  // Gains that the logic set, and the acquisition gain they give at the locked code: the code
  // moves by ki_acq * scale / 128 for one unit of 2 count - 9, which is half a mean tap.
  task automatic show_gains();
    real step_ps;
    real tap_ps;
    step_ps = model.error_at(int'(band), int'(dac)) - model.error_at(int'(band), int'(dac) + 1);
    tap_ps = (model.tdc_threshold_ps[7] - model.tdc_threshold_ps[0]) / 7.0;
    $display("gains: band %0d code %0d ki_fine %0d ki_acq %0d scale %0d, dac_step_ps = %.1f, tap_ps = %.1f",
             band, dac, logic_core.ki_fine, logic_core.ki_acq, logic_core.scale, step_ps, tap_ps);
    $display("acquisition_gain = %.3f", 2.0 * logic_core.ki_acq * logic_core.scale / 128.0 * step_ps / tap_ps);
  endtask

  task automatic case_preset();
    real lock_us;
    lock_from_preset(lock_us);
    if (lock_us >= 0.0) $display("lock_us = %.3f", lock_us);
    check_locked("preset");
    show_gains();
  endtask

  // Loss of lock: the reference slows by 5 %, beyond what the fine gear follows, and stays inside
  // the 75 to 100 MHz range
  task automatic case_relock();
    real lock_at_us;
    real lost_us;
    cold_start(lock_at_us);
    if (lock_at_us < 0.0) return;
    @(negedge clk_ref);
    model.ref_period_ps = model.ref_period_ps * 1.05;
    output_period_ps = model.ref_period_ps / 8.0;
    lost_us = $realtime * 1.0e-6;
    wait_cycles(16);
    check(!locked && !gate_en, "relock: lock still held 16 cycles after a 5 % step");
    wait_lock(40.0, lock_at_us);
    check(lock_at_us >= 0.0, "relock: no lock within 40 us");
    check(!cal_fail(), "relock: cal_fail");
    if (lock_at_us >= 0.0) begin
      $display("relock_us = %.3f", lock_at_us - lost_us);
      check_locked("relock");
    end
  endtask

  // Loss of reference at 16 phases of clk_div: the output parks low and the ring keeps running
  real div_rise_ps = 0.0;
  real div_period_ps = 0.0;
  always @(posedge clk_div) begin
    div_period_ps = $realtime - div_rise_ps;
    div_rise_ps = $realtime;
  end
  real out_fall_ps = 0.0;
  always @(negedge clk_out) out_fall_ps = $realtime;
  int divided_edges = 0;
  always @(posedge clk_div) divided_edges++;

  int lor_level = -1;
  task automatic case_lor();
    int level;
    real lock_at_us;
    real stop_ps;
    real divided_ps;
    real periods;
    int edges_before;
    real lock_us;
    level = lor_level;
    if (level < 0 && !$value$plusargs("level=%d", level)) level = 0;
    lock_from_preset(lock_us);
    if (lock_us < 0.0) return;
    wait_cycles(32);

    // A reference cut short inside the window is injected as it comes, so the output can carry
    // one short period before it parks. Only a runt, narrower than a line stage, fails here.
    min_pulse_pct = 10.0;
    for (int phase = 0; phase < 16; phase++) begin
      @(posedge clk_div);
      divided_ps = div_period_ps;
      stop_ps = $realtime + (real'(phase) + 0.5) / 16.0 * divided_ps;
      model.ref_stop_level = level[0];
      model.ref_stop_ps = stop_ps;
      #(stop_ps - $realtime + 20.0 * divided_ps);
      edges_before = divided_edges;
      #(10.0 * divided_ps);
      check(divided_edges - edges_before >= 8, $sformatf("lor phase %0d: clk_div stopped with the reference", phase));
      check(!clk_out && $realtime - out_fall_ps > 10.0 * divided_ps,
            $sformatf("lor phase %0d: clk_out not parked low", phase));
      periods = (out_fall_ps - model.ref_last_edge_ps) / divided_ps;
      $display("lor_event %0d %.1f %0d %.3f %.3f %.3f", level, ref_mhz, phase, model.ref_last_edge_ps, out_fall_ps,
               divided_ps);
      check(periods >= 1.0 && periods <= 4.0,
            $sformatf("lor phase %0d: output parked %.2f divided periods after the last reference edge",
                      phase, periods));
      model.ref_resume_ps = $realtime + 100.0;
      wait_lock(20.0, lock_at_us);
      check(lock_at_us >= 0.0, $sformatf("lor phase %0d: no relock within 20 us", phase));
      if (lock_at_us < 0.0) break;
      wait_cycles(16);
    end
  endtask

  // Supply and temperature ramp from the corner to the far extreme, in lock
  task automatic case_ramp();
    real lock_at_us;
    real ramp_us;
    int steps;
    int hops;
    logic lost;
    logic [2:0] band_before;
    if (!$value$plusargs("ramp_us=%f", ramp_us)) ramp_us = 40.0;
    cold_start(lock_at_us);
    if (lock_at_us < 0.0) return;
    hops = 0;
    band_before = band;
    steps = int'(ramp_us * 10.0);
    lost = 1'b0;
    for (int index = 1; index <= steps; index++) begin
      #(100000.0);
      model.environment = real'(index) / real'(steps);
      if (!lost) check(locked && gate_en, $sformatf("ramp: lock or gate lost at %.2f of the ramp, band %0d",
                                                    model.environment, band));
      lost = lost || !(locked && gate_en);
      if (band != band_before) hops++;
      band_before = band;
    end
    if (!lost) check_locked("ramp end");
    $display("ramp_hops = %0d", hops);
  endtask

  // Logic bench: every case below in one run, each from reset

  // Fixed-seed generator for the divider phase at lock entry
  int unsigned random_state = 32'd20261;
  function automatic int next_random(input int range);
    random_state = random_state * 32'd1103515245 + 32'd12345;
    return int'((random_state >> 16) % range);
  endfunction

  task automatic set_reference(input real mhz);
    ref_mhz = mhz;
    model.ref_period_ps = 1.0e6 / mhz;
    output_period_ps = model.ref_period_ps / 8.0;
    model.ref_step_ps = 0.0;
    model.mod_amplitude_ps = 0.0;
    model.environment = 0.0;
    min_pulse_pct = 45.0;
  endtask

  // Band that the logic's search keeps: of the bands whose codes 16 and 112 bracket the target,
  // one whose lock code is not on the flat top (above code 96 on the chord), and of those the one
  // that brackets most evenly
  function automatic int kept_band_for(input real target_mhz);
    int kept;
    logic kept_top;
    real low;
    real high;
    real balance;
    real best;
    logic top;
    kept = -1;
    kept_top = 1'b1;
    best = 1.0e30;
    for (int band_index = 0; band_index < 8; band_index++) begin
      low = model.frequency_mhz(3'(band_index), 7'd16);
      high = model.frequency_mhz(3'(band_index), 7'd112);
      if (low <= target_mhz && high >= target_mhz) begin
        top = 6.0 * (target_mhz - low) > 5.0 * (high - low);
        balance = low + high - 2.0 * target_mhz;
        if (balance < 0.0) balance = -balance;
        if ((kept_top && !top) || (top == kept_top && balance < best)) begin
          best = balance;
          kept = band_index;
          kept_top = top;
        end
      end
    end
    return kept;
  endfunction

  // Presets early and late, the divider at a random count when lock entry starts
  task automatic case_preset_error(input real error_ps);
    int phase;
    real lock_us;
    preset_band = kept_band_for(8.0 * ref_mhz);
    preset_code = model.code_for_error(preset_band, error_ps);
    preset_trim = model.trim_turn() - 1;
    check(model.error_at(preset_band, preset_code) - error_ps < 60.0
          && error_ps - model.error_at(preset_band, preset_code) < 60.0,
          $sformatf("preset %.0f ps: band %0d reaches only %.0f ps", error_ps, preset_band,
                    model.error_at(preset_band, preset_code)));
    phase = next_random(8);
    fork
      begin
        wait (inj_en);
        model.edges = phase;
      end
    join_none
    lock_from_preset(lock_us);
    $display("preset %.0f ps, divider at %0d: lock_us = %.3f", error_ps, phase, lock_us);
    if (lock_us >= 0.0) check_locked($sformatf("preset %.0f ps", error_ps));
  endtask

  // Calibration that can't succeed: no band reaches the target, or the trim can't centre
  task automatic expect_cal_fail(input string what);
    real limit;
    limit = $realtime + 40.0e6;
    start_logic(1'b0);
    while ($realtime < limit && !cal_fail()) #(1000.0);
    check(cal_fail(), $sformatf("%s: no cal_fail within 40 us", what));
    check(!locked && !gate_en, $sformatf("%s: locked or gate open", what));
    $display("%s: cal_fail = %0d", what, cal_fail());
  endtask

  task automatic case_band_unreachable();
    real saved[1024];
    for (int entry = 0; entry < 1024; entry++) begin
      saved[entry] = model.line_mhz[entry];
      model.line_mhz[entry] = 0.6 * saved[entry];
    end
    expect_cal_fail("no band reaches the target");
    for (int entry = 0; entry < 1024; entry++) model.line_mhz[entry] = saved[entry];
  endtask

  task automatic case_trim_unreachable();
    real saved;
    saved = model.cal_skew_ps;
    model.cal_skew_ps = saved + 300.0;
    expect_cal_fail("trim can't centre");
    model.cal_skew_ps = saved;
  endtask

  // Loss of reference in the band search or the trim search, for 2 us
  task automatic case_lor_calibration(input int state_code, input string what);
    real lock_at_us;
    real limit;
    start_logic(1'b0);
    limit = $realtime + 20.0e6;
    while ($realtime < limit && rdata[3:0] != 4'(state_code)) @(posedge clk_ref);
    check(rdata[3:0] == 4'(state_code), $sformatf("lor in %s: state never reached", what));
    if (rdata[3:0] != 4'(state_code)) return;
    wait_cycles(20);
    model.ref_stop_level = 1'b0;
    model.ref_stop_ps = $realtime + 100.0;
    #(2.0e6);
    check(!clk_out, $sformatf("lor in %s: clk_out high", what));
    model.ref_resume_ps = $realtime + 100.0;
    wait_lock(40.0, lock_at_us);
    check(lock_at_us >= 0.0, $sformatf("lor in %s: no lock within 40 us of the reference's return", what));
    check(!cal_fail(), $sformatf("lor in %s: cal_fail", what));
    if (lock_at_us >= 0.0) check_locked($sformatf("lor in %s", what));
  endtask

  task automatic run_logic_bench();
    real values[4];
    values = '{-1000.0, -300.0, 300.0, 1000.0};
    foreach (values[index]) begin
      set_reference(100.0);
      case_preset_error(values[index]);
    end
    set_reference(100.0);
    case_band_unreachable();
    set_reference(100.0);
    case_trim_unreachable();
    set_reference(100.0);
    case_lor_calibration(2, "band search");
    set_reference(100.0);
    case_lor_calibration(3, "trim search");
    for (int index = 0; index < 2; index++) begin
      set_reference(index == 0 ? 75.0 : 100.0);
      case_cold();
      for (int level = 0; level < 2; level++) begin
        set_reference(index == 0 ? 75.0 : 100.0);
        preset_band = kept_band_for(8.0 * ref_mhz);
        preset_code = model.code_for_error(preset_band, 0.0);
        preset_trim = model.trim_turn() - 1;
        lor_level = level;
        case_lor();
      end
    end
    set_reference(100.0);
    case_relock();
  endtask

  task automatic case_step();
    real step_ps;
    real lock_us;
    if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 300.0;
    lock_from_preset(lock_us);
    if (lock_us < 0.0) return;
    wait_cycles(48);
    @(negedge clk_ref);
    start_segment(1);
    model.ref_step_ps = step_ps;
    wait_cycles(48);
    check(locked, "lock lost after the phase step");
  endtask

  task automatic case_modulation();
    real amplitude_ps;
    real lock_us;
    real frequency_mhz;
    int settle;
    int measure;
    if (!$value$plusargs("amplitude_ps=%f", amplitude_ps)) amplitude_ps = 10.0;
    if (!$value$plusargs("settle=%d", settle)) settle = 64;
    if (!$value$plusargs("measure=%d", measure)) measure = 400;
    lock_from_preset(lock_us);
    if (lock_us < 0.0) return;
    wait_cycles(64);

    // The injected period carries the eight-period error, which the modulation drives well past
    // the lock dither, so only a runt fails here.
    min_pulse_pct = 10.0;
    for (int index = 1; index <= 32; index++) begin
      if (!$value$plusargs($sformatf("fm%0d=%%f", index), frequency_mhz)) break;
      @(negedge clk_ref);
      start_segment(0);
      model.mod_amplitude_ps = amplitude_ps;
      model.mod_frequency_mhz = frequency_mhz;
      wait_cycles(settle);
      @(negedge clk_ref);
      start_segment(index);
      wait_cycles(measure);
    end
    check(locked, "lock lost during the modulation");
  endtask

  task automatic finish_run();
    $display("narrowest_pulse_pct = %.1f", narrowest_pct);
    $display("leftover_pulses = %0d", leftover_pulses);
    $display("fails = %0d", fails);
    if (log_file != 0) $fclose(log_file);
    $finish;
  endtask

  // A case that waits on a clock that never comes ends here, as a failure.
  initial begin
    real limit_us;
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 3000.0;
    #(limit_us * 1.0e6);
    check(1'b0, $sformatf("case %s still running after %.0f us", case_name, limit_us));
    finish_run();
  end

  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    void'($value$plusargs("ref_mhz=%f", ref_mhz));
    void'($value$plusargs("band=%d", preset_band));
    void'($value$plusargs("dac_preset=%d", preset_code));
    void'($value$plusargs("trim=%d", preset_trim));
    void'($value$plusargs("skip_entry=%d", skip_entry));
    void'($value$plusargs("expect_trim=%d", expect_trim));
    void'($value$plusargs("lock_error_ps=%f", lock_error_ps));
    if ($value$plusargs("log=%s", log_name)) begin
      log_file = $fopen(log_name, "w");
      if (log_file == 0) $fatal(1, "can't write %s", log_name);
    end
    model.load(parameter_file);
    model.ref_period_ps = 1.0e6 / ref_mhz;
    output_period_ps = model.ref_period_ps / 8.0;

    if (case_name == "cold") case_cold();
    else if (case_name == "preset") case_preset();
    else if (case_name == "relock") case_relock();
    else if (case_name == "lor") case_lor();
    else if (case_name == "ramp") case_ramp();
    else if (case_name == "logic") run_logic_bench();
    else if (case_name == "step") case_step();
    else if (case_name == "modulation") case_modulation();
    else $fatal(1, "unknown case %s", case_name);

    finish_run();
  end

endmodule
