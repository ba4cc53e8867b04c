// d_cosim wrapper of the logic with one vector each way, because Verilator
// does not keep the declared port order. The first net of each d_cosim list is
// the vector's MSB.
//
// in_vec, 37 bits, MSB first:
//   36 clock, 35 rst_n, 34 sign, 33 div, 32 vtune_low, 31 vtune_high,
//   30:27 band_preset[3:0], 26:13 gain_preset[13:0], 12:8 bleed_preset[4:0],
//   7:0 ctrl_preset[7:0]
//
// out_vec, 38 bits, MSB first:
//   37 en, 36 pre, 35:32 band[3:0], 31:28 p[3:0], 27:26 s[1:0], 25:16 code[9:0],
//   15:13 trim[2:0], 12:8 bleed[4:0], 7:1 residue[6:0], 0 lock (STATUS[0])

module synth_cosim #(
  parameter logic [6:0]  CHANNEL            = 7'd40,
  parameter int unsigned SETTLE_CYCLES      = 480,
  parameter int unsigned BAND_SETTLE_CYCLES = 64,
  parameter int unsigned LOCK_WAIT_CYCLES   = 2048
) (
  input  logic [36:0] in_vec,
  output logic [37:0] out_vec
);

  logic        clock;
  logic        rst_n;
  logic        sign;
  logic        div;
  logic        vtune_low;
  logic        vtune_high;
  logic [3:0]  band_preset;
  logic [13:0] gain_preset;
  logic [4:0]  bleed_preset;
  logic [7:0]  ctrl_preset;

  assign {clock, rst_n, sign, div, vtune_low, vtune_high,
          band_preset, gain_preset, bleed_preset, ctrl_preset} = in_vec;

  logic        en;
  logic        pre;
  logic [3:0]  band;
  logic [3:0]  p;
  logic [1:0]  s;
  logic [9:0]  code;
  logic [2:0]  trim;
  logic [4:0]  bleed;
  logic [6:0]  residue;
  logic [15:0] status;

  synth_logic #(
    .CHANNEL_RESET     (CHANNEL),
    .SETTLE_CYCLES     (SETTLE_CYCLES),
    .BAND_SETTLE_CYCLES(BAND_SETTLE_CYCLES),
    .LOCK_WAIT_CYCLES  (LOCK_WAIT_CYCLES)
  ) logic_core (
    .clk  (clock),
    .rst_n,
    .we   (1'b0),
    .addr (3'd0),
    .wdata(16'd0),
    .rdata(),
    .band_preset,
    .gain_preset,
    .bleed_preset,
    .ctrl_preset,
    .sign,
    .div,
    .vtune_low,
    .vtune_high,
    .en,
    .pre,
    .band,
    .p,
    .s,
    .code,
    .trim,
    .bleed,
    .residue,
    .status
  );

  assign out_vec = {en, pre, band, p, s, code, trim, bleed, residue, status[0]};

endmodule
