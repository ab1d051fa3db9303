// Divided-edge counter on clk_div, read on clk_ref through a Gray code
module tutvane_divided_count (
    input  logic       clk_div,
    input  logic       div_reset_n,
    input  logic       clk_ref,
    input  logic       reset_n,
    output logic [7:0] count
);

  logic [7:0] binary;
  logic [7:0] binary_next;
  logic [7:0] gray;
  logic [7:0] gray_meta;
  logic [7:0] gray_ref;

  // Counter and its Gray copy, both flops
  assign binary_next = binary + 8'd1;

  always_ff @(posedge clk_div or negedge div_reset_n) begin
    if (!div_reset_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // Crossing into clk_ref
  // One Gray bit changes per divided edge, so a sample taken during a change is the old or the
  // new value and never a mix.
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      gray_meta <= '0;
      gray_ref <= '0;
    end else begin
      gray_meta <= gray;
      gray_ref <= gray_meta;
    end
  end

  // Back to binary
  always_comb begin
    for (int bit_index = 0; bit_index < 8; bit_index++) count[bit_index] = ^(gray_ref >> bit_index);
  end

endmodule
