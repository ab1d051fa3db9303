// Reset test of tutvane_logic in Icarus: no output bit may be unknown after reset
`timescale 1ns / 1ps

module tutvane_logic_reset_tb;
  import tutvane_pkg::*;

  logic rst_n;
  logic clk_ref = 1'b0;
  logic clk_div = 1'b0;
  logic [8:0] q;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic we;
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

  int x_outputs = 0;

  tutvane_logic dut (.*);

  always #5 clk_ref = ~clk_ref;
  always #6.1 clk_div = ~clk_div;

  // Unknown bits of every output, with rdata read at all sixteen addresses
  task automatic count_unknown(input string when);
    int found;
    found = 0;
    for (int where = 0; where < 16; where++) begin
      addr = 4'(where);
      #0.1;
      for (int index = 0; index < 8; index++) if ($isunknown(rdata[index])) found++;
    end
    for (int index = 0; index < 7; index++) if ($isunknown(dac[index])) found++;
    for (int index = 0; index < 3; index++) if ($isunknown(band[index])) found++;
    for (int index = 0; index < 4; index++) if ($isunknown(trim[index])) found++;
    if ($isunknown(bias_en)) found++;
    if ($isunknown(inj_en)) found++;
    if ($isunknown(cal)) found++;
    if ($isunknown(div_rst_n)) found++;
    if ($isunknown(gate_en)) found++;
    if ($isunknown(locked)) found++;
    if (found != 0) $display("%0d unknown output bits %s", found, when);
    x_outputs += found;
  endtask

  initial begin
    // Reset asserted with the TDC, bus and write strobe unknown, and no clock edge yet
    rst_n = 1'b0;
    q = 'x;
    wdata = 'x;
    we = 1'bx;
    #1 count_unknown("at reset, before any clock edge");
    repeat (3) @(posedge clk_ref);
    #1 count_unknown("in reset with clocks running");

    // Release with known inputs, and watch the outputs through the bias step
    q = '0;
    wdata = '0;
    we = 1'b0;
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk_ref);
      #1 count_unknown("after release");
    end

    $display("x_outputs = %0d", x_outputs);
    if (x_outputs != 0) $fatal(1, "tutvane_logic_reset_tb: %0d unknown output bits", x_outputs);
    $finish;
  end

endmodule
