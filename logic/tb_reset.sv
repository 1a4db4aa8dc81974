// Gain controller reset test

`timescale 1ns / 1ps

module tb_reset;
  import gainctl_table_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic req_valid = 1'b0;
  logic signed [REQ_BITS-1:0] gain_req = '0;
  logic [BAND_BITS-1:0] band = '0;
  logic [CODE_BITS-1:0] ctl_code;
  logic hi;
  logic busy;

  gainctl dut (.*);

  always #10 clk = ~clk;

  // count output bits that are X or Z
  function automatic integer unknown_bits(input logic [CODE_BITS+1:0] outputs);
    integer count;
    count = 0;
    for (int i = 0; i < CODE_BITS + 2; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count = count + 1;
    return count;
  endfunction

  initial begin
    // hold reset with the inputs idle, then release it
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    $display("unknown_outputs = %0d", unknown_bits({ctl_code, hi, busy}));
    $finish;
  end

endmodule
