// Lock and loss-of-lock detection on the TDC count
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
    output logic       lock_lost
);

  logic near;
  logic far;
  logic [$clog2(LOCK_RUN)-1:0] near_run;
  logic [$clog2(UNLOCK_RUN)-1:0] far_run;

  assign near = (count == 4'd4) || (count == 4'd5);
  assign far = (count == 4'd0) || (count == 4'd8);

  assign lock_found = acquiring && near && (near_run == ($clog2(LOCK_RUN))'(LOCK_RUN - 1));
  assign lock_lost = locked && (rail || (far && (far_run == ($clog2(UNLOCK_RUN))'(UNLOCK_RUN - 1))));

  // Consecutive runs
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      near_run <= '0;
      far_run <= '0;
    end else begin
      near_run <= (acquiring && near && !lock_found) ? near_run + 1'b1 : '0;
      far_run <= (locked && far && !lock_lost) ? far_run + 1'b1 : '0;
    end
  end

endmodule
