// Loss-of-reference detector. Every clk_ref edge advances a 3-bit Gray count, and one rank of
// clk_div flops samples it, so a sample that differs from the one before shows at least one
// reference edge in that divided period. Empty samples are counted on the falling edge of clk_div,
// and the second in a row (the third while the ring runs free) sets lor, which parks the output
// without waiting for clk_ref. lor is cleared by a sample with an edge once the sequencer has
// acknowledged it.
module tutvane_lor (
    input  logic clk_ref,
    input  logic reset_n,
    input  logic clk_div,
    input  logic div_reset_n,
    input  logic free_running,
    input  logic acknowledge,
    output logic lor,
    output logic lor_sync
);

  logic [2:0] edges;
  logic [2:0] edges_next;
  logic [2:0] edges_gray;
  logic [2:0] sample;
  logic [2:0] sample_before;
  logic seen;
  logic [1:0] free_sync;
  logic [1:0] acknowledge_sync;
  logic [1:0] empty;
  logic [1:0] empty_limit;
  logic [1:0] lor_meta;

  // Reference edges, counted in Gray code
  // A plain toggle would read two edges in one divided period as none, which happens whenever
  // the ring runs slower than the reference. Seven edges a period can be told from none.
  assign edges_next = edges + 3'd1;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      edges <= '0;
      edges_gray <= '0;
    end else begin
      edges <= edges_next;
      edges_gray <= edges_next ^ (edges_next >> 1);
    end
  end

  // Sample on the rising edge of clk_div
  // Only one Gray bit can be caught changing, and nothing reads the sample for half a divided
  // period, which lets it settle from metastability.
  always_ff @(posedge clk_div or negedge div_reset_n) begin
    if (!div_reset_n) begin
      sample <= '0;
      sample_before <= '0;
      free_sync <= '0;
      acknowledge_sync <= '0;
    end else begin
      sample <= edges_gray;
      sample_before <= sample;
      free_sync <= {free_sync[0], free_running};
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
    end
  end

  assign seen = sample != sample_before;

  // While the ring runs free clk_div can be more than twice the reference, so one more empty
  // sample is needed before lor.
  assign empty_limit = free_sync[1] ? 2'd2 : 2'd1;

  // Empty samples and lor on the falling edge
  always_ff @(negedge clk_div or negedge div_reset_n) begin
    if (!div_reset_n) begin
      empty <= '0;
      lor <= 1'b0;
    end else if (seen) begin
      empty <= '0;
      if (acknowledge_sync[1]) lor <= 1'b0;
    end else begin
      if (empty != 2'd3) empty <= empty + 2'd1;
      if (empty >= empty_limit) lor <= 1'b1;
    end
  end

  // Into clk_ref for the sequencer and the status register
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) lor_meta <= '0;
    else lor_meta <= {lor_meta[0], lor};
  end

  assign lor_sync = lor_meta[1];

endmodule
