// Lock and loss-of-lock detection. In acquisition a lock run starts at the first crossing of the
// centre flop's threshold (count 4 to 5 or back) and needs 8 codes at 4 or 5 in which the count
// has crossed back as well, so the gear dithers about the threshold rather than creeping through
// count 4. The fine gear has settled when its code stayed on two adjacent values (three when its
// step exceeds half a code) for 16 cycles while q[4] was seen both ways.
// Four consecutive codes at count 0 or 8 mean the error has left the TDC's range.
module tutvane_lock_detect
  import tutvane_pkg::*;
(
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       acquiring,
    input  logic       settling,
    input  logic       watching,
    input  logic [3:0] count,
    input  logic       centre,
    input  logic [6:0] dac,
    input  logic       wide_dither,
    output logic       lock_found,
    output logic [1:0] lock_at,
    output logic       run_start,
    output logic       run_armed,
    output logic       settled,
    output logic       saturated
);

  logic near;
  logic far;
  logic near_before;
  logic parity_before;
  logic armed;
  logic crossing;
  logic crossed;
  logic [1:0] crossings;
  logic [$clog2(LOCK_RUN)-1:0] near_run;
  logic [$clog2(UNLOCK_RUN)-1:0] far_run;
  logic [$clog2(FINE_RUN)-1:0] fine_run;
  logic [6:0] code_low;
  logic [6:0] code_high;
  logic [6:0] low_next;
  logic [6:0] high_next;
  logic seen_high;
  logic seen_low;
  logic narrow;

  assign near = acquiring && (count == 4'd4 || count == 4'd5);
  assign far = (count == 4'd0) || (count == 4'd8);

  // Between counts 4 and 5 only the lowest bit changes. The run's first crossing is counted.
  assign crossing = near && near_before && count[0] != parity_before;
  assign crossed = 3'(crossings) + 3'(crossing) >= 3'(LOCK_CROSSINGS);
  assign run_start = near && !armed && crossing;
  assign run_armed = armed;
  assign lock_found = near && armed && crossed && near_run == ($clog2(LOCK_RUN))'(LOCK_RUN - 1);

  // lock_found as it would be at count 4 and at count 5, from the state before the capture, so
  // that the filter can settle the event's priority before the captured count selects
  always_comb begin
    for (int parity = 0; parity < 2; parity++) begin
      lock_at[parity] = acquiring && armed && near_run == ($clog2(LOCK_RUN))'(LOCK_RUN - 1)
                        && 3'(crossings) + 3'(near_before && 1'(parity) != parity_before)
                           >= 3'(LOCK_CROSSINGS);
    end
  end
  assign saturated = watching && far && far_run == ($clog2(UNLOCK_RUN))'(UNLOCK_RUN - 1);

  // Lock run in acquisition
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      parity_before <= 1'b0;
      near_before <= 1'b0;
      armed <= 1'b0;
      near_run <= '0;
      crossings <= '0;
    end else begin
      parity_before <= count[0];
      near_before <= near;
      if (!near || lock_found || (armed && near_run == ($clog2(LOCK_RUN))'(LOCK_RUN - 1))) begin
        armed <= 1'b0;
        near_run <= '0;
        crossings <= '0;
      end else if (!armed) begin
        if (crossing) begin
          armed <= 1'b1;
          near_run <= ($clog2(LOCK_RUN))'(1);
          crossings <= 2'd1;
        end
      end else begin
        near_run <= near_run + 1'b1;
        if (crossing && crossings != 2'd3) crossings <= crossings + 1'b1;
      end
    end
  end

  // Fine-gear settling
  assign low_next = dac < code_low ? dac : code_low;
  assign high_next = dac > code_high ? dac : code_high;
  // A fine step above half a code can reach a third code while the reference moves, so such steps
  // may settle on three. The band search sets such a step only where a code is below about 27 ps.
  assign narrow = high_next - low_next <= (wide_dither ? 7'd2 : 7'd1);
  assign settled = settling && fine_run == ($clog2(FINE_RUN))'(FINE_RUN - 1) && narrow
                   && (seen_high || centre) && (seen_low || !centre);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      fine_run <= '0;
      code_low <= '0;
      code_high <= '0;
      seen_high <= 1'b0;
      seen_low <= 1'b0;
    end else if (!settling || fine_run == '0 || !narrow
                 || fine_run == ($clog2(FINE_RUN))'(FINE_RUN - 1)) begin
      // A new run starts from the present code
      fine_run <= settling ? ($clog2(FINE_RUN))'(1) : '0;
      code_low <= dac;
      code_high <= dac;
      seen_high <= centre;
      seen_low <= !centre;
    end else begin
      fine_run <= fine_run + 1'b1;
      code_low <= low_next;
      code_high <= high_next;
      seen_high <= seen_high || centre;
      seen_low <= seen_low || !centre;
    end
  end

  // Codes at full scale
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) far_run <= '0;
    else far_run <= (watching && far && !saturated) ? far_run + 1'b1 : '0;
  end

endmodule
