// Register block with a synchronous write and read port. Reset values come from
// parameters, except BAND and DTC_GAIN, which load from the preset inputs while
// rst_n is low. The gain is capped at GAIN_LIMIT on every load because a larger
// gain would saturate the 10-bit code at residue 79.

module synth_registers #(
  parameter logic [4:0]  CTRL_RESET     = 5'd0,
  parameter logic [6:0]  CHANNEL_RESET  = 7'd40,
  parameter logic [15:0] LMS_STEP_RESET = 16'h0408,
  parameter logic [2:0]  ICP_RESET      = 3'd4,
  parameter logic [13:0] GAIN_LIMIT     = 14'd3315
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        we,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  input  logic [3:0]  band_preset,
  input  logic [13:0] gain_preset,

  input  logic [15:0] status,
  input  logic [3:0]  band_applied,
  input  logic [9:0]  search_count,
  input  logic [4:0]  bleed,

  output logic        enable,
  output logic        start,
  output logic        lms_enable,
  output logic        band_hold,
  output logic        gain_hold,
  output logic [6:0]  channel,
  output logic [13:0] gain,
  output logic        gain_at_limit,
  output logic [3:0]  gain_shift,
  output logic [3:0]  offset_shift,
  output logic        band_override,
  output logic [3:0]  band_code,
  output logic [2:0]  icp
);

  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_CHANNEL  = 3'd1;
  localparam logic [2:0] ADDR_DTC_GAIN = 3'd2;
  localparam logic [2:0] ADDR_LMS_STEP = 3'd3;
  localparam logic [2:0] ADDR_BAND     = 3'd4;
  localparam logic [2:0] ADDR_ICP      = 3'd5;
  localparam logic [2:0] ADDR_STATUS   = 3'd6;
  localparam logic [2:0] ADDR_COUNT    = 3'd7;

  function automatic logic [13:0] capped(input logic [13:0] value);
    return value > GAIN_LIMIT ? GAIN_LIMIT : value;
  endfunction

  // reset-valued registers
  logic [4:0] ctrl;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl         <= CTRL_RESET;
      channel      <= CHANNEL_RESET;
      gain_shift   <= LMS_STEP_RESET[3:0];
      offset_shift <= LMS_STEP_RESET[11:8];
      icp          <= ICP_RESET;
    end else if (we) begin
      case (addr)
        ADDR_CTRL:     ctrl <= wdata[4:0];
        ADDR_CHANNEL:  channel <= wdata[6:0];
        ADDR_LMS_STEP: begin
          gain_shift   <= wdata[3:0];
          offset_shift <= wdata[11:8];
        end
        ADDR_ICP:      icp <= wdata[2:0];
        default:       ;
      endcase
    end
  end

  assign {gain_hold, band_hold, lms_enable, start, enable} = ctrl;

  // preset registers
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      gain          <= capped(gain_preset);
      band_code     <= band_preset;
      band_override <= 1'b1;
    end else if (we && addr == ADDR_DTC_GAIN) begin
      gain <= capped(wdata[13:0]);
    end else if (we && addr == ADDR_BAND) begin
      band_code     <= wdata[3:0];
      band_override <= wdata[4];
    end
  end

  assign gain_at_limit = gain == GAIN_LIMIT;

  // read port
  logic [15:0] read_value;

  always_comb begin
    case (addr)
      ADDR_CTRL:     read_value = {11'd0, ctrl};
      ADDR_CHANNEL:  read_value = {9'd0, channel};
      ADDR_DTC_GAIN: read_value = {2'd0, gain};
      ADDR_LMS_STEP: read_value = {4'd0, offset_shift, 4'd0, gain_shift};
      ADDR_BAND:     read_value = {4'd0, band_applied, 3'd0, band_override, band_code};
      ADDR_ICP:      read_value = {13'd0, icp};
      ADDR_STATUS:   read_value = status;
      ADDR_COUNT:    read_value = {bleed, 1'b0, search_count};
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else        rdata <= read_value;
  end

endmodule
