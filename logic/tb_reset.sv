// Gain controller reset test

`timescale 1ns / 1ps

module tb_reset;
  import gainctl_table_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic req_valid = 1'bx;
  logic signed [REQ_BITS-1:0] gain_req = 'x;
  logic [BAND_BITS-1:0] band = 'x;
  logic [CODE_BITS-1:0] ctl_code;
  logic hi;
  logic busy;

  logic [CODE_BITS+1:0] outputs;
  localparam logic [CODE_BITS+1:0] RESET_VALUE = '0;

  gainctl dut (.*);

  assign outputs = {ctl_code, hi, busy};

  always #10 clk = ~clk;

  // check the outputs 1 ns after every clock edge while checking is set
  bit checking = 1'b0;
  integer edges_checked = 0;
  integer unknown_outputs = 0;
  integer wrong_outputs = 0;

  always @(clk) begin
    if (checking) begin
      #1;
      edges_checked = edges_checked + 1;
      for (int i = 0; i < CODE_BITS + 2; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          unknown_outputs = unknown_outputs + 1;
          $display("%t: output bit %0d of {ctl_code, hi, busy} is %b", $realtime, i, outputs[i]);
        end else if (outputs[i] !== RESET_VALUE[i]) begin
          wrong_outputs = wrong_outputs + 1;
          $display("%t: output bit %0d of {ctl_code, hi, busy} is %b, not its reset value", $realtime, i,
                   outputs[i]);
        end
      end
    end
  end

  initial begin
    // assert reset with every other input unknown
    #2 rst_n = 1'b0;
    checking = 1'b1;
    repeat (4) @(negedge clk);

    // release reset and stay idle, the request data still unknown
    rst_n = 1'b1;
    req_valid = 1'b0;
    repeat (3) @(negedge clk);

    // stop checking after the last idle edge, then send the first request
    #2 checking = 1'b0;
    req_valid = 1'b1;
    gain_req = REQ_BITS'(10 * 8);
    band = BAND_BITS'(16);
    @(posedge clk);
    #1;
    if (busy !== 1'b1) begin
      $display("the first request was not taken (busy is %b)", busy);
      wrong_outputs = wrong_outputs + 1;
    end

    $display("edges_checked = %0d", edges_checked);
    $display("wrong_outputs = %0d", wrong_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
