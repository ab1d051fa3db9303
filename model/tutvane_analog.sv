`timescale 1ps / 1fs

// Real-number model of the MDLL's analog side, stepping from event to event in time order. Times
// are in ps at the multiplexer output, where the reference edge and the ring's own edge meet. The
// line is one inverting delay of half a ring period that drops pulses narrower than a stage, the
// divider opens the select window around every eighth line edge, and a reference seen low as the
// window opens drives the multiplexer until it closes. The TDC reads the latched ring edge against
// the reference edge with measured thresholds, and the clock gate follows mux_out through two
// falling-edge flops.
module tutvane_analog (
    input  logic [6:0] dac,
    input  logic [2:0] band,
    input  logic [3:0] trim,
    input  logic       bias_en,
    input  logic       inj_en,
    input  logic       cal,
    input  logic       div_rst_n,
    input  logic       gate_en,
    output logic       clk_ref,
    output logic       clk_div,
    output logic [8:0] q,
    output logic       clk_out
);

  localparam real NEVER = 1.0e30;

  // Block parameters, from the block benches through load()
  real line_mhz[1024];  // band*128 + code, at the corner
  real line_ratio[1024];  // frequency at the other supply and temperature extreme over line_mhz
  real mux_delay_ps = 120.0;
  real bias_settle_ps = 80000.0;
  real tdc_threshold_ps[8];  // stop minus start at which flop i reads 1, at trim_reference
  real trim_reference = 8.0;
  real trim_step_ps = 6.9;
  real tdc_zero_ps = 0.0;  // stop minus start at the TDC when both edges reach mux_out together
  real cal_skew_ps = 0.0;  // stop minus start with both TDC inputs on one reference edge
  real tdc_delay_ps = 700.0;
  real clk_ref_delay_ps = 50.0;
  real clear_delay_ps = 250.0;
  real window_open_ps = 300.0;
  real window_close_ps = 350.0;
  real restart_close_ps = 240.0;
  real div_delay_ps = 150.0;
  real gate_delay_ps = 240.0;
  real logic_delay_ps = 300.0;

  // Reference and environment, set by the testbench
  real ref_period_ps = 10000.0;
  real ref_step_ps = 0.0;  // added once to the next period
  real mod_amplitude_ps = 0.0;  // period modulation, peak
  real mod_frequency_mhz = 0.0;
  real ref_stop_ps = NEVER;  // the reference holds ref_stop_level from here
  logic ref_stop_level = 1'b0;
  real ref_resume_ps = NEVER;  // and runs again from here
  real environment = 0.0;  // 0 at the corner, 1 at the other supply and temperature extreme

  // Per reference cycle, updated on clk_ref's falling edge
  int cycle_count = 0;
  real cycle_stop_ps = 0.0;
  real cycle_error_ps = 0.0;  // ring's own eighth edge minus the reference edge
  real cycle_period_ps = 0.0;  // reference period that ended on the stop
  real ref_last_edge_ps = 0.0;

  // Node states
  logic reference = 1'b0;
  logic ring = 1'b0;
  logic mux_out = 1'b0;
  logic sel = 1'b0;
  logic pass = 1'b0;
  logic hold = 1'b0;
  logic bias_ready = 1'b0;
  logic start_set = 1'b0;
  logic sync_first = 1'b0;
  logic open = 1'b0;
  int edges = 0;
  real start_ps = 0.0;
  real stop_ps = 0.0;
  real stop_before_ps = 0.0;
  real eighth_ps = -NEVER;
  real eighth_before_ps = -NEVER;
  real ref_rise_ps = 0.0;
  logic ref_stopped = 1'b0;

  // Logic outputs as the analog side sees them
  logic [6:0] code;
  logic [2:0] band_in;
  logic [3:0] trim_in;
  logic bias_in = 1'b0;
  logic inj_in = 1'b0;
  logic cal_in = 1'b0;
  logic restart_n = 1'b0;
  logic gate_in = 1'b0;

  // Event times
  real now = 0.0;
  real t_ref = NEVER;
  logic ref_next = 1'b1;
  real t_clk_ref = NEVER;
  logic clk_ref_next = 1'b0;
  real t_sample_ref = NEVER;
  real t_sample_div = NEVER;
  real t_bias = NEVER;
  real t_open = NEVER;
  real t_close = NEVER;
  real t_clear = NEVER;
  real t_tdc = NEVER;

  // Short queues: line output, divided clock, clock gate output
  localparam int QUEUE = 4;
  real ring_at[QUEUE];
  real ring_from[QUEUE];
  logic ring_level[QUEUE];
  int ring_queued = 0;
  real div_at[QUEUE];
  logic div_level[QUEUE];
  int div_queued = 0;
  real out_at[QUEUE];
  logic out_level[QUEUE];
  int out_queued = 0;

  // Parameter file
  // Each line is a name and a value; line_mhz and line_ratio lines carry band and code first.
  task automatic load(input string path);
    int file;
    int found;
    int band_index;
    int code_index;
    int index;
    real value;
    string name;
    string rest;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tutvane_analog: can't open %s", path);
    while ($fscanf(file, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        found = $fgets(rest, file);
      end else if (name == "line_mhz" || name == "line_ratio") begin
        found = $fscanf(file, "%d %d %f", band_index, code_index, value);
        if (found != 3) $fatal(1, "tutvane_analog: bad %s line in %s", name, path);
        if (name == "line_mhz") line_mhz[band_index*128+code_index] = value;
        else line_ratio[band_index*128+code_index] = value;
      end else if (name == "tdc_threshold_ps") begin
        found = $fscanf(file, "%d %f", index, value);
        if (found != 2) $fatal(1, "tutvane_analog: bad tdc_threshold_ps line in %s", path);
        tdc_threshold_ps[index] = value;
      end else begin
        found = $fscanf(file, "%f", value);
        if (found != 1) $fatal(1, "tutvane_analog: no value for %s in %s", name, path);
        if (name == "mux_delay_ps") mux_delay_ps = value;
        else if (name == "bias_settle_ps") bias_settle_ps = value;
        else if (name == "trim_reference") trim_reference = value;
        else if (name == "trim_step_ps") trim_step_ps = value;
        else if (name == "tdc_zero_ps") tdc_zero_ps = value;
        else if (name == "cal_skew_ps") cal_skew_ps = value;
        else if (name == "tdc_delay_ps") tdc_delay_ps = value;
        else if (name == "clk_ref_delay_ps") clk_ref_delay_ps = value;
        else if (name == "clear_delay_ps") clear_delay_ps = value;
        else if (name == "window_open_ps") window_open_ps = value;
        else if (name == "window_close_ps") window_close_ps = value;
        else if (name == "restart_close_ps") restart_close_ps = value;
        else if (name == "div_delay_ps") div_delay_ps = value;
        else if (name == "gate_delay_ps") gate_delay_ps = value;
        else if (name == "logic_delay_ps") logic_delay_ps = value;
      end
    end
    $fclose(file);
    for (int entry = 0; entry < 1024; entry++)
      if (line_mhz[entry] <= 0.0 || line_ratio[entry] <= 0.0)
        $fatal(1, "tutvane_analog: %s lacks band %0d code %0d", path, entry / 128, entry % 128);
  endtask

  // Line
  function automatic real frequency_mhz(input logic [2:0] band_now, input logic [6:0] code_now);
    int entry;
    entry = int'(band_now) * 128 + int'(code_now);
    return line_mhz[entry] * (1.0 + environment * (line_ratio[entry] - 1.0));
  endfunction

  function automatic real half_period_ps();
    return 0.5e6 / frequency_mhz(band_in, code);
  endfunction

  function automatic real ring_period_ps(input logic [2:0] band_now, input logic [6:0] code_now);
    return 1.0e6 / frequency_mhz(band_now, code_now);
  endfunction

  // An input pulse narrower than one stage dies in the line, taking its first edge with it.
  task automatic line_input(input logic level);
    real half;
    real stage;
    if (!bias_ready) return;
    half = half_period_ps();
    stage = (half - mux_delay_ps) / 4.0;
    if (ring_queued > 0 && now - ring_from[ring_queued-1] < stage) begin
      ring_queued--;
      return;
    end
    if (ring_queued == QUEUE) $fatal(1, "tutvane_analog: line queue full at %.1f ps", now);
    ring_at[ring_queued] = now + half;
    ring_from[ring_queued] = now;
    ring_level[ring_queued] = !level;
    ring_queued++;
  endtask

  // Multiplexer
  task automatic mux_update();
    logic level;
    level = pass ? reference : ring;
    if (level == mux_out) return;
    mux_out = level;
    line_input(level);
    gate_clock(level);
  endtask

  // Clock gate: en passes two falling-edge flops, and the second changes only while mux_out is low
  task automatic gate_clock(input logic level);
    logic target;
    if (!level) begin
      open = sync_first;
      sync_first = gate_in;
    end
    target = level && open;
    if (out_queued > 0 ? out_level[out_queued-1] == target : clk_out == target) return;
    if (out_queued == QUEUE) $fatal(1, "tutvane_analog: clock gate queue full at %.1f ps", now);
    out_at[out_queued] = now + gate_delay_ps;
    out_level[out_queued] = target;
    out_queued++;
  endtask

  // Divider
  task automatic divided_clock(input logic level);
    if (div_queued == QUEUE) $fatal(1, "tutvane_analog: divider queue full at %.1f ps", now);
    div_at[div_queued] = now + div_delay_ps;
    div_level[div_queued] = level;
    div_queued++;
  endtask

  task automatic line_output();
    ring = ring_level[0];
    for (int slot = 1; slot < ring_queued; slot++) begin
      ring_at[slot-1] = ring_at[slot];
      ring_from[slot-1] = ring_from[slot];
      ring_level[slot-1] = ring_level[slot];
    end
    ring_queued--;

    if (ring && sel && !cal_in && !start_set) begin
      start_set = 1'b1;
      start_ps = now - tdc_zero_ps;
    end
    if (!hold) begin
      if (ring) begin
        edges = (edges + 1) % 8;
        if (edges == 0) begin
          eighth_before_ps = eighth_ps;
          eighth_ps = now;
          t_open = NEVER;
          if (sel) t_close = now + window_close_ps;
          divided_clock(1'b0);
        end
        if (edges == 4) divided_clock(1'b1);
      end else if (edges == 7) begin
        t_open = now + window_open_ps;
      end
    end
    mux_update();
  endtask

  // Injection flop: the reference must be low as the window opens
  task automatic window_open();
    t_open = NEVER;
    sel = 1'b1;
    pass = inj_in && !reference;
    mux_update();
  endtask

  task automatic window_close();
    t_close = NEVER;
    sel = 1'b0;
    pass = 1'b0;
    mux_update();
  endtask

  // Reference generator
  task automatic reference_schedule();
    real next;
    if (ref_stopped) begin
      if (ref_resume_ps < NEVER) begin
        t_ref = ref_resume_ps > now ? ref_resume_ps : now;
        ref_next = !reference;
      end else begin
        t_ref = NEVER;
      end
      return;
    end
    if (reference) next = ref_rise_ps + ref_period_ps / 2.0;
    else
      next = ref_rise_ps + ref_period_ps + ref_step_ps
          + mod_amplitude_ps * $sin(2.0 * 3.141592653589793 * mod_frequency_mhz * 1.0e-6 * ref_rise_ps);
    ref_next = !reference;
    if (next >= ref_stop_ps) begin
      next = ref_stop_ps > now ? ref_stop_ps : now;
      ref_next = ref_stop_level;
    end
    t_ref = next;
  endtask

  task automatic reference_edge();
    t_ref = NEVER;
    if (ref_stopped) begin
      ref_stopped = 1'b0;
      ref_stop_ps = NEVER;
      if (reference == 1'b1) ref_rise_ps = now - ref_period_ps / 2.0;
      ref_resume_ps = NEVER;
    end else if (now >= ref_stop_ps) begin
      ref_stopped = 1'b1;
    end
    if (ref_next != reference) begin
      reference = ref_next;
      ref_last_edge_ps = now;
      t_clk_ref = now + clk_ref_delay_ps;
      clk_ref_next = reference;
      if (reference) begin
        if (!ref_stopped || ref_stop_level) ref_rise_ps = now;
        ref_step_ps = 0.0;
        reference_stop();
      end else begin
        t_clear = now + clear_delay_ps;
      end
      mux_update();
    end
    reference_schedule();
  endtask

  // TDC
  task automatic reference_stop();
    if (cal_in && !start_set) begin
      start_set = 1'b1;
      start_ps = now - cal_skew_ps;
    end
    stop_before_ps = stop_ps;
    stop_ps = now;
    t_tdc = now + tdc_delay_ps;
  endtask

  task automatic tdc_sample();
    real lead;
    real threshold;
    t_tdc = NEVER;
    lead = start_set ? stop_ps - start_ps : -NEVER;
    for (int flop = 0; flop < 8; flop++) begin
      threshold = tdc_threshold_ps[flop];
      if (flop >= 4) threshold += trim_step_ps * (real'(trim_in) - trim_reference);
      q[flop] = bias_ready && lead > threshold;
    end
    q[8] = bias_ready && start_set && start_ps <= stop_ps;
  endtask

  // Logic outputs reach the blocks a little after the clock edge that moved them
  task automatic sample_logic();
    logic restart_before;
    restart_before = restart_n;
    code = dac;
    band_in = band;
    trim_in = trim;
    inj_in = inj_en;
    cal_in = cal;
    restart_n = div_rst_n;
    gate_in = gate_en;
    if (bias_en && !bias_in) t_bias = now + bias_settle_ps;
    if (!bias_en && bias_in) begin
      bias_ready = 1'b0;
      t_bias = NEVER;
      ring_queued = 0;
    end
    bias_in = bias_en;

    // Divider restart: hold the count after the eighth edge and the window open
    if (!restart_n && restart_before) begin
      hold = 1'b1;
      edges = 0;
      t_open = NEVER;
      t_close = NEVER;
      if (clk_div) divided_clock(1'b0);
      if (!sel) window_open();
    end
  endtask

  task automatic clock_edge();
    t_clk_ref = NEVER;
    clk_ref = clk_ref_next;
    t_sample_ref = now + logic_delay_ps;
    if (clk_ref && hold && restart_n) begin
      hold = 1'b0;
      t_close = now - clk_ref_delay_ps + restart_close_ps;
    end
    if (!clk_ref) cycle_end();
  endtask

  task automatic cycle_end();
    real error;
    real other;
    error = eighth_ps - stop_ps;
    other = eighth_before_ps - stop_ps;
    if (other < 0 ? -other < (error < 0 ? -error : error) : other < (error < 0 ? -error : error))
      error = other;
    cycle_stop_ps = stop_ps;
    cycle_error_ps = error;
    cycle_period_ps = stop_ps - stop_before_ps;
    cycle_count++;
  endtask

  // Plant inversions for the testbenches
  // Band that the band search keeps: its frequencies at codes 16 and 112 bracket the target most evenly.
  function automatic int band_for(input real target_mhz);
    int kept;
    real balance;
    real best;
    kept = -1;
    best = NEVER;
    for (int band_index = 0; band_index < 8; band_index++) begin
      if (frequency_mhz(3'(band_index), 7'd16) <= target_mhz && frequency_mhz(3'(band_index), 7'd112) >= target_mhz) begin
        balance = frequency_mhz(3'(band_index), 7'd16) + frequency_mhz(3'(band_index), 7'd112) - 2.0 * target_mhz;
        if (balance < 0.0) balance = -balance;
        if (balance < best) begin
          best = balance;
          kept = band_index;
        end
      end
    end
    return kept;
  endfunction

  function automatic real error_at(input int band_index, input int code_index);
    return 8.0 * ring_period_ps(3'(band_index), 7'(code_index)) - ref_period_ps;
  endfunction

  // Code whose eight-period error at the present reference is nearest error_ps
  function automatic int code_for_error(input int band_index, input real error_ps);
    int best;
    real distance;
    best = 0;
    for (int code_index = 1; code_index < 128; code_index++) begin
      distance = error_at(band_index, code_index) - error_ps;
      if ((distance < 0.0 ? -distance : distance) <
          (error_at(band_index, best) - error_ps < 0.0 ? error_ps - error_at(band_index, best) : error_at(band_index, best) - error_ps))
        best = code_index;
    end
    return best;
  endfunction

  // First trim code at which calibration reads the centre flop low
  function automatic int trim_turn();
    for (int code_index = 0; code_index < 16; code_index++)
      if (tdc_threshold_ps[4] + trim_step_ps * (real'(code_index) - trim_reference) >= cal_skew_ps)
        return code_index;
    return 16;
  endfunction

  // Event loop
  function automatic real earliest();
    real first;
    first = now + 1000.0;
    if (t_ref < first) first = t_ref;
    if (t_clk_ref < first) first = t_clk_ref;
    if (t_sample_ref < first) first = t_sample_ref;
    if (t_sample_div < first) first = t_sample_div;
    if (t_bias < first) first = t_bias;
    if (t_open < first) first = t_open;
    if (t_close < first) first = t_close;
    if (t_clear < first) first = t_clear;
    if (t_tdc < first) first = t_tdc;
    if (ring_queued > 0 && ring_at[0] < first) first = ring_at[0];
    if (div_queued > 0 && div_at[0] < first) first = div_at[0];
    if (out_queued > 0 && out_at[0] < first) first = out_at[0];
    return first;
  endfunction

  task automatic dispatch();
    if (t_ref <= now) reference_edge();
    else if (t_clk_ref <= now) clock_edge();
    else if (t_sample_ref <= now) begin
      t_sample_ref = NEVER;
      sample_logic();
    end else if (t_sample_div <= now) begin
      t_sample_div = NEVER;
      sample_logic();
    end else if (t_bias <= now) begin
      t_bias = NEVER;
      bias_ready = 1'b1;
      if (ring == mux_out) line_input(mux_out);
    end else if (ring_queued > 0 && ring_at[0] <= now) line_output();
    else if (t_open <= now) window_open();
    else if (t_close <= now) window_close();
    else if (t_clear <= now) begin
      t_clear = NEVER;
      start_set = 1'b0;
    end else if (t_tdc <= now) tdc_sample();
    else if (div_queued > 0 && div_at[0] <= now) begin
      clk_div = div_level[0];
      for (int slot = 1; slot < div_queued; slot++) begin
        div_at[slot-1] = div_at[slot];
        div_level[slot-1] = div_level[slot];
      end
      div_queued--;
      t_sample_div = now + logic_delay_ps;
    end else if (out_queued > 0 && out_at[0] <= now) begin
      clk_out = out_level[0];
      for (int slot = 1; slot < out_queued; slot++) begin
        out_at[slot-1] = out_at[slot];
        out_level[slot-1] = out_level[slot];
      end
      out_queued--;
    end
  endtask

  initial begin
    clk_ref = 1'b0;
    clk_div = 1'b0;
    clk_out = 1'b0;
    q = '0;
    code = '0;
    band_in = '0;
    trim_in = '0;
    t_ref = 1000.0;
    ref_rise_ps = 1000.0 - ref_period_ps;
    forever begin
      reference_schedule();
      now = earliest();
      #(now - $realtime);
      while (earliest() <= now) dispatch();
    end
  end

endmodule
