// Lock and loss-of-lock detection on the TDC count. A lock run starts at the first crossing of
// the trimmed fifth flop's threshold (count 4 to 5 or back) and lock needs 16 codes at 4 or 5 from
// there that cross it at least three times, so the acquisition gear is dithering about the
// threshold rather than creeping through count 4. A run of 16 that crosses fewer times starts
// over. run_start marks the run's first code, so the filter can average the run's DAC codes.
module tutvane_lock_detect
  import tutvane_pkg::*;
(
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       acquiring,
    input  logic       locked,
    input  logic [3:0] count,
    input  logic       rail,
    output logic       lock_found,
    output logic       run_start,
    output logic       lock_lost
);

  logic near;
  logic far;
  logic near_before;
  logic [3:0] count_before;
  logic armed;
  logic crossing;
  logic crossed;
  logic [1:0] crossings;
  logic [$clog2(LOCK_RUN)-1:0] near_run;
  logic [$clog2(UNLOCK_RUN)-1:0] far_run;

  assign near = acquiring && (count == 4'd4 || count == 4'd5);
  assign far = (count == 4'd0) || (count == 4'd8);

  assign crossing = near && near_before && count != count_before;
  assign crossed = crossings == 2'd3 || (crossings == 2'd2 && crossing);
  assign run_start = near && !armed && crossing;
  assign lock_found = near && armed && crossed && near_run == ($clog2(LOCK_RUN))'(LOCK_RUN - 1);
  assign lock_lost = locked && (rail || (far && (far_run == ($clog2(UNLOCK_RUN))'(UNLOCK_RUN - 1))));

  // Lock run
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      count_before <= '0;
      near_before <= 1'b0;
      armed <= 1'b0;
      near_run <= '0;
      crossings <= '0;
    end else begin
      count_before <= count;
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

  // Loss of lock
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) far_run <= '0;
    else far_run <= (locked && far && !lock_lost) ? far_run + 1'b1 : '0;
  end

endmodule
