// Wanvgm gain controller

`include "gainctl_table.svh"

module gainctl
  import gainctl_table_pkg::*;
(
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       req_valid,
  input  logic signed [REQ_BITS-1:0] gain_req,
  input  logic [BAND_BITS-1:0]       band,
  output logic [CODE_BITS-1:0]       ctl_code,
  output logic                       hi,
  output logic                       busy
);

  typedef logic signed [REQ_BITS-1:0] request_t;

  localparam request_t LO_REQ0 = request_t'(LO_ROW0_DB * 8);
  localparam request_t HI_REQ0 = request_t'(HI_ROW0_DB * 8);
  localparam request_t HI_REQ_TOP = request_t'((HI_ROW0_DB + HI_ROWS - 1) * 8);
  localparam request_t UP = request_t'(T_UP);
  localparam request_t DOWN = request_t'(T_DOWN);
  localparam logic [BAND_BITS-1:0] BAND_LAST = BAND_BITS'(BAND_MAX);
  localparam int SUM_BITS = CODE_BITS + 5;
  localparam logic [2:0] LAST_STEP = 3'd4;

  // clamp to the ends of both tables
  request_t request;

  always_comb begin
    if (gain_req < LO_REQ0)
      request = LO_REQ0;
    else if (gain_req > HI_REQ_TOP)
      request = HI_REQ_TOP;
    else
      request = gain_req;
  end

  // choose the mode with hysteresis
  // T_DOWN and T_UP lie inside the overlap, so a request outside one table always picks the other.
  logic mode_next;

  always_comb begin
    if (request > UP)
      mode_next = 1'b1;
    else if (request < DOWN)
      mode_next = 1'b0;
    else
      mode_next = hi;
  end

  // place the request in the chosen table
  logic [ROW_BITS+2:0] offset;
  logic [BAND_BITS-1:0] band_clamped;

  assign offset = (ROW_BITS + 3)'(request - (mode_next ? HI_REQ0 : LO_REQ0));
  assign band_clamped = (band > BAND_LAST) ? BAND_LAST : band;

  // request registers
  logic                mode;
  logic [ROW_BITS-1:0] row;
  logic [2:0]          gain_frac;
  logic [3:0]          column;
  logic [1:0]          freq_frac;
  logic [2:0]          step;

  // read one entry a step: (row, column), (row, column + 1), (row + 1, column), (row + 1, column + 1)
  logic [ROW_BITS-1:0]  read_row;
  logic [3:0]           read_column;
  logic [CODE_BITS-1:0] entry;

  assign read_row = row + ROW_BITS'(step[1] && gain_frac != 0);
  assign read_column = column + 4'(step[0] && freq_frac != 0);
  assign entry = table_code(mode, read_row, read_column);

  // interpolate along frequency, then along gain
  logic [2:0]            freq_weight;
  logic [3:0]            gain_weight;
  logic [CODE_BITS+1:0]  lower, along_freq;
  logic [SUM_BITS-1:0]   total, along_gain;

  assign freq_weight = step[0] ? {1'b0, freq_frac} : 3'd4 - freq_frac;
  assign gain_weight = step[1] ? {1'b0, gain_frac} : 4'd8 - gain_frac;
  assign along_freq = (step[0] ? lower : '0) + entry * freq_weight;
  assign along_gain = (step[1] ? total : '0) + along_freq * gain_weight;

  // sequence one request
  // A request that arrives while busy is high is dropped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      hi <= 1'b0;
      ctl_code <= '0;
      mode <= 1'b0;
      row <= '0;
      gain_frac <= '0;
      column <= '0;
      freq_frac <= '0;
      step <= '0;
      lower <= '0;
      total <= '0;
    end else if (!busy) begin
      if (req_valid) begin
        busy <= 1'b1;
        step <= '0;
        mode <= mode_next;
        row <= offset[ROW_BITS+2:3];
        gain_frac <= offset[2:0];
        column <= band_clamped[BAND_BITS-1:2];
        freq_frac <= band_clamped[1:0];
      end
    end else if (step == LAST_STEP) begin
      // round once, half up
      ctl_code <= CODE_BITS'((total + SUM_BITS'(16)) >> 5);
      hi <= mode;
      busy <= 1'b0;
    end else begin
      lower <= along_freq;
      if (step[0])
        total <= along_gain;
      step <= step + 3'd1;
    end
  end

endmodule
