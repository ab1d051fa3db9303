// Lock and loss-of-lock detection on the TDC count. Lock needs a run of exactly 16 consecutive
// codes at 4 or 5 that crosses the trimmed fifth flop's threshold at least three times, so the
// acquisition gear is dithering about it rather than creeping through count 4. A run of 16 that
// crosses fewer times starts over. run_start marks the first code of a run, so the filter can
// average the DAC codes of the run that found lock.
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
  logic [3:0] count_before;
  logic [1:0] crossings;
  logic crossing;
  logic crossed;
  logic [$clog2(LOCK_RUN)-1:0] near_run;
  logic [$clog2(UNLOCK_RUN)-1:0] far_run;

  assign near = (count == 4'd4) || (count == 4'd5);
  assign far = (count == 4'd0) || (count == 4'd8);

  assign crossing = near_run != '0 && count != count_before;
  assign crossed = crossings == 2'd3 || (crossings == 2'd2 && crossing);
  assign run_start = acquiring && near && near_run == '0;
  assign lock_found = acquiring && near && crossed && (near_run == ($clog2(LOCK_RUN))'(LOCK_RUN - 1));
  assign lock_lost = locked && (rail || (far && (far_run == ($clog2(UNLOCK_RUN))'(UNLOCK_RUN - 1))));

  // Consecutive runs
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      near_run <= '0;
      far_run <= '0;
      count_before <= '0;
      crossings <= '0;
    end else begin
      count_before <= count;
      if (acquiring && near && !lock_found && near_run != ($clog2(LOCK_RUN))'(LOCK_RUN - 1)) begin
        near_run <= near_run + 1'b1;
        if (crossing && crossings != 2'd3) crossings <= crossings + 1'b1;
      end else begin
        near_run <= '0;
        crossings <= '0;
      end
      far_run <= (locked && far && !lock_lost) ? far_run + 1'b1 : '0;
    end
  end

endmodule
