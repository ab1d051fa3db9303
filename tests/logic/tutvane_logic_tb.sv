// Self-checking testbench of tutvane_logic: reset, sequence, filter sign, latency, saturation, lock
`timescale 1ns / 1ps

module tutvane_logic_tb;
  import tutvane_pkg::*;

  localparam real PERIOD = 10.0;

  logic rst_n;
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

  int failures = 0;
  int edge_index = 0;
  real div_rst_fall = -1.0;
  real div_rst_rise = -1.0;
  bit div_rst_on_low_ref = 1'b1;

  tutvane_logic dut (.*);

  always #(PERIOD / 2) clk_ref = ~clk_ref;
  always @(posedge clk_ref) edge_index++;

  // The divided clock is not used yet, so a plain 100 MHz toggle will do
  always #(PERIOD / 2) clk_div = ~clk_div;

  always @(div_rst_n) begin
    if (clk_ref !== 1'b0) div_rst_on_low_ref = 1'b0;
    if (bias_en === 1'b1 && div_rst_n === 1'b0) div_rst_fall = $realtime;
    if (bias_en === 1'b1 && div_rst_n === 1'b1 && div_rst_fall >= 0.0) div_rst_rise = $realtime;
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // The TDC outputs change shortly after its stop edge, the rising edge of clk_ref
  task automatic code_after_stop(input int ones);
    @(posedge clk_ref);
    #1;
    q[7:0] = 8'((1 << ones) - 1);
    q[8] = ones > 0;
  endtask

  task automatic write_register(input logic [3:0] where, input logic [7:0] value);
    @(negedge clk_ref);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge clk_ref);
    we = 1'b0;
  endtask

  function automatic int integrator();
    return int'(dut.filter.integrator);
  endfunction

  int dac_before;
  int step_before;
  int step_at_next;
  int step_after;
  int integrator_then;
  int cycles_to_lock;
  int run_total;

  // DAC codes of the lock run, summed as the filter does: from the first code at 4 or 5 on
  always @(posedge clk_ref) begin
    if (dut.lock_detect.run_start) run_total = int'(dac);
    else if (dut.acquiring) run_total += int'(dac);
  end

  initial begin
    // Reset with no unknown output
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #1;
    check(!$isunknown({dac, band, trim, bias_en, inj_en, cal, div_rst_n, gate_en, locked, rdata}),
          "unknown output in reset");
    check(!bias_en && !inj_en && !gate_en && !locked && !div_rst_n, "reset outputs");

    // Presets
    addr = ADDR_BAND;
    #1 check(rdata == 8'(BAND_PRESET), "band preset");
    addr = ADDR_DAC_PRESET;
    #1 check(rdata == 8'(DAC_PRESET), "dac_preset preset");
    addr = ADDR_KI_ACQ;
    #1 check(rdata == 8'(KI_ACQ_PRESET), "ki_acq preset");
    check(dac == DAC_PRESET && band == BAND_PRESET && trim == TRIM_PRESET, "preset outputs");

    // Bias and lock entry
    @(negedge clk_ref);
    rst_n = 1'b1;
    wait (bias_en === 1'b1);
    edge_index = 0;
    wait (inj_en === 1'b1);
    $display("bias_cycles = %0d", edge_index);
    check(edge_index == BIAS_CYCLES + 1, "bias step length");
    wait (div_rst_rise >= 0.0);
    $display("div_rst_low_ns = %0.1f", div_rst_rise - div_rst_fall);
    check(div_rst_rise - div_rst_fall == PERIOD, "divider restart is one reference cycle");
    check(div_rst_on_low_ref, "divider restart moves only while clk_ref is low");
    check(!cal, "cal stays low");

    // Acquisition, ring fast
    wait (dut.state == STATE_ACQUIRE);
    code_after_stop(8);
    dac_before = dac;
    repeat (4) @(posedge clk_ref);
    #1;
    $display("dac_fast = %0d -> %0d", dac_before, dac);
    check(dac < dac_before, "ring fast moves the DAC down");

    // Latency, code switched after stop k
    code_after_stop(8);
    @(posedge clk_ref);
    #1 integrator_then = integrator();
    code_after_stop(1);
    step_before = integrator() - integrator_then;
    @(negedge clk_ref);
    check(integrator() - integrator_then == step_before, "no update on the falling edge");
    integrator_then = integrator();
    @(posedge clk_ref);
    #1 step_at_next = integrator() - integrator_then;
    integrator_then = integrator();
    @(posedge clk_ref);
    #1 step_after = integrator() - integrator_then;
    $display("steps_sixteenths = %0d %0d %0d", step_before, step_at_next, step_after);
    check(step_before == -int'(KI_ACQ_PRESET) * 7, "step for count 8");
    check(step_at_next == int'(KI_ACQ_PRESET) * 7, "count from stop k acts at rising edge k+1");
    check(step_after == int'(KI_ACQ_PRESET) * 7, "step for count 1");

    // Saturation at both rails
    code_after_stop(8);
    repeat (40) @(posedge clk_ref);
    #1 check(dac == 7'd0 && integrator() == 0, "low rail");
    code_after_stop(0);
    repeat (60) @(posedge clk_ref);
    #1 check(dac == 7'd127 && integrator() == 2047, "high rail");

    // No lock on a run of count 4 alone, which never crosses the centre flop
    write_register(ADDR_DAC_PRESET, 8'd64);
    for (int cycle = 0; cycle < 24; cycle++) code_after_stop(4);
    check(!locked, "no lock on count 4 alone");
    code_after_stop(2);

    // Nor on a run that crosses the centre flop only once
    for (int cycle = 0; cycle < 20; cycle++) code_after_stop(cycle < 10 ? 4 : 5);
    check(!locked, "no lock on a single crossing");
    code_after_stop(2);

    // Lock after 16 codes at 4 and 5
    code_after_stop(4);
    edge_index = 0;
    for (int cycle = 0; cycle < 15; cycle++) code_after_stop(cycle % 2 ? 4 : 5);
    check(!locked, "no lock before 16 codes of a run");
    wait (locked === 1'b1);
    cycles_to_lock = edge_index;
    $display("lock_codes = %0d", cycles_to_lock);
    // The run starts at the first crossing, the second code here
    check(cycles_to_lock == LOCK_RUN + 1, "lock 16 codes after the first crossing");
    check(integrator() == run_total, "integrator loaded with the sum of the run's 16 codes");
    check(int'(dac) == (run_total + 8) / 16, "DAC at the run's mean code");
    check(gate_en, "gate_en follows lock");

    // Fine gear on the centre flop
    code_after_stop(5);
    @(posedge clk_ref);
    #1 integrator_then = integrator();
    @(posedge clk_ref);
    #1 check(integrator() - integrator_then == -int'(KI_FINE_PRESET), "fine gear, q[4] set moves down");
    code_after_stop(4);
    @(posedge clk_ref);
    #1 integrator_then = integrator();
    @(posedge clk_ref);
    #1 check(integrator() - integrator_then == int'(KI_FINE_PRESET), "fine gear, q[4] clear moves up");

    // Loss of lock after 4 codes at full scale
    code_after_stop(8);
    code_after_stop(8);
    code_after_stop(8);
    @(posedge clk_ref);
    #1 check(locked, "lock held through 3 full-scale codes");
    code_after_stop(4);
    code_after_stop(8);
    code_after_stop(8);
    code_after_stop(8);
    code_after_stop(8);
    @(posedge clk_ref);
    @(posedge clk_ref);
    #1 check(!locked && !gate_en && dut.state == STATE_ACQUIRE, "lock lost after 4 full-scale codes");

    // Loss of lock at a rail
    for (int cycle = 0; cycle < 20; cycle++) code_after_stop(cycle % 2 ? 4 : 5);
    check(locked, "relock");
    write_register(ADDR_KI_FINE, 8'd15);
    for (int cycle = 0; cycle < 200 && locked; cycle++) code_after_stop(5);
    check(!locked, "lock lost at the low rail");

    // Restart strobe returns to the bias step
    write_register(ADDR_CONTROL, 8'h02);
    @(posedge clk_ref);
    #1 check(dut.state == STATE_BIAS && !inj_en && bias_en, "restart strobe");

    $display("fails = %0d", failures);
    if (failures != 0) $fatal(1, "tutvane_logic_tb: %0d failures", failures);
    $finish;
  end

  // Watchdog by cycle count
  initial begin
    repeat (2000) @(posedge clk_ref);
    $fatal(1, "tutvane_logic_tb: watchdog");
  end

endmodule
