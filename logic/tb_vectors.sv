// Gain controller against expected vectors

`timescale 1ns / 1ps

module tb_vectors;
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

  integer file, fields, line, failures, checked, cycles;
  integer request, band_code, code, mode, repeat_busy;
  logic [CODE_BITS-1:0] held_code;
  logic held_hi;
  string path;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 20)
      $display("FAIL line %0d: %s", line, what);
  endtask

  initial begin
    failures = 0;
    checked = 0;
    line = 0;
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("error: no +vectors=FILE");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $fatal(1);
    end

    // reset state
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    if (ctl_code !== '0 || hi !== 1'b0 || busy !== 1'b0)
      fail($sformatf("after reset ctl_code=%0d hi=%b busy=%b", ctl_code, hi, busy));

    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d\n", request, band_code, code, mode, repeat_busy);
      if (fields != 5) begin
        if (fields > 0 || !$feof(file)) begin
          $display("error: unparsed vector after line %0d", line);
          $fatal(1);
        end
      end else begin
        line = line + 1;

        // apply one request
        held_code = ctl_code;
        held_hi = hi;
        gain_req = request;
        band = band_code;
        req_valid = 1'b1;
        @(negedge clk);
        if (busy !== 1'b1)
          fail("busy did not rise");

        // a second request while busy must be dropped
        if (repeat_busy != 0) begin
          gain_req = ~gain_req;
          band = ~band;
        end else begin
          req_valid = 1'b0;
        end
        @(negedge clk);
        req_valid = 1'b0;
        gain_req = '0;
        band = '0;

        // wait for the result, outputs held meanwhile
        cycles = 1;
        while (busy === 1'b1 && cycles < 20) begin
          if (ctl_code !== held_code || hi !== held_hi)
            fail("outputs moved while busy");
          @(negedge clk);
          cycles = cycles + 1;
        end
        if (busy !== 1'b0)
          fail("busy did not fall");
        else if (ctl_code !== code[CODE_BITS-1:0] || hi !== mode[0])
          fail($sformatf("request %0d band %0d: ctl_code=%0d hi=%b, expected %0d %0d",
                         request, band_code, ctl_code, hi, code, mode));
        checked = checked + 1;
        if (checked % 250 == 0)
          $display("%0d requests checked", checked);
      end
    end
    $fclose(file);

    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
