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
    end
  endtask

  // Output pulses: none narrower than 45 % of the output period
  real out_edge_ps = 0.0;
  real narrowest_pct = 100.0;
  int narrow_pulses = 0;
  always @(clk_out) begin
    real width_pct;
    width_pct = 100.0 * ($realtime - out_edge_ps) / output_period_ps;
    if (out_edge_ps > 0.0 && width_pct < narrowest_pct) narrowest_pct = width_pct;
    if (out_edge_ps > 0.0 && width_pct < 45.0) begin
      narrow_pulses++;
      if (narrow_pulses <= 5) check(1'b0, $sformatf("clk_out pulse of %.1f %% of the period", width_pct));
    end
    out_edge_ps = $realtime;
  end

  // Per-cycle log for the measurements in sim/model.py
  int segment = 0;
  always @(model.cycle_count) begin
    if (log_file != 0)
      $fdisplay(log_file, "%0d %0d %.3f %.3f %.3f %0d %0d %0d %0d %0d", model.cycle_count, segment,
                model.cycle_stop_ps, model.cycle_period_ps, model.cycle_error_ps, dac, band, trim,
                locked, gate_en);
  end

  // Register port, written on clk_ref's falling edge and taken on the rising edge
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk_ref);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge clk_ref);
    we = 1'b0;
  endtask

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

  task automatic start_logic(input int preset_band, input int preset_code, input int preset_trim);
    rst_n = 1'b0;
    #(3.0 * model.ref_period_ps);
    rst_n = 1'b1;
    wait_cycles(3);
    if (preset_band >= 0) write_register(tutvane_pkg::ADDR_BAND, 8'(preset_band));
    if (preset_code >= 0) write_register(tutvane_pkg::ADDR_DAC_PRESET, 8'(preset_code));
    if (preset_trim >= 0) write_register(tutvane_pkg::ADDR_TRIM, 8'(preset_trim));
  endtask

  // Cases
  int preset_band = -1;
  int preset_code = -1;
  int preset_trim = -1;

  task automatic lock_from_preset(output real lock_us);
    real entry_us;
    real lock_at_us;
    start_logic(preset_band, preset_code, preset_trim);
    wait (inj_en);
    entry_us = $realtime * 1.0e-6;
    wait_lock(20.0, lock_at_us);
    lock_us = lock_at_us < 0.0 ? -1.0 : lock_at_us - entry_us;
  endtask

  task automatic case_preset();
    real lock_us;
    lock_from_preset(lock_us);
    check(lock_us >= 0.0, "no lock within 20 us of lock entry");
    if (lock_us >= 0.0) $display("lock_us = %.3f", lock_us);
    wait_cycles(64);
    check(locked, "lock lost within 64 cycles");
  endtask

  task automatic case_step();
    real step_ps;
    real lock_us;
    if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 300.0;
    lock_from_preset(lock_us);
    check(lock_us >= 0.0, "no lock within 20 us of lock entry");
    wait_cycles(48);
    @(negedge clk_ref);
    segment = 1;
    model.ref_step_ps = step_ps;
    wait_cycles(48);
    check(locked, "lock lost after the phase step");
  endtask

  task automatic case_modulation();
    real amplitude_ps;
    real lock_us;
    real frequency_mhz;
    string list;
    int position;
    int settle;
    int measure;
    if (!$value$plusargs("amplitude_ps=%f", amplitude_ps)) amplitude_ps = 10.0;
    if (!$value$plusargs("settle=%d", settle)) settle = 64;
    if (!$value$plusargs("measure=%d", measure)) measure = 400;
    lock_from_preset(lock_us);
    check(lock_us >= 0.0, "no lock within 20 us of lock entry");
    wait_cycles(64);
    for (int index = 1; index <= 32; index++) begin
      if (!$value$plusargs($sformatf("fm%0d=%%f", index), frequency_mhz)) break;
      @(negedge clk_ref);
      segment = 0;
      model.mod_amplitude_ps = amplitude_ps;
      model.mod_frequency_mhz = frequency_mhz;
      wait_cycles(settle);
      @(negedge clk_ref);
      segment = index;
      wait_cycles(measure);
    end
    check(locked, "lock lost during the modulation");
  endtask

  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    void'($value$plusargs("ref_mhz=%f", ref_mhz));
    void'($value$plusargs("band=%d", preset_band));
    void'($value$plusargs("dac_preset=%d", preset_code));
    void'($value$plusargs("trim=%d", preset_trim));
    if ($value$plusargs("log=%s", log_name)) begin
      log_file = $fopen(log_name, "w");
      if (log_file == 0) $fatal(1, "can't write %s", log_name);
    end
    model.load(parameter_file);
    model.ref_period_ps = 1.0e6 / ref_mhz;
    output_period_ps = model.ref_period_ps / 8.0;

    if (case_name == "preset") case_preset();
    else if (case_name == "step") case_step();
    else if (case_name == "modulation") case_modulation();
    else $fatal(1, "unknown case %s", case_name);

    $display("narrowest_pulse_pct = %.1f", narrowest_pct);
    $display("fails = %0d", fails);
    if (log_file != 0) $fclose(log_file);
    $finish;
  end

endmodule
